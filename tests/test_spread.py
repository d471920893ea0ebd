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
