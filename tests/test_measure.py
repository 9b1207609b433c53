"""Known answers for riglume.measure, and the inputs it must refuse."""

import itertools
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume.measure import (SETTLE_TOLS, MeasureError, ac, dc_transfer, extremes, gain_at, loop,  # noqa: E402
                             mean_power, noise, pulse, read_op, read_wrdata, recovery, settle,
                             spice_number, step)

CASES = ROOT / "tests" / "cases" / "measure"
NS, US = 1e-9, 1e-6


def write_wrdata(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*args):
    done = subprocess.run([sys.executable, "-m", "riglume.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


# --- ac ------------------------------------------------------------------------------

FREQ = np.logspace(6, 10, 161)          # 40 points a decade


def second_order(freq, r, f0, q):
    x = freq / f0
    return r / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)


def second_order_bw(r, f0, q, f_ref=10e6):
    """The frequency where a second-order low pass is 3 dB below its f_ref value."""
    a = second_order(np.array(f_ref), r, f0, q) * 10 ** (-3 / 20) / r
    b, c = 1 / q ** 2 - 2, 1 - 1 / a ** 2
    return f0 * math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)


def test_ac_one_pole():
    """One pole at 300 MHz, 10 kOhm: Zt, the 3 dB frequency from the 10 MHz value, no peaking."""
    fp, r = 300e6, 10e3
    z10 = r / math.hypot(1, 10e6 / fp)
    found = ac(FREQ, r / np.sqrt(1 + (FREQ / fp) ** 2))
    assert found["zt_dbohm"] == pytest.approx(20 * math.log10(z10), abs=1e-3)
    assert found["bw_mhz"] == pytest.approx(fp * math.sqrt((1 + (10e6 / fp) ** 2) * 10 ** 0.3 - 1) / 1e6, rel=1e-3)
    assert found["peaking_db"] == 0


@pytest.mark.parametrize("q", [0.7, 1.0, 2.0])
def test_ac_two_pole(q):
    """Second-order transimpedance at Q 0.7 (no peak), 1 and 2: 3 dB frequency and peaking."""
    r, f0 = 4e3, 400e6
    found = ac(FREQ, second_order(FREQ, r, f0, q))
    z10 = second_order(np.array(10e6), r, f0, q)
    assert found["zt_dbohm"] == pytest.approx(20 * math.log10(z10), abs=1e-3)
    assert found["bw_mhz"] == pytest.approx(second_order_bw(r, f0, q) / 1e6, rel=2e-3)
    peak = r * q / math.sqrt(1 - 1 / (4 * q * q)) if q > 1 / math.sqrt(2) else z10
    assert found["peaking_db"] == pytest.approx(20 * math.log10(peak / z10), abs=0.01)


def test_ac_reference_interpolated():
    """Zt at 10 MHz is interpolated in log f between points that straddle it."""
    freq = np.array([1e6, 3e6, 30e6, 3e9])
    zmag = np.array([1000, 1000, 10 ** (56 / 20), 1])      # 60 dB to 56 dB over a decade
    found = ac(freq, zmag)
    assert found["zt_dbohm"] == pytest.approx(60 - 4 * math.log10(10 / 3), abs=1e-9)


def test_ac_never_falls():
    """A curve that stays within 3 dB of its 10 MHz value is an error."""
    with pytest.raises(MeasureError, match="never falls"):
        ac(FREQ, 1e3 / np.sqrt(1 + (FREQ / 30e9) ** 2))


def test_ac_reference_outside():
    """Data that starts above 10 MHz is an error."""
    freq = np.logspace(7.5, 10, 50)
    with pytest.raises(MeasureError, match="outside"):
        ac(freq, 1e3 / np.sqrt(1 + (freq / 300e6) ** 2))


def test_ac_cli_ngspice_file():
    """The CLI on an ngspice file of 1 kOhm || 400 fF prints Zt and the 3 dB frequency."""
    rc, out, err = cli("ac", CASES / "ac_rc.txt")
    assert rc == 0, err
    found = figures(out)
    fp = 1 / (2 * math.pi * 1e3 * 400e-15)
    assert found["zt_dbohm"] == [pytest.approx(60 - 10 * math.log10(1 + (10e6 / fp) ** 2), abs=1e-3)]
    assert found["bw_mhz"] == [pytest.approx(fp * math.sqrt((1 + (10e6 / fp) ** 2) * 10 ** 0.3 - 1) / 1e6, rel=2e-3)]
    assert found["peaking_db"] == [0]


# --- noise ---------------------------------------------------------------------------

NOISE_FREQ = np.logspace(5, 9, 53)      # 13 a decade: 1 and 250 MHz fall between points


def test_noise_white():
    """White 10 pA/rtHz from 1 to 250 MHz: sqrt(249e6) x 10 pA."""
    found = noise(NOISE_FREQ, np.full(NOISE_FREQ.shape, 10e-12))
    assert found["in_rms_na"] == pytest.approx(10e-12 * math.sqrt(249e6) * 1e9, rel=1e-9)


def test_noise_white_own_band():
    """The band's ends are arguments."""
    found = noise(NOISE_FREQ, np.full(NOISE_FREQ.shape, 10e-12), 10e6, 100e6)
    assert found["in_rms_na"] == pytest.approx(10e-12 * math.sqrt(90e6) * 1e9, rel=1e-9)


@pytest.mark.parametrize("per_decade", [13, 100])
def test_noise_rising(per_decade):
    """A density rising as f: the integral of (k f)^2 is k^2 (f2^3 - f1^3) / 3."""
    freq = np.logspace(5, 9, 4 * per_decade + 1)
    k = 1e-20
    expected = k * math.sqrt((250e6 ** 3 - 1e6 ** 3) / 3) * 1e9
    found = noise(freq, k * freq)
    assert found["in_rms_na"] == pytest.approx(expected, rel=0.01 if per_decade < 50 else 1e-3)


def test_noise_ends_on_points():
    """Band ends that fall on points take those points."""
    freq = np.array([1e6, 2e6, 250e6])
    density = np.array([1e-12, 2e-12, 4e-12])
    expected = (1 + 4) * 1e6 / 2 + (4 + 16) * 248e6 / 2
    assert noise(freq, density)["in_rms_na"] == pytest.approx(math.sqrt(expected) * 1e-12 * 1e9, rel=1e-12)


