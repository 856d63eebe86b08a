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


def test_pattern_benches_are_current(tmp_path):
    run("scripts/gen_benches.py", str(tmp_path))
    for path in tmp_path.iterdir():
        assert filecmp.cmp(path, ROOT / "benches" / path.name, shallow=False), path.name


def test_periphery_schematics_are_current(tmp_path):
    run("scripts/gen_periphery_schematics.py", str(tmp_path))
    for name in ("honbit_rowdrv.sch", "honbit_coldrv.sch", "honbit_wdrv.sch", "honbit_pchg.sch"):
        assert filecmp.cmp(tmp_path / name, ROOT / "cells" / name, shallow=False), name


def test_sense_amplifier_schematic_is_current(tmp_path):
    with open(tmp_path / "honbit_sa.sch", "w") as handle:
        run("scripts/gen_sa_schematic.py", stdout=handle)
    assert filecmp.cmp(tmp_path / "honbit_sa.sch", ROOT / "cells" / "honbit_sa.sch", shallow=False)
