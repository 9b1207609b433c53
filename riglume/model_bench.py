"""The command bench `model` (signoff/tia.toml): the Python model's parameters from block
simulations at one corner, the model's figures, and the whole IP's transimpedance that they
are compared with.

    python3 -m riglume.model_bench

runs from the project's root with signoff's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_TEMP; ngspice finds its start-up file through SPICE_USERINIT_DIR), in
$SIGNOFF_DIR, three ngspice decks of benches/model/, each after the header and the netlist:

  frontend.sp  the front ends at the closed-loop operating point, each loop broken at its R_f
               return by a probe; five AC runs (voltage and current injection a side, and the
               supply). open_loop() sums them into each front end with its loop open: input
               driven, R_f's far end at AC ground. From that:
                 A0     |v_col / v_in| at 1 MHz
                 tau_A  from the phase of A at F_FIT = 250 MHz (the row bw's limit):
                        tan(lag) / (2 pi F_FIT), the single pole with A's phase there
                 C_in   Im(Y_in) / (2 pi F_FIT), the input's admittance with R_f away
                 R_in   1 / Re(Y_in) at F_FIT
                 R_f    Re(v_col / i_Rf) at 1 MHz (the resistor pair, in the extracted core)
                 G_b0   |v_out / v_col| at 1 MHz; tau_b from its phase at F_FIT
                 I_B1   the operating point's current through R_f into the input
               and each side's open-loop supply paths (H_s, I_sc, H_b) from the supply run.
               Its runs start at 1 MHz, so the model's supply rejection is the least over
               1 to 50 MHz (the row psr's band starts at 100 kHz; its least lies at 22-34 MHz).
  noise.sp     both loops open, inputs held at their closed-loop levels (Newton operating
               point from .nodeset lines at frontend.sp's node levels, m_op.raw, and checked
               against them within OP_TOL); .noise of the collectors'
               difference v(cols, colr) and of the outputs' v(outn, outp) to the signal input's
               source. Half of each difference's power is one side's own noise: what both
               sides share (the bias rails') leaves the differential output.
                 e_n^2  half the input-referred density, weighted by f^2 over 1-250 MHz (as
                        the model's e_n^2 (2 pi f C_in)^2 term weighs it)
                 v_nb^2 half the buffers' input-referred density, S_out / |G_b|^2 - S_col,
                        mean over 1-250 MHz
  ac.sp        the whole IP: transimpedance (ac) and input noise (.noise), for comparison only.

The replica side's parameters come the same way from its own probes; its noise is taken
equal to the signal side's (the noise deck drives the signal input only).

It writes model_params.json (riglume.model's parameter file) and prints 'name = value':
the parameters, the model's figures, the transistors' figures, and
    bw_err_pct   |model bandwidth / transistors' - 1| in %      (row model_bw)
    sens_dbm     the model's sensitivity                          (row sensitivity)
It exits 1 with 'model_bench: error: ...' on stderr when a simulation fails or a figure
cannot be read, and keeps nothing between runs.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from riglume import measure, model

F_FIT = 250e6          # where tau_A, C_in, R_in and tau_b are read
F_LOW = 1e6            # where A0, R_f and G_b0 are read
OP_TOL = 2e-3          # V: the noise deck's held operating point against the closed loop's
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RUNS = ("vps", "ips", "vpr", "ipr", "vsup")
NODES = ("in", "fb", "inr", "fbr", "cols", "colr", "outn", "outp", "ips", "ipr", "sup")
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"operating point could not|no such (command|vector|plot)|"
                    r"is not a valid .* line|unable to open|undefined parameter", re.I | re.M)
_PRINT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    """A simulation that failed, or a figure that its output cannot give."""


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this as signoff's command bench `model`")
    return value


def read_raw_op(path):
    """{node: volts} of the node voltages, v(NAME), in an ngspice ASCII raw file of one point."""
    try:
        lines = Path(path).read_text(errors="replace").split("\n")
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        words = " ".join(lines[values_at:values_at + count]).split()
        values = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ASCII raw file") from None
    if points != 1 or len(values) != count or words[0] != "0":
        raise BenchError(f"{path}: not one operating point")
    found = {name[2:-1]: value for name, value in zip(names, values)
             if name.startswith("v(") and name.endswith(")")}
    if not found or not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"{path}: no node voltages, or one that is not finite")
    return found


def simulate(name, folder, header, netlist, params=None, nodeset=None):
    """Run benches/model/NAME.sp in folder after the header, the netlist, .param lines and
    .nodeset lines; the log's printed values."""
    body = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {key}={value:.12g}" for key, value in (params or {}).items()]
    lines += [f".nodeset v({node})={value:.10g}" for node, value in (nodeset or {}).items()]
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + rest)
    log = folder / f"model_{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    found = _ERROR.search(text)
    if done.returncode != 0 or found:
        what = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {what}; see {log}")
    values = {}
    for key, word in _PRINT.findall(text):
        try:
            values[key.lower()] = float(word)
        except ValueError:
            continue
    return values


