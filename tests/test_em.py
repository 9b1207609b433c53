"""Known answers for riglume.em, the worst picked in both orders, and the inputs it must refuse.
The GDS files are drawn here with klayout.db: a Metal2 strap and a Via2 array, each marked."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402
from riglume.em import EmError, figures, measure_gds, read_runs, table, main  # noqa: E402


def um(v):
    return int(round(v * 1000))


def draw(path, marks, extra=()):
    """A top cell 'blk' with a 1 um x 20 um Metal2 strap at the origin, a 2 x 3 Via2 array
    between a Metal2 and a Metal3 pad at (30, 0), and the given text marks on 63/0."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("blk")
    m2, m3, v2, text = (ly.layer(10, 0), ly.layer(30, 0), ly.layer(29, 0), ly.layer(63, 0))
    top.shapes(m2).insert(kdb.Box(um(0), um(-0.5), um(20), um(0.5)))
    top.shapes(m2).insert(kdb.Box(um(29), um(-1), um(31), um(1)))
    top.shapes(m3).insert(kdb.Box(um(29), um(-1), um(31), um(1)))
    for i in range(2):
        for j in range(3):
            x, y = 29.4 + i * 0.6, -0.6 + j * 0.5
            top.shapes(v2).insert(kdb.Box(um(x), um(y), um(x + 0.19), um(y + 0.19)))
    for layer, box in extra:
        top.shapes(ly.layer(*layer)).insert(kdb.Box(*[um(v) for v in box]))
    for s, x, y in marks:
        top.shapes(text).insert(kdb.Text(s, kdb.Trans(um(x), um(y))))
    ly.write(str(path))
    return path


def write_runs(folder, runs):
    for name, figs in runs.items():
        d = folder / name
        d.mkdir(parents=True)
        (d / "run.log").write_text("Note: op\n" + "".join(f"{k} = {v:.10e}\n" for k, v in figs.items()))
    return folder


MARKS = [("em blk.strap M2 i_strap", 10, 0), ("em blk.cuts V2 i_cuts", 30, 0)]


def test_known_strap_and_array(tmp_path):
    got = {m.name: (value, cap) for m, value, cap, _ in measure_gds(draw(tmp_path / "a.gds", MARKS))}
    assert got["blk.strap"] == (pytest.approx(1.0), pytest.approx(2.0))    # 1 um of Metal2: 2 mA
    assert got["blk.cuts"] == (6, pytest.approx(2.4))                      # 6 Via2 cuts: 2.4 mA


def test_narrow_metal_rule():
    from riglume.em import metal_capacity_ma
    assert metal_capacity_ma("M2", 0.25) == pytest.approx(0.6)
    assert metal_capacity_ma("M1", 0.3) == pytest.approx(0.36)
    assert metal_capacity_ma("M1", 2.0) == pytest.approx(2.0)
    assert metal_capacity_ma("TM1", 2.0) == pytest.approx(30.0)


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_worst_run_in_both_orders(tmp_path, order):
    measured = measure_gds(draw(tmp_path / "a.gds", MARKS))
    values = {"tt": {"i_strap": 1.0e-3, "i_cuts": 0.5e-3}, "fast": {"i_strap": -1.5e-3, "i_cuts": 0.2e-3}}
    runs = {name: values[name] for name in order}
    rows = {r[0]: r for r in table(measured, runs)}
    assert rows["blk.strap"][5] == pytest.approx(1.5) and rows["blk.strap"][6] == "fast"
    assert rows["blk.strap"][7] == pytest.approx(0.25)
    assert rows["blk.cuts"][6] == "tt" and rows["blk.cuts"][7] == pytest.approx(1 - 0.5 / 2.4)
    # least margin first, whatever the order of the runs
    assert table(measured, runs)[0][0] == "blk.strap"


