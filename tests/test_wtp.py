import pytest

from honbit.curves import MeasureError, read_columns
from honbit.wtp import flip_levels, trip_point

SUPPLY = 0.75


def ramp(thresholds, supply=SUPPLY, points=151):
    """Rows of wtp.dat for WL rising 0 to the supply; cell i flips once WL passes thresholds[i].

    Cells 0 and 2 are written to 1, cells 1 and 3 to 0, as word 0 with data 0101.
    """
    rows = []
    for point in range(points):
        level = supply * point / (points - 1)
        row = [point * 1e-9, level]
        for index, threshold in enumerate(thresholds):
            flipped = threshold is not None and level >= threshold
            start_low = index % 2 == 0
            value = (supply if flipped else 0.0) if start_low else (0.0 if flipped else supply)
            row += [point * 1e-9, value]
        rows.append(row)
    return rows


def test_known_levels():
    levels = flip_levels(ramp([0.45, 0.5, 0.55, 0.6]), SUPPLY)
    for level, expected in zip(levels, [0.45, 0.5, 0.55, 0.6]):
        assert level == pytest.approx(expected, abs=SUPPLY / 150)
    assert trip_point(levels, SUPPLY) == pytest.approx(150, abs=6)


def test_worst_cell_in_either_order():
    forward = trip_point(flip_levels(ramp([0.3, 0.65, 0.3, 0.3]), SUPPLY), SUPPLY)
    backward = trip_point(flip_levels(ramp([0.3, 0.3, 0.3, 0.65]), SUPPLY), SUPPLY)
    assert forward == pytest.approx(100, abs=6)
    assert backward == pytest.approx(forward)
    assert trip_point(flip_levels(ramp([0.3] * 4), SUPPLY), SUPPLY) == pytest.approx(450, abs=6)


def test_cell_that_never_flips_is_zero():
    levels = flip_levels(ramp([0.4, None, 0.4, 0.4]), SUPPLY)
    assert levels[1] is None
    assert trip_point(levels, SUPPLY) == 0.0


def test_flip_back_and_bad_input_fail():
    rows = ramp([0.4, 0.4, 0.4, 0.4])
    rows[-1][3] = 0.0
    with pytest.raises(MeasureError):
        flip_levels(rows, SUPPLY)
    rows = ramp([0.4, 0.4, 0.4, 0.4])
    rows[5][0] = rows[4][0]
    with pytest.raises(MeasureError):
        flip_levels(rows, SUPPLY)
    with pytest.raises(MeasureError):
        flip_levels(ramp([0.4] * 4), 0.0)
    with pytest.raises(MeasureError):
        trip_point([], SUPPLY)


def test_data_file(tmp_path):
    data = tmp_path / "wtp.dat"
    data.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in ramp([0.5] * 4)) + "\n")
    assert len(read_columns(str(data), 5)) == 151
    data.write_text("0 0.1 0 0.2\n")
    with pytest.raises(MeasureError):
        read_columns(str(data), 5)
    data.write_text("0 x 0 0 0 0 0 0 0 0\n" * 4)
    with pytest.raises(MeasureError):
        read_columns(str(data), 5)
    with pytest.raises(MeasureError):
        read_columns(str(tmp_path / "absent.dat"), 5)
