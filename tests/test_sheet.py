"""riglume.sheet: the worst of a corner's values in both orders, and the inputs it must refuse."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume import sheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sheet"


@pytest.mark.parametrize("values", [[3.0, 8.5], [8.5, 3.0]])
def test_worst_of_a_max_row(values):
    assert sheet.worst_at_corner({"max": 20}, values) == 8.5


@pytest.mark.parametrize("values", [[11.6, 16.3], [16.3, 11.6]])
def test_worst_of_a_min_row(values):
    assert sheet.worst_at_corner({"min": 11}, values) == 11.6


def test_read_values_groups_samples_under_their_corner():
    found = sheet.read_values(CASES / "values.csv")
    assert found["zt"] == {"tt": [72.7], "slow": [73.5]}
    assert found["offset"] == {"tt": [3.0, 8.5]}


@pytest.mark.parametrize("name", ["garbled.csv", "not_values.csv", "missing.csv"])
def test_read_values_refuses(name):
    with pytest.raises(sheet.SheetError):
        sheet.read_values(CASES / name)


def test_row_needs_every_corner():
    spec = {"name": "zt", "min": 70, "unit": "dBOhm"}
    with pytest.raises(sheet.SheetError, match="no value at fast, fast_wcs"):
        sheet.row_lines([spec], sheet.read_values(CASES / "values.csv"), {"zt": ("pass", "")}, "extracted core", "run")


def test_row_needs_signoffs_status():
    spec = {"name": "zt", "min": 70, "unit": "dBOhm", "corners": ["tt", "slow"]}
    with pytest.raises(sheet.SheetError, match="no item"):
        sheet.row_lines([spec], sheet.read_values(CASES / "values.csv"), {}, "extracted core", "run")


def test_row_line_least_typical_largest():
    spec = {"name": "zt", "min": 70, "unit": "dBOhm", "corners": ["tt", "slow"], "about": "Zt"}
    line, = sheet.row_lines([spec], sheet.read_values(CASES / "values.csv"), {"zt": ("pass", "")},
                            "extracted core", "run")
    assert "| 72.70 (tt) | 72.70 | 73.50 (slow) |" in line and ">= 70 dBOhm" in line


def test_unknown_table_fails():
    with pytest.raises(sheet.SheetError, match="no table named nothing"):
        sheet.render("text\n{{nothing}}\n", {})


def test_readme_needs_its_markers():
    with pytest.raises(sheet.SheetError, match="no lines"):
        sheet.readme("no markers here\n", {})


def test_model_rows_get_the_model_view():
    spec = {"name": "model_bw", "max": 10, "unit": "%", "corners": ["tt", "slow"]}
    values = {"model_bw": {"tt": [3.3], "slow": [5.2]}}
    line, = sheet.row_lines([spec], values, {"model_bw": ("pass", "")}, sheet.VIEW_TIA, "run")
    assert f"| {sheet.VIEW_MODEL} | run | pass |" in line


def test_drawn_table_of_the_macro():
    report = json.loads((CASES / "report_macro.json").read_text())
    lines = sheet.drawn_table(report, "tia", "macro area", "run m", "report_macro.json")
    assert "| macro area | 176024 um2 | run m |" in lines
    assert "| extracted wiring capacitance | 812.5 fF | run m |" in lines
    assert any(line.startswith("| faults | pass: macro_fb_open caught") for line in lines)
    assert lines[-1] == "| verdict | SIGNOFF PASS | run m |"


def test_drawn_table_needs_every_check():
    report = json.loads((CASES / "report_macro.json").read_text())
    del report["checks"]["lvs"]
    with pytest.raises(sheet.SheetError, match="no check lvs"):
        sheet.drawn_table(report, "tia", "macro area", "run m", "report_macro.json")
    with pytest.raises(sheet.SheetError, match="no tia_core.area_um2"):
        sheet.drawn_table(report, "tia_core", "core area", "run m", "report_macro.json")


def test_source_names_the_three_runs_and_their_views():
    text, = sheet.source_text({"verdict_tia": "SIGNOFF OPEN", "verdict_core": "SIGNOFF PASS",
                               "verdict_macro": "SIGNOFF PASS", "commit": "0000000"})
    for part in ("signoff/tia.toml` (verdict SIGNOFF OPEN; view: leaves extracted)",
                 "signoff/tia_core.toml` (verdict SIGNOFF PASS; view: extracted core)",
                 "signoff/macro.toml` (verdict SIGNOFF PASS; view: macro extracted)", "commit 0000000"):
        assert part in text