def _complex_table(path):
    table = measure.read_wrdata(path, [f"{node}_{part}" for node in NODES for part in ("re", "im")])
    freq = table[next(iter(table))]
    return freq, {node: table[f"{node}_re"] + 1j * table[f"{node}_im"] for node in NODES}


def _at(freq, values, f_at):
    """A complex value at f_at, real and imaginary parts interpolated on log f."""
    measure._inside(f_at, freq[0], freq[-1], "frequency")
    x = np.log10(freq)
    return complex(np.interp(math.log10(f_at), x, values.real), np.interp(math.log10(f_at), x, values.imag))


def open_loop(runs):
    """Each side with its loop open, from the five runs {name: {node: complex array}}.

    Voltage injection (V = 1 from in to fb) and current injection (I = 1 into in) at the break;
    their sum vps + beta * ips with beta = (1 - v_in(vps)) / v_in(ips) has v_in = 1 and
    v_fb = v_in - 1 * 1 = 0: the input driven by 1 V, R_f's far end at AC ground, at the
    closed loop's operating point. In that sum:
        A    = v_col               Y_in = beta - i(Vps)   (the current into in)
        i_Rf = -i(Vps)             Z_f  = v_col / i_Rf    G_b = v_out / v_col
    The supply run plus a sum of the four injection runs that holds in, fb, inr and fbr at 0
    gives each side's H_s = v_col, I_sc = -(current the holding sources put into in) and
    H_b = v_out - G_b v_col, per volt of supply."""
    sides = {"signal": ("vps", "ips", "in", "fb", "cols", "outn", "ips"),
             "replica": ("vpr", "ipr", "inr", "fbr", "colr", "outp", "ipr")}
    found = {}
    for side, (vrun, irun, node_in, node_fb, col, out, probe) in sides.items():
        v, i = runs[vrun], runs[irun]
        beta = (1 - v[node_in]) / i[node_in]
        total = {node: v[node] + beta * i[node] for node in NODES}
        if np.max(np.abs(total[node_fb])) > 1e-6 * np.max(np.abs(total[col])):
            raise BenchError(f"{side}: the sum of the injections leaves R_f's end at "
                             f"{np.max(np.abs(total[node_fb])):.3g} V")
        found[side] = {"a": total[col], "y_in": beta - total[probe], "z_f": total[col] / -total[probe],
                       "g_b": total[out] / total[col]}
    # supply: solve for the four injection weights that hold in, fb, inr, fbr at AC 0
    held = ("in", "fb", "inr", "fbr")
    injections = ("vps", "ips", "vpr", "ipr")
    sup = runs["vsup"]
    count = len(sup["in"])
    weights = np.empty((count, 4), dtype=complex)
    for k in range(count):
        matrix = np.array([[runs[run][node][k] for run in injections] for node in held])
        weights[k] = np.linalg.solve(matrix, -np.array([sup[node][k] for node in held]))
    total = {node: sup[node] + sum(weights[:, j] * runs[run][node] for j, run in enumerate(injections))
             for node in NODES}
    for side, (vrun, irun, node_in, node_fb, col, out, probe) in sides.items():
        current_weight = weights[:, injections.index(irun)]
        into_in = current_weight - total[probe]
        found[side]["h_s"] = total[col] / total["sup"]
        found[side]["i_sc"] = -into_in / total["sup"]
        found[side]["h_b"] = (total[out] - found[side]["g_b"] * total[col]) / total["sup"]
    return found


