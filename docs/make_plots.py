"""Draws the datasheet's plots (docs/plots/*.png) from the bench folders of a sign-off run.

    python3 docs/make_plots.py RUN_FOLDER "RUN NAME"

RUN_FOLDER is a run's folder (build/signoff/newel_follower after `signoff run
signoff/newel_follower.toml`, or build/signoff/newel_follower.sim.BENCH after `signoff sim`); its
spec/BENCH/POINT/ folders hold each bench's records. RUN NAME goes into every title. Drawn, each
about 900 x 360 px:

    response_corners.png  the whole filter's response at every trim point (trim: row0_h, row1_h)
    cells_tt.png          each biquad's response in the chain at the first tt point (trim: row0_h1..3)
    noise_density.png     input-referred noise density at every noise point (noise: noise_in.txt)
    hd3_runs.png          the 1 MHz, 200 mVppd output and its harmonics at each corner (hd3_out.txt)
    edge_runs.png         the 0.95 fc, 200 mVppd output in each mode at each corner (edge0/1_out.txt)

A bench folder absent from the run leaves its plot out, and `main` says which were drawn; a folder
that is there with a record missing or garbled stops the script (non-zero). The layout plot
(layout_nf_bq3.png) is drawn by layout/plot_nf_bq3.py, not here. Every figure is from ngspice on
nf_bq3's extracted layout and the other blocks' schematics, as the filter's configuration runs.
Needs matplotlib (pip install matplotlib); the project's tests and sign-off do not.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from nf import measure, spectrum, sweep  # noqa: E402

VIEW = "nf_bq3 extracted, other blocks schematic"
SIZE, DPI = (9, 3.6), 100                  # 900 x 360 px


class PlotError(RuntimeError):
    """A record that a plot needs is missing or garbled."""


def points(run, bench):
    """Sorted point folders of one bench in a run (empty if the bench did not run)."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        return folder, []
    return folder, sorted(p for p in os.listdir(folder) if os.path.isdir(os.path.join(folder, p)))


def label(point):
    """'tt_temp_-20_vdd_1.26' (a point folder) -> 'tt, -20 C, 1.26 V'."""
    m = re.fullmatch(r"(.+?)(?:_temp_(-?[\d.]+))?(?:_vdd_([\d.]+))?", point)
    corner, temp, vdd = m.groups()
    return ", ".join([corner] + ([f"{temp} C"] if temp else []) + ([f"{vdd} V"] if vdd else []))


def _read(reader, path):
    try:
        return reader(path)
    except sweep.SweepError as exc:
        raise PlotError(str(exc)) from None


def _title(fig, what, run_name):
    fig.suptitle(f"{what}\n{VIEW}; run: {run_name}", fontsize=7)


def _save(fig, out, name):
    fig.tight_layout(rect=(0, 0, 1, 0.92))
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def response(run, out, run_name):
    folder, pts = points(run, "trim")
    if not pts:
        return None
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    colors = plt.cm.tab20(np.linspace(0, 1, max(len(pts), 2)))
    for p, c in zip(pts, colors):
        for bw, ls, fn in ((0, "-", 10e6), (1, "--", 20e6)):
            f, h = _read(sweep.read_ac, os.path.join(folder, p, f"row{bw}_h.txt"))
            g = 20 * np.log10(np.abs(h) / np.abs(h[0]))
            axes[0].semilogx(f / 1e6, g, lw=0.7, ls=ls, color=c, label=label(p) if bw == 0 else None)
            axes[1].plot(f / fn, g, lw=0.7, ls=ls, color=c)
    axes[0].set_xlim(0.3, 100)
    axes[0].set_ylim(-80, 5)
    axes[0].set_xlabel("frequency (MHz); solid: 10 MHz mode, dashed: 20 MHz", fontsize=8)
    axes[0].set_ylabel("gain re DC (dB)")
    axes[0].legend(fontsize=5, loc="lower left", ncol=2)
    axes[1].set_xlim(0, 1.2)
    axes[1].set_ylim(-4, 3)
    axes[1].axvline(0.95, color="k", lw=0.5, ls=":")
    axes[1].set_xlabel("frequency over the nominal cut-off (dotted: 0.95)", fontsize=8)
    for ax in axes:
        ax.grid(True, which="both", lw=0.3)
    _title(fig, "newel_follower response at every trim point, code searched at 1.2 V / 27 C and held", run_name)
    return _save(fig, out, "response_corners.png")


def cells(run, out, run_name):
    folder, pts = points(run, "trim")
    pts = [p for p in pts if p.startswith("tt")]
    if not pts:
        return None
    p = pts[0]
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, bw, title in ((axes[0], 0, "10 MHz mode"), (axes[1], 1, "20 MHz mode")):
        for k in (1, 2, 3):
            f, h = _read(sweep.read_ac, os.path.join(folder, p, f"row{bw}_h{k}.txt"))
            ax.semilogx(f / 1e6, 20 * np.log10(np.abs(h) / np.abs(h[0])), lw=1, label=f"nf_bq{k}")
        ax.set_xlim(0.3, 100)
        ax.set_ylim(-50, 20)
        ax.grid(True, which="both", lw=0.3)
        ax.set_title(f"{title}, {label(p)}", fontsize=8)
        ax.set_xlabel("frequency (MHz)")
    axes[0].set_ylabel("cell gain re DC (dB)")
    axes[1].legend(fontsize=7)
    _title(fig, "each biquad in the chain (its output over its input)", run_name)
    return _save(fig, out, "cells_tt.png")