def test_noise_not_covered():
    """Data that stops short of 250 MHz, or starts above 1 MHz, is an error."""
    freq = np.logspace(5, 8, 31)
    with pytest.raises(MeasureError, match="band end"):
        noise(freq, np.full(freq.shape, 1e-12))
    freq = np.logspace(6.5, 9, 31)
    with pytest.raises(MeasureError, match="band start"):
        noise(freq, np.full(freq.shape, 1e-12))


def test_noise_negative_density():
    """A negative density is an error."""
    density = np.full(NOISE_FREQ.shape, 1e-12)
    density[20] = -1e-12
    with pytest.raises(MeasureError, match="negative"):
        noise(NOISE_FREQ, density)


def test_noise_cli(tmp_path):
    """The CLI reads inoise_spectrum and prints in_rms_na."""
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": NOISE_FREQ, "inoise_spectrum": np.full(NOISE_FREQ.shape, 5e-12)})
    rc, out, err = cli("noise", path)
    assert rc == 0, err
    assert figures(out) == {"in_rms_na": [pytest.approx(5e-12 * math.sqrt(249e6) * 1e9, rel=1e-6)]}


def test_noise_cli_density_at(tmp_path):
    """--density-at prints the density at each frequency in pA/rtHz, log-log interpolated,
    under a name that carries the frequency as written; a garbled list is refused."""
    density = 1e-12 * (NOISE_FREQ / 1e6)              # 1 pA/rtHz at 1 MHz, rising as f
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": NOISE_FREQ, "inoise_spectrum": density})
    rc, out, err = cli("noise", path, "--density-at", "10meg,250meg,1g")
    assert rc == 0, err
    found = figures(out)
    assert found["in_pa_10meg"] == [pytest.approx(10, rel=1e-5)]
    assert found["in_pa_250meg"] == [pytest.approx(250, rel=1e-5)]
    assert found["in_pa_1g"] == [pytest.approx(1000, rel=1e-5)]
    rc, out, err = cli("noise", path, "--density-at", "10meg,,1g")
    assert rc == 1 and "--density-at" in err
    rc, out, err = cli("noise", path, "--density-at", "10g")
    assert rc == 1 and "outside" in err


# --- pulse ---------------------------------------------------------------------------

T = np.arange(0, 90 * NS + 1e-15, 10e-12)   # the pulse bench: 0 to 90 ns, 10 ps steps
OFFSET = 7e-3                                # differential baseline, taken off


def trapezoid(t, start, width, edge, height):
    """A pulse that rises from start over edge, is width long at half height."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return height * (rise - fall)


def clean(peak, settled, tail=3e-3, tau=10 * NS):
    """2 ns pulse to peak from 5 ns, a slow decay of tail after its fall, a 40 ns pulse to settled."""
    y = trapezoid(T, 5 * NS, 2 * NS, 0.2 * NS, peak)
    after = T > 7.2 * NS
    y[after] += tail * np.exp(-(T[after] - 7.2 * NS) / tau)
    return y + trapezoid(T, 40 * NS, 40 * NS, 0.2 * NS, settled)


def ringing(peak, settled, amplitude=6e-3, period=4 * NS, tau=3 * NS):
    """2 ns pulse to peak, then a damped ring that first swings negative, then a 40 ns pulse."""
    y = trapezoid(T, 5 * NS, 2 * NS, 0.2 * NS, peak)
    x = np.clip(T - 7.2 * NS, 0, None)
    y -= amplitude * np.sin(2 * math.pi * x / period) * np.exp(-x / tau)
    return y + trapezoid(T, 40 * NS, 40 * NS, 0.2 * NS, settled)


def ring_dip(amplitude=6e-3, period=4 * NS, tau=3 * NS):
    """The deepest point of amplitude sin(w x) exp(-x / tau), analytically."""
    w = 2 * math.pi / period
    x = math.atan(w * tau) / w
    return amplitude * math.sin(w * x) * math.exp(-x / tau)


def bench_pulse(v, settled=(75 * NS, 80 * NS)):
    return pulse(T, v, 5 * NS, 40 * NS, 7.1 * NS, settled)


def test_pulse_clean_overshoot_and_tail():
    """60 mV peak over a 50 mV settled level: 20 %; the tail 5 ns after the falling edge."""
    found = bench_pulse(OFFSET + clean(60e-3, 50e-3, tail=3e-3, tau=3 * NS))
    assert found["vpk_mv"] == pytest.approx(60, rel=1e-9)
    assert found["overshoot_pct"] == pytest.approx(20, rel=1e-6)
    tail = 3e-3 * math.exp(-(12.1 - 7.2) / 3)           # 5 ns after the falling edge, not the rising
    assert found["tail_pct"] == pytest.approx(tail / 60e-3 * 100, rel=1e-6)


def test_pulse_no_overshoot():
    """A peak below the settled level and no undershoot: 0, never negative."""
    found = bench_pulse(clean(45e-3, 50e-3, tail=0))
    assert found["overshoot_pct"] == 0
    assert found["tail_pct"] == 0
    assert bench_pulse(clean(45e-3, 50e-3, tail=0), settled=None)["overshoot_pct"] == 0


def test_pulse_ringing_undershoot():
    """The undershoot after the first return to baseline, as a share of the peak; the tail's |y|."""
    found = bench_pulse(OFFSET + ringing(40e-3, 40e-3))
    assert found["vpk_mv"] == pytest.approx(40, rel=1e-9)
    assert found["overshoot_pct"] == pytest.approx(ring_dip() / 40e-3 * 100, rel=1e-3)
    x = 12.1 * NS - 7.2 * NS
    tail = abs(6e-3 * math.sin(2 * math.pi * x / (4 * NS)) * math.exp(-x / (3 * NS)))
    assert found["tail_pct"] == pytest.approx(tail / 40e-3 * 100, rel=1e-6)


