"""benches/op.sp places the IP's four blocks itself (so that signoff can rename its probes inside
the extracted tia_core, doc/failures.md F14). Its wiring is a copy of spice/tia_open.spice with
the loops closed as spice/tia.spice closes them: these tests fail when the copy drifts."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
OP = ROOT / "benches" / "op.sp"

# How the other benches place the product (ac.sp, noise.sp, psr.sp, ...): tia's ports on the
# harness's nets, vss on ground.
TIA_ON_BENCH = "xdut vdd 0 in pdk outp outn tia"


def statements(path):
    """The deck's element and dot lines outside .control, lower case, continuations joined."""
    lines, control = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(path, name):
    """(ports, [(instance, nodes, cell)]) of one .subckt in a file."""
    ports, body, inside = None, [], False
    for line in statements(path):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            break
        elif inside and words[0].startswith("x"):
            body.append((words[0], words[1:-1], words[-1]))
    assert ports is not None, f"no .subckt {name} in {path}"
    return ports, body


def instances(path):
    """{instance: (nodes, cell)} of the subcircuit calls at a deck's top level."""
    found = {}
    for line in statements(path):
        words = line.split()
        if words[0].startswith("x"):
            assert words[0] not in found, f"{words[0]} placed twice in {path}"
            found[words[0]] = (words[1:-1], words[-1])
    return found


def expected_blocks():
    """tia_open's blocks, flattened through tia onto the bench's nets."""
    open_ports, blocks = subckt(ROOT / "spice" / "tia_open.spice", "tia_open")
    tia_ports, tia_body = subckt(ROOT / "spice" / "tia.spice", "tia")
    (_, open_nodes, cell), = [b for b in tia_body if b[2] == "tia_open"]
    assert cell == "tia_open" and len(open_nodes) == len(open_ports)
    bench = TIA_ON_BENCH.split()
    assert bench[-1] == "tia" and len(bench) - 2 == len(tia_ports)
    on_bench = dict(zip(tia_ports, bench[1:-1]))            # tia's ports -> the bench's nets
    in_tia = {p: on_bench.get(n, n) for p, n in zip(open_ports, open_nodes)}   # tia's own nets keep their names
    return {inst: ([in_tia.get(n, n) for n in nodes], cell) for inst, nodes, cell in blocks}


def test_op_places_tia_open_blocks_with_the_loops_closed():
    assert instances(OP) == expected_blocks()


def test_em_places_tia_open_blocks_with_the_loops_closed():
    """benches/em.sp places the blocks as op.sp does, so its currents are the IP's."""
    assert instances(ROOT / "benches" / "em.sp") == expected_blocks()


def test_op_has_no_second_copy_of_the_levels_above():
    """The deck must not include tia or tia_open as well: the blocks would then be placed twice,
    or the probes would again reach tia_core through them."""
    includes = [line for line in statements(OP) if line.startswith(".include")]
    assert not [line for line in includes if re.search(r"spice/tia(_open)?\.spice", line)]


def test_op_probes_start_at_its_own_instances():
    """signoff renames a probe inside the extracted core only when its path starts at an instance
    of the deck; a path through xdut or xopen would be left as it is and void the run."""
    placed = set(instances(OP))
    control = OP.read_text().lower().split(".control", 1)[1]
    paths = re.findall(r"\bv\(\s*([^)\s,]+)", control)
    dotted = [p for p in paths if "." in p]
    assert dotted, "op.sp probes no net inside a block"
    assert {p.split(".")[0] for p in dotted} <= placed
    assert any(p.startswith("xcore.") for p in dotted)
