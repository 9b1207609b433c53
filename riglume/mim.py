"""The IP's MIM area, summed from its netlists (architecture, section 10: at most 87,400 um2).

    python3 -m riglume.mim [--top tia] NETLIST...
    python3 -m riglume.mim spice/tia.spice spice/tia_core.spice build/xschem/*.spice
    python3 -m riglume.mim spice/tia.spice $SIGNOFF_NETLIST      (the bench mim, signoff/tia.toml)

Reads SPICE netlists (the hand-written levels in spice/ and the leaves that `make netlist`
writes to build/xschem/, or the cells' netlist that signoff hands a command bench), follows
their .include lines, and walks the hierarchy down from the top cell. Names are case-blind. Every cap_cmim instance adds w x l x m, times the m of each instance above it. It
prints, as signoff reads them, one figure for each block that holds a cap_cmim (the subcircuit
that holds the device, over all its instances) and the total:

    mim_supply_filter_um2 = 74880.1
    mim_um2 = 90009.6

and before them one line for each capacitor (block, instance path, w x l x m, area), with no
'=' in it. Anything it cannot read fails (exit 1): a file, a subcircuit that is called but
not defined, a device it does not know, a w, l or m that is not a positive number, a top cell
without a single cap_cmim below it.
"""
import argparse
import re
import sys
from pathlib import Path

from riglume.measure import MeasureError, spice_number

MIM = "cap_cmim"
# The kit's devices that a leaf may hold (IHP SG13G2 as netlisted by xschem); anything else
# that is called and not defined as a subcircuit is an error, so that a lost level is caught.
KIT_DEVICES = {
    "cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rhigh", "rsil",
    "npn13G2", "npn13G2l", "npn13G2v", "pnpMPA",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "dantenna", "dpantenna", "diodevdd_2kv", "diodevss_2kv",
}
KIT_DEVICES = {name.lower() for name in KIT_DEVICES}  # SPICE names are case-blind


class MimError(Exception):
    pass


def _lines(path, seen):
    """A netlist's logical lines (continuations joined, comments dropped), .include followed."""
    path = Path(path)
    key = path.resolve()
    if key in seen:
        return []
    seen.add(key)
    try:
        text = path.read_text()
    except OSError as err:
        raise MimError(f"{path}: cannot read ({err.strerror})") from None
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+"):
            if not out:
                raise MimError(f"{path}: a continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((path, line.strip()))
    lines = []
    for where, line in out:
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise MimError(f"{where}: cannot read '{line}'")
            name = words[1].strip("'\"")
            lines.extend(_lines(where.parent / name, seen))
        else:
            lines.append((where, line))
    return lines


def read_subckts(paths):
    """{name: [(instance name, cell, params), ...]} from the files' .subckt definitions."""
    seen = set()
    lines = []
    for path in paths:
        lines.extend(_lines(path, seen))
    cells = {}
    current = None
    body = None
    for where, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MimError(f"{where}: .subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise MimError(f"{where}: a .subckt without a name")
            current, body = words[1].lower(), []
        elif head == ".ends":
            if current is None:
                raise MimError(f"{where}: .ends outside a .subckt")
            if current in cells and cells[current] != body:
                raise MimError(f"{where}: subcircuit {current} is defined twice, differently")
            cells[current] = body
            current = body = None
        elif current is not None and head.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for w in words[1:]:
                if "=" in w:
                    k, _, v = w.partition("=")
                    params[k.lower()] = v
            if not positional:
                raise MimError(f"{where}: cannot read the instance '{line}'")
            body.append((words[0], positional[-1].lower(), params, where))
    if current is not None:
        raise MimError(f"subcircuit {current} has no .ends")
    return cells


def _positive(params, key, where, name, default=None):
    if key not in params:
        if default is not None:
            return default
        raise MimError(f"{where}: {name} has no {key}")
    try:
        value = spice_number(params[key], f"{name} {key}")
    except MeasureError as err:
        raise MimError(f"{where}: {err}") from None
    if value <= 0:
        raise MimError(f"{where}: {name} {key} = {params[key]} is not positive")
    return value


def mim_devices(cells, top):
    """[(block, path, w_um, l_um, m_total, area_um2)] for every cap_cmim below top."""
    top = top.lower()
    if top not in cells:
        raise MimError(f"the top cell {top} is not defined in the netlists")
    found = []

    def walk(cell, path, mult, stack):
        if cell in stack:
            raise MimError(f"subcircuit {cell} calls itself")
        for name, callee, params, where in cells[cell]:
            m = _positive(params, "m", where, name, default=1.0)
            if callee == MIM:
                w = _positive(params, "w", where, name) * 1e6
                l = _positive(params, "l", where, name) * 1e6
                found.append((cell, f"{path}.{name}" if path else name, w, l, m * mult,
                              w * l * m * mult))
            elif callee in cells:
                walk(callee, f"{path}.{name}" if path else name, mult * m, stack + [cell])
            elif callee not in KIT_DEVICES:
                raise MimError(f"{where}: {name} calls {callee}, which is neither defined nor a kit device")

    walk(top, "", 1.0, [])
    if not found:
        raise MimError(f"no cap_cmim below {top}")
    return found


def shares(devices):
    """{block: area_um2}, in the order the blocks are met."""
    out = {}
    for block, *_, area in devices:
        out[block] = out.get(block, 0.0) + area
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--top", default="tia")
    ap.add_argument("netlists", nargs="+")
    args = ap.parse_args(argv)
    try:
        devices = mim_devices(read_subckts(args.netlists), args.top)
    except MimError as err:
        print(f"riglume.mim: {err}", file=sys.stderr)
        return 1
    for block, path, w, l, m, area in devices:
        print(f"# {block:14s} {path:22s} {w:g} x {l:g} um x {m:g}: {area:.1f} um2")
    total = 0.0
    for block, area in shares(devices).items():
        if not re.fullmatch(r"[A-Za-z0-9_]+", block):
            print(f"riglume.mim: block name {block} cannot be a figure's name", file=sys.stderr)
            return 1
        print(f"mim_{block}_um2 = {area:.1f}")
        total += area
    print(f"mim_um2 = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
