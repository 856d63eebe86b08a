import pytest

from honbit.curves import MeasureError
from honbit.halfsel import check_written, disturb_percent, read_settings, read_traces


def test_known_bump_in_either_direction():
    flat = [0.0, 0.0, 0.0, 0.0]
    rising = [0.0, 0.1, 0.24, 0.05]
    falling = [1.2, 1.1, 1.08, 1.19]
    assert disturb_percent([flat, rising, falling], 1.2) == pytest.approx(20.0)
    assert disturb_percent([falling, flat, rising], 1.2) == pytest.approx(20.0)
    assert disturb_percent([[1.2, 1.2], [0.0, 0.06]], 1.2) == pytest.approx(5.0)


def test_files(tmp_path):
    data = tmp_path / "halfsel.txt"
    data.write_text("0 0 0 1.2\n1e-9 0.1 1e-9 1.1\n2e-9 0.0 2e-9 1.2\n")
    assert read_traces(str(data)) == [[0.0, 0.1, 0.0], [1.2, 1.1, 1.2]]
    data.write_text("0 0 0\n")
    with pytest.raises(MeasureError):
        read_traces(str(data))
    data.write_text("0 0 0 1.2\n1e-9 0.1\n")
    with pytest.raises(MeasureError):
        read_traces(str(data))
    with pytest.raises(MeasureError):
        read_traces(str(tmp_path / "absent.txt"))
    log = tmp_path / "run.log"
    log.write_text("x\nhalfsel supply 1.32\nhalfsel window 4e-9\nhalfsel written 8\n")
    assert read_settings(str(log)) == {"supply": 1.32, "window": 4e-9, "written": 8}
    log.write_text("x\nhalfsel supply 1.32\nhalfsel window 4e-9\n")
    with pytest.raises(MeasureError):
        read_settings(str(log))
    with pytest.raises(MeasureError):
        read_settings(str(tmp_path / "absent.log"))


def test_both_writes_must_have_taken_place():
    check_written(8)
    for count in (0, 4, 7):
        with pytest.raises(MeasureError):
            check_written(count)


def test_window_skips_the_start(tmp_path):
    data = tmp_path / "halfsel.txt"
    data.write_text("0 0.6 0 0.6\n1e-9 0.0 1e-9 1.2\n2e-9 0.05 2e-9 1.2\n")
    traces = read_traces(str(data), 0.5e-9)
    assert traces == [[0.0, 0.05], [1.2, 1.2]]
    assert disturb_percent(traces, 1.2) == pytest.approx(0.05 / 1.2 * 100)
