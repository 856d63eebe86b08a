import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROUTED = "build/seq/honbit_seq_routed.spice"


def test_make_runs_the_flow_outside_build_flow():
    run = subprocess.run(["make", "-n", "-B", ROUTED], cwd=ROOT, capture_output=True, text=True, check=True)
    assert "flow/run_flow.sh build/seq/flow" in run.stdout
    assert f"scripts/seq_spice.sh build/seq/flow/results/ihp-sg13g2/honbit_seq/base/6_final.v {ROUTED}" in run.stdout
    assert "build/flow" not in run.stdout.replace("build/seq/flow", "")


def test_flow_ports_are_left_unbuffered():
    assert re.search(r"^export DONT_BUFFER_PORTS = 1$", (ROOT / "flow" / "config.mk").read_text(), re.MULTILINE)


def flow_copy(tmp_path):
    (tmp_path / "flow").mkdir()
    shutil.copy(ROOT / "flow" / "run_flow.sh", tmp_path / "flow")
    (tmp_path / "build" / "seq").mkdir(parents=True)
    (tmp_path / "build" / "seq" / "honbit_seq.v").write_text("module honbit_seq; endmodule\n")
    (tmp_path / "keep").write_text("")
    return tmp_path / "flow" / "run_flow.sh"


def test_flow_refuses_to_clear_the_project_or_build(tmp_path):
    script = flow_copy(tmp_path)
    for folder in (tmp_path, tmp_path / "build"):
        run = subprocess.run([str(script), str(folder)], capture_output=True, text=True)
        assert run.returncode != 0
        assert "would clear" in run.stderr
    assert (tmp_path / "keep").exists() and (tmp_path / "build" / "seq" / "honbit_seq.v").exists()


def test_flow_without_a_synthesised_netlist_clears_nothing(tmp_path):
    script = flow_copy(tmp_path)
    (tmp_path / "build" / "seq" / "honbit_seq.v").unlink()
    work = tmp_path / "work"
    work.mkdir()
    (work / "old").write_text("")
    run = subprocess.run([str(script), str(work)], capture_output=True, text=True)
    assert run.returncode != 0
    assert (work / "old").exists()