@pytest.mark.parametrize("settled, worst", [(38e-3, "undershoot"), (30e-3, "peak")])
def test_pulse_overshoot_takes_the_larger(settled, worst):
    """The larger of the peak over the settled level and the undershoot, in both orders."""
    found = bench_pulse(ringing(40e-3, settled))
    by_peak, by_dip = (40 / (settled * 1e3) - 1) * 100, ring_dip() / 40e-3 * 100
    assert (by_dip > by_peak) == (worst == "undershoot")
    assert found["overshoot_pct"] == pytest.approx(max(by_peak, by_dip), rel=1e-3)


@pytest.mark.parametrize("shape", [clean(60e-3, 50e-3), ringing(40e-3, 40e-3)])
def test_pulse_negative_fails(shape):
    """A response of the wrong sign is an error, ringing or not."""
    with pytest.raises(MeasureError, match="swapped sign"):
        bench_pulse(OFFSET - shape)


def test_pulse_flat_fails():
    """A response with no signal is an error."""
    with pytest.raises(MeasureError, match="no positive peak"):
        bench_pulse(np.full(T.shape, OFFSET))


def test_pulse_settled_negative_fails():
    """A long pulse that settles below the baseline is an error."""
    with pytest.raises(MeasureError, match="settles"):
        bench_pulse(clean(60e-3, -50e-3))


def test_pulse_cli_bench_defaults(tmp_path):
    """The CLI's defaults are the pulse bench's times."""
    path = write_wrdata(tmp_path / "pulse.txt", {"time": T, "vout": OFFSET + clean(60e-3, 50e-3, tail=0)})
    rc, out, err = cli("pulse", path)
    assert rc == 0, err
    found = figures(out)
    assert found["vpk_mv"] == [pytest.approx(60, rel=1e-6)]
    assert found["overshoot_pct"] == [pytest.approx(20, rel=1e-4)]
    assert found["tail_pct"] == [pytest.approx(0, abs=1e-6)]
    rc, out, err = cli("pulse", path, "--settled", "none")
    assert rc == 0, err
    assert figures(out)["overshoot_pct"] == [0]


def test_pulse_cli_negative_exits(tmp_path):
    """The CLI exits 1 on a negative response."""
    path = write_wrdata(tmp_path / "pulse.txt", {"time": T, "vout": -clean(60e-3, 50e-3)})
    rc, out, err = cli("pulse", path)
    assert rc == 1 and out == "" and "swapped sign" in err


# --- settle --------------------------------------------------------------------------

TS = np.linspace(0, 200 * US, 20001)


def approach(final, start, settle_us, tol, t_start=10 * US):
    """From start at t_start toward final, exponentially, inside tol at t_start + settle_us."""
    tau = settle_us * US / math.log(abs(start - final) / tol)
    y = final + (start - final) * np.exp(-np.clip(TS - t_start, 0, None) / tau)
    y[TS < t_start] = start * TS[TS < t_start] / t_start     # the ramp
    return y


@pytest.mark.parametrize("times", list(itertools.permutations([20.0, 35.0, 50.0])))
def test_settle_worst_in_turn(times):
    """The latest of three traces decides, whichever it is."""
    names = ["vddf", "vout", "vcas"]
    finals = {"vddf": 3.1, "vout": 0.004, "vcas": 1.9}
    tols = {"vddf": 10e-3, "vout": 1e-3, "vcas": 10e-3}
    starts = {"vddf": 2.5, "vout": -0.3, "vcas": 2.4}                  # from below and from above
    traces = {name: approach(finals[name], starts[name], time, tols[name]) for name, time in zip(names, times)}
    found = settle(TS, traces, finals, tols, 10 * US)
    assert found["settle_us"] == pytest.approx(50, rel=1e-3)
    assert found["worst"] == names[times.index(50.0)]


def test_settle_sees_front_ends():
    """Second review, case 3: vddf, and v(outp,outn) (both sides rising together), settle early
    while vcas and both outputs come up late; the start-up time is the late traces', not vddf's."""
    finals = {"vddf": 3.1, "vcas": 1.5, "voutp": 0.84, "voutn": 0.84, "vout": 0.0}
    late = {name: approach(finals[name], 0.0, 150.0, SETTLE_TOLS[name]) for name in ("vcas", "voutp", "voutn")}
    traces = {"vddf": approach(3.1, 0.0, 30.0, 10e-3), **late, "vout": late["voutp"] - late["voutn"]}
    assert np.all(np.abs(traces["vout"]) < 1e-3)
    found = settle(TS, traces, finals, SETTLE_TOLS, 10 * US)
    assert found["settle_us"] == pytest.approx(150, rel=1e-3)
    assert found["worst"] in ("vcas", "voutp", "voutn")


def test_settle_late_glitch():
    """A trace that leaves its band again later sets the time by its last exit."""
    y = approach(1.0, 0.0, 5, 10e-3)
    y[(TS > 120 * US) & (TS < 130 * US)] += 0.05
    found = settle(TS, {"vcas": y}, {"vcas": 1.0}, {"vcas": 10e-3}, 10 * US)
    assert found["settle_us"] == pytest.approx(120, abs=0.02)


def test_settle_inside_from_start():
    """Traces inside their bands from t_start on settle in 0."""
    y = approach(1.0, 0.0, 5, 10e-3)
    found = settle(TS, {"a": y, "b": y + 1}, {"a": 1.0, "b": 2.0}, {"a": 10e-3, "b": 10e-3}, 20 * US)
    assert found["settle_us"] == 0 and found["worst"] is None


def test_settle_unsettled_fails():
    """A trace outside its band at the last point is an error."""
    late = approach(1.0, 0.0, 5, 10e-3)
    late[-5:] += 0.02
    with pytest.raises(MeasureError, match="still outside"):
        settle(TS, {"a": approach(2.0, 0.0, 5, 10e-3), "b": late}, {"a": 2.0, "b": 1.0},
               {"a": 10e-3, "b": 10e-3}, 10 * US)


def test_settle_until_t_end():
    """With t_end, a later excursion is not counted, and a trace outside at t_end is an error."""
    y = approach(1.0, 0.0, 5, 10e-3)
    y[TS > 150 * US] += 0.05
    assert settle(TS, {"a": y}, {"a": 1.0}, {"a": 10e-3}, 10 * US, 140 * US)["settle_us"] == pytest.approx(5, rel=1e-3)
    with pytest.raises(MeasureError, match="still outside"):
        settle(TS, {"a": y}, {"a": 1.0}, {"a": 10e-3}, 10 * US, 160 * US)


