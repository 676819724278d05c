import sys

import numpy as np

from loop import RING_STEP, cell_library, environment, loop_deck

TAPS = {"mid": 0, "low": 1, "high": 2}
HOLD = 150e-9
LIMIT = 5e-3
# the detectors stay in reset while preset is held, so the pumps' trim plays no part
TRIM = 16
PROBES = ["v(xpll.va)", "v(xpll.vb)", "v(xpll.vi)", "v(xpll.vpre)"]


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    cells = cell_library(env["netlist"], {}, env["dir"])
    vdd = env["vdd"]

    # fastest band, far above every channel, so free detectors would pump hard
    worst = 0.0
    for name, tap in TAPS.items():
        data, _ = loop_deck(env, cells, 0, 0.0, str(vdd), HOLD, RING_STEP, HOLD,
                            {"xpll.xvco.n1": 0.0}, PROBES, f"hold_{name}", tap=tap,
                            trim=TRIM, skews=(0.0, 0.0))
        late = data["time"] > HOLD - 50e-9
        for node in ("va", "vb", "vi"):
            error = float(np.max(np.abs(data[f"v(xpll.{node})"][late] - data["v(xpll.vpre)"][late])))
            print(f"preset_{node}_{name}_mv = {1e3 * error:.3f}")
            worst = max(worst, error)
    print(f"preset_error_mv = {1e3 * worst:.3f}")
    if worst > LIMIT:
        sys.exit(f"preset_hold: a control is {1e3 * worst:.2f} mV from vpre, more than 5 mV")


if __name__ == "__main__":
    main()
