"""Write doc/crossings.md from the crossings run that `make crossings` makes.

    python3 crossings/table.py RUNDIR DOC
    python3 crossings/table.py corners|benches    (the names, for the Makefile)
    python3 crossings/table.py mismatch           (CORNER:SAMPLES:BENCH,... for each run over samples)

RUNDIR holds one folder per crossing, each the --out folder of one
`signoff sim crossings/crossings.toml BENCH... --corner CROSSING --samples 0`, with
signoff's own spec/table.md in it, and beside them the same command's printed output as
CROSSING.log, and commit.txt (`git describe --always --dirty` when the run began).
Nothing here judges a figure: the status of each row (met, missed, not
measured) is signoff's, read from its table.md for that crossing alone; the bench figures
are the lines that signoff printed ("bench corner: name=value, ..."). crossings/notes.md
(hand-written: what became of each miss) is copied in after the tables.
The rows of crossings.toml itself that take samples (corners and samples named) are run
apart, one `signoff sim crossings/crossings.toml BENCH... --corner X --samples N` for each
crossing X, into RUNDIR/X.mc with its log X.mc.log; their table and the printed mismatch
lines go into a section of their own, under the same rules (a missing run fails). A crossing whose
folder, table or log is missing, or whose log holds no line for a bench, is written into
the table as "no run", never left out, and the script exits 1 after writing the document;
so it does when a row is "not measured" (a run that crashed). A missed row is the run's
finding, written into the table and the list of misses, and exits 0.
"""

import datetime
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIG = os.path.join(HERE, "crossings.toml")


def mismatch_runs(cfg):
    """[(crossing, samples, [bench, ...])] from crossings.toml's own rows that take samples."""
    runs = {}
    for s in cfg.get("spec", []):
        if not s.get("samples"):
            continue
        bench = s["figure"].split(".")[0]
        for corner in s.get("corners", []):
            key = (corner, int(s["samples"]))
            runs.setdefault(key, [])
            if bench not in runs[key]:
                runs[key].append(bench)
    return [(c, n, b) for (c, n), b in runs.items()]


def load_config():
    """Corners of crossings.toml (in file order), the bench names of the files that it
    includes, and their rows as {about: name}."""
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    crossings = cfg.get("corner", [])
    benches, names = [], {}
    names.update({s.get("about", s["name"]): s["name"] for s in cfg.get("spec", [])})
    path = cfg.get("include")
    while path:
        with open(os.path.join(ROOT, path), "rb") as f:
            inc = tomllib.load(f)
        benches += [b["name"] for b in inc.get("bench", [])]
        names.update({s.get("about", s["name"]): s["name"] for s in inc.get("spec", [])})
        path = inc.get("include")
    return crossings, benches, names


