"""riglume.datasheet: the results files it writes, and the summary it reads from them."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume.datasheet import (SummaryError, footnote, keep, main, parse_figures,  # noqa: E402
                               parse_spreads, read_results, run, summarise)

CASES = ROOT / "tests" / "cases" / "datasheet"


def results_with(tmp_path, *names):
    """A results folder holding copies of the named case files."""
    for name in names:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_parse_figures():
    """name=value pairs; a repeated name keeps its order; anything else is None."""
    assert parse_figures("a=1, b=-2.5e-3") == {"a": 1, "b": -2.5e-3}
    assert parse_figures("pm_deg=83.6, fc_mhz=400, pm_deg=84.0") == {"pm_deg": 83.6, "fc_mhz": 400,
                                                                     "pm_deg#2": 84.0}
    assert parse_figures("ngspice: Error: Transient op failed, timestep too small") is None
    assert parse_figures("a=1, b=nan") is None
    assert parse_figures("") is None


def test_parse_spreads():
    """name=LEAST..LARGEST(sigma S); anything else is None."""
    assert parse_spreads("vos_mv=0.026418..9.2245(sigma 2.16)") == {"vos_mv": (0.026418, 9.2245, 2.16)}
    assert parse_spreads("vos_mv=0.02..9.2") is None
    assert parse_spreads("vos_mv=a..9.2(sigma 1)") is None


def test_read_results_corners():
    """Each corner's line is a run; the other lines are kept as printed."""
    found = read_results(CASES / "corners.txt")
    assert found["header"]["commit"] == "0000000" and found["header"]["exit status"] == "0"
    assert [(bench, corner) for bench, corner, _, _ in found["runs"]] == [
        ("vcm", "tt"), ("vcm", "slow"), ("vcm", "fast"), ("vcm", "fast_wcs")]
    assert found["runs"][2][2]["vcm_out_v"] == 0.77595
    assert found["other"] == ["Not a sign-off. Schematic of supply_filter, bias, pd_dummy; runs in "
                              "build/datasheet/vcm/spec"]


def test_read_results_refuses():
    """A file without the header, or without any run line, is an error."""
    with pytest.raises(SummaryError, match="no command"):
        read_results(CASES / "no_header.txt")
    with pytest.raises(SummaryError, match="no run line.*exit status 2"):
        read_results(CASES / "no_run_line.txt")


def test_summary_corners(tmp_path):
    """Least, typical, largest with their corners, the spread and every corner's value."""
    text, problems = summarise(results_with(tmp_path, "corners.txt"))
    assert problems == 0
    assert "| vcm_out_v | 0.776 (fast) | 0.8394 | 0.8889 (slow) | 0.1129 | 0.8394 | 0.8889 | 0.776 | 0.7951 |" in text
    assert "on commit 0000000, 2026-01-01 00:00 UTC, exit status 0" in text
    assert "None: every run printed its figures." in text


def test_summary_lists_failures(tmp_path):
    """A failed run, a missing corner and a non-zero exit are listed, the figures still shown."""
    text, problems = summarise(results_with(tmp_path, "failed.txt"))
    assert problems == 3
    assert "- failed.txt: the command exited 1" in text
    assert "- failed.txt: dclight slow: ngspice: Error: Transient op failed" in text
    assert "- failed.txt: dclight: no run line at fast_wcs" in text
    assert "| i_1db_ua | 200.1 (fast) | 215.6 | 215.6 (tt) | 15.45 | 215.6 | - | 200.1 | - |" in text


def test_summary_mismatch(tmp_path):
    """A mismatch run: signoff's least, largest and sigma, and the kept values' statistics."""
    text, problems = summarise(results_with(tmp_path, "mismatch.txt", "mismatch.values.csv"))
    assert problems == 0
    assert "| vos_mv | 1 | 4 | 1.29 | 4 | 2.5 | 2.5 | 4 | 4 (tt sample 3, row offset) |" in text
    (tmp_path / "mismatch.values.csv").unlink()
    text, problems = summarise(tmp_path)
    assert problems == 0 and "| vos_mv | 1 | 4 | 1.29 | - | - | - | - | - |" in text


