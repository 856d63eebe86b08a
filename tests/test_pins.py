import pytest

from honbit.curves import MeasureError
from honbit.pins import PINS, boundary, pin_times, read_log


def search(threshold, rising, steps=8):
    """The bench's halving search for a pin whose edge is taken on one side of threshold."""
    low, high = -0.25, 0.25
    found = []
    for _ in range(steps):
        middle = (low + high) / 2
        taken = middle <= threshold if rising else middle >= threshold
        found.append((middle, int(taken)))
        if rising:
            low, high = (middle, high) if taken else (low, middle)
        else:
            low, high = (low, middle) if taken else (middle, high)
    return found


def test_known_setup_and_hold():
    period = 10e-9
    searches = {}
    for index in range(len(PINS)):
        searches[2 * index] = search(-0.08, True)
        searches[2 * index + 1] = search(-0.04, False)
    times = pin_times(searches, period)
    assert times["en_setup_ps"] == pytest.approx(800, abs=20)
    assert times["din0_hold_ps"] == pytest.approx(-400, abs=20)


def test_safe_side_in_both_orders():
    steps = search(0.05, True)
    assert boundary(steps, True) <= 0.05
    assert boundary(list(reversed(steps)), True) == boundary(steps, True)
    steps = search(0.05, False)
    assert boundary(steps, False) >= 0.05


def test_searches_that_decide_nothing_fail():
    with pytest.raises(MeasureError):
        boundary([(0.0, 0), (-0.1, 0)], True)
    with pytest.raises(MeasureError):
        boundary([(0.0, 1), (-0.1, 1)], True)
    with pytest.raises(MeasureError):
        boundary([(0.0, 1), (-0.1, 0)], True)


def test_log(tmp_path):
    log = tmp_path / "run.log"
    lines = [f"pins pin {pin} step {step} edge {edge} taken {taken}"
             for pin in range(8) for step, (edge, taken) in enumerate(search(-0.05, pin % 2 == 0))]
    log.write_text("\n".join(lines + ["pins period 1e-08"]) + "\n")
    searches, period = read_log(str(log))
    assert period == 1e-8 and len(searches) == 8
    log.write_text("\n".join(lines[:-8] + ["pins period 1e-08"]) + "\n")
    with pytest.raises(MeasureError):
        read_log(str(log))
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_log(str(log))
    with pytest.raises(MeasureError):
        read_log(str(tmp_path / "absent.log"))
