#!/usr/bin/env python3
"""Draws the datasheet's figures from bench output: doc/plots.py RUNS OUTDIR.

RUNS is the folder that `make plots` fills: model/tt/ holds the model bench's run at tt (the
model's model_sweep.txt, the transistors' staircase_sweep.txt and the step deck's
step_waves.txt and step.txt), model/CORNER/ the model_corners bench's run at each other
corner (its model_sweep.txt), and ripple/ the ripple sweep at tt. The PNGs in doc/
were made this way and are committed with this script.
"""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from haald_lin import analyse, read_sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LSB = 2e-6


def run_file(runs, corner, name):
    """A file of the model's run at a corner; signoff sim keeps it under spec/BENCH/CORNER."""
    bench = "model" if corner == "tt" else "model_corners"
    path = runs / "model" / corner / "spec" / bench / corner / name
    if not path.is_file():
        sys.exit(f"plots: no {path}")
    return path


def linearity(runs, out):
    extracted = analyse(read_sweep(run_file(runs, "tt", "staircase_sweep.txt")))
    codes = numpy.arange(256)
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    axes[0].plot(codes, extracted.inl, color="black", lw=1.4, label="tt, extracted ladder")
    axes[1].plot(codes[1:], extracted.dnl[1:], color="black", lw=1.4, label="tt, extracted ladder")
    for corner in CORNERS:
        model = analyse(read_sweep(run_file(runs, corner, "model_sweep.txt")))
        axes[0].plot(codes, model.inl, lw=0.8, label=f"model, {corner}")
        axes[1].plot(codes[1:], model.dnl[1:], lw=0.8, label=f"model, {corner}")
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, ncol=3)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Linearity: transistors at tt and the model at each corner (model bench)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=80)


def read_pairs(path):
    pairs = {}
    for line in path.read_text().split("\n"):
        if line.split():
            name, value = line.split()
            pairs[name] = float(value)
    return pairs


def settling(runs, out):
    data = numpy.loadtxt(run_file(runs, "tt", "step_waves.txt"))
    time, current = data[:, 0], data[:, 1]
    step = read_pairs(run_file(runs, "tt", "step.txt"))
    tau_ns = None
    for line in run_file(runs, "tt", "command.log").read_text().split("\n"):
        if line.startswith("tau_ns = "):
            tau_ns = float(line.split("=")[1])
    if tau_ns is None:
        sys.exit("plots: no tau_ns in the model bench's log at tt")
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for axis, start, final, before, title in (
            (axes[0], 5e-6, step["final_up_A"], step["final_down_A"], "code 0 to 255"),
            (axes[1], 15e-6, step["final_down_A"], step["final_up_A"], "code 255 to 0")):
        window = (time > start - 20e-9) & (time < start + 500e-9)
        axis.plot((time[window] - start) * 1e9, (current[window] - final) * 1e6, lw=1,
                  label="transistors, extracted ladder")
        model_ns = numpy.linspace(0, 500, 501)
        model_ua = (before - final) * 1e6 * numpy.exp(-model_ns / tau_ns)
        axis.plot(model_ns, model_ua, lw=1, ls="--", label=f"model, tau {tau_ns:.1f} ns")
        axis.axhline(LSB / 2 * 1e6, color="grey", lw=0.5)
        axis.axhline(-LSB / 2 * 1e6, color="grey", lw=0.5)
        axis.set_ylim(-10, 10)
        axis.set_xlabel("time after the code step (ns)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("I(IOUT) - final (uA)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Full-scale steps at tt (model bench, step deck)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=80)


def ripple(runs, out):
    path = runs / "ripple" / "spec" / "ripple_sweep" / "tt" / "ripple_sweep.txt"
    if not path.is_file():
        sys.exit(f"plots: no {path}")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or not all(math.isfinite(value) for value in data.flat):
        sys.exit(f"plots: unreadable {path}")
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.loglog(data[:, 0], data[:, 1], marker="o", lw=1)
    axis.axhline(1.0, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("frequency of the 50 mV sine on every supply (Hz)")
    axis.set_ylabel("I(IOUT) ripple amplitude (uA)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title("Output ripple at code 128, tt, extracted ladder (ripple sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "ripple.png", dpi=80)


if __name__ == "__main__":
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    linearity(runs, folder)
    settling(runs, folder)
    ripple(runs, folder)