def test_summary_unread(tmp_path):
    """Unreadable files are listed and counted, never skipped; an empty folder is an error."""
    with pytest.raises(SummaryError, match="no results file"):
        summarise(tmp_path)
    text, problems = summarise(results_with(tmp_path, "corners.txt", "no_header.txt", "no_run_line.txt"))
    assert problems == 2
    assert "- no_header.txt: no_header.txt: no command" in text
    assert "- no_run_line.txt: no_run_line.txt: no run line" in text


def test_summary_cli_exit(tmp_path):
    """The command writes summary.md and exits 1 when anything failed."""
    results_with(tmp_path, "corners.txt")
    assert main(["summary", str(tmp_path)]) == 0 and (tmp_path / "summary.md").exists()
    results_with(tmp_path, "failed.txt")
    assert main(["summary", str(tmp_path)]) == 1
    assert "dclight slow" in (tmp_path / "summary.md").read_text()


def test_run_keeps_failures(tmp_path):
    """The results file holds the header, every printed line and the exit status, also when
    the command fails or cannot start."""
    # the child flushes its stdout before it writes to stderr: a piped stdout is block-buffered,
    # and the order of the two streams is then the child's own (with PYTHONUNBUFFERED unset, as
    # in .ci/run's empty environment, 'oops' came first)
    status = run("x", [sys.executable, "-c", "import sys; print('vcm tt: a=1', flush=True); "
                       "print('oops', file=sys.stderr); sys.exit(3)"], results=tmp_path)
    assert status == 3
    lines = (tmp_path / "x.txt").read_text().splitlines()
    assert lines[0].startswith("# Generated by make datasheet-runs")
    assert lines[1].startswith("# command: ") and lines[2].startswith("# commit: ")
    assert lines[4] == "# exit status: 3"
    assert lines[5:] == ["vcm tt: a=1", "oops"]
    assert run("y", [str(tmp_path / "no-such-command")], results=tmp_path) == 127
    assert "cannot start" in (tmp_path / "y.txt").read_text()


def test_keep(tmp_path):
    """values.csv is copied under the run's own header; anything else is refused."""
    shutil.copy(CASES / "mismatch.txt", tmp_path / "m.txt")
    source = tmp_path / "values.csv"
    source.write_text("row,where,value,unit,netlist\noffset,tt sample 1,2,mV,schematic\n")
    path = keep("m", source, results=tmp_path)
    lines = path.read_text().splitlines()
    assert lines[1] == "# command: signoff sim signoff/tia.toml offset --corner tt --samples 4 -j 3 " \
                       "--out build/datasheet/offset4"
    assert lines[4:] == ["row,where,value,unit,netlist", "offset,tt sample 1,2,mV,schematic"]
    source.write_text("something else\n")
    with pytest.raises(SummaryError, match="not signoff's values.csv"):
        keep("m", source, results=tmp_path)
    with pytest.raises(SummaryError, match="No such file"):
        keep("none", source, results=tmp_path)


def test_footnote_names_the_run(tmp_path):
    """A curve's footnote names its run's command and commit; a run that failed, or has no
    record, gives no footnote (riglume.curves then draws nothing)."""
    shutil.copy(CASES / "corners.txt", tmp_path / "vcm.txt")
    note = footnote("vcm", tmp_path)
    assert "signoff sim datasheet/datasheet.toml vcm --samples 0" in note and "commit 0000000" in note
    assert note.startswith("leaves extracted")
    shutil.copy(CASES / "failed.txt", tmp_path / "dclight.txt")
    with pytest.raises(SummaryError, match="exited 1"):
        footnote("dclight", tmp_path)
    with pytest.raises(SummaryError, match="no record"):
        footnote("recovery", tmp_path)
