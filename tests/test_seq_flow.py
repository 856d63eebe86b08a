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


def test_make_all_builds_the_routed_netlist():
    run = subprocess.run(["make", "-n", "-B", "all"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert f"scripts/seq_spice.sh build/seq/flow/results/ihp-sg13g2/honbit_seq/base/6_final.v {ROUTED}" in run.stdout


def test_transistor_benches_run_the_routed_sequencer():
    includes = {}
    for deck in sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "spice").glob("*.sp")):
        for line in deck.read_text().splitlines():
            match = re.match(r"\.include\s+(build/seq/\S+)", line, re.IGNORECASE)
            if match:
                includes[deck.name] = match.group(1)
    assert {"read.sp", "macro_pins.sp", "powerup.sp", "model_path.sp"} <= set(includes)
    assert set(includes.values()) == {ROUTED}


def test_flow_clocks_the_access_registers_from_the_pin():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert re.search(r"^export POST_CTS_TCL = \$\(HONBIT_ROOT\)/flow/pin_clock\.tcl$", config, re.MULTILINE)
    assert "flow/pin_clock.tcl" in (ROOT / "Makefile").read_text()


OUTPUT_PINS = {"Y", "X", "Q", "Q_N", "L_HI", "L_LO"}


def loads(netlist):
    """Input pins and output ports on each net of a gate netlist."""
    text = netlist.read_text()
    count = {}
    for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", text):
        if pin not in OUTPUT_PINS:
            count[net.strip()] = count.get(net.strip(), 0) + 1
    for declaration in re.findall(r"^\s*output\s+(?:\[\d+:\d+\]\s*)?([^;]+);", text, re.MULTILINE):
        for port in declaration.split(","):
            count[port.strip()] = count.get(port.strip(), 0) + 1
    return count


def test_both_access_registers_survive_synthesis_within_the_fanout_limit(tmp_path):
    subprocess.run([str(ROOT / "scripts" / "synth_seq.sh"), str(tmp_path)], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    netlist = tmp_path / "honbit_seq.v"
    registers = re.findall(r"sg13g2_dfrbpq_1 \S+ \(\s*\.CLK\(clk\),\s*\.D\(en\),\s*\.Q\((\w+)\)", netlist.read_text())
    assert sorted(registers) == ["select_gate", "start"]
    count = loads(netlist)
    assert count["start"] <= 8 and count["select_gate"] <= 8
