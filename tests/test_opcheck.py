"""riglume.opcheck: the worst difference found in both orders, and the inputs it must refuse."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume.opcheck import OpCheckError, compare, main, markdown, read_values  # noqa: E402


def values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},x,schematic\n" for r, w, v in rows))
    return path


A = [("a0", "tt", 16.40), ("a0", "fast", 13.92), ("bw", "tt", 579.6)]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_place_in_both_orders(tmp_path, order):
    b = [("a0", "tt", 16.39), ("a0", "fast", 11.64), ("bw", "tt", 579.6)]
    rows = list(zip(A, b))[::(1 if order else -1)]
    ra = read_values(values(tmp_path / "a.csv", [x for x, _ in rows]))
    rb = read_values(values(tmp_path / "b.csv", [y for _, y in rows]))
    out = {r[0]: r for r in compare(ra, rb)}
    assert out["a0"][3] == "fast" and out["a0"][2] == pytest.approx((13.92 - 11.64) / 13.92)
    assert out["bw"][2] == 0.0


def test_cli_verdict(tmp_path):
    a = values(tmp_path / "a.csv", A)
    close = values(tmp_path / "b.csv", [("a0", "tt", 16.41), ("a0", "fast", 13.93), ("bw", "tt", 580.0)])
    far = values(tmp_path / "c.csv", [("a0", "tt", 16.41), ("a0", "fast", 13.0), ("bw", "tt", 580.0)])
    assert main([str(a), str(close)]) == 0
    assert main([str(a), str(far)]) == 1


@pytest.mark.parametrize("text, msg", [
    ("row,where,value\na0,tt,nan\n", "nan"),
    ("row,where,value\na0,tt,\n", "value ''"),
    ("name,value\na0,1\n", "not signoff's values.csv"),
    ("row,where,value\n", "no values"),
])
def test_garbled_files_fail(tmp_path, text, msg):
    (tmp_path / "v.csv").write_text(text)
    with pytest.raises(OpCheckError, match=msg):
        read_values(tmp_path / "v.csv")


def test_missing_and_unmatched_fail(tmp_path):
    with pytest.raises(OpCheckError, match="no values file"):
        read_values(tmp_path / "none.csv")
    a = read_values(values(tmp_path / "a.csv", A))
    b = read_values(values(tmp_path / "b.csv", A[:2]))
    with pytest.raises(OpCheckError, match="differ in what they measured"):
        compare(a, b)


def test_percent_rows_compare_in_points(tmp_path):
    """model_bw is the model's bandwidth error in percent: 1.20 against 1.60 is 0.4 points (within
    0.5), not 25%; 1.2 against 1.8 is 0.6 points (outside)."""
    def pct(path, v):
        path.write_text("row,where,value,unit,netlist\n" f"model_bw,fast,{v},%,extracted\n")
        return read_values(path)
    a = pct(tmp_path / "a.csv", 1.20)
    (row,) = compare(a, pct(tmp_path / "b.csv", 1.60))
    assert row[2] == pytest.approx(0.004)
    (row,) = compare(a, pct(tmp_path / "c.csv", 1.80))
    assert row[2] == pytest.approx(0.006)
    assert "0.600 points" in markdown([row], ("a", "b")) and "| NO |" in markdown([row], ("a", "b"))


def test_unit_mismatch_fails(tmp_path):
    (tmp_path / "a.csv").write_text("row,where,value,unit,netlist\nx,tt,1,%,s\n")
    (tmp_path / "b.csv").write_text("row,where,value,unit,netlist\nx,tt,1,V,s\n")
    with pytest.raises(OpCheckError, match="unit"):
        compare(read_values(tmp_path / "a.csv"), read_values(tmp_path / "b.csv"))