def noise_density(run, out, run_name):
    folder, pts = points(run, "noise")
    if not pts:
        return None
    fig, ax = plt.subplots(figsize=SIZE)
    for p in pts:
        names, d = _read(sweep.read_table, os.path.join(folder, p, "noise_in.txt"))
        if len(names) != 2:
            raise PlotError(f"{folder}/{p}/noise_in.txt: {len(names)} columns, want 2")
        ax.semilogx(d[:, 0] / 1e6, d[:, 1] * 1e9, lw=1, label=label(p))
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_xlim(0.01, 10)
    ax.set_ylim(bottom=0)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    _title(fig, "input-referred noise density, 10 MHz mode, 200 ohm source (noise bench)", run_name)
    return _save(fig, out, "noise_density.png")


def hd3_runs(run, out, run_name, f_tone=1e6, t_start=15e-6, periods=5):
    folder, pts = points(run, "hd3")
    if not pts:
        return None
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    width = 0.8 / len(pts)
    for n, p in enumerate(pts):
        _, d = _read(sweep.read_table, os.path.join(folder, p, "hd3_out.txt"))
        t, v = d[:, 0], d[:, 1]
        inside = (t >= t_start) & (t <= t_start + periods / f_tone)
        axes[0].plot((t[inside] - t_start) * 1e6, v[inside] * 1e3, lw=0.8, label=label(p))
        try:
            a = [abs(spectrum.tone_phasor(t, v, f_tone, t_start, periods, harmonic=k)) for k in range(1, 8)]
        except spectrum.SpectrumError as exc:
            raise PlotError(f"{folder}/{p}/hd3_out.txt: {exc}") from None
        dbc = 20 * np.log10(np.maximum(a[1:], 1e-30) / a[0])
        axes[1].bar(np.arange(2, 8) + (n - (len(pts) - 1) / 2) * width, dbc + 160, width, bottom=-160,
                    label=label(p))
    axes[0].set_xlabel("time in the window (us)")
    axes[0].set_ylabel("differential output (mV)")
    axes[0].grid(True, lw=0.3)
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("harmonic of 1 MHz")
    axes[1].set_ylabel("dBc")
    axes[1].set_ylim(-160, 0)
    axes[1].axhline(-40, color="k", lw=0.6, ls="--")
    axes[1].text(7.4, -38, "limit", fontsize=6, ha="right")
    axes[1].grid(True, axis="y", lw=0.3)
    _title(fig, "HD3 run: 200 mVppd at 1 MHz, 10 MHz mode, 5 periods from 15 us (hd3 bench)", run_name)
    return _save(fig, out, "hd3_runs.png")


def edge_runs(run, out, run_name, t_start=15e-6, shown=0.6e-6):
    folder, pts = points(run, "edge")
    if not pts:
        return None
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, bw, title in ((axes[0], 0, "10 MHz mode"), (axes[1], 1, "20 MHz mode")):
        for n, p in enumerate(pts):
            _, d = _read(sweep.read_table, os.path.join(folder, p, f"edge{bw}_out.txt"))
            inside = (d[:, 0] >= t_start) & (d[:, 0] <= t_start + shown)
            line, = ax.plot((d[inside, 0] - t_start) * 1e6, d[inside, 1] * 1e3, lw=0.6, label=label(p))
            # the small-signal peak: 100 mV times the bench's own .ac gain at 0.95 fc
            f, h = _read(sweep.read_ac, os.path.join(folder, p, f"edge_ac{bw}_h.txt"))
            try:
                fc = measure.cutoff_hz(f, h)
            except measure.MeasureError as exc:
                raise PlotError(f"{folder}/{p}/edge_ac{bw}_h.txt: {exc}") from None
            peak = 0.1 * float(np.interp(0.95 * fc, f, np.abs(h))) * 1e3
            for sign in (1, -1):
                ax.axhline(sign * peak, color=line.get_color(), lw=0.6, ls="--")
        ax.set_title(title, fontsize=8)
        ax.set_xlabel("time from 15 us (us)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("differential output (mV)")
    axes[1].legend(fontsize=6)
    _title(fig, "band-edge run: 200 mVppd at 0.95 fc, the first 0.6 us of the window (edge bench; dashed: "
           "the small-signal peak from its .ac)", run_name)
    return _save(fig, out, "edge_runs.png")


PLOTS = (response, cells, noise_density, hd3_runs, edge_runs)


def main(run, out="docs/plots", run_name="signoff run signoff/newel_follower.toml"):
    """Draws every plot whose bench is in the run; returns {plot function name: path or None}."""
    if not os.path.isdir(os.path.join(run, "spec")):
        raise PlotError(f"{run}: no spec/ folder (not a run's folder)")
    os.makedirs(out, exist_ok=True)
    return {fn.__name__: fn(run, out, run_name) for fn in PLOTS}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        drawn = main(sys.argv[1], run_name=sys.argv[2])
    except PlotError as exc:
        print(f"make_plots: {exc}", file=sys.stderr)
        sys.exit(1)
    for name, path in drawn.items():
        print(f"{name}: {path or 'not drawn (its bench is not in the run)'}")
