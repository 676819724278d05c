import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    curves = defaultdict(list)
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise ValueError(f"{path}: no rows")
    for row in rows:
        curves[int(row["band"])].append((float(row["control_v"]), float(row["frequency_ghz"])))
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Tuning curves from tuning.csv files of the osc bench")
    parser.add_argument("csv", nargs="+", type=Path)
    parser.add_argument("--labels", nargs="*", help="one label a file, for example the corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", default="Ring tuning curves, band 0 (top) to 31 (bottom)")
    args = parser.parse_args()
    labels = args.labels or [path.parent.name for path in args.csv]
    if len(labels) != len(args.csv):
        parser.error("give one label for each file")

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    styles = ["-", "--", ":"]
    for index, (path, label) in enumerate(zip(args.csv, labels)):
        curves = read_curves(path)
        colours = plt.cm.viridis([band / 31 for band in sorted(curves)])
        for colour, band in zip(colours, sorted(curves)):
            controls, frequencies = zip(*curves[band])
            axes.plot(controls, frequencies, styles[index % len(styles)], color=colour, linewidth=0.8,
                      label=label if band == min(curves) else None)

    axes.axhspan(0.8, 1.0, color="0.85", zorder=0)
    axes.set_xlabel("va = vb (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title, fontsize=9)
    if len(args.csv) > 1:
        axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
