#!/usr/bin/env python3
"""Plots the step response that the step bench wrote."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lausc.measure import read_wrdata, sample_per_cycle, step_response  # noqa: E402

FIRST = 84.47e-6
STEP_TIME = 87.0e-6
PERIOD = 1e-6
COUNT = 103


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the step bench, holding step.txt")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    # read the record and take one sample a cycle at the end of p2
    print(f"plot_step: reading {args.run}/step.txt")
    time, columns = read_wrdata(Path(args.run) / "step.txt", ["out"])
    samples = sample_per_cycle(time, columns["out"], FIRST, PERIOD, COUNT)
    times = FIRST + PERIOD * np.arange(COUNT)
    figures = step_response(samples, int(np.count_nonzero(times < STEP_TIME)), 1.0, clock_hz=1 / PERIOD)

    # plot the output and the per-cycle samples
    window = (time > FIRST - 5e-6) & (time < times[-1])
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(1e6 * time[window], columns["out"][window], lw=0.6, label="outp - outn")
    axes.plot(1e6 * times, samples, ".", ms=3, label="end of p2")
    axes.axvline(1e6 * STEP_TIME, color="grey", lw=0.5, ls="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential output (V)")
    axes.set_title(f"1 V step, tt: corner {figures['corner_khz']:.3f} kHz, DC gain {figures['dc_gain']:.4f}")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.png)
    print(f"plot_step: wrote {args.png}")


if __name__ == "__main__":
    main()
