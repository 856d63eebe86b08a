import pytest

from honbit.curves import MeasureError
from honbit.wtp import read_steps, trip_point


def search(threshold, supply=0.75, count=5):
    """Steps of the bench's search for a cell that writes at and above threshold."""
    low, high = 0.4 * supply, supply
    steps = []
    for step in range(1, count + 1):
        level = (low + high) / 2
        written = int(level >= threshold)
        steps.append((step, level, written, 1))
        if written:
            high = level
        else:
            low = level
    if not any(written for _, _, written, _ in steps):
        steps.append((count + 1, supply, int(supply >= threshold), 1))
    return steps


def test_known_threshold():
    wtp, bracket = trip_point(search(0.6), 0.75)
    assert bracket == pytest.approx(0.45 / 32 * 1e3)
    assert 150 - bracket <= wtp <= 150


def test_threshold_order_matters():
    low, _ = trip_point(search(0.65), 0.75)
    high, _ = trip_point(search(0.45), 0.75)
    assert low == pytest.approx(100, abs=15)
    assert high == pytest.approx(300, abs=15)
    assert trip_point(list(reversed(search(0.45))), 0.75)[0] == high


def test_no_write_at_the_supply_is_zero():
    assert trip_point(search(0.8), 0.75)[0] == 0.0
    wtp, bracket = trip_point(search(0.74), 0.75)
    assert wtp == 0.0
    assert bracket == pytest.approx(0.45 / 32 * 1e3)


def test_inconsistent_steps_fail():
    with pytest.raises(MeasureError):
        trip_point([(1, 0.525, 1, 1), (2, 0.4125, 0, 1), (3, 0.6, 0, 1)], 0.75)
    with pytest.raises(MeasureError):
        trip_point([(1, 0.525, 0, 1), (2, 0.6375, 0, 1)], 0.75)
    with pytest.raises(MeasureError):
        trip_point([(1, 0.525, 1, 0)], 0.75)
    with pytest.raises(MeasureError):
        trip_point(search(0.6), 0.0)


def test_log_parsing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wtp step 1 level 0.525 written 0 ended 1\nnoise\nwtp step 2 level 0.6375 written 1 ended 1\n")
    assert read_steps(str(log)) == [(1, 0.525, 0, 1), (2, 0.6375, 1, 1)]
    log.write_text("wtp step 2 level 0.6375 written 1 ended 1\n")
    with pytest.raises(MeasureError):
        read_steps(str(log))
    log.write_text("wtp step 1 level 0.525 written 1\n")
    with pytest.raises(MeasureError):
        read_steps(str(log))
    log.write_text("nothing here\n")
    with pytest.raises(MeasureError):
        read_steps(str(log))
    with pytest.raises(MeasureError):
        read_steps(str(tmp_path / "absent.log"))
