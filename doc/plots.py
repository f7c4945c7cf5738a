#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py   datasheet plots from signoff sim run folders
#------------------------------------------------------------------------------

import argparse
import inspect
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from inicasc import MeasurementError, loop, noise, post, settle, wrdata  # noqa: E402
from inicasc.waveform import mean_between  # noqa: E402

OUT = ROOT / "doc" / "plots"

SIZE = (6.0, 3.5)
DPI  = 100

# Closed-loop gain that refers the amplify-phase spectrum to the input, as
# inicasc.post.noise_parts does for its integral
AMPLIFY_GAIN = 2.0

# The band and final window are the defaults of the settling measurement, so
# the band drawn is the one that the bench judges.
_SETTLE_DEFAULTS = inspect.signature(settle.settling_time_ns).parameters
SETTLE_TOL   = _SETTLE_DEFAULTS["tol"].default
SETTLE_FINAL = _SETTLE_DEFAULTS["final_window"].default

# Netlist of the pipeline bench, which simulates stage models only
MODEL_BENCHES = ("pipeline",)


class PlotError(Exception):
    pass


#------------------------------------------------------------------------------
# run folders and labels
#------------------------------------------------------------------------------

# the pending list changes no run
SIMULATED = ("spice", "bench", "inicasc", "model", "layout", "signoff", "Makefile",
             ":(exclude)signoff/pending")


def commit():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    # only changes to what the runs simulate mark the commit
    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", *SIMULATED)
    return head + "+changes" if changed else head


class Run:
    """One run folder of a bench, BENCH/WHERE under the spec folder."""

    def __init__(self, root, bench, corner):
        spec = root / "spec"
        folder = spec / bench
        if not folder.is_dir():
            raise PlotError(f"{folder}: no run folder of bench {bench} "
                            f"(run signoff sim with it and --out {root})")
        # A row's `at` adds its settings to the folder name, as typical_temp_85.
        found = sorted(path for path in folder.iterdir() if path.is_dir()
                       and (path.name == corner or path.name.startswith(corner + "_")))
        if not found:
            raise PlotError(f"{folder}: no run at corner {corner}")
        if len(found) > 1:
            raise PlotError(f"{folder}: {len(found)} runs at corner {corner} "
                            f"({', '.join(path.name for path in found)}), one expected")
        self.bench = bench
        self.folder = found[0]
        self.where = self._where(spec, corner)
        self.netlist = self._netlist()

    def _where(self, spec, corner):
        """Corner and settings as values.csv spells them, else the folder name."""
        values = spec / "values.csv"
        if values.is_file():
            for line in values.read_text().splitlines()[1:]:
                fields = line.split(",")
                if len(fields) > 1 and re.sub(r"[ =]", "_", fields[1]) == self.folder.name:
                    return fields[1]
        return self.folder.name

    def _netlist(self):
        if self.bench in MODEL_BENCHES:
            return "model"
        deck = self.folder / "run.sp"
        cells = self.folder / "cells.spice"
        for path in (deck, cells):
            if not path.is_file():
                raise PlotError(f"{path}: missing, so the netlist of the run is unknown")
        if not re.search(r"^x\S*\s.*\bota_core\s*$", deck.read_text(), re.MULTILINE | re.IGNORECASE):
            raise PlotError(f"{deck}: the bench does not instantiate ota_core")
        if "* ota_core, extracted by" in cells.read_text():
            return "extracted core"
        return "schematic"

    def file(self, name):
        return self.folder / name

    def table(self, name):
        return wrdata.read(self.file(name))


def sign(figure, run, command, revision):
    corner, _, settings = run.where.partition(" ")
    where = f"{corner} ({settings})" if settings else corner
    figure.text(0.01, 0.01,
                f"{command}\ncorner {where}, {run.netlist}, commit {revision}",
                fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.1f} kB")


def new_figure(columns=1, rows=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.90, bottom=0.27, wspace=0.35, hspace=0.1)
    return figure, axes


#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------

def plot_settle(run):
    table = run.table("settle.dat")
    t = table["time"]
    vdiff = post.differential(table)

    times, _ = post.settle_cycles(table)

    figure, (full, zoom) = new_figure(columns=2)
    for cycle, time, colour in zip(post.SETTLE_CYCLES, times, ("C0", "C1")):
        begin = cycle * post.SETTLE_PERIOD
        start, stop = begin + post.PHI2_START, begin + post.SETTLE_STOP
        final = mean_between(t, vdiff, stop - SETTLE_FINAL, stop)

        inside = (t >= start) & (t <= stop)
        since = (t[inside] - start) * 1e9
        label = f"cycle {cycle}, {final:+.3f} V, {time:.2f} ns"
        full.plot(since, vdiff[inside], color=colour, lw=1, label=label)
        zoom.plot(since, (vdiff[inside] - final) * 1e3, color=colour, lw=1)
        zoom.axvline(time, color=colour, lw=0.8, ls=":")

        band = SETTLE_TOL * abs(final) * 1e3
        zoom.axhline(band, color="0.4", lw=0.6, ls="--")
        zoom.axhline(-band, color="0.4", lw=0.6, ls="--")

    worst = settle.worse_ns(*times)
    full.set_title(f"1 V residue steps, settled in {worst:.2f} ns", fontsize=9)
    full.set_xlabel("time from the start of phi2 (ns)")
    full.set_ylabel("differential output (V)")
    full.legend(fontsize=7, loc="center right")
    full.grid(alpha=0.3)

    zoom.set_title(f"around the final value, {SETTLE_TOL * 100:g} % band", fontsize=9)
    zoom.set_xlabel("time from the start of phi2 (ns)")
    zoom.set_ylabel("error (mV)")
    zoom.set_xlim(0, 2 * worst)
    limit = 4 * SETTLE_TOL * 1e3
    zoom.set_ylim(-limit, limit)
    zoom.grid(alpha=0.3)
    return figure


