"""Riglume figures from the benches' ngspice wrdata files.

Each function is the definition of the figures it returns: SI units in (Hz, s, V, A),
the figure's unit out (dBOhm, MHz, nA, mV, %, us, mW, deg). A figure that the data cannot
give is a MeasureError, never a number.

Input files
    The benches write them with
        set wr_singlescale
        set wr_vecnames
        wrdata FILE scale vec1 vec2 ...
    : one header line of names, then one row of floats per point, the first column the
    scale (frequency or time), strictly increasing. Blank lines are skipped. A missing or
    empty file, a row whose field count differs from the header's, a field that is not a
    finite number, fewer than two rows, a scale that does not increase, or a missing named
    column is refused.

Command line
    python3 -m riglume.measure KIND FILE [options]
prints one 'name = value' line per figure (lines starting with '#' name what follows and
hold no '='), and exits 0; on any error it prints 'measure: error: ...' on stderr and exits 1.
Times and frequencies in options take SPICE suffixes (f p n u m k meg g t): 5n, 250meg.

    ac FILE [--column zmag] [--f-ref 10meg]
        columns frequency, zmag (|Z| in Ohm)            -> zt_dbohm, bw_mhz, peaking_db
        The bandwidth is where |Z| is 3.0 dB below its 10 MHz value.
    noise FILE [--column inoise_spectrum] [--f1 1meg] [--f2 250meg] [--density-at F,F...]
        columns frequency, inoise_spectrum (A/sqrt(Hz)) -> in_rms_na
        and, for each F of --density-at, in_pa_F = the density at F in pA/sqrt(Hz) (log-log
        interpolated; F as written, e.g. in_pa_10meg).
    pulse FILE [--column vout] [--base-start T] [--base-end 5n] [--window-end 40n]
               [--fall-half 7.1n] [--settled 75n,80n | --settled none] [--tail-after 5n]
        columns time, vout (v(outp,outn) in V)          -> vpk_mv, overshoot_pct, tail_pct
        The defaults are the pulse bench's: baseline to 5 ns; a 2 ns pulse whose rising
        edge starts at 5 ns (200 ps edges, so its falling edge is at half height at 7.1 ns),
        its response read up to 40 ns; then a 40 ns pulse from 40 ns whose last 5 ns
        (75 to 80 ns) give the settled level.
    loop FILE [--a0 SIDE,SIDE...] [--a0-at 1meg]
        columns frequency, then <loop>_re, <loop>_im for each loop, and <side>_a0 for each
        side named in --a0; for each loop in file order: '# loop <loop>', pm_deg, fc_mhz.
        T is the return ratio as Tian's probe gives it: closed loop = A / (1 + T), so a
        negative-feedback loop's T is positive at low frequency (phase near 0 deg) and
        PM = 180 + phase(T) at |T| = 1. A T whose phase at the lowest frequency is beyond
        +-90 deg (-T written by mistake) is refused.
        Then for each side named in --a0, in that order: '# a0 <side>', a0 = |gain| at
        --a0-at (log-log interpolated). Each side is its own column and its own check: a
        missing column, a gain that is not positive or an --a0-at outside the data is an
        error, so that one side's value never stands in for the other's. A column that is
        neither a loop's nor a named side's is refused.
    step FILE --edges T1,T2,... [--column vcas] [--level-window 50n] [--tol 1m]
        columns time, vcas (a rail, V): the rail's response to load steps whose edges start
        at T1, T2, ... (the data must start at least one level window before T1). For each
        edge in order, from the level before it (mean over the level window ending at the
        edge) to the level after it (mean over the level window ending at the next edge, or
        at the end of the data): '# edge N at T', then
            step_mv       |after - before|, the static change
            peak_mv       the largest |v - before| from the edge to the next
            overshoot_mv  the most that v goes past the after level, away from before (0 if never)
            ring_mv       after that extreme, the most that v swings back past the after level,
                          toward before (0 if never)
            settle_ns     from the edge to the last time v is more than --tol from the after level
        An edge that leaves the level unchanged, edges out of order or outside the data, or a
        rail that is not within --tol of its mean over each level window, is an error.
    recovery FILE [--column vout] [--base-end 5n] [--fall-half 7.1n]
        columns time, vout (v(outp,outn) in V), voutp, voutn, vin, vpdk (V): the response to
        an overload pulse whose input falls through half height at --fall-half, from the dark
        baseline (the mean of vout up to --base-end)   -> vpk_mv, t_fall_ns, undershoot_mv,
            t_rec_1mv_ns, t_rec_1pct_ns, then the dark value and the extreme of each node:
            outn_dark_v outn_min_v, outp_dark_v outp_max_v, in_dark_v in_max_v,
            pd_bias_dark_v pd_bias_min_v (pd_bias = vpdk - vin), and
            in_rise_v = in_max_v - in_dark_v, how far the input rises above its dark level
            (the overload clamp's row, review R22)
        See recovery() and extremes() for the definitions.
    dclight FILE [--column vout] [--at 100u]
        columns current (DC photocurrent in A, from 0), vout (V), vcm, vbias, voutn (V)
                                                        -> rt_kohm, i_1db_ua, v_1db_mv,
            vout_100u_mv, comp_100u_db, vcm_0_v, vcm_100u_v, vbias_0_v, vbias_100u_v,
            outn_min_v (least v(outn) over the sweep), vout_max_mv; '100u' is the current --at
            as written. See dc_transfer(); vcm and vbias at --at are interpolated linearly.
    function FILE OPFILE
        columns time, vddf, vcas, voutp, voutn, isup (the supply's current, either sign)
                                                        -> settle_us, p_mw, vpk_mv,
                                                           overshoot_pct, tail_pct
        Settling counts from t_ramp_end and is judged up to pulse_base_end, where the
        2 ns pulse starts: every trace must be in its band by then. The pulse is read
        from vout = voutp - voutn; a '# last to settle: NAME' line precedes the figures.
        OPFILE holds one 'name value' (or 'name = value') line each; '*' and '#' start
        comments; names are these, values in V and s:
            vddf vcas voutp voutn   final values, from the operating point   (required)
            vdd                     supply voltage for the power             (required)
            t_ramp_end              end of the supply ramp, settling's zero  (required)
            p_from p_to             window of the idle power                 (required)
            pulse_base_start pulse_base_end  baseline window of the pulse  (required)
            pulse_window_end        end of the 2 ns pulse's response window  (required)
            pulse_fall_half         half height of the input's falling edge  (required)
            pulse_settled_from pulse_settled_to  settled window of a long pulse (optional)
            tol_vddf tol_vcas tol_voutp tol_voutn tol_vout   settling bands (optional;
                                    10 mV each, 1 mV for vout = voutp - voutn)
"""

