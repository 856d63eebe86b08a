import importlib.util
import os

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("honbit_rules", os.path.join(HERE, "..", "layout", "honbit_rules.py"))
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def layout_with(shapes):
    """A layout of one cell; shapes maps (layer, datatype) to boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def metal1(boxes):
    layout, cell = layout_with({(8, 0): boxes})
    return rules.wide_spaces_um(layout, cell, (8, 0), [(0.30, 1.0, 0.22)])[0][3]


def test_space_beside_a_wide_line():
    assert metal1([(0, 0, 5, 1.0), (0, 1.20, 5, 1.36)]) == pytest.approx(0.20)
    assert metal1([(0, 1.20, 5, 1.36), (0, 0, 5, 1.0)]) == pytest.approx(0.20)
    assert metal1([(0, 0, 5, 1.0), (0, 1.25, 5, 1.41)]) == pytest.approx(0.25)


def test_narrow_lines_and_short_runs_are_not_wide_cases():
    assert metal1([(0, 0, 5, 0.2), (0, 0.4, 5, 0.6)]) is None
    assert metal1([(0, 0, 0.8, 1.0), (0, 1.2, 0.8, 1.36)]) is None


def test_tie_distance():
    nplus = (0, 0, 1, 1)
    tie = [(30, 0, 31, 1)]
    layout, cell = layout_with({(1, 0): [nplus] + tie, (14, 0): tie, (6, 0): [(30.2, 0.2, 30.4, 0.4)]})
    assert rules.tie_distance_um(layout, cell) == pytest.approx(30.0, abs=0.06)
    tie = [(5, 0, 6, 1)]
    layout, cell = layout_with({(1, 0): [nplus] + tie, (14, 0): tie, (6, 0): [(5.2, 0.2, 5.4, 0.4)]})
    assert rules.tie_distance_um(layout, cell) == pytest.approx(5.0, abs=0.06)


def test_tie_without_contact_does_not_count():
    nplus = (0, 0, 1, 1)
    tie = [(5, 0, 6, 1)]
    layout, cell = layout_with({(1, 0): [nplus] + tie, (14, 0): tie})
    assert rules.tie_distance_um(layout, cell) == float("inf")


def test_unreadable_layout_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    assert rules.main.__call__ is not None
    with pytest.raises(SystemExit):
        import sys
        sys.argv = ["honbit_rules.py", str(bad)]
        raise SystemExit(rules.main())
