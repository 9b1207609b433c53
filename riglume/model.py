"""Riglume's model: the transimpedance, input noise, sensitivity and supply coupling of the
TIA, written as its equations. Its parameters come from block simulations at a corner
(riglume/model_bench.py); nothing here reads the whole IP's transimpedance.

One side (signal or replica) is a front end of open-loop gain A(s) with R_f from its
collector back to its input, whose admittance Y_in = 1/R_in + s C_in holds the photodiode,
the pad and the amplifier's input. Inverting: v_col = -A v_in. With Kirchhoff at the input
(Sibley, equation 2, with A0 replaced by A(s)):

    A(s)   = A0 / (1 + s tau_A)                              the amplifier's single pole
    Zt(s)  = -R_f A(s) / (1 + A(s) + R_f / R_in + s R_f C_in)   photocurrent to collector
    G_b(s) = G_b0 / (1 + s tau_b)                            the emitter-follower buffer
    Z(s)   = -G_b(s) Zt(s)                                   to the differential output: the
                                                             signal side drives outn, so
                                                             v(outp, outn) rises with light

Noise, per side, referred to the input (A^2/Hz):

    i_n^2(f) = 4 k T / R_f + 2 q I_B1 + e_n^2 (2 pi f C_in)^2 + v_nb^2 / |Zt(f)|^2

(R_f's thermal noise, Q1's base shot noise, the front end's input voltage noise across the
input capacitance, and the buffer's input voltage noise behind the transimpedance). The
replica's noise is the same and independent, so the differential output's input-referred
noise power is twice one side's. Over the band f1 = 1 MHz to f2 = 250 MHz:

    i_n,rms     = sqrt(integral of 2 i_n^2(f) df)
    sensitivity = 10 log10(Q i_n,rms / R / 1 mW),  Q = 7, R = 0.5 A/W   (Matiss et al.)

Supply coupling: each side's front end, with its loop open, passes the supply to its
collector as H_s(f) (input and R_f's end held) and into its input node as a current I_sc(f)
(input held), and its buffer adds H_b(f). Closing the loop (the same Kirchhoff sum, with
v_col = -A v_in + H_s at the supply's ac 1 V):

    v_in = (R_f I_sc + H_s) / (1 + A + R_f / R_in + s R_f C_in)
    S(f) = G_b (H_s - A v_in) + H_b                          one output per volt of supply

The single-ended rejection is -20 log10 |S_signal|; the differential one is
-20 log10 |S_replica - S_signal|, the two sides' mismatch.

Parameter file: JSON, one object with every name of PARAMS (a number, SI units) for each
side ("signal", "replica"), the corner's "temp_c", and each side's supply tables
("supply": {"f": [...], "h_s": [[re, im], ...], "i_sc": [...], "h_b": [...]}). A missing
file, a missing or unknown name, a value that is not a finite number, or a value out of its
range is a ModelError.

Command line
    python3 -m riglume.model PARAMS.json    prints zt_dbohm, model_bw_mhz, peaking_db,
                                            in_rms_na, sens_dbm, psr_se_db, psr_db
    exits 1 with 'model: error: ...' on stderr when the file cannot give them.
"""

import json
import math
import sys

import numpy as np

from riglume import measure

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
Q_BER = 7.0              # Q factor of the bit error rate (Matiss et al., equation 1)
RESPONSIVITY = 0.5       # A/W of the photodiode
BAND = measure.NOISE_BAND
PSR_BAND = (100e3, 50e6)  # the row psr's band

# name: (what it is, least, largest) -- SI units
PARAMS = {
    "a0":    ("open-loop gain at 1 MHz, input to collector, magnitude", 1.0, 1e4),
    "tau_a": ("open-loop pole's time constant, s", 0.0, 1e-6),
    "c_in":  ("input capacitance: photodiode, pad and amplifier input, F", 1e-15, 1e-9),
    "r_in":  ("input resistance in parallel, Ohm (either sign: a follower's input)", None, None),
    "r_f":   ("feedback resistance, Ohm", 1.0, 1e9),
    "i_b1":  ("base current of the input follower Q1, A", 0.0, 1e-2),
    "e_n":   ("front end's input voltage noise, V/sqrt(Hz)", 0.0, 1e-6),
    "g_b0":  ("buffer gain at 1 MHz", 0.01, 10.0),
    "tau_b": ("buffer pole's time constant, s", 0.0, 1e-6),
    "v_nb":  ("buffer's input voltage noise, V/sqrt(Hz)", 0.0, 1e-6),
}
SIDES = ("signal", "replica")
SUPPLY_TABLES = ("h_s", "i_sc", "h_b")


