#!/usr/bin/env python3
"""Plot the loop bench's lock transients against the model's, one panel a corner."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LOCK_BAND = 5                    # ps, the lock row's limit
SETTLED_CYCLES = 30


def record(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no error record")
    return data[:, 0] / 1e3, data[:, 1]


def panel(axis, corner, folder):
    folder = Path(folder)
    if (folder / "full.csv").is_file():
        time_us, error = record(folder / "full.csv")
        label = "whole transistor run (schematic)"
    else:
        time_us, error = record(folder / "settling.csv")
        label = "settling run (behavioural oscillator and dividers, other blocks schematic)"
    axis.plot(time_us, error, ".-", markersize=2.5, linewidth=0.8, label=label)
    model_us, model_error = record(folder / "model.csv")
    axis.plot(model_us, model_error, "-", linewidth=1.0, label="model, same preset and start")
    if (folder / "transistor.csv").is_file():
        short_us, short_error = record(folder / "transistor.csv")
        shift = time_us[0] - short_us[0]
        axis.plot(short_us + shift, short_error, "s", markersize=3.5,
                  label="ten cycles on transistors (schematic), from the lock point")
        if (folder / "model_transistor.csv").is_file():
            first_us, first_error = record(folder / "model_transistor.csv")
            axis.plot(first_us + shift, first_error, "--", color="tab:red", linewidth=1.0,
                      label="model from the same offset")
    axis.axhspan(-LOCK_BAND, LOCK_BAND, color="tab:green", alpha=0.12)
    axis.axvspan(time_us[-SETTLED_CYCLES], time_us[-1], color="tab:gray", alpha=0.15)
    axis.set_title(corner, loc="left", fontsize=9)
    axis.set_ylabel("error from final (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=6.5)


def main():
    arguments = sys.argv[1:]
    title = None
    if arguments[:1] == ["--title"] and len(arguments) > 1:
        title, arguments = arguments[1], arguments[2:]
    if len(arguments) < 2:
        sys.exit("usage: plot_lock.py [--title TEXT] OUTPUT_PNG CORNER=RUN_FOLDER ...")
    output = arguments[0]
    panels = [argument.split("=", 1) for argument in arguments[1:]]
    if any(len(item) != 2 for item in panels):
        sys.exit("each panel is CORNER=RUN_FOLDER")
    figure, axes = plt.subplots(len(panels), 1, figsize=(6.5, 2.4 * len(panels)), dpi=100,
                                sharex=True, squeeze=False)
    try:
        for axis, (corner, folder) in zip(axes[:, 0], panels):
            panel(axis, corner, folder)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_lock.py: {error}")
    axes[-1, 0].set_xlabel("time (us)")
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
