"""Known answers for riglume.model and the parameter fits of riglume.model_bench, and the
parameter files that the model must refuse."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riglume import measure, model, model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def side(**changes):
    values = {"a0": 100.0, "tau_a": 1e-10, "c_in": 1e-12, "r_in": 1e30, "r_f": 5000.0, "i_b1": 0.0,
              "e_n": 0.0, "g_b0": 1.0, "tau_b": 0.0, "v_nb": 0.0}
    values.update(changes)
    return values


def second_order(q, a0, f0, first_is_amplifier):
    """A side whose Zt is second order with quality factor q and natural frequency f0: the loop's
    two poles are tau_A and R_f C_in, with (1 + A0) / (tau_A R_f C_in) = w0^2 and
    Q = sqrt((1 + A0) tau_A R_f C_in) / (tau_A + R_f C_in). The two solutions for their ratio
    k = R_f C_in / tau_A are reciprocal: the same poles in the other order."""
    # q^2 (1 + k)^2 = (1 + a0) k
    b = 2 * q * q - (1 + a0)
    roots = sorted([(-b + s * math.sqrt(b * b - 4 * q ** 4)) / (2 * q * q) for s in (1, -1)])
    k = roots[0] if first_is_amplifier else roots[1]   # small k: the amplifier's pole comes first
    w0 = 2 * math.pi * f0
    tau = math.sqrt((1 + a0) / k) / w0
    r_f = 5000.0
    return side(a0=a0, tau_a=tau, c_in=k * tau / r_f, r_f=r_f)


def test_second_order_bw_formula():
    """At Q = 1/sqrt(2) the formula gives about f0 (3.0 dB, not 10 log10 2, and a 10 MHz reference)."""
    assert second_order_bw(1 / math.sqrt(2), 500e6) == pytest.approx(500e6, rel=2e-3)


def second_order_bw(q, f0, f_ref=measure.F_REF):
    """Where |H| of H = 1 / (1 + s / (Q w0) + s^2 / w0^2) lies measure.DROP_DB (3.0 dB) below its
    value at f_ref: with x = f / f0, 1 / |H|^2 = 1 + (1 / Q^2 - 2) x^2 + x^4 = d / |H(f_ref)|^2,
    d = 10^(3.0 / 10)."""
    c = 1 / (q * q) - 2
    x_ref = f_ref / f0
    r = 10 ** (measure.DROP_DB / 10) * (1 + c * x_ref ** 2 + x_ref ** 4) - 1
    return f0 * math.sqrt((-c + math.sqrt(c * c + 4 * r)) / 2)


# --- The transimpedance: a known second-order case ----------------------------------------

@pytest.mark.parametrize("first_is_amplifier", [True, False])
def test_second_order_q07(first_is_amplifier):
    q, a0, f0 = 0.7, 100.0, 500e6
    p = second_order(q, a0, f0, first_is_amplifier)
    tau_f = p["r_f"] * p["c_in"]
    assert math.sqrt((1 + a0) * p["tau_a"] * tau_f) / (p["tau_a"] + tau_f) == pytest.approx(q, rel=1e-12)
    assert (p["tau_a"] > tau_f) == first_is_amplifier
    f = model.grid(1e6, 10e9, 2000)
    found = measure.ac(f, np.abs(model.zt_out(f, p)))
    assert found["bw_mhz"] * 1e6 == pytest.approx(second_order_bw(q, f0), rel=1e-4)
    assert 10 ** (found["zt_dbohm"] / 20) == pytest.approx(p["r_f"] * a0 / (1 + a0), rel=1e-4)
    assert found["peaking_db"] == 0


def test_second_order_orders_agree():
    f = model.grid(1e6, 10e9, 2000)
    one, other = (measure.ac(f, np.abs(model.zt_out(f, second_order(0.7, 100.0, 500e6, order))))
                  for order in (True, False))
    assert one["bw_mhz"] == pytest.approx(other["bw_mhz"], rel=1e-9)


def test_pole_outside_the_loop_is_not_this_model():
    """Review R3: (1 + s R_eff C_in)(1 + s tau_A) cannot reach Q = 0.7; its -3 dB frequency for
    the same poles lies far below the closed loop's."""
    p = second_order(0.7, 100.0, 500e6, True)
    f = model.grid(1e6, 10e9, 2000)
    r_eff = p["r_f"] / (1 + p["a0"])
    s = 2j * math.pi * f
    outside = p["r_f"] * p["a0"] / (1 + p["a0"]) / ((1 + s * r_eff * p["c_in"]) * (1 + s * p["tau_a"]))
    wrong = measure.ac(f, np.abs(outside))["bw_mhz"]
    right = measure.ac(f, np.abs(model.zt_out(f, p)))["bw_mhz"]
    assert wrong < 0.7 * right


