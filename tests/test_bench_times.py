import pytest

from scripts.bench_times import bench_table, run_seconds


def test_sums_each_run_and_bench(tmp_path):
    for bench, run, seconds in (("read", "tt", 60.5), ("read", "ss_cold", 70.0), ("model", "tt", 10.0)):
        folder = tmp_path / bench / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"noise\nTotal analysis time (seconds) = {seconds}\n")
    (tmp_path / "model" / "tt" / "read.log").write_text("Total analysis time (seconds) = 5\n")
    times, missing = bench_table(str(tmp_path))
    assert sorted(times["read"]) == [60.5, 70.0]
    assert times["model"] == [15.0]
    assert not missing


def test_run_without_a_time_is_counted_apart(tmp_path):
    folder = tmp_path / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("no time here\n")
    assert run_seconds(str(folder)) is None
    times, missing = bench_table(str(tmp_path))
    assert missing == {"flow": 1} and not times
    with pytest.raises(SystemExit):
        bench_table(str(tmp_path / "flow" / "tt"))