def bode(magnitude_axes, phase_axes, freq, gain, label, colour):
    margin = loop.phase_margin_deg(freq, gain)
    unity = loop.unity_gain_hz(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour, lw=1,
                            label=f"{label}: {unity / 1e6:.1f} MHz, {margin:.1f} deg")
    phase_axes.semilogx(freq, phase, color=colour, lw=1)
    for axes in (magnitude_axes, phase_axes):
        axes.axvline(unity, color=colour, lw=0.6, ls=":")
    phase_axes.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                        arrowprops=dict(arrowstyle="<->", color=colour, lw=0.8))


def loop_figure(title):
    figure, (magnitude, phase) = new_figure(rows=2, sharex=True)
    figure.subplots_adjust(left=0.12, bottom=0.24, top=0.91)
    figure.suptitle(title, fontsize=9)
    magnitude.axhline(0, color="0.5", lw=0.6)
    phase.axhline(-180, color="0.5", lw=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    return figure, magnitude, phase


def plot_loop_dm(run):
    post.check_summing_nodes(run.file("loop_dm_op.dat"))
    freq, gain = post.probe_loop_gain(run.folder, "loop_dm")
    figure, magnitude, phase = loop_figure("Amplify-phase differential loop gain (Tian probe)")
    bode(magnitude, phase, freq, gain, "unity gain, phase margin", "C0")
    magnitude.legend(fontsize=7, loc="lower left")
    return figure


def plot_loop_cm(run):
    post.check_summing_nodes(run.file("loop_cm_op1.dat"))
    post.check_summing_nodes(run.file("loop_cm_op2.dat"))
    figure, magnitude, phase = loop_figure("CMFB loop gain in both switch states (Tian probe)")
    for state, colour in (("phi1", "C0"), ("phi2", "C1")):
        freq, gain = post.probe_loop_gain(run.folder, f"loop_cm_{state}")
        bode(magnitude, phase, freq, gain, state, colour)
    magnitude.legend(fontsize=7, loc="lower left")
    return figure


def plot_noise(run):
    sampled_uv, amplify_uv = post.noise_parts(run.folder)
    total_uv = noise.total_uv(sampled_uv, amplify_uv)

    sampled = run.table("noise_sampled.dat")
    amplify = run.table("noise_amplify.dat")
    sampled_freq, sampled_density = sampled["frequency"].real, sampled["onoise_spectrum"].real
    amplify_freq, amplify_density = amplify["frequency"].real, amplify["onoise_spectrum"].real

    figure, axes = new_figure()
    axes.loglog(sampled_freq, sampled_density * 1e9, lw=1,
                label=f"sampled on Cs and Cf, {sampled_uv:.1f} uV rms")
    axes.loglog(amplify_freq, amplify_density / AMPLIFY_GAIN * 1e9, lw=1,
                label=f"amplify phase, output / {AMPLIFY_GAIN:g}, {amplify_uv:.1f} uV rms")
    axes.set_title(f"Input-referred noise, estimate from .noise, total {total_uv:.1f} uV rms",
                   fontsize=9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    return figure


def plot_pipeline(run):
    table = run.table("pipeline_spectrum.dat")
    freq, power = table["frequency_hz"], table["power_dbfs"]
    if len(freq) < 2:
        raise PlotError(f"{table.path}: {len(freq)} bins, too few for a spectrum")

    figures = {}
    log = run.folder / "command.log"
    if log.is_file():
        for name in ("sndr_db", "sfdr_db"):
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
            if found:
                figures[name] = float(found[-1])
    label = ", ".join(f"{name.split('_')[0].upper()} {value:.1f} dB"
                      for name, value in figures.items()) or "output spectrum"

    # bin 0 holds the mid-scale code, not a spur
    figure, axes = new_figure()
    axes.plot(freq[1:] / 1e6, power[1:], lw=0.8, label=label)
    axes.set_title("Output spectrum of the model pipeline", fontsize=9)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    return figure


FIGURES = {
    "settle":   (plot_settle,   "settle.png"),
    "loop_dm":  (plot_loop_dm,  "loop_dm.png"),
    "loop_cm":  (plot_loop_cm,  "loop_cm.png"),
    "noise":    (plot_noise,    "noise.png"),
    "pipeline": (plot_pipeline, "pipeline_spectrum.png"),
}


#------------------------------------------------------------------------------
# command
#------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders.")
    parser.add_argument("root", nargs="?", default="build/plots",
                        help="the --out folder of signoff sim (default build/plots)")
    parser.add_argument("--command", required=True,
                        help="the signoff sim command line that made the run folders")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--benches", nargs="+", choices=list(FIGURES), default=list(FIGURES),
                        metavar="BENCH", help=f"figures to draw, from {', '.join(FIGURES)} (default all)")
    args = parser.parse_args(argv)

    root = Path(args.root)
    if not root.is_absolute():
        root = ROOT / root
    try:
        revision = commit()
        # Every run is read and measured before any file is written.
        drawn = []
        for bench in args.benches:
            draw, name = FIGURES[bench]
            run = Run(root, bench, args.corner)
            figure = draw(run)
            sign(figure, run, args.command, revision)
            drawn.append((figure, name))
        for figure, name in drawn:
            save(figure, name)
    except (PlotError, MeasurementError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