def read_table(path):
    """signoff's spec/table.md: {row about: (limit, worst, unit, status)}, in its order."""
    rows = {}
    with open(path) as f:
        lines = [l.rstrip("\n") for l in f if l.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != want:
        raise ValueError(f"{path}: columns {head}, expected {want}")
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(want):
            raise ValueError(f"{path}: garbled line: {line}")
        rows[cells[0]] = (cells[1], cells[2], cells[3], cells[7])
    return rows


LINE = re.compile(r"^(\w+) (\w+): (.*)$")
MCLINE = re.compile(r"^(\w+) (\w+) mismatch: (.*)$")


def read_log(path, corner, pattern=LINE):
    """signoff sim's printed lines: {bench: 'name=value, ...' or its error text}."""
    out = {}
    with open(path) as f:
        for line in f:
            m = pattern.match(line.rstrip("\n"))
            if m and m.group(2) == corner:
                out[m.group(1)] = m.group(3)
    return out


def short_status(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "**MISSED**"
    return "**not measured**"


def corner_words(c):
    parts = [c["process"], f'{c["vdd"]:g} V', f'{c["temp"]:g} C']
    passives = [f"{k} {c[k]}" for k in ("res", "cap", "hbt") if k in c]
    parts.append(", ".join(passives) if passives else "typical passives and HBTs")
    return ", ".join(parts)


def main(argv):
    if len(argv) == 2 and argv[1] == "mismatch":
        with open(CONFIG, "rb") as f:
            cfg = tomllib.load(f)
        print(" ".join(f"{c}:{n}:{','.join(b)}" for c, n, b in mismatch_runs(cfg)))
        return 0
    if len(argv) == 2 and argv[1] in ("corners", "benches"):
        crossings, benches, _ = load_config()
        print(" ".join(c["name"] for c in crossings) if argv[1] == "corners" else " ".join(benches))
        return 0
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    rundir, doc = argv[1], argv[2]
    crossings, benches, rownames = load_config()
    names = [c["name"] for c in crossings]
    ok = True

    tables, logs, stamp = {}, {}, None
    for n in names:
        table = os.path.join(rundir, n, "spec", "table.md")
        log = os.path.join(rundir, n + ".log")
        try:
            tables[n] = read_table(table)
            logs[n] = read_log(log, n)
            t = os.path.getmtime(table)
            stamp = t if stamp is None else max(stamp, t)
        except (OSError, ValueError) as e:
            print(f"crossings: {n}: {e}", file=sys.stderr)
            tables[n], logs[n] = {}, {}
            ok = False
        for b in benches:
            if b not in logs[n]:
                print(f"crossings: {n}: no line for bench {b}", file=sys.stderr)
                ok = False

    rows = []
    for n in names:
        for r in tables[n]:
            if r not in rows:
                rows.append(r)

    try:
        with open(os.path.join(rundir, "commit.txt")) as f:
            commit = f.read().strip() or "unknown"
    except OSError:
        commit = "unknown"
        ok = False
    date = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
            .strftime("%Y-%m-%d %H:%M UTC") if stamp else "no run")
    out = []
    w = out.append
    w("# Riglume TIA: the crossings run")
    w("")
    w("Generated by `make crossings` (crossings/table.py); edit crossings/notes.md, not this file.")
    w("")
    w("Specification, section 8: before the corners count as closed, each bench runs once, outside")
    w("CI, at the crossings that the ranges allow beyond the four locked corners (tt, slow, fast,")
    w("fast_wcs). crossings/crossings.toml includes signoff/tia.toml (its benches and rows, and")
    w("through it the locked limits) and adds these corners:")
    w("")
    w("| crossing | process, supply, temperature, passives and HBTs |")
    w("|---|---|")
    for c in crossings:
        w(f"| {c['name']} | {corner_words(c)} |")
    w("")
    w(f"**Run:** for each crossing X, `signoff sim crossings/crossings.toml {' '.join(benches)} "
      f"--corner X --samples 0 -j {os.environ.get('XJOBS', '3')} --out build/crossings/X`; finished "
      f"{date}, on the circuit of commit {commit}. **View: extracted layout** (every drawn leaf of "
      "signoff/tia.toml simulated from its Magic extraction, capacitance only, as the sign-off "
      "does; kit models). Without mismatch: "
      "the rows that take samples (psr_mismatch, offset) are left out, and the offset bench's "
      "figure is the nominal one.")
    w("")
    w("Each cell is the figure at that crossing and signoff's status of the row there (its own")
    w("spec/table.md for that crossing alone). The rows bounded at tt only by the specification")
    w("(power, function_tt) are printed against the same limit for information.")
    w("")
    w("## Rows at each crossing")
    w("")
    w("| row | limit | unit | " + " | ".join(names) + " |")
    w("|---|---|---|" + "---|" * len(names))
    for r in rows:
        limit = unit = ""
        cells = []
        for n in names:
            if r in tables[n]:
                lim, worst, u, status = tables[n][r]
                limit, unit = limit or lim, unit or u
                cells.append(f"{worst} {short_status(status)}")
            else:
                cells.append("no run")
        w(f"| {rownames.get(r, r)} | {limit} | {unit} | " + " | ".join(cells) + " |")
    w("")
    w("## Every bench's figures at each crossing")
    w("")
    w("As signoff printed them (name=value); an error text where a run failed.")
    w("")
    for b in benches:
        w(f"**{b}**")
        w("")
        w("| crossing | figures |")
        w("|---|---|")
        for n in names:
            w(f"| {n} | {logs[n].get(b, 'no run')} |")
        w("")
    with open(CONFIG, "rb") as f:
        mc_runs = mismatch_runs(tomllib.load(f))
    mc_tables = {}
    if mc_runs:
        w("## Over mismatch samples")
        w("")
    for corner, samples, mc_benches in mc_runs:
        table = os.path.join(rundir, corner + ".mc", "spec", "table.md")
        log = os.path.join(rundir, corner + ".mc.log")
        try:
            mc_tables[corner] = read_table(table)
            lines = read_log(log, corner, MCLINE)
        except (OSError, ValueError) as e:
            print(f"crossings: {corner} over samples: {e}", file=sys.stderr)
            mc_tables[corner], lines = {}, {}
            ok = False
        w(f"**Run:** `signoff sim crossings/crossings.toml {' '.join(mc_benches)} --corner {corner} "
          f"--samples {samples} -j {os.environ.get('XJOBS', '3')} --out build/crossings/{corner}.mc`, "
          f"same commit and view; {samples} fixed-seed mismatch samples. Each row as signoff "
          "judged it at this crossing (the rows that take samples over every sample, the others "
          "at the nominal run).")
        w("")
        w("| row | limit | unit | worst | status |")
        w("|---|---|---|---|---|")
        for r, (lim, worst, u, status) in mc_tables[corner].items():
            w(f"| {rownames.get(r, r)} | {lim} | {u} | {worst} | {short_status(status)} |")
        w("")
        w("Over the samples, as signoff printed them (least..greatest, sigma):")
        w("")
        for b in mc_benches:
            if b not in lines:
                print(f"crossings: {corner} over samples: no mismatch line for bench {b}", file=sys.stderr)
                ok = False
            w(f"- {b} at {corner}: {lines.get(b, 'no run')}")
        w("")
    w("## Misses and failures")
    w("")
    misses = []
    for corner, table in mc_tables.items():
        for r, (lim, worst, u, status) in table.items():
            if not status.startswith("met"):
                misses.append(f"- {corner} over samples: {rownames.get(r, r)} ({r}): {worst} {u} against {lim}: {status}")
            if not (status.startswith("met") or status.startswith("missed")):
                ok = False
    for n in names:
        for r, (lim, worst, u, status) in tables[n].items():
            if not status.startswith("met"):
                misses.append(f"- {n}: {rownames.get(r, r)} ({r}): {worst} {u} against {lim}: {status}")
            if not (status.startswith("met") or status.startswith("missed")):
                ok = False
    missing = [n for n in names if not tables[n]]
    if missing:
        misses.append("- no table (the run could not be read): " + ", ".join(missing))
    if not misses and ok:
        misses.append("None: every row was met at every crossing.")
    elif not misses:
        misses.append("- incomplete: a bench printed no line at some crossing (see the tables above)")
    w("\n".join(misses))
    w("")
    notes = os.path.join(HERE, "notes.md")
    with open(notes) as f:
        w(f.read().rstrip("\n"))
    w("")
    with open(doc, "w") as f:
        f.write("\n".join(out))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