def _lag(value, what):
    """The phase lag of value (rad), which must lie between 0 and 90 degrees."""
    lag = -math.atan2(value.imag, value.real)
    if not 0 <= lag < math.pi / 2:
        raise BenchError(f"{what}: phase {math.degrees(-lag):.3g} deg at {F_FIT / 1e6:g} MHz is no "
                         "single-pole lag")
    return lag


def side_params(freq, side, i_b1):
    """The model's parameters of one side from its open-loop curves (noise terms left at 0)."""
    w = 2 * math.pi * F_FIT
    a_low, a_fit = _at(freq, side["a"], F_LOW), _at(freq, side["a"], F_FIT)
    if not a_low.real < 0:
        raise BenchError(f"the front end does not invert at {F_LOW / 1e6:g} MHz (A = {a_low:.4g})")
    y_fit = _at(freq, side["y_in"], F_FIT)
    g_low, g_fit = _at(freq, side["g_b"], F_LOW), _at(freq, side["g_b"], F_FIT)
    return {"a0": abs(a_low), "tau_a": math.tan(_lag(-a_fit, "A")) / w,
            "c_in": y_fit.imag / w, "r_in": 1 / y_fit.real,
            "r_f": _at(freq, side["z_f"], F_LOW).real, "i_b1": i_b1,
            "e_n": 0.0, "g_b0": abs(g_low), "tau_b": math.tan(_lag(g_fit, "G_b")) / w, "v_nb": 0.0}


def _band_mean(freq, power, weight):
    f1, f2 = model.BAND
    f = model.grid(f1, f2)
    p = np.interp(np.log10(f), np.log10(freq), power)
    wts = weight(f)
    return measure._trapezoid(f, p * wts) / measure._trapezoid(f, wts)


def noise_params(folder):
    """e_n and v_nb (V/sqrt(Hz)) from the noise deck's files."""
    gain = measure.read_wrdata(folder / "n_gain", ["gb_re", "gb_im"])
    col = measure.read_wrdata(folder / "n_col", ["en", "ncol"])
    out = measure.read_wrdata(folder / "n_out", ["nout"])
    freq = gain[next(iter(gain))]
    for table in (col, out):
        if not np.allclose(table[next(iter(table))], freq, rtol=1e-9):
            raise BenchError("the noise deck's files differ in frequency")
    g2 = gain["gb_re"] ** 2 + gain["gb_im"] ** 2
    e_n2 = _band_mean(freq, col["en"] ** 2, lambda f: f ** 2) / 2
    v_nb2 = _band_mean(freq, out["nout"] ** 2 / g2 - col["ncol"] ** 2, lambda f: np.ones_like(f)) / 2
    if not v_nb2 > 0:
        raise BenchError(f"the buffer's noise came out {v_nb2:.3g} V^2/Hz: its output noise is not "
                         "more than the buffer's gain times its input's")
    return math.sqrt(e_n2), math.sqrt(v_nb2)


