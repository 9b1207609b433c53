"""The macro's helpers: make macro-rows' configuration (riglume/macro_rows.py), the vcas path by
hand (em/vcas_path.py), and the top cell's picture refusing what it cannot draw
(riglume/macro_plot.py)."""

import importlib.util
import io
import pathlib
import sys
import tomllib
from contextlib import redirect_stdout

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume import macro_rows  # noqa: E402


def _rows_config(monkeypatch):
    monkeypatch.chdir(ROOT)
    out = io.StringIO()
    with redirect_stdout(out):
        macro_rows.main()
    return out.getvalue()


def test_rows_config_keeps_rows_unchanged(monkeypatch):
    text = _rows_config(monkeypatch)
    cfg = tomllib.loads(text)
    assert cfg["include"] == "signoff/macro.limits.toml"
    assert [c["name"] for c in cfg["cell"]] == ["tia"]
    benches = {b["name"] for b in cfg["bench"]}
    assert benches.isdisjoint(macro_rows.LEFT_OUT)          # loop, model, mim, op, vcas_step
    with open(ROOT / "signoff" / "tia.toml", "rb") as f:
        tia = tomllib.load(f)
    with open(ROOT / tia["include"], "rb") as f:
        locked = tomllib.load(f)
    source = {r["name"]: r for r in locked["spec"] + tia["spec"]}
    for row in cfg["spec"]:
        want = {k: v for k, v in source[row["name"]].items() if k != "cell"}
        assert row == want                                   # names, figures, limits, samples unchanged
        assert row["figure"].split(".")[0] in benches
    # every row left out is named in the file's head, with its bench missing here
    kept = {r["name"] for r in cfg["spec"]}
    for name, row in source.items():
        if name not in kept:
            assert f"#   row {name} " in text
            assert row["figure"].split(".")[0] not in benches


def _vcas_path():
    spec = importlib.util.spec_from_file_location("vcas_path", ROOT / "em" / "vcas_path.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_vcas_path_bar():
    vp = _vcas_path()
    mean3, worst3 = vp.bar(vp.TYP)
    mean2, worst2 = vp.bar(vp.TYP, layers=("M2",))
    assert 0 < mean3 < worst3 and 0 < mean2 < worst2
    assert mean3 < mean2                                     # the top cell's doubling lowers it
    high3, _ = vp.bar(vp.HIGH)
    assert high3 > mean3                                     # the kit's high values raise it
    # hand bound for the Metal2 bar alone, emitters to its end: the mean emitter is 25.0 um from
    # x = 5.4 over 3.37 um, 7.42 squares at 0.088 Ohm; the solve adds the plate and the stack
    assert mean2 > 7.42 * 0.088


def test_vcas_path_section_names_its_budget():
    text = _vcas_path().section()
    assert "at most 2 Ohm" in text and "| typical |" in text and "| high |" in text


def test_macro_plot_refuses_missing_gds(tmp_path):
    import subprocess
    out = tmp_path / "tia.png"
    run = subprocess.run([sys.executable, str(ROOT / "riglume" / "macro_plot.py"), str(out),
                          str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert run.returncode == 2
    assert "no picture written" in run.stderr
    assert not out.exists()
