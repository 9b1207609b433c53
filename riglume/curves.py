"""The datasheet's curves from the datasheet runs (datasheet/datasheet.toml).

    python3 -m riglume.curves OUTDIR

reads the data that `make datasheet-runs` leaves in build/datasheet/BENCH/spec/BENCH/C/ for C in
tt, slow, fast, fast_wcs (leaves extracted: the four drawn leaves from their extractions), and
the same run's record doc/datasheet/results/BENCH.txt (its command, commit and date, which each
plot's footnote names), and writes into OUTDIR:
    noise.png     input-referred noise density, 1 MHz to 1 GHz           (bench noise_curve)
    psr.png       supply rejection, differential and single-ended, 100 kHz to 1 GHz (psr_curve)
    recovery.png  response to the 2 mA, 2 ns pulse, and its return to 1 mV  (recovery)
    dc.png        DC transfer to 400 uA with the 1 dB points; output common mode and
                  photodiode bias against the DC current                   (dclight)
A missing data file or record, a record whose command exited non-zero, or data that the
measurement code refuses is an error: no plot is drawn from part of a run. `make
datasheet-plots` runs this; the PNGs in doc/plots are its output.
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from riglume.datasheet import RESULTS, SummaryError, footnote  # noqa: E402
from riglume.measure import MeasureError, dc_transfer, read_wrdata, recovery  # noqa: E402

CORNERS = ("tt", "slow", "fast", "fast_wcs")
RUNS = pathlib.Path("build/datasheet")


class PlotError(Exception):
    """A curve that cannot be drawn from the runs."""


def record(bench):
    """The run's footnote (riglume.datasheet.footnote)."""
    try:
        return footnote(bench, RESULTS)
    except SummaryError as error:
        raise PlotError(str(error)) from None


def data(bench, corner, name, names):
    """The columns of one corner's data file of a datasheet run."""
    path = RUNS / bench / "spec" / bench / corner / name
    try:
        return read_wrdata(path, names)
    except MeasureError as error:
        raise PlotError(f"{bench} {corner}: {error}") from None


def _finish(fig, note, path):
    fig.text(0.01, 0.005, note, fontsize=5.5, wrap=True)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def noise_plot(path):
    note = record("noise_curve")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        d = data("noise_curve", corner, "noise_curve.txt", ["inoise_spectrum"])
        ax.loglog(d["frequency"], d["inoise_spectrum"] * 1e12, label=corner)
    ax.axvline(250e6, color="k", lw=0.8, ls=":", label="250 MHz (row noise: 1-250 MHz)")
    ax.set(xlabel="frequency (Hz)", ylabel="input noise density (pA/sqrt(Hz))", xlim=(1e6, 1e9),
           ylim=(1, 30), title="Input-referred noise density, differential output, replica included")
    ax.yaxis.set_major_locator(matplotlib.ticker.FixedLocator([1, 2, 3, 5, 10, 20, 30]))
    ax.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.title.set_fontsize(9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    _finish(fig, note, path)


def psr_plot(path):
    note = record("psr_curve")
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.6), dpi=100, sharey=True)
    for number, corner in enumerate(CORNERS):
        d = data("psr_curve", corner, "psr_curve.txt", ["rej", "rejp", "rejn"])
        colour = f"C{number}"
        left.semilogx(d["frequency"], d["rej"], color=colour, label=corner)
        right.semilogx(d["frequency"], d["rejp"], color=colour, label=f"{corner} outp")
        right.semilogx(d["frequency"], d["rejn"], color=colour, ls="--", lw=0.8, label=f"{corner} outn")
    for ax in (left, right):
        ax.plot([1e5, 50e6], [35, 35], color="k", lw=0.8, ls="--")
        ax.grid(True, which="both", lw=0.3)
        ax.set(xlabel="frequency (Hz)", xlim=(1e5, 1e9), ylim=(20, 140))
    left.text(1.2e5, 29, "35 dB, 100 kHz-50 MHz: row psr", fontsize=6)
    right.text(1.2e5, 29, "35 dB, 100 kHz-50 MHz: row psr's limit, which binds the differential output",
               fontsize=5.5)
    left.set(ylabel="rejection -20 log10 |v_out / v_supply| (dB)", title="Differential, v(outp,outn)")
    right.set(title="Single-ended, v(outp) and v(outn)")
    left.legend(fontsize=6, loc="upper right", ncol=2)
    right.legend(fontsize=5, loc="upper right", ncol=2)
    for ax in (left, right):
        ax.title.set_fontsize(9)
    fig.suptitle("Supply rejection (AC on the supply source, ahead of the package)", fontsize=9)
    _finish(fig, note, path)


