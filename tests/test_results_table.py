import pytest

from scripts.results_table import netlists, render, rows

REPORT = {
    "name": "honbit",
    "verdict": "OPEN",
    "checks": {
        "spec": {"items": [
            {"name": "read_access", "status": "pass", "text": "14.5 ns (at most 15) at ss_cold"},
            {"name": "corners", "status": "pass", "text": "tt"},
            {"name": "standby_leakage", "status": "fail", "text": "600 nA (at most 512)\n at ff_hot"},
        ]},
        "faults": {"items": [{"name": "seq_fault", "status": "pass", "text": "caught by spec:sequencer_reset"}]},
    },
}


KINDS = {"read_access": "schematic", "standby_leakage": "schematic"}


def test_rows_in_order_without_the_corner_list():
    table = rows(REPORT, KINDS)
    assert [name for name, _, _, _ in table] == ["read_access", "standby_leakage", "fault seq_fault"]
    assert [netlist for _, _, netlist, _ in table] == ["schematic", "schematic", "patched copy"]


def test_row_without_values_is_not_run():
    assert rows(REPORT, {"read_access": "schematic"})[1][2] == "not run"


def test_render_keeps_each_result_on_one_line():
    text = render(REPORT, KINDS, "honbit", "the final CI run")
    assert "Verdict of that run: OPEN" in text
    assert "     - 600 nA (at most 512) at ff_hot" in text


def test_report_without_spec_fails():
    with pytest.raises(SystemExit):
        rows({"checks": {}}, KINDS)
    with pytest.raises(SystemExit):
        rows({"checks": {"spec": {"items": [{"name": "corners", "status": "pass", "text": ""}]}}}, KINDS)


def test_readme_table_between_markers():
    from scripts.results_table import render_markdown, replace_between
    table = render_markdown(REPORT, KINDS, "the final CI run")
    text = replace_between("a\n<!-- results begin -->\nstale table\n<!-- results end -->\nb\n", table)
    assert "stale table" not in text and "| `standby_leakage` | fail | schematic |" in text and text.endswith("b\n")
    with pytest.raises(SystemExit):
        replace_between("no markers", table)


def test_stretch_rows_from_the_notes():
    report = {"checks": {"spec": {
        "items": [{"name": "read_access", "status": "pass", "text": "14.5 ns"}],
        "notes": ["read_access: the specification sets read access",
                  "stretch row function_0v6, missed on the schematic: 4 bits (at most 0) at tt",
                  "stretch row leakage_array, met on the schematic: 129.3 nA (at most 160) at ff_hot"],
    }}}
    table = rows(report, {"function_0v6": "schematic"})
    assert table[1] == ("function_0v6", "stretch, missed", "schematic", "4 bits (at most 0) at tt")
    assert table[2][:2] == ("leakage_array", "stretch, met")
    assert len(table) == 3


def test_unread_stretch_note_fails():
    report = {"checks": {"spec": {"items": [{"name": "a", "status": "pass", "text": "1"}],
                                  "notes": ["stretch row b, waived for now"]}}}
    with pytest.raises(SystemExit):
        rows(report, {})


def test_netlists_from_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\nhold_snm,"tt vdd=0.75, 3sigma",300,mV,schematic\n'
                      'hold_snm,ss_cold,290,mV,extracted\nflow_routed,tt,0,violations,configured\n')
    assert netlists(str(values)) == {"hold_snm": "extracted, schematic", "flow_routed": "configured"}
    with pytest.raises(SystemExit):
        netlists(str(tmp_path / "missing.csv"))
    (tmp_path / "garbled.csv").write_text("row;value\nx;1\n")
    with pytest.raises(SystemExit):
        netlists(str(tmp_path / "garbled.csv"))
