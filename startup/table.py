"""Start-up over mismatch: doc/startup.md from the runs of `make startup-mc` (review R27).

    python3 startup/table.py BUILD OUT --ramps 1u,1m --corners slow,fast --samples 30 --max 50

BUILD holds one folder per ramp (BUILD/RAMP/spec/values.csv, signoff's values of
`signoff sim startup/startup.toml function --samples N -D t_ramp=RAMP`), RAMP.log (the run's
printed lines) and commit.txt, date.txt, command.txt (written by the Makefile). The table gives
every sample's settle_us at each corner and ramp, the worst, and whether each is at most --max.
A missing values file, a row that does not parse, a sample without a value, a sample given twice
or a value that is not finite is an error: the table is still written, with the gap shown, and
the exit status is 1; a sample over --max also exits 1 (its value stands in the table).
"""

import argparse
import csv
import math
import pathlib
import re
import sys

ROW = "startup_mc"


class TableError(Exception):
    pass


def read_values(path, corners, samples):
    """{corner: {sample: settle_us}} of ROW in signoff's values.csv at PATH, and a list of
    problems (missing samples, garbled lines)."""
    found = {corner: {} for corner in corners}
    problems = []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise TableError(f"{path}: not signoff's values.csv (first line {lines[:1]})")
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) < 3:
            raise TableError(f"{path}: line {number}: expected row,where,value,... got {fields}")
        if fields[0] != ROW:
            continue
        m = re.fullmatch(r"(\S+) sample (\d+)", fields[1].strip())
        if not m:
            continue                                  # the corner's nominal run, if printed
        corner, sample = m.group(1), int(m.group(2))
        if corner not in found:
            raise TableError(f"{path}: line {number}: corner {corner} not asked for")
        try:
            value = float(fields[2])
        except ValueError:
            raise TableError(f"{path}: line {number}: value '{fields[2]}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: value {fields[2]} is not finite")
        if sample in found[corner]:
            raise TableError(f"{path}: line {number}: {corner} sample {sample} given twice")
        found[corner][sample] = value
    for corner in corners:
        missing = [k for k in range(1, samples + 1) if k not in found[corner]]
        if missing:
            problems.append(f"{path}: {corner}: no value for sample(s) {', '.join(map(str, missing))}")
        extra = [k for k in found[corner] if not 1 <= k <= samples]
        if extra:
            problems.append(f"{path}: {corner}: unexpected sample(s) {', '.join(map(str, extra))}")
    return found, problems


def worst(values):
    """(sample, value) of the largest settle_us; None for no values."""
    if not values:
        return None
    sample = max(values, key=lambda k: (values[k], -k))
    return sample, values[sample]


def table(results, ramps, corners, samples, limit):
    """The markdown table: one line a sample, one column a (ramp, corner), then the worst."""
    cols = [(r, c) for r in ramps for c in corners]
    head = "| sample | " + " | ".join(f"{c}, {r} ramp" for r, c in cols) + " |"
    rule = "|---|" + "---|" * len(cols)
    out = [head, rule]
    for k in range(1, samples + 1):
        cells = []
        for r, c in cols:
            v = results[r][c].get(k)
            cells.append("no value" if v is None else (f"{v:.3f}" if v <= limit else f"**{v:.3f}** (over)"))
        out.append(f"| {k} | " + " | ".join(cells) + " |")
    cells = []
    for r, c in cols:
        w = worst(results[r][c])
        cells.append("none" if w is None else f"{w[1]:.3f} (sample {w[0]})")
    out.append("| worst | " + " | ".join(cells) + " |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build")
    ap.add_argument("out")
    ap.add_argument("--ramps", default="1u,1m")
    ap.add_argument("--corners", default="slow,fast")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--max", type=float, default=50.0)
    args = ap.parse_args(argv)
    build = pathlib.Path(args.build)
    ramps, corners = args.ramps.split(","), args.corners.split(",")
    try:
        meta = {name: (build / f"{name}.txt").read_text().strip() for name in ("commit", "date", "command")}
    except OSError as error:
        print(f"startup/table.py: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    results, problems = {}, []
    for r in ramps:
        try:
            results[r], found = read_values(build / r / "spec" / "values.csv", corners, args.samples)
        except TableError as error:
            results[r], found = {c: {} for c in corners}, [str(error)]
        problems += found
    over = [(r, c, k, v) for r in ramps for c in corners for k, v in sorted(results[r][c].items()) if v > args.max]
    verdict = "every sample settles within %g us" % args.max if not problems and not over else \
        "NOT MET: %d sample(s) over %g us, %d problem(s) reading the runs" % (len(over), args.max, len(problems))
    text = [
        "# Start-up over mismatch",
        "",
        "<!-- generated by `make startup-mc` (startup/table.py); do not edit -->",
        f"Generated by `make startup-mc` (python3 startup/table.py) on commit {meta['commit']}, "
        f"{meta['date']}. Runs: {meta['command']} for each ramp (schematic of the supply filter, "
        "extracted tia_core, bias and pd_dummy, as signoff/tia.toml configures them). View: "
        "transistor-level simulation of the whole IP (benches/function.sp) from rest.",
        "",
        f"settle_us: from the end of the supply ramp (0 to the corner's supply, linear, through the "
        f"package) until vddf, vcas, v(outp), v(outn) lie within 10 mV and v(outp,outn) within 1 mV "
        f"of the corner's operating point, and stay there (riglume.measure function). "
        f"{args.samples} fixed-seed mismatch samples at each corner; each must be at most {args.max:g} us "
        "(the plan's section 10; the locked row startup allows 100 us at the nominal point).",
        "",
        f"Verdict: {verdict}.",
        "",
    ]
    text += table(results, ramps, corners, args.samples, args.max)
    if problems:
        text += ["", "Problems reading the runs:", ""] + [f"- {p}" for p in problems]
    pathlib.Path(args.out).write_text("\n".join(text) + "\n")
    print(f"startup/table.py: {verdict} -> {args.out}")
    return 0 if not problems and not over else 1


if __name__ == "__main__":
    sys.exit(main())
