"""Do the small-signal rows depend on the operating-point recipe? (doc/failures.md, F15)

`make op-check` runs the small-signal benches (ac, noise, psr, loop, offset, model) of
signoff/tia.toml at every corner, with their mismatch samples, under two optran settings
(the configuration's [vars] optran and another given with -D optran=...), each into its own
folder. This compares the two runs' spec/values.csv (signoff's value of every row at every
corner and sample) and writes a table: for each row, the largest difference and where. A
row's difference is relative (|a - b| / max(|a|, |b|)), except for a row whose figure is itself
a relative error in percent (unit "%", such as model_bw: the model's bandwidth against the
transistors'): a 0.5% move of the transistors' figure moves it by about 0.5 points, so its
difference is taken in percentage points, |a - b| / 100.

    python3 -m riglume.opcheck A/values.csv B/values.csv --names "A label" "B label" [--out FILE]

Exits 0 when every row agrees within 0.5% at every corner and sample; 1 when one does not, or
on a missing or garbled file, a row or place that only one run has, or an unmeasured value.
"""

import argparse
import csv
import math
import pathlib
import sys

TOLERANCE = 0.005


class OpCheckError(Exception):
    pass


def read_values(path):
    """{(row, where, k): (value, unit)} from signoff's values.csv; k counts a row's values at one
    place (row a0 has one a side)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OpCheckError(f"no values file {path}")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise OpCheckError(f"{path}: not signoff's values.csv (columns {reader.fieldnames})")
        out = {}
        for n, rec in enumerate(reader, 2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise OpCheckError(f"{path}:{n}: {rec['row']} at {rec['where']}: value {rec['value']!r}") from None
            if not math.isfinite(value):
                raise OpCheckError(f"{path}:{n}: {rec['row']} at {rec['where']}: {value}")
            k = 0
            while (rec["row"], rec["where"], k) in out:
                k += 1
            out[(rec["row"], rec["where"], k)] = (value, (rec.get("unit") or "").strip())
    if not out:
        raise OpCheckError(f"{path}: no values")
    return out


def difference(va, vb, unit):
    """The difference that is held against TOLERANCE: in points for a figure in percent."""
    if unit == "%":
        return abs(va - vb) / 100.0
    return abs(va - vb) / max(abs(va), abs(vb)) if (va or vb) else 0.0


def compare(a, b):
    """Rows (row, places, worst relative difference, where, value in a, value in b), worst first."""
    if set(a) != set(b):
        only = sorted(set(a) ^ set(b))
        raise OpCheckError(f"the runs differ in what they measured: {only[:5]}")
    worst = {}
    for (row, where, k), (va, unit) in a.items():
        vb, unit_b = b[(row, where, k)]
        if unit != unit_b:
            raise OpCheckError(f"{row} at {where}: unit {unit!r} in one run, {unit_b!r} in the other")
        rel = difference(va, vb, unit)
        n, best = worst.get(row, (0, None))
        if best is None or rel > best[0]:
            best = (rel, where, va, vb, unit)
        worst[row] = (n + 1, best)
    rows = [(row, n, rel, where, va, vb, unit) for row, (n, (rel, where, va, vb, unit)) in worst.items()]
    rows.sort(key=lambda r: (-r[2], r[0]))
    return rows


def markdown(rows, names):
    lines = [f"| row | places | largest difference | where | {names[0]} | {names[1]} | within {TOLERANCE:.1%} |",
             "|---|---|---|---|---|---|---|"]
    for row, n, rel, where, va, vb, unit in rows:
        diff = f"{100 * rel:.3f} points" if unit == "%" else f"{rel:.3%}"
        lines.append(f"| {row} | {n} | {diff} | {where} | {va:.6g} | {vb:.6g} | "
                     f"{'yes' if rel <= TOLERANCE else 'NO'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m riglume.opcheck")
    p.add_argument("a")
    p.add_argument("b")
    p.add_argument("--names", nargs=2, default=("A", "B"))
    p.add_argument("--out")
    args = p.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = compare(read_values(args.a), read_values(args.b))
    except OpCheckError as exc:
        print(f"opcheck: error: {exc}", file=sys.stderr)
        return 1
    text = markdown(rows, args.names)
    sys.stdout.write(text)
    if args.out:
        pathlib.Path(args.out).write_text(text)
    return 0 if all(r[2] <= TOLERANCE for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
