import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py LOOP_RUN_FOLDER OUT.png [TITLE]")
    runs = sorted(Path(sys.argv[1]).glob("*/phase_error.csv"))
    if not runs:
        sys.exit(f"plot_lock: no phase_error.csv under {sys.argv[1]}")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for run in runs:
        data = np.loadtxt(run, delimiter=",", skiprows=1, ndmin=2)
        axis.plot(1e6 * data[:, 0], 1e9 * data[:, 1], marker=".", markersize=3, linewidth=0.8,
                  label=run.parent.name.replace("_", " "))
    axis.set_xlabel("time after preset release (us)")
    axis.set_ylabel("fb minus ref at pfd_a (ns)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    title = sys.argv[3] if len(sys.argv) == 4 else "settling run at 1.0 GHz, schematic (ring and divider fitted)"
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