import argparse
import math
import re
import sys

import numpy as np

F_REF = 10e6          # mid-band reference frequency of the transimpedance
DROP_DB = 3.0         # bandwidth: |Z| 3 dB below its F_REF value
NOISE_BAND = (1e6, 250e6)
TAIL_AFTER = 5e-9     # tail read 5 ns after the input's falling edge
SETTLE_TOLS = {"vddf": 10e-3, "vcas": 10e-3, "voutp": 10e-3, "voutn": 10e-3, "vout": 1e-3}


class MeasureError(Exception):
    """A figure that the data cannot give."""


# --- Reading ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """{column name: array} of a wrdata file, checked; names, if given, must all be there."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    if all(re.fullmatch(r"[-+]?[\d.]+(?:[eE][-+]?\d+)?", name) for name in header):
        raise MeasureError(f"{path}: the first line holds numbers, not column names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in the header {' '.join(header)} "
                           "(a complex vector: write mag() or real() and imag())")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s): at least 2 are needed")
    values = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        for column, field in enumerate(row):
            try:
                values[number - 2, column] = float(field)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: '{field}' is not a number") from None
            if not math.isfinite(values[number - 2, column]):
                raise MeasureError(f"{path}: line {number}: '{field}' is not a finite number")
    if np.any(np.diff(values[:, 0]) <= 0):
        at = int(np.argmax(np.diff(values[:, 0]) <= 0)) + 3
        raise MeasureError(f"{path}: the scale {header[0]} does not increase at line {at}")
    table = {name: values[:, column] for column, name in enumerate(header)}
    missing = [name for name in names or [] if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (the header has {' '.join(header)})")
    return table


def read_op(path):
    """{name: float} of an operating-point file of 'name value' or 'name = value' lines."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line[0] in "*#":
            continue
        words = line.replace("=", " ").split()
        if len(words) != 2:
            raise MeasureError(f"{path}: line {number}: expected 'name value', got '{line}'")
        name = words[0].lower()
        if name in found:
            raise MeasureError(f"{path}: line {number}: {name} given twice")
        found[name] = spice_number(words[1], f"{path}: line {number}: {name}")
    if not found:
        raise MeasureError(f"{path}: empty file")
    return found


def spice_number(word, what="value"):
    """A float from a number with an optional SPICE suffix (5n, 250meg, 1.8); finite."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?(?:s|hz|v|a)?",
                         word.strip().lower())
    if not match:
        raise MeasureError(f"{what}: '{word}' is not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match[2]]
    value = float(match[1]) * scale
    if not math.isfinite(value):
        raise MeasureError(f"{what}: '{word}' is not a finite number")
    return value


# --- Helpers ----------------------------------------------------------------------------

def _arrays(*arrays):
    out = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or len(array) != len(out[0]) for array in out):
        raise MeasureError("the vectors differ in length")
    if len(out[0]) < 2:
        raise MeasureError("fewer than two points")
    if not all(np.all(np.isfinite(array)) for array in out):
        raise MeasureError("a value is not a finite number")
    if np.any(np.diff(out[0]) <= 0):
        raise MeasureError("the scale does not increase")
    return out


