"""Known answers for riglume.rules (wide-metal space and LU.b as the kit's rule table states them)
and the inputs it must refuse. The GDS files are drawn here with klayout.db."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402
from riglume.rules import RulesError, check, kit_rules, main  # noqa: E402

M5, M2, ACTIV, PSD, NWELL = (67, 0), (10, 0), (1, 0), (14, 0), (31, 0)


def um(v):
    return int(round(v * 1000))


def draw(path, boxes, tops=1):
    """A top cell 'blk' holding the boxes [(layer, x1, y1, x2, y2)] in um; tops=2 adds a second
    top cell."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("blk")
    for (layer, x1, y1, x2, y2) in boxes:
        top.shapes(ly.layer(*layer)).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    if tops == 2:
        other = ly.create_cell("other")
        other.shapes(ly.layer(*M2)).insert(kdb.Box(0, 0, um(1), um(1)))
    ly.write(str(path))
    return str(path)


@pytest.fixture(scope="module")
def rules():
    return kit_rules()


def rules_of(found):
    return sorted(r for r, _, _ in found)


def test_kit_values(rules):
    assert rules["M5.f"] == (10.0, 10.0, 0.6)
    assert rules["M1.e"] == (0.3, 1.0, 0.22)
    assert rules["M3.e"] == (0.39, 1.0, 0.24)
    assert rules["LU.b"] == 20.0


@pytest.mark.parametrize("gap, want", [(0.4, ["M5.f"]), (0.59, ["M5.f"]), (0.6, [])])
def test_two_wide_plates(tmp_path, rules, gap, want):
    # two Metal5 plates 22.7 and 14.7 um wide, facing over 15.9 um (the case the kit's deck passed)
    f = draw(tmp_path / "a.gds", [(M5, -0.6, -0.6, 22.1, 25.3), (M5, 22.1 + gap, -0.6, 36.8 + gap, 15.3)])
    assert rules_of(check(f, rules)) == want


def test_narrow_line_beside_wide_plate(tmp_path, rules):
    # a 0.5 um line 0.4 um beside a 12 um plate over 15 um: Mn.f; the same line beside a line
    # 9 um wide: 0.4 um passes Mn.e's 0.24 um
    f = draw(tmp_path / "b.gds", [(M2, 0, 0, 12, 15), (M2, 12.4, 0, 12.9, 15)])
    assert rules_of(check(f, rules)) == ["M2.f"]
    f = draw(tmp_path / "c.gds", [(M2, 0, 0, 9, 15), (M2, 9.4, 0, 9.9, 15)])
    assert check(f, rules) == []


def test_short_run_and_narrow_lines(tmp_path, rules):
    # wide plates facing over 8 um only, and two 0.3 um lines 0.22 um apart (Mn.e needs a line
    # over 0.39 um): no marker; the same lines 0.5 um wide: Mn.e
    f = draw(tmp_path / "d.gds", [(M5, 0, 0, 12, 8), (M5, 12.4, 0, 24.4, 8)])
    assert check(f, rules) == []
    f = draw(tmp_path / "e.gds", [(M2, 0, 0, 0.3, 5), (M2, 0.52, 0, 0.82, 5)])
    assert check(f, rules) == []
    f = draw(tmp_path / "f.gds", [(M2, 0, 0, 0.5, 5), (M2, 0.72, 0, 1.22, 5)])
    assert rules_of(check(f, rules)) == ["M2.e"]


def test_notch_beside_wide_part(tmp_path, rules):
    # one polygon: a 12 um plate and a 0.5 um arm folded back 0.4 um beside it over 15 um
    f = draw(tmp_path / "g.gds", [(M5, 0, 0, 12, 15), (M5, 0, 15, 12.9, 16), (M5, 12.4, 0, 12.9, 15)])
    assert rules_of(check(f, rules)) == ["M5.f"]


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def test_latchup_every_part(tmp_path, rules):
    # n+ Activ 30 um long with a tie at one end: its far 10 um is over 20 um away, although the
    # shape touches the tie's reach (the deck's test passes it)
    f = draw(tmp_path / "h.gds", [(ACTIV, 2, 0, 32, 2)] + tie(0, 0, 1, 2))
    found = check(f, rules)
    assert rules_of(found) == ["LU.b"]
    assert found[0][1][0] > 21.0
    f = draw(tmp_path / "i.gds", [(ACTIV, 2, 0, 32, 2)] + tie(0, 0, 1, 2) + tie(33, 0, 34, 2))
    assert check(f, rules) == []
    # the same n+ Activ inside an NWell is an n-well tie, not in the p-well
    f = draw(tmp_path / "j.gds", [(ACTIV, 2, 0, 32, 2), (NWELL, 1.4, -1, 33, 3)] + tie(0, 0, 1, 2))
    assert check(f, rules) == []


def test_refusals(tmp_path, rules, monkeypatch):
    with pytest.raises(RulesError):
        check(str(tmp_path / "missing.gds"), rules)
    f = draw(tmp_path / "k.gds", [(M2, 0, 0, 1, 1)], tops=2)
    with pytest.raises(RulesError):
        check(f, rules)
    assert main([f]) == 2
    assert main([]) == 2
    with pytest.raises(RulesError):
        check(draw(tmp_path / "empty.gds", []), rules)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RulesError):
        kit_rules()
    assert main([draw(tmp_path / "l.gds", [(M2, 0, 0, 1, 1)])]) == 2


def test_exit_codes(tmp_path):
    good = draw(tmp_path / "m.gds", [(M5, 0, 0, 12, 15), (M5, 12.6, 0, 24.6, 15)])
    bad = draw(tmp_path / "n.gds", [(M5, 0, 0, 12, 15), (M5, 12.4, 0, 24.4, 15)])
    assert main([good]) == 0
    assert main([good, bad]) == 1
