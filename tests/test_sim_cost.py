import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sim_cost  # noqa: E402

# The tail of a cost bench log at tt, the configuration's options
LOG = """\
vout_30_mv = 3.8583610000e-03
vout_50_mv = 1.9517970000e+00
vout_70_mv = 1.3188330000e+01
vout_80_mv = 1.8288660000e+01
vcm_80_mv = 9.1117550000e+02
ready_us = 6.5107140000e+01
Total analysis time (seconds) = 163.059
Transient analysis time = 162.201
Transient timepoints = 2341
Accepted timepoints = 1888
Rejected timepoints = 453
Transient iterations = 15582
Transient load time = 129.429
Transient trunc time = 2.11
"""


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_statistics_and_figures(tmp_path):
    run = sim_cost.read_run(log(tmp_path, LOG))
    assert run["cpu_s"] == pytest.approx(163.059)
    assert run["points"] == 2341
    assert run["rejected"] == 453
    assert run["iterations"] == 15582
    assert run["load_s"] == pytest.approx(129.429)
    assert run["vout_80_mv"] == pytest.approx(18.28866)
    assert run["ready_us"] == pytest.approx(65.10714)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("Rejected timepoints = 453\n", ""),
    LOG.replace("Transient iterations = 15582", "Transient iterations = 15.58.2"),
    LOG.replace("163.059", "nan"),
    LOG.replace("vout_70_mv = 1.3188330000e+01\n", ""),
    LOG.replace("vout_30_mv = 3.8583610000e-03", "vout_30_mv = "),
    LOG + "Transient timepoints = 12\n",
    LOG.replace("Transient timepoints = 2341", "Transient timepoints = 0"),
    LOG + "Error: measure  at_30  (FIND) : out of interval\n",
])
def test_a_missing_or_garbled_block_fails(tmp_path, text):
    with pytest.raises(sim_cost.CostError):
        sim_cost.read_run(log(tmp_path, text))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(sim_cost.CostError):
        sim_cost.read_run(tmp_path / "absent.log")