def test_settle_names_must_agree():
    """Traces, finals and tolerances must name the same signals."""
    with pytest.raises(MeasureError, match="same signals"):
        settle(TS, {"a": TS}, {"b": 1.0}, {"a": 1e-3}, 10 * US)


# --- mean_power ----------------------------------------------------------------------

def test_mean_power_non_uniform():
    """A current rising 1 to 2 mA, sampled densely in its upper half: 3.3 V x 1.5 mA."""
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0, 1e-6], rng.uniform(0.5e-6, 1e-6, 400), rng.uniform(0, 0.5e-6, 10))))
    i = -(1e-3 + 1e-3 * t / 1e-6)                    # ngspice's sign for a source that delivers
    found = mean_power(t, i, 3.3, 0.1e-6, 0.9e-6)
    assert found["p_mw"] == pytest.approx(3.3 * 1.5, rel=1e-9)


def test_mean_power_sign_blind():
    """|i| is averaged, so a current of either sign gives the same power."""
    t = np.array([0, 1, 3, 6, 10]) * US
    i = np.array([2, 2, 4, 4, 2]) * 1e-3
    expected = 3.0 * (2 * 1 + 3 * 2 + 4 * 3 + 3 * 4) * 1e-3 / 10 * 1e3
    assert mean_power(t, i, 3.0, 0, 10 * US)["p_mw"] == pytest.approx(expected, rel=1e-12)
    assert mean_power(t, -i, 3.0, 0, 10 * US)["p_mw"] == pytest.approx(expected, rel=1e-12)


def test_mean_power_window_outside():
    """A window past the run is an error."""
    with pytest.raises(MeasureError, match="outside"):
        mean_power(np.linspace(0, 1e-6, 11), np.full(11, 1e-3), 3.3, 0.5e-6, 2e-6)


# --- loop ----------------------------------------------------------------------------

LOOP_FREQ = np.logspace(3, 10, 351)


def poles(freq, t0, *fp):
    s = 1j * freq
    t = np.full(freq.shape, t0, dtype=complex)
    for f in fp:
        t /= 1 + s / f
    return t


def two_pole_answer(t0, f1, f2):
    """fc and PM of t0 / ((1 + s/p1)(1 + s/p2)), analytically."""
    # |T| = 1: (1 + u/f1^2)(1 + u/f2^2) = t0^2, u = fc^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


def test_loop_two_pole():
    """T0 = 100, poles at 1 and 100 MHz: fc = 78.6 MHz, PM = 52.5 deg."""
    t = poles(LOOP_FREQ, 100, 1e6, 100e6)
    fc, pm = two_pole_answer(100, 1e6, 100e6)
    assert fc == pytest.approx(78.6e6, rel=1e-3) and pm == pytest.approx(52.55, abs=0.01)
    found = loop(LOOP_FREQ, t.real, t.imag)
    assert found["fc_mhz"] == pytest.approx(fc / 1e6, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.1)


def test_loop_phase_unwrapped():
    """Three poles at 1 MHz, T0 = 100: the phase passes -180 deg before fc, so PM is negative."""
    t = poles(LOOP_FREQ, 100, 1e6, 1e6, 1e6)
    x = math.sqrt(100 ** (2 / 3) - 1)
    found = loop(LOOP_FREQ, t.real, t.imag)
    assert found["fc_mhz"] == pytest.approx(x, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)


def test_loop_swapped_sign_fails():
    """-T, which starts at 180 deg, is an error and not a PM."""
    t = -poles(LOOP_FREQ, 100, 1e6, 100e6)
    with pytest.raises(MeasureError, match="swapped sign"):
        loop(LOOP_FREQ, t.real, t.imag)


@pytest.mark.parametrize("t0, fp", [(0.5, 1e6), (1e8, 1e3)])
def test_loop_no_crossing_fails(t0, fp):
    """A loop gain below 1 throughout, or above 1 to the last point, is an error."""
    t = poles(LOOP_FREQ, t0, fp)
    with pytest.raises(MeasureError):
        loop(LOOP_FREQ, t.real, t.imag)


def test_loop_cli_two_loops(tmp_path):
    """The CLI prints pm_deg and fc_mhz once per loop, in file order."""
    fe = poles(LOOP_FREQ, 100, 1e6, 100e6)
    sf = poles(LOOP_FREQ, 30, 2e6, 300e6)
    path = write_wrdata(tmp_path / "loop.txt", {"frequency": LOOP_FREQ, "fe_re": fe.real, "fe_im": fe.imag,
                                                "filt_re": sf.real, "filt_im": sf.imag})
    rc, out, err = cli("loop", path)
    assert rc == 0, err
    assert [line for line in out.splitlines() if line.startswith("#")] == ["# loop fe", "# loop filt"]
    found = figures(out)
    answers = [two_pole_answer(100, 1e6, 100e6), two_pole_answer(30, 2e6, 300e6)]
    assert found["pm_deg"] == [pytest.approx(pm, abs=0.1) for _, pm in answers]
    assert found["fc_mhz"] == [pytest.approx(fc / 1e6, rel=2e-3) for fc, _ in answers]


def test_loop_cli_unpaired_fails(tmp_path):
    """A loop file whose columns are not re/im pairs is refused."""
    t = poles(LOOP_FREQ, 100, 1e6, 100e6)
    path = write_wrdata(tmp_path / "loop.txt", {"frequency": LOOP_FREQ, "fe_re": t.real, "fe_imag": t.imag})
    rc, out, err = cli("loop", path)
    assert rc == 1 and "pairs" in err


def one_pole_gain(freq, a0, fp):
    return a0 / np.sqrt(1 + (freq / fp) ** 2)


def test_gain_at_known():
    """|A| of a 16 V/V amplifier with its pole at 2 MHz, read at 1 MHz: 16 / sqrt(1.25)."""
    found = gain_at(LOOP_FREQ, one_pole_gain(LOOP_FREQ, 16, 2e6), 1e6)
    assert found == pytest.approx(16 / math.sqrt(1.25), rel=1e-6)
    # between points (20 a decade, 1.1 MHz is not one): interpolated in log-log
    assert gain_at(LOOP_FREQ, one_pole_gain(LOOP_FREQ, 16, 2e6), 1.1e6) == \
        pytest.approx(16 / math.sqrt(1 + 0.55 ** 2), rel=1e-3)


