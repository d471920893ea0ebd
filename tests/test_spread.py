import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spread  # noqa: E402


def sample(folder, index, text):
    run = folder / f"tt_sample_{index}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_samples_in_numeric_order_with_their_spread(tmp_path):
    sample(tmp_path, 10, "gap_mv = 3\nwakeup_us = 90\n")
    sample(tmp_path, 2, "gap_mv = -1\nwakeup_us = 70\n")
    table = spread.read_samples(tmp_path)
    assert list(table) == ["tt_sample_2", "tt_sample_10"]
    assert spread.spread([table[name]["gap_mv"] for name in table]) == pytest.approx((-1, 3, 1, 8 ** 0.5))
    assert spread.report(table).splitlines()[1].split() == ["2", "-1", "70"]


def test_a_sample_that_failed_its_measurement_fails(tmp_path):
    sample(tmp_path, 1, "gap_mv = 1\n")
    sample(tmp_path, 2, "Error: the reset is never released after en\n")
    with pytest.raises(ValueError, match="never released"):
        spread.read_samples(tmp_path)


def test_a_sample_with_other_figures_or_none_fails(tmp_path):
    sample(tmp_path, 1, "gap_mv = 1\nwakeup_us = 2\n")
    sample(tmp_path, 2, "gap_mv = 1\n")
    with pytest.raises(ValueError, match="not"):
        spread.read_samples(tmp_path)
    with pytest.raises(ValueError, match="no sample"):
        spread.read_samples(tmp_path / "absent")


def stage_sample(folder, index, offset, reset, run):
    sample(folder, index, f"ota_offset_mv = {offset}\nreset_mv = {reset}\nrun_mv = {run}\n")


def test_leak_fit_gives_the_slope_and_the_largest_step(tmp_path):
    # RUN - reset = 0.5 * offset - 0.2 exactly: slope 0.5, largest step 0.5 * 4 - 0.2 = 1.8
    for index, offset in enumerate((-3.0, -1.0, 2.0, 4.0), start=1):
        stage_sample(tmp_path, index, offset, 1.1 * offset, 1.1 * offset + 0.5 * offset - 0.2)
    slope, largest = spread.leak_fit(spread.read_samples(tmp_path))
    assert slope == pytest.approx(0.5)
    assert largest == pytest.approx(1.8)
    lines = spread.report(spread.read_samples(tmp_path)).splitlines()
    assert lines[-2:] == ["run_minus_reset_slope = 0.5", "run_minus_reset_max_mv = 1.8"]


def test_leak_fit_sign_follows_the_step(tmp_path):
    for index, offset in enumerate((-2.0, 1.0, 3.0), start=1):
        stage_sample(tmp_path, index, offset, 0.0, -0.12 * offset)
    slope, largest = spread.leak_fit(spread.read_samples(tmp_path))
    assert slope == pytest.approx(-0.12)
    assert largest == pytest.approx(0.36)


def test_leak_fit_needs_spread_offsets_and_its_figures(tmp_path):
    for index in range(1, 4):
        stage_sample(tmp_path, index, 1.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="slope"):
        spread.leak_fit(spread.read_samples(tmp_path))
    other = tmp_path / "other"
    sample(other, 1, "gap_mv = 1\n")
    assert spread.leak_fit(spread.read_samples(other)) is None


def test_samples_of_one_corner(tmp_path):
    sample(tmp_path, 1, "gap_mv = 1\n")
    run = tmp_path / "ss_cold_sample_1"
    run.mkdir()
    (run / "post.log").write_text("gap_mv = 5\n")
    assert spread.read_samples(tmp_path, "ss_cold") == {"ss_cold_sample_1": {"gap_mv": 5.0}}
    assert spread.read_samples(tmp_path, "tt") == {"tt_sample_1": {"gap_mv": 1.0}}
    with pytest.raises(ValueError, match="ff_hot"):
        spread.read_samples(tmp_path, "ff_hot")
