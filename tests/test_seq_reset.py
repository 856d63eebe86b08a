import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "seq_reset.sh"

PORTS = """module honbit_seq (clk, rst_n, en, we, addr, din, done, row_sel, word_sel, wdata, start, wl, wwl, rwl, rgnd, pre, sae);
  input clk, rst_n, en, we, done;
  input [5:0] addr;
  input [3:0] din;
  output [15:0] row_sel;
  output [3:0] word_sel, wdata;
  output start, wl, wwl, rwl, rgnd, pre, sae;
"""


def run(tmp_path, body, environment=None):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(PORTS + body + "endmodule\n")
    return subprocess.run([str(SCRIPT), str(netlist)], capture_output=True, text=True,
                          env=environment or os.environ.copy())


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert match, output
    return int(match.group(1))


def test_outputs_at_their_hold_values_count_nothing(tmp_path):
    result = run(tmp_path, "  assign {row_sel, word_sel, wdata, start, wl, wwl, rwl, sae} = '0;\n"
                           "  assign {rgnd, pre} = 2'b11;\n")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "wrong_outputs") == 0


def test_every_undriven_output_is_unknown(tmp_path):
    result = run(tmp_path, "")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 31


def test_an_output_off_its_hold_value_is_wrong_not_unknown(tmp_path):
    result = run(tmp_path, "  assign {row_sel, word_sel, wdata, start, wl, rwl, sae} = '0;\n"
                           "  assign {rgnd, pre, wwl} = 3'b111;\n")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "wrong_outputs") == 1


def test_wdata_following_an_unknown_din_after_release_is_excused(tmp_path):
    result = run(tmp_path, "  assign {row_sel, word_sel, start, wl, wwl, rwl, sae} = '0;\n"
                           "  assign {rgnd, pre} = 2'b11;\n"
                           "  assign wdata = rst_n ? din : 4'b0;\n")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([str(SCRIPT), str(tmp_path / "none.v")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_cell_models_fail(tmp_path):
    environment = os.environ.copy()
    environment["PDK_ROOT"] = str(tmp_path)
    result = run(tmp_path, "", environment)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_a_netlist_that_does_not_build_fails(tmp_path):
    result = run(tmp_path, "  sg13g2_no_such_cell broken (.A(clk));\n")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