def _inside(x, lo, hi, what):
    if not lo <= x <= hi:
        raise MeasureError(f"{what} {x:.6g} lies outside the data, {lo:.6g} to {hi:.6g}")


def _window(t, y, t0, t1):
    """The points of y over [t0, t1], with both ends interpolated."""
    if not t0 < t1:
        raise MeasureError(f"empty window {t0:.6g} to {t1:.6g}")
    _inside(t0, t[0], t[-1], "window start")
    _inside(t1, t[0], t[-1], "window end")
    keep = (t > t0) & (t < t1)
    return (np.concatenate(([t0], t[keep], [t1])),
            np.concatenate(([np.interp(t0, t, y)], y[keep], [np.interp(t1, t, y)])))


def _trapezoid(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def _mean(t, y, t0, t1):
    """Time average of y over [t0, t1], trapezoidal on the points."""
    tw, yw = _window(t, y, t0, t1)
    return _trapezoid(tw, yw) / (t1 - t0)


def _crossing(x, g):
    """x where g, positive at the start, first reaches 0 (linear between points); None if never."""
    below = np.nonzero(g <= 0)[0]
    if len(below) == 0:
        return None
    k = below[0]
    if k == 0:
        return float(x[0])
    return float(x[k - 1] + (x[k] - x[k - 1]) * g[k - 1] / (g[k - 1] - g[k]))


# --- Figures ----------------------------------------------------------------------------

def ac(freq, zmag, f_ref=F_REF):
    """Transimpedance |Z(f)| in Ohm: zt_dbohm = 20 log10 |Z| at f_ref (dB interpolated on log f);
    bw_mhz = the first frequency above f_ref where |Z| is 3 dB below that (dB linear in log f
    between points); peaking_db = the most that |Z| rises above its f_ref value at f >= f_ref,
    0 if it never does."""
    freq, zmag = _arrays(freq, zmag)
    if freq[0] <= 0 or np.any(zmag <= 0):
        raise MeasureError("frequency and |Z| must be positive")
    _inside(f_ref, freq[0], freq[-1], "reference frequency")
    logf, db = np.log10(freq), 20 * np.log10(zmag)
    zt = float(np.interp(np.log10(f_ref), logf, db))
    above = freq > f_ref
    logs = np.concatenate(([np.log10(f_ref)], logf[above]))
    dbs = np.concatenate(([zt], db[above]))
    corner = _crossing(logs, dbs - (zt - DROP_DB))
    if corner is None:
        raise MeasureError(f"|Z| never falls {DROP_DB:g} dB below its {f_ref / 1e6:g} MHz value "
                           f"up to {freq[-1] / 1e6:g} MHz")
    return {"zt_dbohm": zt, "bw_mhz": 10 ** corner / 1e6, "peaking_db": max(0.0, float(dbs.max() - zt))}


def noise(freq, in_spectrum, f1=NOISE_BAND[0], f2=NOISE_BAND[1]):
    """Input-referred noise density in A/sqrt(Hz): in_rms_na = sqrt(integral of in^2 df from f1
    to f2) in nA, trapezoidal on the points, in^2 at f1 and f2 interpolated linearly in log f."""
    freq, density = _arrays(freq, in_spectrum)
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    if np.any(density < 0):
        raise MeasureError("a negative noise density")
    if not 0 < f1 < f2:
        raise MeasureError(f"empty band {f1:.6g} to {f2:.6g} Hz")
    _inside(f1, freq[0], freq[-1], "band start")
    _inside(f2, freq[0], freq[-1], "band end")
    power, logf = density ** 2, np.log10(freq)
    keep = (freq > f1) & (freq < f2)
    f = np.concatenate(([f1], freq[keep], [f2]))
    p = np.concatenate(([np.interp(np.log10(f1), logf, power)], power[keep],
                        [np.interp(np.log10(f2), logf, power)]))
    return {"in_rms_na": math.sqrt(_trapezoid(f, p)) * 1e9}


def pulse(t, v, t_base_end, t_window_end, t_fall_half, settled=None, *,
          t_base_start=None, tail_after=TAIL_AFTER):
    """Pulse response v(outp,outn) in V, positive with light; y = v less its mean over
    [t_base_start (default: the first point), t_base_end]; the 2 ns pulse's response is read
    over [t_base_end, t_window_end].
    vpk_mv = the peak of y there.
    overshoot_pct = the larger of (peak / settled - 1) x 100, settled being the mean of y over
    the window settled = (from, to) of a long pulse, and (the largest -y after y first returns
    to 0 after its peak) / peak x 100; 0 if neither exists or both are negative.
    tail_pct = |y| / peak x 100 at t_fall_half + tail_after.
    A peak that is not positive, a negative lobe before the peak larger than the peak (a
    swapped sign), or a settled level that is not positive, is an error."""
    t, v = _arrays(t, v)
    base0 = t[0] if t_base_start is None else t_base_start
    y = v - _mean(t, v, base0, t_base_end)
    tw, yw = _window(t, y, t_base_end, t_window_end)
    top = int(np.argmax(yw))
    peak = float(yw[top])
    if peak <= 0:
        raise MeasureError(f"the response has no positive peak (largest y {peak * 1e3:.4g} mV): "
                           "no signal, or a swapped sign")
    if -yw[:top + 1].min() > peak:
        raise MeasureError(f"the response dips to {yw[:top + 1].min() * 1e3:.4g} mV before its peak of "
                           f"{peak * 1e3:.4g} mV: a swapped sign")
    overshoot = 0.0
    back = np.nonzero(yw[top:] <= 0)[0]
    if len(back):
        overshoot = max(overshoot, float(-yw[top + back[0]:].min()) / peak * 100)
    if settled is not None:
        level = _mean(t, y, *settled)
        if level <= 0:
            raise MeasureError(f"the long pulse settles at {level * 1e3:.4g} mV, not above the baseline")
        overshoot = max(overshoot, (peak / level - 1) * 100)
    t_tail = t_fall_half + tail_after
    _inside(t_tail, tw[0], tw[-1], "tail time")
    return {"vpk_mv": peak * 1e3, "overshoot_pct": overshoot,
            "tail_pct": abs(float(np.interp(t_tail, t, y))) / peak * 100}


def settle(t, traces, finals, tols, t_start, t_end=None):
    """Start-up settling of traces {name: array} to finals {name: V} within tols {name: V},
    over the run or up to t_end: settle_us = (the last time any trace is outside its band,
    taken where it re-enters, linear between points) - t_start, in us; 0 if every trace stays
    inside from t_start on. A trace still outside at the last point (or at t_end) is an error.
    Also returns worst, the name of the last trace to settle (None if none)."""
    if not (set(traces) == set(finals) == set(tols)) or not traces:
        raise MeasureError("traces, finals and tolerances must name the same signals")
    names = list(traces)
    t, *ys = _arrays(t, *(traces[name] for name in names))
    if t_end is not None:
        ys = [_window(t, y, t[0], t_end)[1] for y in ys]
        t = _window(t, t, t[0], t_end)[0]
    _inside(t_start, t[0], t[-1], "settling start")
    latest, worst = t_start, None
    for name, y in zip(names, ys):
        if not tols[name] > 0:
            raise MeasureError(f"tolerance of {name} must be positive")
        g = np.abs(y - finals[name]) - tols[name]
        out = np.nonzero(g > 0)[0]
        if len(out) == 0:
            continue
        k = out[-1]
        if k == len(t) - 1:
            raise MeasureError(f"{name} is {y[-1]:.6g}, still outside {finals[name]:.6g} +- "
                               f"{tols[name]:.3g} at the end of the run, {t[-1]:.6g} s")
        enter = t[k] + (t[k + 1] - t[k]) * g[k] / (g[k] - g[k + 1])
        if enter > latest:
            latest, worst = enter, name
    return {"settle_us": (latest - t_start) * 1e6, "worst": worst}


def mean_power(t, i_supply, vdd, t0, t1):
    """p_mw = vdd x the time average of |i_supply| over [t0, t1] (trapezoidal) x 1000."""
    t, i_supply = _arrays(t, i_supply)
    tw, iw = _window(t, i_supply, t0, t1)
    return {"p_mw": vdd * _trapezoid(tw, np.abs(iw)) / (t1 - t0) * 1e3}


def loop(freq, t_re, t_im):
    """Return ratio T(f) of a loop (Tian's probe; T > 0 at low frequency for negative feedback,
    closed loop = A / (1 + T)): fc_mhz = the first frequency where |T| falls through 1 (log|T|
    linear in log f); pm_deg = 180 + the phase of T there, in degrees, the phase unwrapped from
    the lowest frequency (interpolated in log f). A T whose low-frequency phase is not within
    90 deg of 0 (a swapped sign or positive feedback), or that never crosses 1, is an error."""
    freq, t_re, t_im = _arrays(freq, t_re, t_im)
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    gain = np.hypot(t_re, t_im)
    if np.any(gain <= 0):
        raise MeasureError("|T| is 0 at some frequency")
    phase = np.degrees(np.unwrap(np.arctan2(t_im, t_re)))
    if t_re[0] <= 0:
        raise MeasureError(f"T at {freq[0]:.6g} Hz has phase {phase[0]:.1f} deg: a negative-feedback "
                           "loop's return ratio starts near 0 deg (swapped sign?)")
    if gain[0] <= 1:
        raise MeasureError(f"|T| is {gain[0]:.4g} at {freq[0]:.6g} Hz, not above 1")
    logf = np.log10(freq)
    cross = _crossing(logf, np.log10(gain))
    if cross is None:
        raise MeasureError(f"|T| never falls to 1 up to {freq[-1]:.6g} Hz")
    return {"pm_deg": 180 + float(np.interp(cross, logf, phase)), "fc_mhz": 10 ** cross / 1e6}


def gain_at(freq, gain, f_at):
    """|gain| at f_at in V/V, interpolated linearly in log |gain| against log f; the gain must
    be positive at every point and f_at inside the data."""
    freq, gain = _arrays(freq, gain)
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    if np.any(gain <= 0):
        raise MeasureError("the gain is not positive at every point")
    _inside(f_at, freq[0], freq[-1], "gain frequency")
    return float(10 ** np.interp(math.log10(f_at), np.log10(freq), np.log10(gain)))


def step(t, v, edges, level_window=50e-9, tol=1e-3):
    """A rail's response v (V) to load-step edges starting at the times in edges (s): one dict a
    edge of step_mv, peak_mv, overshoot_mv, ring_mv, settle_ns as the command line describes."""
    t, v = _arrays(t, v)
    edges = [float(edge) for edge in edges]
    if not edges:
        raise MeasureError("no edge")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError("the edges are not in increasing order")
    if not level_window > 0 or not tol > 0:
        raise MeasureError("the level window and the tolerance must be positive")
    ends = edges[1:] + [float(t[-1])]
    found = []
    for number, (edge, end) in enumerate(zip(edges, ends), start=1):
        if end - edge <= level_window:
            raise MeasureError(f"edge {number}: {end - edge:.6g} s to the next edge or the end, "
                               f"not more than the level window {level_window:.6g} s")
        before = _mean(t, v, edge - level_window, edge)
        after = _mean(t, v, end - level_window, end)
        if after == before:
            raise MeasureError(f"edge {number}: the level does not change")
        for name, (t0, t1), level in (("before", (edge - level_window, edge), before),
                                      ("after", (end - level_window, end), after)):
            spread = float(np.abs(_window(t, v, t0, t1)[1] - level).max())
            if spread > tol:
                raise MeasureError(f"edge {number}: the rail is not level {name} the edge: it moves "
                                   f"{spread * 1e3:.4g} mV from its mean over {t0:.6g} to {t1:.6g} s")
        sign = 1.0 if after > before else -1.0
        tw, vw = _window(t, v, edge, end)
        d = (vw - after) * sign                 # > 0: past the after level, away from before
        top = int(np.argmax(d))
        overshoot = max(0.0, float(d[top]))
        ring = max(0.0, float(-d[top:].min())) if overshoot > 0 else 0.0
        try:
            settled = settle(tw, {"rail": vw}, {"rail": after}, {"rail": tol}, edge)["settle_us"]
        except MeasureError as error:
            raise MeasureError(f"edge {number}: {error}") from None
        found.append({"step_mv": abs(after - before) * 1e3,
                      "peak_mv": float(np.abs(vw - before).max()) * 1e3,
                      "overshoot_mv": overshoot * 1e3, "ring_mv": ring * 1e3,
                      "settle_ns": settled * 1e3})
    return found


def recovery(t, v, t_base_end, t_fall_half, tol=1e-3, rel=0.01):
    """Recovery of v(outp,outn) (V, positive with light) from an overload pulse whose input
    falls through half height at t_fall_half. y = v less its mean from the first point to
    t_base_end (the dark baseline).
    vpk_mv = the peak of y after t_base_end.
    t_fall_ns = from t_fall_half until y first falls through vpk / 2 after its peak (how long
    the output stays up after the input has gone: a clipped stage's delay).
    undershoot_mv = the most that y goes below 0 after its peak (0 if never).
    t_rec_1mv_ns = from t_fall_half until y last leaves +-tol (1 mV) of the baseline, taken
    where it re-enters (settle()'s rule); 0 if it is inside from t_fall_half on.
    t_rec_1pct_ns = the same within +-rel x vpk (1% of the peak).
    A peak that is not positive, a dip before the peak deeper than the peak (a swapped sign),
    a t_fall_half before t_base_end or outside the data, or a y still outside a band at the
    last point (not recovered within the run), is an error."""
    t, v = _arrays(t, v)
    if not t_base_end < t_fall_half:
        raise MeasureError(f"the falling edge {t_fall_half:.6g} s is not after the baseline's end {t_base_end:.6g} s")
    _inside(t_fall_half, t[0], t[-1], "falling edge")
    y = v - _mean(t, v, t[0], t_base_end)
    after = np.nonzero(t >= t_base_end)[0]
    top = int(after[np.argmax(y[after])])
    peak = float(y[top])
    if peak <= 0:
        raise MeasureError(f"the response has no positive peak (largest y {peak * 1e3:.4g} mV): "
                           "no signal, or a swapped sign")
    if -y[after[0]:top + 1].min() > peak:
        raise MeasureError(f"the response dips to {y[after[0]:top + 1].min() * 1e3:.4g} mV before its peak of "
                           f"{peak * 1e3:.4g} mV: a swapped sign")
    fall = _crossing(t[top:], y[top:] - peak / 2)
    if fall is None:
        raise MeasureError(f"y never falls to half its peak of {peak * 1e3:.4g} mV by {t[-1]:.6g} s")
    found = {"vpk_mv": peak * 1e3, "t_fall_ns": (fall - t_fall_half) * 1e9,
             "undershoot_mv": max(0.0, float(-y[top:].min())) * 1e3}
    for name, band in (("t_rec_1mv_ns", tol), ("t_rec_1pct_ns", rel * peak)):
        try:
            back = settle(t, {"y": y}, {"y": 0.0}, {"y": band}, t_fall_half)
        except MeasureError as error:
            raise MeasureError(f"not recovered to +-{band * 1e3:.4g} mV: {error}") from None
        found[name] = back["settle_us"] * 1e3
    return found


def extremes(t, v, t_base_end):
    """(dark, least, largest) of a node voltage v: dark = its mean from the first point to
    t_base_end, least and largest over the whole run."""
    t, v = _arrays(t, v)
    return _mean(t, v, t[0], t_base_end), float(v.min()), float(v.max())


def dc_transfer(current, vout, at=100e-6, drop_db=1.0):
    """DC transfer of v(outp,outn) (V) against the DC photocurrent (A), the first point at 0
    (dark). y = vout less its dark value.
    rt_kohm = y at the first current above 0 over that current: the small-signal DC
    transimpedance, the slope at the dark point.
    Compression c(I) = 20 log10(y(I) / (rt I)) in dB, 0 for a linear transfer, negative as it
    compresses. i_1db_ua = the first current where c falls to -drop_db (1 dB), linear between
    points; v_1db_mv = y there (interpolated), the top of the linear range.
    vout_at_mv = y at the current at, comp_at_db = c there.
    vout_max_mv = the largest y over the sweep (the clipped level).
    A first current that is not 0, a slope that is not positive (no signal or a swapped
    sign), an at outside the data, or an output that never compresses by drop_db within the
    sweep, is an error."""
    current, vout = _arrays(current, vout)
    if current[0] != 0:
        raise MeasureError(f"the sweep starts at {current[0]:.6g} A, not at 0 (the dark point)")
    y = vout - vout[0]
    rt = y[1] / current[1]
    if rt <= 0:
        raise MeasureError(f"the output falls by {-y[1] * 1e3:.4g} mV with light: no signal, or a swapped sign")
    _inside(at, current[0], current[-1], "current")
    with np.errstate(divide="ignore", invalid="ignore"):
        comp = np.where(y[1:] > 0, 20 * np.log10(np.maximum(y[1:], 1e-300) / (rt * current[1:])), -np.inf)
    g = comp + drop_db
    below = np.nonzero(g <= 0)[0]
    if len(below) == 0:
        raise MeasureError(f"the output does not compress {drop_db:g} dB up to {current[-1] * 1e6:.4g} uA "
                           f"(least {comp.min():.3g} dB)")
    k = int(below[0]) + 1            # index into current, y
    i_db = float(current[k - 1] + (current[k] - current[k - 1]) * g[k - 2] / (g[k - 2] - g[k - 1])) \
        if k >= 2 else float(current[1])
    y_at = float(np.interp(at, current, y))
    return {"rt_kohm": rt / 1e3, "i_1db_ua": i_db * 1e6, "v_1db_mv": float(np.interp(i_db, current, y)) * 1e3,
            "vout_at_mv": y_at * 1e3,
            "comp_at_db": 20 * math.log10(y_at / (rt * at)) if at > 0 and y_at > 0 else float("-inf"),
            "vout_max_mv": float(y.max()) * 1e3}


# --- Command line -----------------------------------------------------------------------

def _pulse_times(text):
    if text.strip().lower() == "none":
        return None
    parts = text.split(",")
    if len(parts) != 2:
        raise MeasureError(f"--settled takes FROM,TO or none, not '{text}'")
    return tuple(spice_number(part, "--settled") for part in parts)


def _function(path, op_path):
    table = read_wrdata(path, ["vddf", "vcas", "voutp", "voutn", "isup"])
    op = read_op(op_path)
    required = ["vddf", "vcas", "voutp", "voutn", "vdd", "t_ramp_end", "p_from", "p_to",
                "pulse_base_start", "pulse_base_end", "pulse_window_end", "pulse_fall_half"]
    optional = ["pulse_settled_from", "pulse_settled_to", *(f"tol_{name}" for name in SETTLE_TOLS)]
    missing = [name for name in required if name not in op]
    if missing:
        raise MeasureError(f"{op_path}: no {', '.join(missing)}")
    unknown = [name for name in op if name not in required + optional]
    if unknown:
        raise MeasureError(f"{op_path}: unknown name {', '.join(unknown)}")
    if ("pulse_settled_from" in op) != ("pulse_settled_to" in op):
        raise MeasureError(f"{op_path}: pulse_settled_from and pulse_settled_to go together")
    t = table[next(iter(table))]
    traces = {name: table[name] for name in ["vddf", "vcas", "voutp", "voutn"]}
    traces["vout"] = table["voutp"] - table["voutn"]
    finals = {name: op[name] for name in ["vddf", "vcas", "voutp", "voutn"]}
    finals["vout"] = op["voutp"] - op["voutn"]
    tols = {name: op.get(f"tol_{name}", tol) for name, tol in SETTLE_TOLS.items()}
    found = settle(t, traces, finals, tols, op["t_ramp_end"], op["pulse_base_end"])
    lines = [("settle_us", found["settle_us"])]
    lines += mean_power(t, table["isup"], op["vdd"], op["p_from"], op["p_to"]).items()
    settled = (op["pulse_settled_from"], op["pulse_settled_to"]) if "pulse_settled_from" in op else None
    lines += pulse(t, traces["vout"], op["pulse_base_end"], op["pulse_window_end"], op["pulse_fall_half"],
                   settled, t_base_start=op["pulse_base_start"]).items()
    return [f"# last to settle: {found['worst'] or 'none'}"] + [f"{name} = {value:.6g}" for name, value in lines]


def _label(word):
    """A current or frequency as written (digits, '.', suffix letters), for a figure's name."""
    if not re.fullmatch(r"[0-9.]+[a-z]*", word.strip().lower()):
        raise argparse.ArgumentTypeError(f"'{word}' is not a number with an optional suffix")
    return word


def _recovery(args):
    table = read_wrdata(args.file, [args.column, "voutp", "voutn", "vin", "vpdk"])
    t = table[next(iter(table))]
    base_end = spice_number(args.base_end, "--base-end")
    found = recovery(t, table[args.column], base_end, spice_number(args.fall_half, "--fall-half"))
    nodes = (("outn", table["voutn"], "min"), ("outp", table["voutp"], "max"),
             ("in", table["vin"], "max"), ("pd_bias", table["vpdk"] - table["vin"], "min"))
    for name, v, which in nodes:
        dark, least, largest = extremes(t, v, base_end)
        found[f"{name}_dark_v"] = dark
        found[f"{name}_{which}_v"] = least if which == "min" else largest
    found["in_rise_v"] = found["in_max_v"] - found["in_dark_v"]
    return [f"{name} = {value:.6g}" for name, value in found.items()]


def _dclight(args):
    table = read_wrdata(args.file, [args.column, "vcm", "vbias", "voutn"])
    current = table[next(iter(table))]
    at = spice_number(args.at, "--at")
    label = args.at.strip().lower().replace(".", "p")
    found = dc_transfer(current, table[args.column], at)
    lines = [(name, found[name]) for name in ("rt_kohm", "i_1db_ua", "v_1db_mv")]
    lines += [(f"vout_{label}_mv", found["vout_at_mv"]), (f"comp_{label}_db", found["comp_at_db"]),
              ("vcm_0_v", table["vcm"][0]), (f"vcm_{label}_v", float(np.interp(at, current, table["vcm"]))),
              ("vbias_0_v", table["vbias"][0]),
              (f"vbias_{label}_v", float(np.interp(at, current, table["vbias"]))),
              ("outn_min_v", float(table["voutn"].min())), ("vout_max_mv", found["vout_max_mv"])]
    return [f"{name} = {value:.6g}" for name, value in lines]


def run(argv):
    """The lines that the command line prints for argv; MeasureError on any error."""
    parser = _Parser(prog="python3 -m riglume.measure", description="Riglume figures from wrdata files.")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=_Parser)
    one = kinds.add_parser("ac")
    one.add_argument("file")
    one.add_argument("--column", default="zmag")
    one.add_argument("--f-ref", default="10meg")
    one = kinds.add_parser("noise")
    one.add_argument("file")
    one.add_argument("--column", default="inoise_spectrum")
    one.add_argument("--f1", default="1meg")
    one.add_argument("--f2", default="250meg")
    one.add_argument("--density-at", default="")
    one = kinds.add_parser("pulse")
    one.add_argument("file")
    one.add_argument("--column", default="vout")
    one.add_argument("--base-start", default=None)
    one.add_argument("--base-end", default="5n")
    one.add_argument("--window-end", default="40n")
    one.add_argument("--fall-half", default="7.1n")
    one.add_argument("--settled", default="75n,80n")
    one.add_argument("--tail-after", default="5n")
    one = kinds.add_parser("loop")
    one.add_argument("file")
    one.add_argument("--a0", default="")
    one.add_argument("--a0-at", default="1meg")
    one = kinds.add_parser("step")
    one.add_argument("file")
    one.add_argument("--edges", required=True)
    one.add_argument("--column", default="vcas")
    one.add_argument("--level-window", default="50n")
    one.add_argument("--tol", default="1m")
    one = kinds.add_parser("recovery")
    one.add_argument("file")
    one.add_argument("--column", default="vout")
    one.add_argument("--base-end", default="5n")
    one.add_argument("--fall-half", default="7.1n")
    one = kinds.add_parser("dclight")
    one.add_argument("file")
    one.add_argument("--column", default="vout")
    one.add_argument("--at", default="100u", type=_label)
    one = kinds.add_parser("function")
    one.add_argument("file")
    one.add_argument("op")
    args = parser.parse_args(argv)

    if args.kind == "function":
        return _function(args.file, args.op)
    if args.kind == "recovery":
        return _recovery(args)
    if args.kind == "dclight":
        return _dclight(args)
    if args.kind == "loop":
        sides = [side.strip() for side in args.a0.split(",")] if args.a0.strip() else []
        if any(not side for side in sides) or len(set(sides)) != len(sides):
            raise MeasureError(f"--a0 takes distinct side names separated by commas, not '{args.a0}'")
        table = read_wrdata(args.file, [f"{side}_a0" for side in sides])
        names = [name for name in list(table)[1:] if name not in {f"{side}_a0" for side in sides}]
        loops = [name[:-3] for name in names if name.endswith("_re")]
        if not loops or sorted(names) != sorted([f"{name}_re" for name in loops] + [f"{name}_im" for name in loops]):
            raise MeasureError(f"{args.file}: the columns after the scale must be <loop>_re, <loop>_im pairs "
                               f"and the --a0 sides' <side>_a0, not {' '.join(list(table)[1:])}")
        freq, lines = table[list(table)[0]], []
        for name in loops:
            try:
                found = loop(freq, table[f"{name}_re"], table[f"{name}_im"])
            except MeasureError as error:
                raise MeasureError(f"loop {name}: {error}") from None
            lines += [f"# loop {name}", f"pm_deg = {found['pm_deg']:.6g}", f"fc_mhz = {found['fc_mhz']:.6g}"]
        f_at = spice_number(args.a0_at, "--a0-at")
        for side in sides:
            try:
                value = gain_at(freq, table[f"{side}_a0"], f_at)
            except MeasureError as error:
                raise MeasureError(f"a0 {side}: {error}") from None
            lines += [f"# a0 {side}", f"a0 = {value:.6g}"]
        return lines
    table = read_wrdata(args.file, [args.column])
    scale = table[list(table)[0]]
    if args.kind == "step":
        edges = [spice_number(word, "--edges") for word in args.edges.split(",")]
        lines = []
        for number, (edge, found) in enumerate(zip(edges, step(scale, table[args.column], edges,
                                                                 spice_number(args.level_window, "--level-window"),
                                                                 spice_number(args.tol, "--tol"))), start=1):
            lines += [f"# edge {number} at {edge:.6g} s"] + [f"{name} = {value:.6g}" for name, value in found.items()]
        return lines
    if args.kind == "ac":
        found = ac(scale, table[args.column], spice_number(args.f_ref, "--f-ref"))
    elif args.kind == "noise":
        found = noise(scale, table[args.column], spice_number(args.f1, "--f1"), spice_number(args.f2, "--f2"))
        words = [word.strip() for word in args.density_at.split(",")] if args.density_at.strip() else []
        for word in words:
            if not re.fullmatch(r"[0-9a-z.]+", word.lower()):
                raise MeasureError(f"--density-at takes frequencies separated by commas, not '{args.density_at}'")
            name = f"in_pa_{word.lower().replace('.', 'p')}"
            if name in found:
                raise MeasureError(f"--density-at names {word} twice")
            found[name] = gain_at(scale, table[args.column], spice_number(word, "--density-at")) * 1e12
    else:
        found = pulse(scale, table[args.column], spice_number(args.base_end, "--base-end"),
                      spice_number(args.window_end, "--window-end"), spice_number(args.fall_half, "--fall-half"),
                      _pulse_times(args.settled),
                      t_base_start=None if args.base_start is None else spice_number(args.base_start, "--base-start"),
                      tail_after=spice_number(args.tail_after, "--tail-after"))
    return [f"{name} = {value:.6g}" for name, value in found.items()]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"{self.prog}: {message}")


def main(argv=None):
    try:
        lines = run(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
