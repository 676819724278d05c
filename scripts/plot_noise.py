import argparse
import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("ring_stage", "ring_network", "pump", "filter", "reference", "edges")
LABELS = {"ring_stage": "ring stage devices", "ring_network": "ring control and bias", "pump": "pumps and bias",
          "filter": "filter resistors", "reference": "reference crystal",
          "edges": "receiver, detector, divider", "total": "total"}


def read_table(path, mode):
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise ValueError(f"{path}: no rows")
    columns = {source: f"{mode}_{source}_dbc_hz" for source in ("total",) + SOURCES}
    missing = [column for column in columns.values() if column not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]}")
    frequency = [float(row["frequency_hz"]) for row in rows]
    curves = {source: [float(row[column]) for row in rows] for source, column in columns.items()}
    for source, values in curves.items():
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: {source} holds a value that is not finite")
    return frequency, curves


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from the noise bench's phase_noise.csv")
    parser.add_argument("run", type=Path, help="the noise bench's run folder, or its phase_noise.csv")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--mode", choices=("dual", "fallback"), default="dual")
    parser.add_argument("--title", default=None)
    args = parser.parse_args()
    path = args.run / "phase_noise.csv" if args.run.is_dir() else args.run
    try:
        frequency, curves = read_table(path, args.mode)
    except (OSError, ValueError, KeyError) as error:
        parser.exit(1, f"plot_noise: {error}\n")

    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for source in SOURCES:
        axis.semilogx(frequency, curves[source], linewidth=0.9, label=LABELS[source])
    axis.semilogx(frequency, curves["total"], color="black", linewidth=1.4, label=LABELS["total"])
    axis.set_xlabel("offset from 1.0 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(max(min(curves["total"]) - 50, -200), max(curves["total"]) + 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    title = args.title or f"Phase noise by source, {args.mode} mode, estimate"
    if "estimate" not in title:
        parser.error("the title must say that the figure is an estimate")
    axis.set_title(title, fontsize=8.5)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
