import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from daltwin import spice  # noqa: E402

# trim codes the logic can command: tt, ss and the top code, single and doubled (x2b low)
SETTINGS = [(0, False), (16, False), (38, False), (63, False), (16, True), (38, True), (63, True)]
SWEEP = (0.35, 1.35, 0.025)
NARROW_LOW = 0.45
LIMIT_PCT = 10.0


def label(trim, doubled):
    return f"t{trim}{'x2' if doubled else ''}"


def deck(vdd, folder):
    header = spice.bench_header()
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        "charge pump current against output voltage at every commanded trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "Vdd vdd 0 {vdd}",
        "Vdd_pump vdd_pump 0 {vdd}",
        "",
        "* bias at the mid tap",
        "Ven en_s 0 {vdd}",
        "Ren en_s en 1k",
        "Vtap1 tap1_s 0 0",
        "Rtap1 tap1_s tap1 1k",
        "Vtap0 tap0_s 0 0",
        "Rtap0 tap0_s tap0 1k",
        "Xbias vdd 0 en 0 tap1 tap0 pfix nfix icp_ref vpre bias",
        "Cw_icp icp_ref 0 20f",
        "",
        "* static pump controls through 1k",
    ]
    for name in ["up", "upb", "dn", "dnb", "x2b", "en_pump"] + [f"trim{bit}" for bit in range(6)]:
        lines += [f"V{name} {name}_s 0 0", f"R{name} {name}_s {name} 1k"]
    lines += [
        "Xpump vdd_pump 0 up upb dn dnb en_pump x2b trim5 trim4 trim3 trim2 trim1 trim0 icp_ref out cp",
        "",
        "* output held by a source, the current into it is the pump current",
        f"Vout out 0 {vdd / 2}",
        ".options method=trap",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"alter ven_pump dc={vdd}",
    ]
    start, stop, step = SWEEP
    for index, (trim, doubled) in enumerate(SETTINGS):
        lines += [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0}" for bit in range(6)]
        lines.append(f"alter vx2b dc={0 if doubled else vdd}")
        for side, levels in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
            lines += [f"alter v{name} dc={level}" for name, level in zip(["up", "upb", "dn", "dnb"], levels)]
            lines += [f"dc vout {start} {stop} {step}",
                      f"wrdata {folder / f'{side}_{index}.txt'} i(vout)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Output voltage and current from a wrdata file of one DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two sweep points")
    if len(rows[0]) != 2:
        raise ValueError(f"{path}: header {rows[0]} is not a sweep and one current")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row is not numeric") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: ragged or non-finite rows")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: sweep voltage is not increasing")
    return table[:, 0], table[:, 1]


def deviation(volts, current, mid, low, high):
    """Current at mid (interpolated) and the largest deviation from it over low to high, in percent."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9 or not low <= mid <= high:
        raise ValueError(f"sweep {volts[0]:.3f} to {volts[-1]:.3f} V does not hold {low} to {high} V")
    at_mid = float(np.interp(mid, volts, current))
    if not at_mid > 0:
        raise ValueError(f"no current at mid-rail ({at_mid:.3g} A)")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    return at_mid, float(100 * np.max(np.abs(current[inside] / at_mid - 1)))


def worst(deviations):
    """Name and value of the largest deviation."""
    if not deviations:
        raise ValueError("no deviations")
    name = max(deviations, key=deviations.get)
    return name, deviations[name]


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        sys.exit(f"cp_compliance: {missing} is not set")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "compliance.sp"
    path.write_text(deck(vdd, folder))
    spice.run(path)

    mid = vdd / 2
    start, stop, _ = SWEEP
    deviations = {}
    for index, (trim, doubled) in enumerate(SETTINGS):
        name = label(trim, doubled)
        for side, sign in (("up", 1), ("dn", -1)):
            volts, current = read_sweep(folder / f"{side}_{index}.txt")
            at_mid, wide = deviation(volts, sign * current, mid, start, stop)
            _, narrow = deviation(volts, sign * current, mid, NARROW_LOW, stop)
            print(f"i{side}_{name}_ua = {1e6 * at_mid:.3f}")
            print(f"dev_{side}_{name}_pct = {wide:.3f}")
            print(f"dev_{side}_{name}_045_pct = {narrow:.3f}")
            deviations[f"{side} {name}"] = wide

    name, value = worst(deviations)
    print(f"compliance_dev_max_pct = {value:.3f}")
    print(f"compliance_limit_pct = {LIMIT_PCT:g}")
    failing = [key for key, found in deviations.items() if not found <= LIMIT_PCT]
    if failing:
        sys.exit(f"cp_compliance: deviation over {LIMIT_PCT:g}% between {start} and {stop} V at "
                 f"{', '.join(failing)} (worst {name}, {value:.1f}%)")


if __name__ == "__main__":
    main()