def test_gain_at_refuses():
    """A gain that is not positive somewhere, or a frequency outside the data, is an error."""
    gain = one_pole_gain(LOOP_FREQ, 16, 2e6)
    gain[10] = 0
    with pytest.raises(MeasureError, match="not positive"):
        gain_at(LOOP_FREQ, gain, 1e6)
    with pytest.raises(MeasureError, match="outside"):
        gain_at(LOOP_FREQ, one_pole_gain(LOOP_FREQ, 16, 2e6), 20e9)


def loop_file(tmp_path, sides):
    """A loop file with one loop (fe) and an a0 column for each side {name: A0}."""
    fe = poles(LOOP_FREQ, 100, 1e6, 100e6)
    columns = {"frequency": LOOP_FREQ, "fe_re": fe.real, "fe_im": fe.imag}
    columns.update({f"{side}_a0": one_pole_gain(LOOP_FREQ, a0, 50e6) for side, a0 in sides.items()})
    return write_wrdata(tmp_path / "loop.txt", columns)


@pytest.mark.parametrize("a0s", [(16.0, 12.0), (12.0, 16.0)])
def test_loop_cli_a0_each_side(tmp_path, a0s):
    """Each side's a0 is printed from its own column, in the order of --a0, whichever is lower."""
    signal, replica = a0s
    path = loop_file(tmp_path, {"signal": signal, "replica": replica})
    rc, out, err = cli("loop", path, "--a0", "signal,replica")
    assert rc == 0, err
    at_1meg = 1 / math.sqrt(1 + (1e6 / 50e6) ** 2)
    assert figures(out)["a0"] == [pytest.approx(signal * at_1meg, rel=1e-6), pytest.approx(replica * at_1meg, rel=1e-6)]
    assert [line for line in out.splitlines() if line.startswith("# a0")] == ["# a0 signal", "# a0 replica"]
    rc, out, err = cli("loop", path, "--a0", "replica,signal")
    assert rc == 0, err
    assert figures(out)["a0"] == [pytest.approx(replica * at_1meg, rel=1e-6), pytest.approx(signal * at_1meg, rel=1e-6)]


def test_loop_cli_a0_missing_side_fails(tmp_path):
    """A side whose column is missing fails the run; the other side never stands in for it."""
    path = loop_file(tmp_path, {"signal": 16.0})
    rc, out, err = cli("loop", path, "--a0", "signal,replica")
    assert rc == 1 and out == "" and "replica_a0" in err


def test_loop_cli_a0_garbled_fails(tmp_path):
    """A side's gain that is zero (a failed measure) or not a number fails the run."""
    path = loop_file(tmp_path, {"signal": 16.0, "replica": 0.0})
    rc, out, err = cli("loop", path, "--a0", "signal,replica")
    assert rc == 1 and out == "" and "a0 replica" in err and "not positive" in err
    text = path.read_text().splitlines()
    text[5] = text[5].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(text) + "\n")
    rc, out, err = cli("loop", path, "--a0", "signal,replica")
    assert rc == 1 and out == "" and "not a finite number" in err


def test_loop_cli_a0_stray_column_fails(tmp_path):
    """An a0 column that --a0 does not name is refused, as is a repeated side."""
    path = loop_file(tmp_path, {"signal": 16.0, "replica": 15.0})
    rc, out, err = cli("loop", path, "--a0", "signal")
    assert rc == 1 and "replica_a0" in err
    rc, out, err = cli("loop", path, "--a0", "signal,signal")
    assert rc == 1 and "distinct" in err


# --- step ----------------------------------------------------------------------------

TSTEP = np.linspace(0, 1100 * NS, 110001)      # 10 ps


def rail(points):
    """A rail voltage through the (time in ns, V) corners given, flat outside them."""
    times, values = zip(*points)
    return np.interp(TSTEP, np.array(times) * NS, values)


# Edge 1 at 100 ns: 1.5 V down to 1.49 V, 2 mV past it at 102 ns, 1.5 mV back at 104 ns, in at
# 106 ns. Edge 2 at 600 ns: up to 1.5 V, 3 mV past it at 603 ns, straight back in by 609 ns.
RAIL = [(0, 1.5), (100, 1.5), (102, 1.488), (104, 1.4915), (106, 1.49), (600, 1.49), (603, 1.503), (609, 1.5)]


def test_step_known():
    """Static step, peak, overshoot, ring and settling of two unequal edges of opposite sign."""
    first, second = step(TSTEP, rail(RAIL), [100 * NS, 600 * NS])
    assert first["step_mv"] == pytest.approx(10, rel=1e-6)
    assert first["peak_mv"] == pytest.approx(12, rel=1e-6)
    assert first["overshoot_mv"] == pytest.approx(2, rel=1e-6)
    assert first["ring_mv"] == pytest.approx(1.5, rel=1e-6)
    assert first["settle_ns"] == pytest.approx(4 + 2 * (0.5 / 1.5), rel=1e-4)    # 1 mV at 104.67 ns
    assert second["step_mv"] == pytest.approx(10, rel=1e-6)
    assert second["peak_mv"] == pytest.approx(13, rel=1e-6)
    assert second["overshoot_mv"] == pytest.approx(3, rel=1e-6)
    assert second["ring_mv"] == 0
    assert second["settle_ns"] == pytest.approx(3 + 6 * (2 / 3), rel=1e-4)      # 1 mV at 607 ns


def test_step_mirrored():
    """The same rail upside down (a rise first): the same figures, edge by edge."""
    plain = step(TSTEP, rail(RAIL), [100 * NS, 600 * NS])
    mirrored = step(TSTEP, 3.0 - rail(RAIL), [100 * NS, 600 * NS])
    for a, b in zip(plain, mirrored):
        assert b == pytest.approx(a, rel=1e-6, abs=1e-9)