def test_single_pole_limit():
    """tau_A = 0: one pole at f_p = (1 + A0) / (2 pi R_f C_in); |Z| 3.0 dB below its 10 MHz value
    where 1 + (f / f_p)^2 = 10^0.3 (1 + (10 MHz / f_p)^2)."""
    p = side(tau_a=0.0, a0=15.0, c_in=1.1e-12, r_f=4800.0)
    f = model.grid(1e6, 10e9, 2000)
    found = measure.ac(f, np.abs(model.zt_out(f, p)))
    f_p = 16 / (2 * math.pi * 4800 * 1.1e-12)
    expected = f_p * math.sqrt(10 ** 0.3 * (1 + (measure.F_REF / f_p) ** 2) - 1)
    assert found["bw_mhz"] * 1e6 == pytest.approx(expected, rel=1e-5)


# --- Both signs of the gain --------------------------------------------------------------

def test_signs_of_the_transimpedance():
    """The front end inverts: Zt at the collector is negative at low frequency, the differential
    output's Z positive; the bandwidth is that of |Z| either way."""
    p = side(a0=15.0, tau_a=57e-12, c_in=1.11e-12, r_f=4800.0, g_b0=0.96)
    f = model.grid(1e6, 10e9, 400)
    assert model.zt(f[:1], p)[0].real < 0
    assert model.zt_out(f[:1], p)[0].real > 0
    col = measure.ac(f, np.abs(model.zt(f, p)))
    out = measure.ac(f, np.abs(model.zt_out(f, p)))
    assert col["bw_mhz"] == pytest.approx(out["bw_mhz"], rel=1e-9)


def fake_curves(a, **extra):
    freq = model.grid(1e6, 10e9, 20)
    curves = {"a": np.full(len(freq), a, dtype=complex) / (1 + 2j * math.pi * freq * 50e-12),
              "y_in": 1 / 250e3 + 2j * math.pi * freq * 1.1e-12, "z_f": np.full(len(freq), 4800 + 0j),
              "g_b": np.full(len(freq), 0.96 + 0j) / (1 + 2j * math.pi * freq * 5e-12)}
    curves.update(extra)
    return freq, curves


def test_fit_of_an_inverting_front_end():
    freq, curves = fake_curves(-15.0)
    p = model_bench.side_params(freq, curves, 0.65e-6)
    assert p["a0"] == pytest.approx(15.0 / abs(1 + 2j * math.pi * 1e6 * 50e-12), rel=1e-6)
    assert p["tau_a"] == pytest.approx(50e-12, rel=1e-3)
    assert p["c_in"] == pytest.approx(1.1e-12, rel=1e-3)
    assert p["r_in"] == pytest.approx(250e3, rel=1e-3)
    assert p["r_f"] == pytest.approx(4800, rel=1e-9)
    assert p["tau_b"] == pytest.approx(5e-12, rel=1e-3)


def test_fit_refuses_a_front_end_that_does_not_invert():
    freq, curves = fake_curves(+15.0)
    with pytest.raises(model_bench.BenchError, match="does not invert"):
        model_bench.side_params(freq, curves, 0.65e-6)


def test_model_refuses_a_gain_without_negative_feedback():
    with pytest.raises(model.ModelError, match="a0"):
        model.read_params(CASES / "negative_a0.json")


