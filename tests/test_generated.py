import filecmp
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments, stdout=None):
    subprocess.run([sys.executable, *arguments], cwd=ROOT, check=True, stdout=stdout)


def test_array_levels_are_current(tmp_path):
    run("scripts/gen_array.py", str(tmp_path))
    for name in ("honbit_tile4x4.sp", "honbit_array.sp"):
        assert filecmp.cmp(tmp_path / name, ROOT / "spice" / name, shallow=False), name


def test_halfsel_bench_is_current(tmp_path):
    run("scripts/gen_benches.py", str(tmp_path))
    assert filecmp.cmp(tmp_path / "halfsel.sp", ROOT / "benches" / "halfsel.sp", shallow=False)