def test_step_refuses():
    """A flat rail, an unsettled edge, edges out of order or outside the data are errors."""
    with pytest.raises(MeasureError, match="does not change"):
        step(TSTEP, np.full(TSTEP.shape, 1.5), [100 * NS])
    slow = rail([(0, 1.5), (100, 1.5), (580, 1.495), (600, 1.485)])      # still moving at the next edge
    with pytest.raises(MeasureError, match="not level after"):
        step(TSTEP, slow, [100 * NS, 600 * NS])
    early = rail([(0, 1.5), (60, 1.5), (100, 1.497)] + RAIL[2:])         # moving before the first edge
    with pytest.raises(MeasureError, match="not level before"):
        step(TSTEP, early, [100 * NS, 600 * NS])
    with pytest.raises(MeasureError, match="order"):
        step(TSTEP, rail(RAIL), [600 * NS, 100 * NS])
    with pytest.raises(MeasureError, match="outside"):
        step(TSTEP, rail(RAIL), [20 * NS])


def test_step_cli(tmp_path):
    """The CLI prints the five figures an edge, in edge order; a missing column fails."""
    path = write_wrdata(tmp_path / "step.txt", {"time": TSTEP, "vcas": rail(RAIL)})
    rc, out, err = cli("step", path, "--edges", "100n,600n")
    assert rc == 0, err
    found = figures(out)
    assert found["overshoot_mv"] == [pytest.approx(2, rel=1e-5), pytest.approx(3, rel=1e-5)]
    assert found["ring_mv"] == [pytest.approx(1.5, rel=1e-5), 0]
    path = write_wrdata(tmp_path / "other.txt", {"time": TSTEP, "vddf": rail(RAIL)})
    rc, out, err = cli("step", path, "--edges", "100n,600n")
    assert rc == 1 and out == "" and "no column vcas" in err


# --- recovery ------------------------------------------------------------------------

TREC = np.arange(0, 90 * NS + 1e-15, 10e-12)
REC_BASE = -2e-3                                  # dark differential output, taken off


def overload(tau=3 * NS, dip=0.1):
    """Clipped at 0.9 V from 5.2 ns, held until 9 ns (1.9 ns past the input's fall at 7.1 ns),
    falling to -dip at 9.2 ns, then back as -dip exp(-(t - 9.2 ns) / tau)."""
    y = np.interp(TREC, [0, 5 * NS, 5.2 * NS, 9 * NS, 9.2 * NS], [0, 0, 0.9, 0.9, -dip])
    late = TREC > 9.2 * NS
    y[late] = -dip * np.exp(-(TREC[late] - 9.2 * NS) / tau)
    return y + REC_BASE


def test_recovery_known():
    """Peak, the fall's lag, the undershoot and both recovery times of a known overload."""
    found = recovery(TREC, overload(), 5 * NS, 7.1 * NS)
    assert found["vpk_mv"] == pytest.approx(900, rel=1e-9)
    assert found["t_fall_ns"] == pytest.approx(9.09 - 7.1, rel=1e-6)       # 0.45 V on the ramp
    assert found["undershoot_mv"] == pytest.approx(100, rel=1e-9)
    # -0.1 exp(-x / 3 ns) re-enters +-1 mV at x = 3 ns ln 100, +-9 mV at 3 ns ln(100 / 9)
    assert found["t_rec_1mv_ns"] == pytest.approx(9.2 + 3 * math.log(100) - 7.1, rel=1e-4)
    assert found["t_rec_1pct_ns"] == pytest.approx(9.2 + 3 * math.log(100 / 9) - 7.1, rel=1e-4)


def test_recovery_own_bands():
    """The bands are arguments; a response already inside a band at the fall gives 0."""
    found = recovery(TREC, overload(dip=0), 5 * NS, 7.1 * NS, tol=1e-3, rel=0.02)
    # the ramp from 0.9 V at 9 ns to 0 at 9.2 ns passes 1 mV 0.2 ns x 1 mV / 900 mV early
    assert found["t_rec_1mv_ns"] == pytest.approx(9.2 - 0.2 * 1e-3 / 0.9 - 7.1, rel=1e-6)
    assert found["t_rec_1pct_ns"] == pytest.approx(9.2 - 0.2 * 18e-3 / 0.9 - 7.1, rel=1e-6)
    assert found["undershoot_mv"] == pytest.approx(0, abs=1e-9)
    found = recovery(TREC, overload(), 5 * NS, 7.1 * NS, tol=0.2)
    assert found["undershoot_mv"] == pytest.approx(100, rel=1e-9)
    assert found["t_rec_1mv_ns"] == pytest.approx(9.0 + 0.2 * 0.7 / 1.0 - 7.1, rel=1e-6)


def test_recovery_refuses():
    """No recovery by the end of the run, a swapped sign, no positive peak, or a fall before
    the baseline's end or outside the data is an error."""
    with pytest.raises(MeasureError, match="not recovered to \\+-1 mV"):
        recovery(TREC, overload(tau=30 * NS), 5 * NS, 7.1 * NS)
    with pytest.raises(MeasureError, match="swapped sign"):
        recovery(TREC, 2 * REC_BASE - overload(), 5 * NS, 7.1 * NS)
    with pytest.raises(MeasureError, match="no positive peak"):
        recovery(TREC, np.full(TREC.shape, REC_BASE) - (TREC > 5 * NS) * 1e-3, 5 * NS, 7.1 * NS)
    with pytest.raises(MeasureError, match="not after"):
        recovery(TREC, overload(), 8 * NS, 7.1 * NS)
    with pytest.raises(MeasureError, match="outside"):
        recovery(TREC, overload(), 5 * NS, 95 * NS)


def test_extremes():
    """Dark mean up to the baseline's end, least and largest over the run."""
    v = 0.84 + 0.05 * np.sin(2 * math.pi * TREC / (10 * NS)) * (TREC > 5 * NS)
    dark, least, largest = extremes(TREC, v, 5 * NS)
    assert dark == pytest.approx(0.84, rel=1e-12)
    assert least == pytest.approx(0.79, rel=1e-6) and largest == pytest.approx(0.89, rel=1e-6)