# --- Noise -------------------------------------------------------------------------------

def test_flat_noise_integral():
    """e_n = 0 and no buffer noise: each side's density is 4kT/R_f + 2 q I_B1 at every
    frequency, and the two sides' powers add over 249 MHz."""
    p = side(r_f=4800.0, i_b1=0.65e-6)
    temp_c = 27.0
    one = 4 * model.K_BOLTZMANN * 300.15 / 4800 + 2 * model.Q_ELECTRON * 0.65e-6
    f = model.grid(1e6, 1e9, 50)
    assert np.allclose(model.noise_density(f, p, p, temp_c) ** 2, 2 * one, rtol=1e-12)
    expected = math.sqrt(2 * one * (250e6 - 1e6))
    assert model.in_rms(p, p, temp_c) == pytest.approx(expected, rel=1e-9)


def test_noise_terms_rise_with_frequency():
    p = side(e_n=1.5e-9, c_in=1.1e-12, r_f=4800.0)
    low, high = model.noise_density(np.array([1e6, 250e6]), p, p, 27.0)
    assert high > low


def test_sensitivity():
    """10 log10(7 x 1 uA / 0.5 A/W / 1 mW) = 10 log10(0.014)."""
    assert model.sensitivity_dbm(1e-6) == pytest.approx(10 * math.log10(0.014), abs=1e-12)
    with pytest.raises(model.ModelError):
        model.sensitivity_dbm(0.0)


# --- The open loop from the injection runs -------------------------------------------------

def synthetic_runs(sides, freq):
    """The five runs of benches/model/frontend.sp for a circuit of known parts: per side
    v_col = A v_in + H_s (the supply's), the input's admittance Y, R_f's Z_f from col to fb,
    v_out = G v_col + H_b, the supply's current I_sc into the input; Vps (V from in to fb) and
    Ips (I into in). Kirchhoff at in and fb:
        v_in = (I + I_sc + (V + H_s) / Z_f) / (Y + (1 - A) / Z_f),   i(Vps) = -(v_col - v_fb) / Z_f"""
    names = {"signal": ("vps", "ips", "in", "fb", "cols", "outn", "ips"),
             "replica": ("vpr", "ipr", "inr", "fbr", "colr", "outp", "ipr")}
    zero = np.zeros(len(freq), dtype=complex)
    runs = {}
    for run in ("vps", "ips", "vpr", "ipr", "vsup"):
        nodes = {node: zero.copy() for node in model_bench.NODES}
        nodes["sup"] = zero + (1 if run == "vsup" else 0)
        for name, (vrun, irun, node_in, node_fb, col, out, probe) in names.items():
            s = sides[name]
            v = 1.0 if run == vrun else 0.0
            i = 1.0 if run == irun else 0.0
            sup = 1.0 if run == "vsup" else 0.0
            v_in = (i + sup * s["i_sc"] + (v + sup * s["h_s"]) / s["z_f"]) / (s["y"] + (1 - s["a"]) / s["z_f"])
            v_col = s["a"] * v_in + sup * s["h_s"]
            v_fb = v_in - v
            nodes[node_in], nodes[node_fb], nodes[col] = v_in, v_fb, v_col
            nodes[out] = s["g"] * v_col + sup * s["h_b"]
            nodes[probe] = -(v_col - v_fb) / s["z_f"]
        runs[run] = nodes
    return runs


