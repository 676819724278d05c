import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from daltwin import measure  # noqa: E402

CODES = 64
MODES = ("dual", "fallback")
# each code holds up, then down. the down current at the top codes settles last, within 1 nA
# about 1.3 us after the switch at ss, while dump recovers from the up hold
HOLD = 1.5e-6
EDGE = 1e-9
MAX_STEP = 50e-9
# change over the last quarter of a hold, in the curve's own LSB, that a reading may carry
SETTLED_LSB = 0.02


def pwl(levels, hold, edge=EDGE):
    # one level a hold, each change an edge that starts at the hold's end
    points = [f"0 {levels[0]:.4f}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = index * hold
            points += [f"{at:.6e} {levels[index - 1]:.4f}", f"{at + edge:.6e} {levels[index]:.4f}"]
    return f"pwl({' '.join(points)})"


def deck(env, cells, mode, codes=range(CODES), hold=HOLD, name=None):
    """Lines of one run that steps the trim code through codes, up then down at each code."""
    vdd = env["vdd"]
    codes = list(codes)
    name = name or f"trim_{mode}"
    lines = [f"pump current at every trim code, {mode}", f".include {env['header']}", f".include {cells}",
             f"Vdd vdd 0 {vdd}", f"Vout vout 0 {vdd / 2}"]

    # steering, up in the first hold of each code and down in the second
    up = [vdd, 0.0] * len(codes)
    for pin, levels in (("up", up), ("upb", [vdd - level for level in up]),
                        ("dn", [vdd - level for level in up]), ("dnb", up)):
        lines += [f"V{pin} {pin}_src 0 {pwl(levels, hold)}", f"R{pin} {pin}_src {pin} 1k"]

    # fallback doubles pump a and turns pump b off
    dual = vdd if mode == "dual" else 0.0
    lines += [f"Vx2b_a x2b_a_src 0 {dual}", "Rx2b_a x2b_a_src x2b_a 1k",
              f"Ven_b en_b_src 0 {dual}", "Ren_b en_b_src en_b 1k"]

    for bit in range(5, -1, -1):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes for _ in range(2)]
        lines += [f"Vt{bit} t{bit}_src 0 {pwl(levels, hold)}", f"Rt{bit} t{bit}_src t{bit} 1k"]
    lines += blocks.pump_lines(0)

    # gear, since under trap the ammeter current alternates from point to point for microseconds
    # after a switch (0.2% at code 31)
    lines.append(".options method=gear klu")

    probes = ["i(va_s0)", "i(vb_s0)"]
    stop = 2 * len(codes) * hold
    lines += blocks.control(name, probes, [([], blocks.transient(MAX_STEP, stop))]) + [".end"]
    return lines


def readings(data, count, hold=HOLD):
    """Up and down currents of pumps a and b at the end of each hold, both positive, and how far
    each reading moved over the last quarter of its hold."""
    ends = {"up": 2 * hold * np.arange(count) + hold - EDGE, "dn": 2 * hold * np.arange(1, count + 1) - EDGE}
    if data["time"][-1] < ends["dn"][-1]:
        raise ValueError(f"the run ends at {data['time'][-1]:.4g} s, before the last reading")
    found, moved = {}, {}
    for pump in ("a", "b"):
        column = f"i(v{pump}_s0)"
        if column not in data:
            raise ValueError(f"{column} is not in the simulation output")
        for side, times in ends.items():
            # the ammeter runs from vout into the pump, so current the pump sources reads negative
            sign = -1 if side == "up" else 1
            late = sign * np.interp(times, data["time"], data[column])
            early = sign * np.interp(times - hold / 4, data["time"], data[column])
            found[(pump, side)] = late
            moved[(pump, side)] = late - early
    return found, moved


def run_mode(env, cells, mode):
    name = f"trim_{mode}"
    path = Path(env["dir"]) / f"{name}.sp"
    path.write_text("\n".join(deck(env, cells, mode)) + "\n")
    blocks.run_ngspice(path)
    data = blocks.read(Path(env["dir"]) / f"{name}0.dat")
    try:
        return readings(data, CODES)
    except ValueError as error:
        blocks.fail(f"{name}: {error}")


def main():
    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    env = blocks.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    cells = env["netlist"]

    curves, moved = {}, {}
    for mode in MODES:
        found, change = run_mode(env, cells, mode)
        pumps = ("a", "b") if mode == "dual" else ("a",)
        for pump in pumps:
            for side in ("up", "dn"):
                curves[f"{mode}_{pump}_{side}"] = found[(pump, side)]
                moved[f"{mode}_{pump}_{side}"] = change[(pump, side)]
        if mode == "fallback":
            off = max(np.max(np.abs(found[("b", side)])) for side in ("up", "dn"))
            print(f"fallback_b_na = {1e9 * off:.3f}")

    try:
        name, step, worst = measure.worst_dnl(curves, CODES)
        units = {}
        for curve, currents in curves.items():
            dnl, units[curve] = measure.trim_dnl(currents, CODES)
            print(f"unit_{curve}_ua = {1e6 * units[curve]:.4f}")
            print(f"dnl_{curve}_lsb = {np.max(np.abs(dnl)):.4f}")
    except ValueError as error:
        blocks.fail(f"trim: {error}")

    # slowest reading, as the change over its hold's last quarter in its curve's own LSB
    late = {curve: np.abs(moved[curve]) / units[curve] for curve in curves}
    slow = max(late, key=lambda curve: late[curve].max())
    slow_code = int(np.argmax(late[slow]))
    settle = float(late[slow][slow_code])

    print(f"dnl_lsb = {abs(worst):.4f}")
    print(f"dnl_signed_lsb = {worst:.4f}")
    print(f"dnl_step = {step}")
    print(f"worst step: {name.replace('_', ' ')}, code {step} to {step + 1}")
    print(f"settle_lsb = {settle:.4f}")
    print(f"trim_wall_s = {time.time() - start_wall:.1f}")
    print(f"trim_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")
    if not settle <= SETTLED_LSB:
        blocks.fail(f"the {slow.replace('_', ' ')} reading at code {slow_code} still moves {settle:.3f} LSB "
                    f"over the last quarter of its hold, more than {SETTLED_LSB}")


if __name__ == "__main__":
    main()
