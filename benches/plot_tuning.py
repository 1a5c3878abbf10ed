#!/usr/bin/env python3
"""Plot the tuning tables of bench model at tt, ss and ff, one panel a corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tune import read_csv  # noqa: E402

TARGET = (3.12, 3.28)            # GHz, covered at every corner


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="tune_table.csv of each corner's run")
    parser.add_argument("--out", default="doc/tuning.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    tables = {}
    for path in args.tables:
        tables.update(read_csv(path))
    corners = [name for name in ("tt", "ss", "ff") if name in tables]
    corners += [name for name in tables if name not in corners]

    figure, axes = plt.subplots(1, len(corners), figsize=(3.0 * len(corners), 3.2), sharey=True,
                                squeeze=False)
    for axis, name in zip(axes[0], corners):
        vtune, freq = tables[name]
        for band, row in enumerate(freq):
            axis.plot(vtune, row / 1e9, ".-", linewidth=0.9, markersize=3, label=f"{band}")
        axis.axhspan(*TARGET, color="tab:green", alpha=0.12)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("vtune (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, title="band", fontsize=7, title_fontsize=7, loc="center right")
    if args.title:
        figure.suptitle(args.title, fontsize=8)
    figure.tight_layout(rect=(0, 0, 0.93, 1))
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