class ModelError(Exception):
    """Parameters that cannot give the model's figures."""


def open_loop_gain(f, p):
    """A(s) = A0 / (1 + s tau_A)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return p["a0"] / (1 + s * p["tau_a"])


def buffer_gain(f, p):
    """G_b(s) = G_b0 / (1 + s tau_b)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return p["g_b0"] / (1 + s * p["tau_b"])


def loop_denominator(f, p):
    """1 + A(s) + R_f / R_in + s R_f C_in."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1 + open_loop_gain(f, p) + p["r_f"] / p["r_in"] + s * p["r_f"] * p["c_in"]


def zt(f, p):
    """Zt(s) = -R_f A(s) / (1 + A(s) + R_f / R_in + s R_f C_in): photocurrent to collector, Ohm."""
    return -p["r_f"] * open_loop_gain(f, p) / loop_denominator(f, p)


def zt_out(f, p):
    """Z(s) = -G_b(s) Zt(s): photocurrent to the differential output v(outp, outn), Ohm."""
    return -buffer_gain(f, p) * zt(f, p)


def noise_density_side(f, p, temp_c):
    """One side's i_n^2(f), A^2/Hz."""
    f = np.asarray(f, dtype=float)
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    return (kt4 / p["r_f"] + 2 * Q_ELECTRON * p["i_b1"]
            + (p["e_n"] * 2 * math.pi * f * p["c_in"]) ** 2
            + p["v_nb"] ** 2 / np.abs(zt(f, p)) ** 2)


def noise_density(f, signal, replica, temp_c):
    """The differential output's input-referred noise density, A/sqrt(Hz): the two sides'
    powers added (each side's i_n^2 from its own parameters; equal sides give twice one)."""
    return np.sqrt(noise_density_side(f, signal, temp_c) + noise_density_side(f, replica, temp_c))


def grid(f1, f2, per_decade=200):
    """A log-spaced frequency grid from f1 to f2."""
    f = np.logspace(math.log10(f1), math.log10(f2), max(3, int(per_decade * math.log10(f2 / f1)) + 1))
    f[0], f[-1] = f1, f2
    return f


def in_rms(signal, replica, temp_c, band=BAND):
    """i_n,rms over the band, A (measure.noise integrates)."""
    f = grid(*band)
    return measure.noise(f, noise_density(f, signal, replica, temp_c), *band)["in_rms_na"] * 1e-9


def sensitivity_dbm(i_rms):
    """10 log10(Q i_n,rms / R / 1 mW)."""
    if not i_rms > 0:
        raise ModelError(f"the integrated noise {i_rms!r} A is not positive")
    return 10 * math.log10(Q_BER * i_rms / RESPONSIVITY / 1e-3)


def supply_gain(f, p, h_s, i_sc, h_b):
    """S(f): one side's output per volt of supply, from its open-loop supply paths."""
    v_in = (p["r_f"] * i_sc + h_s) / loop_denominator(f, p)
    return buffer_gain(f, p) * (h_s - open_loop_gain(f, p) * v_in) + h_b


