"""riglume.mim: the MIM area of a hierarchy with a known answer, and the inputs it must refuse."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume.mim import MimError, main, mim_devices, read_subckts, shares  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mim"


def test_known_hierarchy():
    # leaf: 2 x 30 x 40 um + 5 x 5 um = 2425 um2; top holds it once and m=3 (4 in all) and a
    # 10 x 20 um cap of its own: 9700 + 200 = 9900 um2.
    devices = mim_devices(read_subckts([CASES / "top.spice"]), "top")
    got = shares(devices)
    assert got["leaf"] == pytest.approx(4 * 2425.0)
    assert got["top"] == pytest.approx(200.0)
    assert sum(got.values()) == pytest.approx(9900.0)
    by_path = {path: (m, area) for _, path, _, _, m, area in devices}
    assert by_path["XL2.XC1"] == (pytest.approx(6.0), pytest.approx(7200.0))  # m=2 under m=3
    assert by_path["XL1.XC2"][1] == pytest.approx(25.0)


def test_printed_figures(capsys):
    assert main(["--top", "top", str(CASES / "top.spice")]) == 0
    lines = [ln for ln in capsys.readouterr().out.splitlines() if not ln.startswith("#")]
    assert lines == ["mim_leaf_um2 = 9700.0", "mim_top_um2 = 200.0", "mim_um2 = 9900.0"]  # blocks as met


@pytest.mark.parametrize("case, words", [
    ("missing_leaf.spice", "neither defined nor a kit device"),
    ("garbled_w.spice", "not a number"),
    ("no_l.spice", "has no l"),
    ("no_ends.spice", "no .ends"),
    ("twice.spice", "defined twice"),
    ("no_mim.spice", "no cap_cmim"),
    ("absent.spice", "cannot read"),
])
def test_refused(case, words):
    with pytest.raises(MimError, match=words):
        mim_devices(read_subckts([CASES / case]), "top")


def test_refused_exits_nonzero(capsys):
    assert main(["--top", "top", str(CASES / "garbled_w.spice")]) == 1
    assert "not a number" in capsys.readouterr().err
    assert main(["--top", "other", str(CASES / "top.spice")]) == 1
