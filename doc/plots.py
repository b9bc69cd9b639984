#!/usr/bin/env python3
"""Draws the datasheet's figures from bench output: doc/plots.py SWEEP WAVES OUTDIR.

SWEEP is a linearity sweep (code, current) and WAVES the settling bench's waveforms as
written by `make plots`. The PNGs in doc/ were made this way and are committed with it.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from haald_lin import analyse, read_sweep  # noqa: E402


def linearity(sweep, out):
    result = analyse(read_sweep(sweep))
    codes = numpy.arange(256)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(codes, result.inl, lw=1)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].plot(codes[1:], result.dnl[1:], lw=1)
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Linearity at tt, schematic (linearity bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=80)


def settling(waves, out):
    data = numpy.loadtxt(waves)
    time, current = data[:, 0], data[:, 1]
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=False)
    for axis, start, title in ((axes[0], 32e-6, "0 to 255"), (axes[1], 42e-6, "255 to 0")):
        final = current[(time > start + 9e-6) & (time < start + 10e-6)].mean()
        window = (time > start - 20e-9) & (time < start + 600e-9)
        axis.plot((time[window] - start) * 1e9, (current[window] - final) * 1e6, lw=1)
        axis.axhline(1, color="grey", lw=0.5)
        axis.axhline(-1, color="grey", lw=0.5)
        axis.set_ylim(-10, 10)
        axis.set_xlabel("time after the clock edge (ns)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("I(IOUT) - final (uA)")
    figure.suptitle("Full-scale steps at tt, schematic (settling bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=80)


if __name__ == "__main__":
    sweep, waves, folder = sys.argv[1:4]
    linearity(sweep, Path(folder))
    settling(waves, Path(folder))