def test_open_loop_recovers_the_parts():
    freq = model.grid(1e6, 10e9, 20)
    s = 2j * math.pi * freq
    sides = {"signal": {"a": -15 / (1 + s * 60e-12), "y": 4e-6 + s * 1.1e-12, "z_f": 4800 * (1 + s * 3e-12),
                        "g": 0.96 / (1 + s * 5e-12), "h_s": 0.02 + s * 1e-12, "i_sc": s * 0.8e-12 * 0.01,
                        "h_b": 0.001 + 0 * s},
             "replica": {"a": -14 / (1 + s * 55e-12), "y": 3e-6 + s * 1.0e-12, "z_f": 4700 + 0 * s,
                         "g": 0.95 / (1 + s * 6e-12), "h_s": 0.021 + 0 * s, "i_sc": s * 0.7e-12 * 0.01,
                         "h_b": 0.0011 + 0 * s}}
    found = model_bench.open_loop(synthetic_runs(sides, freq))
    for name, parts in sides.items():
        got = found[name]
        for mine, theirs in (("a", "a"), ("y_in", "y"), ("z_f", "z_f"), ("g_b", "g"),
                             ("h_s", "h_s"), ("i_sc", "i_sc"), ("h_b", "h_b")):
            assert np.allclose(got[mine], parts[theirs], rtol=1e-9, atol=1e-18), (name, mine)


def test_model_matches_the_synthetic_closed_loop():
    """With single-pole parts, the model's Zt from the fitted parameters is the closed loop's
    v_col per ampere of photocurrent: A Z_f / (Z_f Y + 1 - A)."""
    freq = model.grid(1e6, 10e9, 40)
    s = 2j * math.pi * freq
    parts = {"a": -15 / (1 + s * 60e-12), "y": 1 / 250e3 + s * 1.1e-12, "z_f": 4800 + 0 * s,
             "g": 0.96 / (1 + s * 5e-12), "h_s": 0 * s, "i_sc": 0 * s, "h_b": 0 * s}
    found = model_bench.open_loop(synthetic_runs({"signal": parts, "replica": parts}, freq))
    p = model_bench.side_params(freq, found["signal"], 0.0)
    closed = parts["a"] * parts["z_f"] / (parts["z_f"] * parts["y"] + 1 - parts["a"])
    # the fit reads the curves at 250 MHz between their points: 1e-3
    assert np.allclose(model.zt(freq, p), closed, rtol=1e-3)


# --- The parameter file ------------------------------------------------------------------

def test_good_file_gives_figures():
    params = model.read_params(CASES / "good.json")
    found = model.figures(params)
    assert set(found) == {"zt_dbohm", "model_bw_mhz", "peaking_db", "in_rms_na", "sens_dbm",
                          "psr_se_db", "psr_db"}
    assert all(math.isfinite(value) for value in found.values())


def test_write_then_read(tmp_path):
    params = model.read_params(CASES / "good.json")
    path = tmp_path / "again.json"
    model.write_params(path, params["signal"], params["replica"], params["temp_c"], params["supply"])
    again = model.read_params(path)
    assert again["signal"] == params["signal"]
    assert np.array_equal(again["supply"]["replica"]["i_sc"], params["supply"]["replica"]["i_sc"])


@pytest.mark.parametrize("name, says", [
    ("truncated.json", "not JSON"),
    ("missing_r_f.json", "missing r_f"),
    ("string_a0.json", "not a finite number"),
    ("nan_e_n.json", "not a finite number"),
    ("negative_c_in.json", "outside"),
    ("negative_a0.json", "outside"),
    ("unknown_name.json", "unknown gain"),
    ("short_table.json", "2 values for 3 frequencies"),
])
def test_bad_file_is_refused(name, says):
    with pytest.raises(model.ModelError, match=says):
        model.read_params(CASES / name)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_params(tmp_path / "none.json")


def cli(*args):
    done = subprocess.run([sys.executable, "-m", "riglume.model", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_cli_good():
    code, out, err = cli(CASES / "good.json")
    assert code == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["zt_dbohm", "model_bw_mhz", "peaking_db", "in_rms_na", "sens_dbm", "psr_se_db", "psr_db"]


@pytest.mark.parametrize("args", [[], ["missing.json"], [CASES / "truncated.json"], [CASES / "good.json", "x"]])
def test_cli_fails(args):
    code, out, err = cli(*args)
    assert code == 1 and out == "" and err.startswith("model: error:")


def test_bench_needs_signoff(monkeypatch):
    """Outside signoff's command bench there is nothing to simulate: it fails, never prints."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, "-m", "riglume.model_bench"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1 and done.stdout == "" and "SIGNOFF_HEADER" in done.stderr