def test_recovery_cli(tmp_path):
    """The CLI prints the five response figures and each node's dark value and extreme."""
    y = overload() - REC_BASE
    columns = {"time": TREC, "vout": y + REC_BASE, "voutp": 0.84 + 0.1 * y, "voutn": 0.84 - 0.9 * y,
               "vin": 1.63 + 0.5 * y, "vpdk": 3.05 - 0.2 * y}
    rc, out, err = cli("recovery", write_wrdata(tmp_path / "recovery.txt", columns))
    assert rc == 0, err
    found = figures(out)
    assert list(found) == ["vpk_mv", "t_fall_ns", "undershoot_mv", "t_rec_1mv_ns", "t_rec_1pct_ns",
                           "outn_dark_v", "outn_min_v", "outp_dark_v", "outp_max_v", "in_dark_v", "in_max_v",
                           "pd_bias_dark_v", "pd_bias_min_v", "in_rise_v"]
    assert found["vpk_mv"] == [pytest.approx(900, rel=1e-6)]
    assert found["outn_min_v"] == [pytest.approx(0.84 - 0.81, rel=1e-6)]
    assert found["outp_max_v"] == [pytest.approx(0.93, rel=1e-6)]
    assert found["in_max_v"] == [pytest.approx(1.63 + 0.45, rel=1e-6)]
    assert found["pd_bias_dark_v"] == [pytest.approx(3.05 - 1.63, rel=1e-6)]
    assert found["pd_bias_min_v"] == [pytest.approx(3.05 - 1.63 - 0.7 * 0.9, rel=1e-6)]
    assert found["in_rise_v"] == [pytest.approx(0.45, rel=1e-6)]
    del columns["vin"]
    rc, out, err = cli("recovery", write_wrdata(tmp_path / "short.txt", columns))
    assert rc == 1 and "no column vin" in err


def test_recovery_in_rise(tmp_path):
    """in_rise_v is the input's largest value less its dark mean: a dip deeper than the rise
    does not count (a swapped sign or an absolute value would read 0.3 V), and a dark level
    that is not 0 is taken off."""
    vin = np.full(TREC.shape, 1.60)
    vin[(TREC > 6 * NS) & (TREC < 7 * NS)] = 1.68            # rises 80 mV
    vin[(TREC > 10 * NS) & (TREC < 11 * NS)] = 1.30          # dips 300 mV
    columns = {"time": TREC, "vout": overload(), "voutp": np.full(TREC.shape, 0.84),
               "voutn": np.full(TREC.shape, 0.84), "vin": vin, "vpdk": np.full(TREC.shape, 3.05)}
    rc, out, err = cli("recovery", write_wrdata(tmp_path / "recovery.txt", columns))
    assert rc == 0, err
    found = figures(out)
    assert found["in_rise_v"] == [pytest.approx(0.08, rel=1e-6)]
    assert found["in_dark_v"] == [pytest.approx(1.60, rel=1e-9)]


# --- dclight ---------------------------------------------------------------------------

IDC = np.arange(0, 400e-6 + 1e-12, 1e-6)          # 0 to 400 uA in 1 uA steps


def tanh_1db(drop_db=1.0):
    """x where tanh(x) / x = 10^(-drop_db / 20), by bisection."""
    target, lo, hi = 10 ** (-drop_db / 20), 1e-6, 3.0
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if math.tanh(mid) / mid > target else (lo, mid)
    return lo


def test_dc_transfer_tanh():
    """v = 0.85 tanh(4.3 kOhm I / 0.85 V): slope 4.3 kOhm, 1 dB where tanh(x) / x is -1 dB."""
    rt, vs = 4.3e3, 0.85
    v = 0.01 + vs * np.tanh(rt * IDC / vs)                 # a dark output of 10 mV, taken off
    found = dc_transfer(IDC, v)
    x = tanh_1db()
    assert found["rt_kohm"] == pytest.approx(4.3, rel=1e-4)
    assert found["i_1db_ua"] == pytest.approx(x * vs / rt * 1e6, rel=2e-3)
    assert found["v_1db_mv"] == pytest.approx(vs * math.tanh(x) * 1e3, rel=2e-3)
    assert found["vout_at_mv"] == pytest.approx(vs * math.tanh(rt * 100e-6 / vs) * 1e3, rel=1e-9)
    assert found["comp_at_db"] == pytest.approx(20 * math.log10(math.tanh(rt * 100e-6 / vs) / (rt * 100e-6 / vs)),
                                                abs=2e-3)
    assert found["vout_max_mv"] == pytest.approx(vs * math.tanh(rt * 400e-6 / vs) * 1e3, rel=1e-9)


def test_dc_transfer_hard_clip():
    """Linear to a hard clip at 0.84 V: 1 dB where 0.84 V is 10^(-1/20) of rt I."""
    rt, clip = 4.3e3, 0.84
    found = dc_transfer(IDC, np.minimum(rt * IDC, clip), at=50e-6)
    assert found["i_1db_ua"] == pytest.approx(clip / (rt * 10 ** (-1 / 20)) * 1e6, rel=2e-3)
    assert found["v_1db_mv"] == pytest.approx(840, rel=1e-9)
    assert found["comp_at_db"] == pytest.approx(0, abs=1e-9)


def test_dc_transfer_refuses():
    """A sweep not from 0, a falling output, no 1 dB within the sweep or an at outside it."""
    rt = 4.3e3
    with pytest.raises(MeasureError, match="not at 0"):
        dc_transfer(IDC[1:], rt * IDC[1:])
    with pytest.raises(MeasureError, match="swapped sign"):
        dc_transfer(IDC, -rt * IDC)
    with pytest.raises(MeasureError, match="does not compress 1 dB up to 400 uA"):
        dc_transfer(IDC, rt * IDC)
    with pytest.raises(MeasureError, match="outside"):
        dc_transfer(IDC, np.minimum(rt * IDC, 0.84), at=500e-6)


