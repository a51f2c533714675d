import sys
from pathlib import Path

import pytest

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)


def write(folder, shapes, name="probe"):
    """A GDS of one top cell from (layer, x1, y1, x2, y2) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *corners in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted substrate tie of 1 um square with its lower-left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def found(path, rule):
    return [item for item in rules.check(path) if item[0] == rule]


# LATCH-UP TIES

def test_tie_15_um_away_passes(tmp_path):
    path = write(tmp_path, [(ACTIV, 0, 0, 2, 2), *tie(16, 0)])
    assert found(path, "LU.b") == []


def test_tie_25_um_away_fails(tmp_path):
    path = write(tmp_path, [(ACTIV, 0, 0, 2, 2), *tie(26, 0)])
    violations = found(path, "LU.b")
    assert len(violations) == 1
    assert 25.5 < violations[0][2] < 27.5


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, 0, 0, 2, 2), *tie(5, 0)]
    path = write(tmp_path, [shape for shape in shapes if shape[0] != CONT])
    assert len(found(path, "LU.b")) == 1


def test_strip_tied_at_one_end_fails_at_the_far_end(tmp_path):
    path = write(tmp_path, [(ACTIV, 0, 0, 30, 1), *tie(-2, 0)])
    violations = found(path, "LU.b")
    assert len(violations) == 1
    rule, place, distance = violations[0]
    assert place.x > 20 and distance > 29


def test_strip_tied_at_both_ends_passes(tmp_path):
    path = write(tmp_path, [(ACTIV, 0, 0, 30, 1), *tie(-2, 0), *tie(31, 0)])
    assert found(path, "LU.b") == []


def test_n_plus_inside_a_well_is_not_judged(tmp_path):
    path = write(tmp_path, [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3), *tie(40, 0)])
    assert found(path, "LU.b") == []


# WIDE-LINE SPACING

CASES = [
    # rule, layer, wide line (width, length), least space
    ("M1.e", (8, 0), 0.5, 5.0, 0.22),
    ("M2.e", (10, 0), 0.5, 5.0, 0.24),
    ("M3.e", (30, 0), 0.5, 5.0, 0.24),
    ("M4.e", (50, 0), 0.5, 5.0, 0.24),
    ("M5.e", (67, 0), 0.5, 5.0, 0.24),
    ("M1.f", (8, 0), 11.0, 12.0, 0.6),
    ("M3.f", (30, 0), 11.0, 12.0, 0.6),
    ("TM2.bR", (134, 0), 6.0, 60.0, 5.0),
]


def pair(layer, width, length, space, wide_first, vertical=False):
    """A wide line and a narrow 0.2 um neighbour of the same length, `space` apart, the wide one below
    (or left of) the narrow one when wide_first."""
    thicknesses = [width, 0.2] if wide_first else [0.2, width]
    shapes, position = [], 0.0
    for thickness in thicknesses:
        x1, y1, x2, y2 = 0.0, position, length, position + thickness
        shapes.append((layer, y1, x1, y2, x2) if vertical else (layer, x1, y1, x2, y2))
        position += thickness + space
    return shapes


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("rule, layer, width, length, space", CASES)
def test_space_just_under_the_rule_fails(tmp_path, rule, layer, width, length, space, wide_first):
    path = write(tmp_path, pair(layer, width, length, space - 0.01, wide_first))
    violations = found(path, rule)
    assert violations and all(abs(gap - (space - 0.01)) < 1e-6 for _, _, gap in violations)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("rule, layer, width, length, space", CASES)
def test_space_just_over_the_rule_passes(tmp_path, rule, layer, width, length, space, wide_first):
    path = write(tmp_path, pair(layer, width, length, space + 0.01, wide_first))
    assert found(path, rule) == []


@pytest.mark.parametrize("wide_first", [True, False])
def test_vertical_lines_are_judged_too(tmp_path, wide_first):
    path = write(tmp_path, pair((10, 0), 0.5, 5.0, 0.23, wide_first, vertical=True))
    assert len(found(path, "M2.e")) >= 1


def test_two_narrow_lines_are_not_judged(tmp_path):
    path = write(tmp_path, [((8, 0), 0, 0, 5, 0.3), ((8, 0), 0, 0.5, 5, 0.8)])
    assert found(path, "M1.e") == []


def test_short_run_is_not_judged(tmp_path):
    path = write(tmp_path, [((10, 0), 0, 0, 5, 0.5), ((10, 0), 2, 0.7, 2.9, 0.9)])
    assert found(path, "M2.e") == []


def test_run_over_one_um_is_judged(tmp_path):
    path = write(tmp_path, [((10, 0), 0, 0, 5, 0.5), ((10, 0), 2, 0.7, 3.1, 0.9)])
    assert len(found(path, "M2.e")) == 1


def test_ten_um_rule_needs_ten_um_of_width(tmp_path):
    path = write(tmp_path, [((30, 0), 0, 0, 12, 9.5), ((30, 0), 0, 9.8, 12, 10.0)])
    assert found(path, "M3.f") == []
    assert found(path, "M3.e") == []


# INPUTS

def test_clean_file_passes_and_returns_zero(tmp_path, capsys):
    path = write(tmp_path, [(ACTIV, 0, 0, 2, 2), *tie(5, 0), ((10, 0), 0, 0, 5, 0.5)])
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().endswith("rules: PASS")


def test_violation_returns_one_with_its_place(tmp_path, capsys):
    path = write(tmp_path, [(ACTIV, 0, 0, 2, 2), *tie(26, 0)])
    assert rules.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "LU.b at (" in out and "FAIL" in out


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream format")
    assert rules.main([str(path)]) == 2


def test_no_file_named_fails():
    assert rules.main([]) == 2