def figures(params):
    """The model's figures from a parameter set (as read_params returns)."""
    signal, replica, temp_c = params["signal"], params["replica"], params["temp_c"]
    f = grid(1e6, 10e9)
    found = measure.ac(f, np.abs(zt_out(f, signal)))
    i_rms = in_rms(signal, replica, temp_c)
    out = {"zt_dbohm": found["zt_dbohm"], "model_bw_mhz": found["bw_mhz"],
           "peaking_db": found["peaking_db"], "in_rms_na": i_rms * 1e9,
           "sens_dbm": sensitivity_dbm(i_rms)}
    tables = params["supply"]
    fs = tables["f"]
    band = (fs >= PSR_BAND[0] * (1 - 1e-9)) & (fs <= PSR_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise ModelError(f"the supply tables hold fewer than two points from {PSR_BAND[0]:g} to {PSR_BAND[1]:g} Hz")
    gains = {side: supply_gain(fs, params[side], *(tables[side][name] for name in SUPPLY_TABLES))
             for side in SIDES}
    out["psr_se_db"] = float(np.min(-20 * np.log10(np.abs(gains["signal"][band]))))
    out["psr_db"] = float(np.min(-20 * np.log10(np.abs(gains["replica"][band] - gains["signal"][band]))))
    return out


# --- Parameter file ---------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _names(block, required, allowed, where):
    """ModelError unless block holds every required name and no name outside allowed."""
    missing = [name for name in required if name not in block]
    unknown = sorted(set(block) - set(allowed))
    if missing or unknown:
        raise ModelError(f"{where}: " + "; ".join(
            part for part in (f"missing {', '.join(missing)}" if missing else "",
                              f"unknown {', '.join(unknown)}" if unknown else "") if part))


def _side(block, where):
    if not isinstance(block, dict):
        raise ModelError(f"{where}: not an object of parameters")
    _names(block, PARAMS, PARAMS, where)
    side = {}
    for name, (what, low, high) in PARAMS.items():
        value = _number(block[name], f"{where}.{name}")
        if (low is not None and value < low) or (high is not None and value > high):
            raise ModelError(f"{where}.{name} = {value:.6g} lies outside {low:g} to {high:g} ({what})")
        if name == "r_in" and value == 0:
            raise ModelError(f"{where}.r_in is 0")
        side[name] = value
    return side


def _supply(block, where):
    if not isinstance(block, dict) or "f" not in block:
        raise ModelError(f"{where}: needs f and, for each side, {', '.join(SUPPLY_TABLES)}")
    f = np.array([_number(value, f"{where}.f") for value in _list(block["f"], f"{where}.f")])
    if len(f) < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ModelError(f"{where}.f: at least two positive, increasing frequencies")
    tables = {"f": f}
    for side in SIDES:
        part = block.get(side)
        if not isinstance(part, dict) or sorted(part) != sorted(SUPPLY_TABLES):
            raise ModelError(f"{where}.{side}: needs exactly {', '.join(SUPPLY_TABLES)}")
        tables[side] = {}
        for name in SUPPLY_TABLES:
            rows = _list(part[name], f"{where}.{side}.{name}")
            if len(rows) != len(f):
                raise ModelError(f"{where}.{side}.{name}: {len(rows)} values for {len(f)} frequencies")
            values = []
            for row in rows:
                pair = _list(row, f"{where}.{side}.{name}")
                if len(pair) != 2:
                    raise ModelError(f"{where}.{side}.{name}: each value is [real, imaginary]")
                values.append(complex(_number(pair[0], f"{where}.{side}.{name}"),
                                      _number(pair[1], f"{where}.{side}.{name}")))
            tables[side][name] = np.array(values)
    return tables


def _list(value, where):
    if not isinstance(value, list):
        raise ModelError(f"{where}: not a list")
    return value


def read_params(path):
    """The parameter file, checked: {'signal': {...}, 'replica': {...}, 'temp_c': T,
    'supply': {'f': array, 'signal': {'h_s', 'i_sc', 'h_b': complex arrays}, 'replica': ...}}."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON object")
    required = ("replica", "signal", "supply", "temp_c")
    _names(data, required, required + ("about",), str(path))
    temp_c = _number(data["temp_c"], f"{path}: temp_c")
    if not -273.15 < temp_c < 400:
        raise ModelError(f"{path}: temp_c = {temp_c:g} is no temperature")
    return {"signal": _side(data["signal"], f"{path}: signal"),
            "replica": _side(data["replica"], f"{path}: replica"),
            "temp_c": temp_c, "supply": _supply(data["supply"], f"{path}: supply")}


def write_params(path, signal, replica, temp_c, supply, about=""):
    """Write a parameter file that read_params accepts (supply: as read_params returns it)."""
    def pairs(values):
        return [[float(value.real), float(value.imag)] for value in values]
    data = {"about": about, "temp_c": temp_c,
            "signal": {name: float(signal[name]) for name in PARAMS},
            "replica": {name: float(replica[name]) for name in PARAMS},
            "supply": {"f": [float(value) for value in supply["f"]],
                       **{side: {name: pairs(supply[side][name]) for name in SUPPLY_TABLES} for side in SIDES}}}
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise ModelError("usage: python3 -m riglume.model PARAMS.json")
        found = figures(read_params(argv[0]))
    except (ModelError, measure.MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
