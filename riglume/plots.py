"""The datasheet's main curves, drawn from the benches' own data files.

    python3 -m riglume.plots OUTDIR

reads the ac, pulse and model data that `signoff sim signoff/tia.toml ac|pulse|model --samples 0`
(all four corners in one run; each run empties its folder) leaves in
build/signoff/tia.sim.BENCH/spec/BENCH/C/ for C in tt, slow, fast, fast_wcs (leaves extracted:
the four drawn leaves from their extractions, the nets between them from spice/tia.spice), and writes OUTDIR/zt.png (differential
transimpedance against frequency, with the Python model's curve from that corner's
model_params.json beside each) and OUTDIR/pulse.png (v(outp,outn) less its baseline for the
20 uA, 2 ns pulse). `make plots` runs the benches and this; the PNGs in doc/plots are its output.
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from riglume import datasheet, model  # noqa: E402
from riglume.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast", "fast_wcs")
RUNS = pathlib.Path("build/signoff")


def data(bench, corner, name, names):
    """The columns of one bench run's data file."""
    return read_wrdata(RUNS / f"tia.sim.{bench}" / "spec" / bench / corner / name, names)


def commit():
    """', commit X' of the sources that the runs were made from (riglume.datasheet.commit)."""
    return f", commit {datasheet.commit()}"


def main(outdir):
    outdir = pathlib.Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    source = ("leaves extracted (tia_core, bias, supply_filter, pd_dummy), nets between them from spice/tia.spice;"
              " run: make plots" + commit() +
              "\n(signoff sim signoff/tia.toml {} --samples 0; tt, slow, fast, fast_wcs)")

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        d = data("ac", corner, "ac.txt", ["zmag"])
        line, = ax.semilogx(d["frequency"], 20 * np.log10(d["zmag"]), label=corner)
        params = model.read_params(RUNS / "tia.sim.model" / "spec" / "model" / corner / "model_params.json")
        f = model.grid(1e6, 10e9, 50)
        ax.semilogx(f, 20 * np.log10(np.abs(model.zt_out(f, params["signal"]))), color=line.get_color(),
                    ls="--", lw=0.9, label=f"{corner}, model")
    ax.axhline(70, color="k", lw=0.8, ls="--", label="70 dBOhm limit")
    ax.axvline(250e6, color="k", lw=0.8, ls=":", label="250 MHz limit")
    ax.set(xlabel="frequency (Hz)", ylabel="|v(outp,outn) / I_pd| (dBOhm)", ylim=(40, 80),
           title="Differential transimpedance", xlim=(1e6, 10e9))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="lower left", ncol=2)
    fig.text(0.01, 0.01, source.format("ac, model") + "; dashed: riglume.model", fontsize=5.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(outdir / "zt.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        d = data("pulse", corner, "pulse.txt", ["vout"])
        t, v = d["time"], d["vout"]
        base = np.mean(v[t < 5e-9])
        keep = t < 30e-9
        ax.plot(t[keep] * 1e9, (v[keep] - base) * 1e3, label=corner)
    ax.set(xlabel="time (ns)", ylabel="v(outp,outn) - baseline (mV)",
           title="Response to a 20 uA, 2 ns photocurrent pulse (200 ps edges, from 5 ns)")
    ax.title.set_fontsize(9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, source.format("pulse"), fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(outdir / "pulse.png")
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m riglume.plots OUTDIR")
    main(sys.argv[1])
