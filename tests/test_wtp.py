import pytest

from honbit.curves import MeasureError
from honbit.wtp import read_steps, trip_point


def bisect(threshold, supply=0.75, count=7):
    """Steps of the bench's search for a cell that writes at and above threshold."""
    steps = [(0, supply, int(supply >= threshold))]
    low, high = 0.0, supply
    for step in range(1, count):
        level = (low + high) / 2
        written = int(level >= threshold)
        steps.append((step, level, written))
        if written:
            high = level
        else:
            low = level
    return steps


def test_known_threshold():
    wtp, bracket = trip_point(bisect(0.45), 0.75)
    assert bracket < 0.75 / 64 * 1e3 + 1e-6
    assert 300 - bracket <= wtp <= 300


def test_threshold_order_matters():
    low, _ = trip_point(bisect(0.6), 0.75)
    high, _ = trip_point(bisect(0.3), 0.75)
    assert low < high
    assert low == pytest.approx(150, abs=12)
    assert high == pytest.approx(450, abs=12)


def test_no_write_at_the_supply_is_zero():
    assert trip_point(bisect(0.8), 0.75)[0] == 0.0


def test_inconsistent_steps_fail():
    steps = [(0, 0.75, 1), (1, 0.375, 1), (2, 0.1875, 0), (3, 0.5, 0)]
    with pytest.raises(MeasureError):
        trip_point(steps, 0.75)
    with pytest.raises(MeasureError):
        trip_point([(0, 0.7, 1)], 0.75)


def test_log_parsing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wtp step 0 level 0.75 written 1\nnoise\nwtp step 1 level 0.375 written 0\n")
    assert read_steps(str(log)) == [(0, 0.75, 1), (1, 0.375, 0)]
    log.write_text("wtp step 1 level 0.375 written 0\n")
    with pytest.raises(MeasureError):
        read_steps(str(log))
    log.write_text("nothing here\n")
    with pytest.raises(MeasureError):
        read_steps(str(log))
    with pytest.raises(MeasureError):
        read_steps(str(tmp_path / "absent.log"))
