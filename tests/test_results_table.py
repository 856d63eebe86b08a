import pytest

from scripts.results_table import render, rows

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


def test_rows_in_order_without_the_corner_list():
    names = [name for name, _, _ in rows(REPORT)]
    assert names == ["read_access", "standby_leakage", "fault seq_fault"]


def test_render_keeps_each_result_on_one_line():
    text = render(REPORT, "honbit", "the final CI run")
    assert "Verdict of that run: OPEN" in text
    assert "     - 600 nA (at most 512) at ff_hot" in text


def test_report_without_spec_fails():
    with pytest.raises(SystemExit):
        rows({"checks": {}})
    with pytest.raises(SystemExit):
        rows({"checks": {"spec": {"items": [{"name": "corners", "status": "pass", "text": ""}]}}})


def test_readme_table_between_markers():
    from scripts.results_table import render_markdown, replace_between
    table = render_markdown(REPORT, "the final CI run")
    text = replace_between("a\n<!-- results begin -->\nstale table\n<!-- results end -->\nb\n", table)
    assert "stale table" not in text and "| `standby_leakage` | fail |" in text and text.endswith("b\n")
    with pytest.raises(SystemExit):
        replace_between("no markers", table)


def test_stretch_rows_from_the_notes():
    report = {"checks": {"spec": {
        "items": [{"name": "read_access", "status": "pass", "text": "14.5 ns"}],
        "notes": ["read_access: the specification sets read access",
                  "stretch row function_0v6, missed on the schematic: 4 bits (at most 0) at tt",
                  "stretch row leakage_array, met on the schematic: 129.3 nA (at most 160) at ff_hot"],
    }}}
    table = rows(report)
    assert table[1] == ("function_0v6", "stretch, missed", "4 bits (at most 0) at tt (on the schematic)")
    assert table[2][:2] == ("leakage_array", "stretch, met")
    assert len(table) == 3
