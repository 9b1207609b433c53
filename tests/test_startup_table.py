"""startup/table.py: every sample read, the worst found in both orders, and the inputs it must refuse."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "startup"))

import table  # noqa: E402


def values(path, rows, extra=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", "startup,slow,9.1,us,schematic", *extra]
    lines += [f"startup_mc,{c} sample {k},{v},us,schematic" for c, k, v in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def build(tmp_path, per_ramp):
    for name, text in (("commit", "abc1234"), ("date", "2026-12-23 19:00 UTC"), ("command", "`cmd`")):
        (tmp_path / f"{name}.txt").write_text(text + "\n")
    for ramp, rows in per_ramp.items():
        values(tmp_path / ramp / "spec" / "values.csv", rows)
    return tmp_path


def full(n, slow, fast):
    return [("slow", k, slow(k)) for k in range(1, n + 1)] + [("fast", k, fast(k)) for k in range(1, n + 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    rows = full(3, lambda k: [4.0, 30.5, 12.0][k - 1], lambda k: [2.0, 3.0, 7.5][k - 1])[::order]
    found, problems = table.read_values(values(tmp_path / "v.csv", rows), ["slow", "fast"], 3)
    assert problems == []
    assert table.worst(found["slow"]) == (2, 30.5)
    assert table.worst(found["fast"]) == (3, 7.5)


def test_pass_writes_every_sample(tmp_path):
    b = build(tmp_path, {"1u": full(4, lambda k: 10.0 + k, lambda k: 5.0), "1m": full(4, lambda k: 1.0, lambda k: 2.0)})
    out = tmp_path / "startup.md"
    assert table.main([str(b), str(out), "--ramps", "1u,1m", "--samples", "4"]) == 0
    text = out.read_text()
    assert "abc1234" in text and "every sample settles within 50 us" in text
    assert "| 4 | 14.000 | 5.000 | 1.000 | 2.000 |" in text
    assert "| worst | 14.000 (sample 4) |" in text


def test_over_the_limit_fails_and_stands(tmp_path):
    b = build(tmp_path, {"1u": full(2, lambda k: [12.0, 50.5][k - 1], lambda k: 5.0)})
    out = tmp_path / "startup.md"
    assert table.main([str(b), str(out), "--ramps", "1u", "--samples", "2"]) == 1
    assert "**50.500** (over)" in out.read_text() and "NOT MET" in out.read_text()


def test_missing_sample_fails(tmp_path):
    rows = [r for r in full(3, lambda k: 1.0, lambda k: 1.0) if r[:2] != ("fast", 2)]
    b = build(tmp_path, {"1u": rows})
    out = tmp_path / "startup.md"
    assert table.main([str(b), str(out), "--ramps", "1u", "--samples", "3"]) == 1
    assert "no value for sample(s) 2" in out.read_text()


def test_missing_run_fails(tmp_path):
    b = build(tmp_path, {"1u": full(1, lambda k: 1.0, lambda k: 1.0)})
    out = tmp_path / "startup.md"
    assert table.main([str(b), str(out), "--ramps", "1u,1m", "--samples", "1"]) == 1
    assert "cannot read" in out.read_text()


@pytest.mark.parametrize("bad", ["startup_mc,slow sample 1,abc,us,x", "startup_mc,slow sample 1,nan,us,x",
                                 "startup_mc,slow sample 1,1.0,us,x"])
def test_garbled_or_twice_refused(tmp_path, bad):
    path = values(tmp_path / "v.csv", full(1, lambda k: 1.0, lambda k: 1.0), extra=[bad])
    with pytest.raises(table.TableError):
        table.read_values(path, ["slow", "fast"], 1)


def test_not_values_csv_refused(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("garbage\n")
    with pytest.raises(table.TableError):
        table.read_values(path, ["slow"], 1)
