#!/usr/bin/env python3
"""Plot the sampling-instant phase of a loop run against time."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py PHASE_CSV OUTPUT_PNG [TITLE]")
    title = sys.argv[3] if len(sys.argv) == 4 else "Closed transistor loop at tt, schematic"
    data = np.loadtxt(sys.argv[1], delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        sys.exit(f"{sys.argv[1]} holds no phase record")
    time_us = data[:, 0] / 1e3
    error_ps = data[:, 1] - data[-1, 1]

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_us, error_ps, ".-", markersize=3, linewidth=0.8)
    axis.axhspan(-5, 5, color="tab:green", alpha=0.15, label="within 5 ps")
    axis.axvspan(time_us[-30], time_us[-1], color="tab:gray", alpha=0.15, label="last 30 cycles")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error from final (ps)")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