def test_cli_fails_under_margin(tmp_path):
    gds = draw(tmp_path / "a.gds", MARKS)
    runs = write_runs(tmp_path / "runs", {"tt": {"i_strap": 1.7e-3, "i_cuts": 0.1e-3}})
    assert main([str(runs), str(gds), "--corners", "tt"]) == 1      # 1.7 of 2 mA: 15%
    runs2 = write_runs(tmp_path / "runs2", {"tt": {"i_strap": 1.5e-3, "i_cuts": 0.1e-3}})
    out = tmp_path / "t.md"
    assert main([str(runs2), str(gds), "--corners", "tt", "--out", str(out)]) == 0
    assert "Worst margin: 25.0% (blk.strap" in out.read_text()


@pytest.mark.parametrize("runs, text", [
    ({"tt": {"i_strap": 1e-3}}, "prints no i_cuts"),
    ({"tt": {"i_strap": 1e-3, "i_cuts": 1e-4, "i_other": 1e-4}}, "which no em mark names"),
])
def test_runs_and_marks_must_agree(tmp_path, runs, text):
    measured = measure_gds(draw(tmp_path / "a.gds", MARKS))
    with pytest.raises(EmError, match=text):
        table(measured, runs)


@pytest.mark.parametrize("marks, text", [
    ([("em blk.strap M2 i_strap", 40, 5)], "is on no M2"),
    ([("em blk.cuts V2 i_cuts", 10, 0)], "on no M2 under M3"),
    ([("em blk.strap M9 i_strap", 10, 0)], "names the layer"),
    ([("em blk.strap", 10, 0)], "garbled em mark"),
    ([("em blk.strap M2 i_strap", 10, 0), ("em blk.strap M2 i_strap", 12, 0)], "named twice"),
])
def test_garbled_or_misplaced_marks_fail(tmp_path, marks, text):
    with pytest.raises(EmError, match=text):
        table(measure_gds(draw(tmp_path / "a.gds", marks)), {"tt": {"i_strap": 1e-3}})


def test_array_without_cuts_fails(tmp_path):
    marks = [("em blk.pad V3 i_pad", 30, 0)]
    gds = draw(tmp_path / "a.gds", marks, extra=[((50, 0), (29, -1, 31, 1))])
    with pytest.raises(EmError, match="has no V3 cut"):
        measure_gds(gds)


@pytest.mark.parametrize("log, text", [
    (None, "no run log"),
    ("i_strap = 1e-3\nError: no such vector\n", "ngspice error"),
    ("i_strap = nan\n", "i_strap = nan"),
    ("i_strap = 1e-3\ni_strap = 2e-3\n", "printed twice"),
    ("Note: nothing\n", "no figures"),
])
def test_bad_run_logs_fail(tmp_path, log, text):
    d = tmp_path / "runs" / "tt"
    d.mkdir(parents=True)
    if log is not None:
        (d / "run.log").write_text(log)
    with pytest.raises(EmError, match=text):
        read_runs(tmp_path / "runs")


def test_missing_corner_and_gds_fail(tmp_path):
    runs = write_runs(tmp_path / "runs", {"tt_ipd_0.0": {"i_strap": 1e-3}})
    assert read_runs(runs, ["tt"])
    with pytest.raises(EmError, match="no run at corner fast"):
        read_runs(runs, ["tt", "fast"])
    with pytest.raises(EmError, match="no GDS"):
        measure_gds(tmp_path / "none.gds")
    (tmp_path / "junk.gds").write_text("not a GDS")
    with pytest.raises(EmError, match="not a readable GDS"):
        measure_gds(tmp_path / "junk.gds")


def test_figures_from_mark_lists(tmp_path):
    lst = tmp_path / "b.marks"
    lst.write_text("b.x_m1 M1 abs(@q.x[ic])\nb.x_v1 V1 abs(@q.x[ic])\n")
    text = figures([lst])
    assert "let b_x_m1 = abs(@q.x[ic])" in text and "print b_x_m1 b_x_v1" in text
    lst.write_text("b.x_m1 M7 abs(@q.x[ic])\n")
    with pytest.raises(EmError, match="garbled mark line"):
        figures([lst])
    with pytest.raises(EmError, match="no mark list"):
        figures([tmp_path / "none.marks"])


def test_cli_reports_errors(tmp_path):
    done = subprocess.run([sys.executable, "-m", "riglume.em", str(tmp_path / "none"), str(tmp_path / "a.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "em: error: no runs folder" in done.stderr
