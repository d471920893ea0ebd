import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.json"
F_CLK = 345600.0
F_LEAK = F_CLK / 16
CODES = (1, 4, 8, 15)

def nominal():
    return json.loads(NOMINAL.read_text())


def ideal():
    """Nominal ratios with an OTA of huge gain, bandwidth and swing and no parasitics."""
    params = nominal()
    params["ota"] = {"dc_gain_db": 140.0, "gbw_hz": 1e15, "vsat_v": 10.0}
    params["gain_network"]["csum_over_cf"] = 0.0
    params["gain_network"]["cpt_over_cl"] = 0.0
    params["biquad_network"]["csum1_over_b"] = 0.0
    params["biquad_network"]["csum2_over_d"] = 0.0
    return params


def write(path, params):
    path.write_text(json.dumps(params))
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), *map(str, args)],
                          capture_output=True, text=True)


# EXACT DISCRETE-TIME BIQUAD
# Integrator 2 on p1: v2 += c v1 - f v2, from the samples of the previous p2.
# Integrator 1 on p2: v1 += g x - a v2, with x and the new v2 sampled at the end of p1.
# So V2 (1 - (1 - f) z^-1) = c z^-1 V1 and V1 (1 - z^-1) = g X - a V2.
def biquad_response(hertz, g, a, c, f):
    inverse = np.exp(-2j * np.pi * np.asarray(hertz) / F_CLK)
    denominator = (1 - (1 - f) * inverse) * (1 - inverse) + a * c * inverse
    return g * c * inverse / denominator


def biquad_corner(g, a, c, f):
    reference = abs(biquad_response(0.0, g, a, c, f))
    low, high = 1.0, F_CLK / 2
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(biquad_response(middle, g, a, c, f)) / reference > 2 ** -0.5:
            low = middle
        else:
            high = middle
    return low


def biquad_q(a, c, f):
    poles = np.roots([1.0, -(2 - f - a * c), 1 - f]).astype(complex)
    s = np.log(poles[0]) * F_CLK
    return abs(s) / (-2 * s.real)


def ratios(params, code):
    network = params["biquad_network"]
    return tuple(network[key][code] for key in ("g_over_b", "a_over_b", "c_over_d", "f_over_d"))


# IDEAL WHOLE CHAIN
# The gain stage with an ideal OTA: vmid = Q + (Cin/Cf) vin, and a leak event at the end of one
# p1 in 16 shares the node with the empty array and takes Cl vmid away. The biquad follows the
# two updates above, one clock at a time.
def chain_gain_1k_db(params, periods=13):
    cin = params["gain_network"]["cin_over_cf"]
    cl = params["gain_network"]["cl_over_cf"][8]
    g, a, c, f = ratios(params, 8)
    clocks = round(5 * F_CLK / 1000)
    charge = v1 = v2 = sample_g = sample_a = sample_c = sample_f = 0.0
    inputs, outputs = [], []
    for clock in range(periods * clocks):
        vin = 0.04 * math.sin(2 * math.pi * 1000 * clock / F_CLK)
        if clock % 16 == 15:
            vmid = (charge + cin * vin) / (1 + cl)
            charge -= cl * vmid
        else:
            vmid = charge + cin * vin
        v2 += c * sample_c - f * sample_f
        sample_g, sample_a = vmid, v2
        v1 += g * sample_g - a * sample_a
        sample_c, sample_f = v1, v2
        inputs.append(vin)
        outputs.append(v2)
    phase = 2 * np.pi * 1000 * np.arange(clocks) / F_CLK
    basis = np.vstack([np.sin(phase), np.cos(phase), np.ones(clocks)]).T

    def amplitude(record):
        terms = np.linalg.lstsq(basis, np.asarray(record[-clocks:]), rcond=None)[0]
        return math.hypot(terms[0], terms[1])

    return 20 * math.log10(amplitude(outputs) / amplitude(inputs))


@pytest.fixture(scope="module")
def ideal_figures(tmp_path_factory):
    directory = tmp_path_factory.mktemp("ideal")
    params = ideal()
    return params, run_model.run(write(directory / "ideal.json", params), directory, "all")


@pytest.mark.parametrize("code", CODES)
def test_ideal_high_pass_follows_the_leak(ideal_figures, code):
    params, figures = ideal_figures
    name = "f_hp_hz" if code == 8 else f"f_hp_hz_code{code}"
    expected = F_LEAK * math.log(1 + params["gain_network"]["cl_over_cf"][code]) / (2 * math.pi)
    assert figures[name] == pytest.approx(expected, rel=0.02)


def test_ideal_high_pass_at_code_8_is_250_hz(ideal_figures):
    assert ideal_figures[1]["f_hp_hz"] == pytest.approx(250.1, rel=0.02)


@pytest.mark.parametrize("code", CODES)
def test_ideal_low_pass_matches_the_difference_equations(ideal_figures, code):
    params, figures = ideal_figures
    name = "f_lp_hz" if code == 8 else f"f_lp_hz_code{code}"
    assert figures[name] == pytest.approx(biquad_corner(*ratios(params, code)), rel=0.002)


@pytest.mark.parametrize("code", range(1, 16))
def test_ideal_q_matches_the_poles(ideal_figures, code):
    params, figures = ideal_figures
    _, a, c, f = ratios(params, code)
    assert figures[f"q_code{code}"] == pytest.approx(biquad_q(a, c, f), rel=0.005)


def test_ideal_chain_gain_matches_the_difference_equations(ideal_figures):
    params, figures = ideal_figures
    assert figures["gain_1k_db"] == pytest.approx(chain_gain_1k_db(params), abs=0.001)


