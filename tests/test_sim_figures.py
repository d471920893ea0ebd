import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sim_figures  # noqa: E402

# The form that signoff sim prints, as in the log of make typ
LOG = """\
gain tt: gain_1k_db=19.657, model_error_db=0.034
wake tt: wakeup_us=86.255, first_wake_us=86.25, active_power_uw=45.68
row gain_typical, met on the extracted layout: 19.657 dB (at least 19.2, at most 20.2) at tt
Not a sign-off. Schematic of bias; runs in build/sim/typ/spec
"""


def log(tmp_path, text):
    path = tmp_path / "typ.log"
    path.write_text(text)
    return str(path)


def test_figures_by_bench_and_corner():
    figures = sim_figures.read_figures(LOG)
    assert figures[("gain", "tt")]["gain_1k_db"] == pytest.approx(19.657)
    assert figures[("wake", "tt")]["wakeup_us"] == pytest.approx(86.255)
    assert figures[("wake", "tt")]["active_power_uw"] == pytest.approx(45.68)
    assert set(figures) == {("gain", "tt"), ("wake", "tt")}


def test_needed_figures_are_printed(tmp_path, capsys):
    assert sim_figures.main([log(tmp_path, LOG), "--need", "gain.gain_1k_db", "wake.wakeup_us"]) == 0
    assert capsys.readouterr().out.splitlines() == ["gain tt gain_1k_db = 19.657", "wake tt wakeup_us = 86.255"]


@pytest.mark.parametrize("text", [
    LOG.replace("wakeup_us=86.255, ", ""),
    LOG.replace("wake tt:", "wake tt -"),
    LOG.replace("86.255", "nan"),
    "",
])
def test_a_missing_or_garbled_figure_fails(tmp_path, text):
    assert sim_figures.main([log(tmp_path, text), "--need", "gain.gain_1k_db", "wake.wakeup_us"]) == 1


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    assert sim_figures.main([log(tmp_path, LOG.replace("19.657", "19.6.5")), "--need", "gain.gain_1k_db"]) == 1


def test_a_missing_log_fails(tmp_path):
    assert sim_figures.main([str(tmp_path / "absent.log"), "--need", "gain.gain_1k_db"]) == 1