def test_dclight_cli(tmp_path):
    """The CLI prints the transfer's figures and the common mode, bias and outn from their
    columns, at 0 and at --at."""
    vout = np.minimum(4.3e3 * IDC, 0.84)
    columns = {"current": IDC, "vout": vout, "vcm": 0.84 - vout / 2, "vbias": 1.42 - 600 * IDC,
               "voutn": 0.84 - vout}
    rc, out, err = cli("dclight", write_wrdata(tmp_path / "dclight.txt", columns))
    assert rc == 0, err
    found = figures(out)
    assert list(found) == ["rt_kohm", "i_1db_ua", "v_1db_mv", "vout_100u_mv", "comp_100u_db", "vcm_0_v",
                           "vcm_100u_v", "vbias_0_v", "vbias_100u_v", "outn_min_v", "vout_max_mv"]
    assert found["vcm_0_v"] == [pytest.approx(0.84)] and found["vcm_100u_v"] == [pytest.approx(0.84 - 0.215)]
    assert found["vbias_0_v"] == [pytest.approx(1.42)] and found["vbias_100u_v"] == [pytest.approx(1.36)]
    assert found["outn_min_v"] == [pytest.approx(0, abs=1e-12)]
    assert found["vout_100u_mv"] == [pytest.approx(430)]
    rc, out, err = cli("dclight", tmp_path / "dclight.txt", "--at", "50u")
    assert rc == 0 and figures(out)["vout_50u_mv"] == [pytest.approx(215)]
    rc, out, err = cli("dclight", tmp_path / "dclight.txt", "--at", "5e-5")
    assert rc == 1 and "--at" in err
    rc, out, err = cli("dclight", write_wrdata(tmp_path / "linear.txt", {**columns, "vout": 4.3e3 * IDC}))
    assert rc == 1 and out == "" and "does not compress" in err


# --- function ------------------------------------------------------------------------

def function_run(tmp_path, peak=60e-3):
    """A start-up run: ramp to 10 us, rails settling, 5 mA drawn, a 2 ns pulse at 55 us."""
    t = np.unique(np.concatenate((np.arange(0, 55 * US, 10e-9), np.arange(55 * US, 55.04 * US, 10e-12),
                                  np.arange(55.04 * US, 60 * US + 1e-12, 10e-9))))
    ramp = np.clip(t / (10 * US), 0, 1)
    late = np.clip(t - 10 * US, 0, None)
    columns = {"time": t,
               "vddf": 3.1 * ramp + 0.2 * np.exp(-late / (4 * US)) * (t > 10 * US),   # in 10 mV at 12.0 us
               "vcas": 1.9 * ramp,
               "voutp": 1.6 * ramp + 0.01 * np.exp(-late / (2 * US)) * (t > 10 * US),
               "voutn": 1.6 * ramp,
               "isup": -5e-3 * ramp}
    columns["voutp"] = columns["voutp"] + trapezoid(t, 55 * US, 2 * NS, 0.2 * NS, peak / 2)
    columns["voutn"] = columns["voutn"] - trapezoid(t, 55 * US, 2 * NS, 0.2 * NS, peak / 2)
    data = write_wrdata(tmp_path / "function.txt", columns)
    op = tmp_path / "op.txt"
    op.write_text("* finals from the operating point\nvddf 3.1\nvcas = 1.9\nvoutp 1.6\nvoutn 1.6\nvdd 3.3\n"
                  "t_ramp_end 10u\np_from 40u\np_to 50u\npulse_base_start 50u\npulse_base_end 55u\n"
                  "pulse_window_end 55.035u\npulse_fall_half 55.0021u\n")
    return data, op


def test_function_cli(tmp_path):
    """Settling, idle power and the pulse's peak from one start-up run."""
    rc, out, err = cli("function", *function_run(tmp_path))
    assert rc == 0, err
    found = figures(out)
    # vout = voutp - voutn settles into 1 mV at 2 us x ln(10), vddf into 10 mV at 4 us x ln(20)
    assert found["settle_us"] == [pytest.approx(4 * math.log(20), rel=2e-3)]
    assert found["p_mw"] == [pytest.approx(3.3 * 5, rel=1e-6)]
    assert found["vpk_mv"] == [pytest.approx(60, rel=1e-4)]
    assert found["overshoot_pct"] == [0]
    assert found["tail_pct"] == [pytest.approx(0, abs=1e-4)]
    assert "# last to settle: vddf" in out


def test_function_cli_op_missing_name(tmp_path):
    """An operating-point file without a final value is refused."""
    data, _ = function_run(tmp_path)
    rc, out, err = cli("function", data, CASES / "op_missing.txt")
    assert rc == 1 and out == "" and "vcas" in err


def test_read_op_forms(tmp_path):
    """Operating-point lines may be 'name value' or 'name = value', with SPICE suffixes."""
    path = tmp_path / "op.txt"
    path.write_text("# comment\nvddf = 3.1\nt_ramp_end 10u\n\n")
    assert read_op(path) == {"vddf": 3.1, "t_ramp_end": pytest.approx(10e-6)}
    assert spice_number("250meg") == pytest.approx(250e6) and spice_number("7.1ns") == pytest.approx(7.1e-9)
    with pytest.raises(MeasureError):
        spice_number("5x")


# --- refused inputs ------------------------------------------------------------------

GARBLED = {"missing.txt": "cannot read", "empty.txt": "empty", "header_only.txt": "0 data row",
           "short.txt": "1 data row", "nan.txt": "not a finite number", "columns.txt": "3 fields",
           "nonmonotonic.txt": "does not increase", "text.txt": "not a number", "no_header.txt": "column names"}


@pytest.mark.parametrize("name", GARBLED)
def test_reader_refuses(name):
    """Each garbled file raises a clear error."""
    with pytest.raises(MeasureError, match=GARBLED[name]):
        read_wrdata(CASES / name, ["zmag"])


@pytest.mark.parametrize("name", GARBLED)
def test_cli_refuses(name):
    """Each garbled file makes the CLI exit 1 with a message on stderr and nothing on stdout."""
    rc, out, err = cli("ac", CASES / name)
    assert rc == 1 and out == "" and GARBLED[name] in err


def test_missing_column():
    """A named column that the file lacks is refused, by the reader and by the CLI."""
    with pytest.raises(MeasureError, match="no column zdb"):
        read_wrdata(CASES / "ac_rc.txt", ["zdb"])
    rc, out, err = cli("noise", CASES / "ac_rc.txt")
    assert rc == 1 and "no column inoise_spectrum" in err


def test_cli_usage_error():
    """An unknown kind exits 1, not argparse's 2."""
    rc, out, err = cli("gain", CASES / "ac_rc.txt")
    assert rc == 1 and err.startswith("measure: error:")