def bench():
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    folder = Path(_env("SIGNOFF_DIR"))
    temp_c = measure.spice_number(_env("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    for stale in ["model_params.json", "m_op.raw"] + [f"m_{run}" for run in RUNS] + ["n_gain", "n_col", "n_out", "w_ac", "w_noise"]:
        (folder / stale).unlink(missing_ok=True)

    op = simulate("frontend", folder, header, netlist)
    need = ["op_vin", "op_vinr", "op_ib1", "op_ib1r", "op_vcols", "op_vcolr", "op_vcas"]
    missing = [name for name in need if name not in op]
    if missing:
        raise BenchError(f"model_frontend.log printed no {', '.join(missing)}")
    runs, freq = {}, None
    for run in RUNS:
        f, runs[run] = _complex_table(folder / f"m_{run}")
        if freq is not None and not np.allclose(f, freq, rtol=1e-9):
            raise BenchError(f"m_{run}: its frequencies differ from the other runs'")
        freq = f
    curves = open_loop(runs)
    signal = side_params(freq, curves["signal"], op["op_ib1"])
    replica = side_params(freq, curves["replica"], op["op_ib1r"])

    # the noise deck starts its Newton iteration at the closed loop's levels, every node but
    # the held ones and the devices' own internal nodes (named with '#')
    levels = read_raw_op(folder / "m_op.raw")
    start = {node: value for node, value in levels.items()
             if "#" not in node and node not in {"in", "fb", "inr", "fbr", "vsup"}}
    held = simulate("noise", folder, header, netlist, {"vin_op": op["op_vin"], "vinr_op": op["op_vinr"]}, start)
    for name in ("vcols", "vcolr", "vcas"):
        if f"nop_{name}" not in held:
            raise BenchError(f"model_noise.log printed no nop_{name}")
        if abs(held[f"nop_{name}"] - op[f"op_{name}"]) > OP_TOL:
            raise BenchError(f"the noise deck's operating point is not the closed loop's: {name} "
                             f"{held[f'nop_{name}']:.6g} V against {op[f'op_{name}']:.6g} V")
    signal["e_n"], signal["v_nb"] = noise_params(folder)
    replica["e_n"], replica["v_nb"] = signal["e_n"], signal["v_nb"]

    supply = {"f": freq, **{side: {name: curves[side][name] for name in model.SUPPLY_TABLES}
                            for side in model.SIDES}}
    path = folder / "model_params.json"
    model.write_params(path, signal, replica, temp_c, supply,
                       about=f"riglume.model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                             "written by python3 -m riglume.model_bench from benches/model/frontend.sp and noise.sp")
    params = model.read_params(path)
    mine = model.figures(params)

    simulate("ac", folder, header, netlist)
    whole = measure.read_wrdata(folder / "w_ac", ["zmag"])
    ckt = measure.ac(whole[next(iter(whole))], whole["zmag"])
    wnoise = measure.read_wrdata(folder / "w_noise", ["inoise_spectrum"])
    ckt_noise = measure.noise(wnoise[next(iter(wnoise))], wnoise["inoise_spectrum"])["in_rms_na"]

    p = params["signal"]
    lines = [
        "# parameters (signal side), from the block simulations",
        f"a0 = {p['a0']:.6g}", f"tau_a_ps = {p['tau_a'] * 1e12:.6g}",
        f"c_in_ff = {p['c_in'] * 1e15:.6g}", f"r_in_kohm = {p['r_in'] / 1e3:.6g}",
        f"r_f_ohm = {p['r_f']:.6g}", f"i_b1_ua = {p['i_b1'] * 1e6:.6g}",
        f"e_n_nv = {p['e_n'] * 1e9:.6g}", f"g_b0 = {p['g_b0']:.6g}", f"v_nb_nv = {p['v_nb'] * 1e9:.6g}",
        f"r_f_replica_ohm = {params['replica']['r_f']:.6g}", f"a0_replica = {params['replica']['a0']:.6g}",
        "# the model",
        f"model_zt_dbohm = {mine['zt_dbohm']:.6g}", f"model_bw_mhz = {mine['model_bw_mhz']:.6g}",
        f"model_peaking_db = {mine['peaking_db']:.6g}", f"model_in_rms_na = {mine['in_rms_na']:.6g}",
        f"sens_dbm = {mine['sens_dbm']:.6g}", f"model_psr_se_db = {mine['psr_se_db']:.6g}",
        f"model_psr_db = {mine['psr_db']:.6g}",
        "# the whole IP's transistors (model/ac.sp)",
        f"zt_dbohm = {ckt['zt_dbohm']:.6g}", f"bw_mhz = {ckt['bw_mhz']:.6g}", f"in_rms_na = {ckt_noise:.6g}",
        "# agreement",
        f"bw_err_pct = {abs(mine['model_bw_mhz'] / ckt['bw_mhz'] - 1) * 100:.6g}",
        f"zt_err_db = {mine['zt_dbohm'] - ckt['zt_dbohm']:.6g}",
        f"noise_err_pct = {(mine['in_rms_na'] / ckt_noise - 1) * 100:.6g}",
    ]
    return lines


def main():
    try:
        lines = bench()
    except (BenchError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
