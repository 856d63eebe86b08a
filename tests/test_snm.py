import pytest

from honbit.curves import MeasureError, read_columns
from honbit.snm import largest_square


def step_inverter(trip, supply, points=301):
    """An ideal inverter: supply below the trip point, 0 above it."""
    curve = []
    for i in range(points):
        x = supply * i / (points - 1)
        curve.append((x, supply if x < trip else 0.0))
    return curve


def test_ideal_inverters_give_half_the_supply():
    supply = 0.8
    curve = step_inverter(supply / 2, supply)
    q_low, q_high = largest_square(curve, curve)
    assert q_low == pytest.approx(supply / 2, abs=3e-3)
    assert q_high == pytest.approx(supply / 2, abs=3e-3)


def test_skewed_trip_points_split_the_lobes():
    # forward trips at 0.3 V, backward at 0.5 V on a 0.8 V supply: the lobe with Q high
    # spans 0.3 to 0.8 in Q and 0 to 0.5 in QB, the lobe with Q low 0 to 0.3 and 0.5 to 0.8
    supply = 0.8
    forward = step_inverter(0.3, supply)
    backward = step_inverter(0.5, supply)
    q_low, q_high = largest_square(forward, backward)
    assert q_high == pytest.approx(0.5, abs=3e-3)
    assert q_low == pytest.approx(0.3, abs=3e-3)
    q_low, q_high = largest_square(backward, forward)
    assert q_high == pytest.approx(0.3, abs=3e-3)
    assert q_low == pytest.approx(0.5, abs=3e-3)


def test_linear_inverters_have_no_margin():
    supply = 0.8
    curve = [(supply * i / 100, supply * (1 - i / 100)) for i in range(101)]
    q_low, q_high = largest_square(curve, curve)
    assert q_low < 5e-3 and q_high < 5e-3


def test_falling_input_is_refused():
    curve = step_inverter(0.4, 0.8)
    with pytest.raises(MeasureError):
        largest_square(list(reversed(curve)), curve)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "absent.txt"), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0.8\n0.1 0 0.1\n")
    with pytest.raises(MeasureError):
        read_columns(str(garbled), 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 0 0 nan\n0.1 0.1 0.1 0.7\n0.2 0.2 0.2 0.6\n")
    with pytest.raises(MeasureError):
        read_columns(str(nan), 2)
