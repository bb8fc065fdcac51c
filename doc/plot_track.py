#!/usr/bin/env python3
"""Draws the decimated output of a whole-circuit run against its input (doc/track_tt.png)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tally.decimate import DECIMATION, code_to_level, sinc2

PERIOD_US = 0.05


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", help="normal_samples.txt written by benches/modulator.py")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run and says schematic or extracted")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(args.samples, ndmin=2)
    codes, inputs = data[:, 0], data[:, 1] / 0.6
    levels = code_to_level(codes)
    clock = np.arange(codes.size)
    decimated_clock = clock[DECIMATION - 1 :: DECIMATION]

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.step(clock * PERIOD_US, levels, where="post", lw=0.6, color="0.7", label="output level")
    axis.plot(clock * PERIOD_US, inputs, lw=1.0, color="C0", label="input / 0.6 V")
    axis.plot(decimated_clock[2:] * PERIOD_US, sinc2(levels)[2:], "o-", ms=3, color="C3",
              label="sinc2 of output")
    axis.plot(decimated_clock[2:] * PERIOD_US, sinc2(inputs)[2:], "x--", ms=4, color="C0",
              label="sinc2 of input")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("full scale")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
