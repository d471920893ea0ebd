import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gain_model  # noqa: E402
import model as model_bench  # noqa: E402


# BLOCK FIGURES

def block_figures(scale=1.0):
    ota = {"ota_dc_gain_db": 69.0, "ota_gbw_hz": 4.6e6, "ota_vsat_v": 1.3, "ota_input_ff": 100.0}
    network = {"cin_over_cf": 9.97, "cf_ff": 1000.0, "csum_over_cf": 0.4, "cpt_over_cl_code8": 0.7}
    network.update({f"cl_over_cf_code{code}": scale * code / 110 for code in range(1, 16)})
    biquad = {"b_ff": 1150.0, "d_ff": 1250.0}
    for code in range(1, 16):
        biquad.update({f"g_over_b_code{code}": code / 124, f"a_over_b_code{code}": code / 125,
                       f"c_over_d_code{code}": 2 * code / 124, f"f_over_d_code{code}": 2 * code / 126})
    return ota, network, biquad


def test_parameters_place_each_code_at_its_index():
    params = model_bench.parameters(*block_figures())
    leak = params["gain_network"]["cl_over_cf"]
    assert len(leak) == 16 and leak[0] == 0.0
    assert leak[8] == pytest.approx(8 / 110) and leak[1] == pytest.approx(1 / 110)
    biquad = params["biquad_network"]
    assert biquad["g_over_b"][15] == pytest.approx(15 / 124)
    assert biquad["a_over_b"][4] == pytest.approx(4 / 125)
    assert biquad["c_over_d"][2] == pytest.approx(4 / 124)
    assert biquad["f_over_d"][2] == pytest.approx(4 / 126)


def test_parameters_add_the_ota_input_to_each_summing_node():
    params = model_bench.parameters(*block_figures())
    assert params["gain_network"]["csum_over_cf"] == pytest.approx(0.4 + 100 / 1000)
    assert params["biquad_network"]["csum1_over_b"] == pytest.approx(100 / 1150)
    assert params["biquad_network"]["csum2_over_d"] == pytest.approx(100 / 1250)
    assert params["ota"] == {"dc_gain_db": 69.0, "gbw_hz": 4.6e6, "vsat_v": 1.3}


def test_parameters_follow_the_block_figures():
    assert (model_bench.parameters(*block_figures(2.0))["gain_network"]["cl_over_cf"][8]
            == pytest.approx(2 * model_bench.parameters(*block_figures())["gain_network"]["cl_over_cf"][8]))


def test_missing_block_figure_fails():
    ota, network, biquad = block_figures()
    del network["cl_over_cf_code15"]
    with pytest.raises(model_bench.BenchError, match="cl_over_cf_code15"):
        model_bench.parameters(ota, network, biquad)
    ota, network, biquad = block_figures()
    del ota["ota_input_ff"]
    with pytest.raises(model_bench.BenchError, match="ota_input_ff"):
        model_bench.parameters(ota, network, biquad)


@pytest.mark.parametrize("text", ["", "nan", "inf", "1.2.3", "abc"])
def test_garbled_number_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.number(text, "x")


def test_number_reads_ngspice_exponents():
    assert model_bench.number("4.5765E+06", "x") == 4.5765e6
    assert math.isclose(model_bench.number("-1.5e-3", "x"), -0.0015)


# BLOCK RUNS

def write_deck(folder, body):
    (folder / "decks").mkdir()
    (folder / "decks" / "probe.sp").write_text("probe deck\n" + body + "\n.end\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")


def test_run_deck_reads_the_printed_figures(tmp_path, monkeypatch):
    write_deck(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a) * 2\necho \"probe_value = $&x\"\n.endc")
    monkeypatch.setattr(model_bench, "DECKS", tmp_path / "decks")
    figures = model_bench.run_deck("probe", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work")
    assert figures["probe_value"] == pytest.approx(2.0)


def test_run_deck_fails_on_a_simulator_error(tmp_path, monkeypatch):
    write_deck(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector * 2\necho \"probe_value = 1\"\n.endc")
    monkeypatch.setattr(model_bench, "DECKS", tmp_path / "decks")
    with pytest.raises(model_bench.BenchError, match="probe"):
        model_bench.run_deck("probe", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work")


def test_block_parameters_need_the_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER"):
        model_bench.block_parameters(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(model_bench.BenchError, match="does not exist"):
        model_bench.block_parameters(tmp_path)


# GAIN DECK

def test_includes_are_written_out_relative_to_their_file(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "deck.sp").write_text("title\n.include inner/part.spice\nr2 b 0 1\n")
    (tmp_path / "inner" / "part.spice").write_text("r1 a 0 1\n.include ../leaf.spice\n")
    (tmp_path / "leaf.spice").write_text("c1 a 0 1p\n")
    assert gain_model.inlined(tmp_path / "deck.sp") == ["title", "r1 a 0 1", "c1 a 0 1p", "r2 b 0 1"]


def test_gain_deck_gets_header_netlist_and_a_local_sequencer(tmp_path):
    gain_model.write_deck(tmp_path, "/kit/header.spice", "/run/cells.spice")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0].startswith("clutchband gain at 1 kHz")
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    text = "\n".join(lines)
    assert gain_model.COSIM not in text and 'sim_args = ["./cosim"]' in text
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert (tmp_path / "cosim").is_symlink()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_gain_deck_without_the_sequencer_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("title\nr1 a 0 1\n")
    monkeypatch.setattr(gain_model, "DECK", tmp_path / "deck.sp")
    with pytest.raises(gain_model.BenchError, match="sequencer_cosim"):
        gain_model.write_deck(tmp_path, "h", "n")