def test_ideal_gains(ideal_figures):
    figures = ideal_figures[1]
    assert figures["stage_gain_db"] == pytest.approx(20.0, abs=0.001)
    assert figures["lp_dc_gain_code8"] == pytest.approx(1.0, abs=1e-4)
    assert figures["thd_output_vpp"] == pytest.approx(1.6, rel=0.002)
    assert figures["thd_db"] < -100


def test_doubled_leak_and_biquad_dc_gain(tmp_path, ideal_figures):
    params = copy.deepcopy(ideal_figures[0])
    base = ideal_figures[1]
    network = params["gain_network"]
    network["cl_over_cf"] = [2 * value for value in network["cl_over_cf"]]
    params["biquad_network"]["g_over_b"][8] = 2 * params["biquad_network"]["a_over_b"][8]
    figures = run_model.run(write(tmp_path / "variant.json", params), tmp_path, "rows")

    ratio = figures["f_hp_hz"] / base["f_hp_hz"]
    expected = math.log(1 + 2 * 8 / 106) / math.log(1 + 8 / 106)
    assert 1.9 < ratio < 2.05
    assert ratio == pytest.approx(expected, rel=0.01)
    assert figures["lp_dc_gain_code8"] == pytest.approx(2.0, rel=1e-4)


def test_gain_function_matches_the_rows(tmp_path, ideal_figures):
    gain = run_model.model_gain_1k_db(write(tmp_path / "ideal.json", ideal_figures[0]), tmp_path)
    assert gain == pytest.approx(ideal_figures[1]["gain_1k_db"], abs=1e-6)


def test_response_sweeps_cross_the_corners(tmp_path, ideal_figures):
    params, figures = ideal_figures
    stage, sweeps = run_model.response(write(tmp_path / "ideal.json", params), tmp_path)

    def at(kind, hertz):
        frequencies, decibels = zip(*sweeps[(kind, 8)])
        return np.interp(math.log(hertz), np.log(frequencies), decibels)

    assert stage["stage_gain_db"] == pytest.approx(figures["stage_gain_db"], abs=1e-6)
    assert at("hp", figures["f_hp_hz"]) == pytest.approx(-3.01, abs=0.25)
    assert sweeps[("hp", 8)][-1] == pytest.approx((5000.0, 0.0), abs=0.1)
    assert sweeps[("lp", 8)][0] == pytest.approx((100.0, 0.0), abs=0.01)
    assert at("lp", figures["f_lp_hz"]) == pytest.approx(-3.01, abs=0.25)
    for code in CODES:
        corner = F_LEAK * math.log(1 + params["gain_network"]["cl_over_cf"][code]) / (2 * math.pi)
        for hertz, decibels in sweeps[("hp", code)]:
            assert decibels == pytest.approx(20 * math.log10(hertz / math.hypot(hertz, corner)), abs=0.15)
        g, a, c, f = ratios(params, code)
        reference = abs(biquad_response(0.0, g, a, c, f))
        for hertz, decibels in sweeps[("lp", code)]:
            exact = 20 * math.log10(abs(biquad_response(hertz, g, a, c, f)) / reference)
            assert decibels == pytest.approx(exact, abs=0.02)


# PARAMETER ERRORS
def broken(kind):
    params = nominal()
    if kind == "missing":
        del params["ota"]["vsat_v"]
    elif kind == "misspelt":
        params["gain_network"]["cl_over_cff"] = params["gain_network"].pop("cl_over_cf")
    elif kind == "text":
        params["biquad_network"]["csum1_over_b"] = "0.087"
    elif kind == "short":
        params["biquad_network"]["g_over_b"] = params["biquad_network"]["g_over_b"][:15]
    elif kind == "negative":
        params["gain_network"]["cpt_over_cl"] = -1.0
    elif kind == "infinite":
        params["ota"]["gbw_hz"] = float("inf")
    elif kind == "section":
        del params["biquad_network"]
    return params


@pytest.mark.parametrize("kind", ["missing", "misspelt", "text", "short", "negative", "infinite",
                                  "section"])
def test_bad_parameters_fail(tmp_path, kind):
    path = write(tmp_path / "bad.json", broken(kind))
    with pytest.raises(run_model.ModelError):
        run_model.load_params(path)
    result = run_cli(path, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "run_model:" in result.stderr


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(NOMINAL.read_text()[:-20])
    result = run_cli(path, "--out", tmp_path / "out")
    assert result.returncode != 0


def test_missing_tool_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(NOMINAL),
                             "--out", str(tmp_path)], capture_output=True, text=True,
                            env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog" in result.stderr


def test_params_include(tmp_path):
    run_model.write_params(run_model.load_params(NOMINAL), tmp_path / "params.svh")
    text = (tmp_path / "params.svh").read_text()
    assert "localparam real OTA_GBW_HZ = 4700000.0;" in text
    assert "4'd8: return 0.075472;" in text
    assert text.count("default: return 0.0;") == 5


# BENCH OUTPUT
GOOD = "\n".join(f"{name} = 1.5" for name in run_model.REQUIRED["rows"]) + "\nmodel_tb done\n"


def test_bench_output_parses():
    figures = run_model.parse_figures(GOOD, "rows")
    assert list(figures) == run_model.REQUIRED["rows"]


@pytest.mark.parametrize("text", [
    GOOD.replace("f_lp_hz = 1.5", "f_lp_hz = 1.5x"),
    GOOD.replace("f_lp_hz = 1.5", "f_lp_hz = nan"),
    GOOD.replace("f_lp_hz = 1.5", "f_lp_hz = inf"),
    GOOD.replace("f_lp_hz = 1.5\n", ""),
    GOOD.replace("model_tb done\n", ""),
    GOOD + "ERROR: bias_ok did not rise\n",
    GOOD + "thd_db = 1.5\n",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(run_model.ModelError):
        run_model.parse_figures(text, "rows")