def recovery_plot(path):
    note = record("recovery")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=90)
    for number, corner in enumerate(CORNERS):
        d = data("recovery", corner, "recovery.txt", ["vout"])
        t, v = d["time"], d["vout"]
        y = (v - np.mean(v[t < 5e-9])) * 1e3
        try:
            found = recovery(t, v, 5e-9, 7.1e-9)
        except MeasureError as error:
            raise PlotError(f"recovery {corner}: {error}") from None
        keep = t < 40e-9
        top.plot(t[keep] * 1e9, y[keep], color=f"C{number}", label=corner)
        keep = t < 80e-9
        back = 7.1 + found["t_rec_1mv_ns"]
        bottom.plot(t[keep] * 1e9, y[keep], color=f"C{number}",
                    label=f"{corner}: within 1 mV {found['t_rec_1mv_ns']:.1f} ns after the fall")
        bottom.plot([back], [np.interp(back * 1e-9, t, y)], "o", color=f"C{number}", ms=4)
    top.axvspan(5.1, 7.1, color="0.85", label="input above half height")
    top.set(ylabel="v(outp,outn) - dark (mV)",
            title="Response to a 2 mA, 2 ns photocurrent pulse (200 ps edges, from 5 ns)")
    bottom.axhspan(-1, 1, color="0.85", label="+-1 mV")
    bottom.axvline(7.1, color="k", lw=0.8, ls=":")
    bottom.set(xlabel="time (ns)", ylabel="v(outp,outn) - dark (mV)", ylim=(-5, 5),
               title="The same, near the dark level: dots where it last enters +-1 mV")
    for ax in (top, bottom):
        ax.title.set_fontsize(9)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=6, loc="upper right")
    _finish(fig, note, path)


def dc_plot(path):
    note = record("dclight")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=90, sharex=True)
    for number, corner in enumerate(CORNERS):
        d = data("dclight", corner, "dclight.txt", ["vout", "vcm", "vbias"])
        i, v = d["current"], d["vout"]
        try:
            found = dc_transfer(i, v)
        except MeasureError as error:
            raise PlotError(f"dclight {corner}: {error}") from None
        colour = f"C{number}"
        y = (v - v[0]) * 1e3
        top.plot(i * 1e6, y, color=colour,
                 label=f"{corner}: slope {found['rt_kohm']:.2f} kOhm, 1 dB at {found['i_1db_ua']:.0f} uA, "
                       f"{found['v_1db_mv']:.0f} mV")
        line = i <= 1.3 * found["i_1db_ua"] * 1e-6
        top.plot(i[line] * 1e6, found["rt_kohm"] * i[line] * 1e6, color=colour, lw=0.6, ls=":")
        top.plot([found["i_1db_ua"]], [found["v_1db_mv"]], "o", color=colour, ms=4)
        bottom.plot(i * 1e6, d["vcm"], color=colour, label=f"{corner} output common mode")
        bottom.plot(i * 1e6, d["vbias"], color=colour, ls="--", label=f"{corner} pdk - in")
    top.axvline(100, color="k", lw=0.8, ls=":")
    top.text(103, 1020, "100 uA", fontsize=6)
    top.set(ylabel="v(outp,outn) - dark (mV)", ylim=(0, 1100),
            title="DC transfer: dots at 1 dB compression, dotted lines the slope at 0")
    bottom.set(xlabel="DC photocurrent (uA)", ylabel="V", xlim=(0, 400), ylim=(0.3, 2.7),
               title="Output common mode (solid) and photodiode bias pdk - in (dashed)")
    for ax in (top, bottom):
        ax.title.set_fontsize(9)
        ax.grid(True, lw=0.3)
    top.legend(fontsize=6, loc="lower right")
    bottom.legend(fontsize=5, loc="upper right", ncol=2)
    _finish(fig, note, path)


def main(outdir):
    outdir = pathlib.Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for name, draw in (("noise", noise_plot), ("psr", psr_plot), ("recovery", recovery_plot), ("dc", dc_plot)):
        draw(outdir / f"{name}.png")
        print(f"curves: wrote {outdir / f'{name}.png'}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m riglume.curves OUTDIR")
    try:
        main(sys.argv[1])
    except PlotError as error:
        sys.exit(f"curves: error: {error}")
