import os
import random
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from daltwin import spice  # noqa: E402
from daltwin.measure import average_power, crossings, read_wrdata  # noqa: E402
from divider_check import (MEASURED_PERIODS, RATIO_PINS, START_PERIODS, analyse,  # noqa: E402
                           run_ngspice, write_deck)

FREQUENCIES_GHZ = (1.0, 0.5, 2.5)
# finer steps at 1 GHz, where the skew is taken
STEPS_PER_CYCLE = {1.0: 100}
DEFAULT_STEPS = 50
STARTUP_STATES = 2
SEED = 7

# storage nodes of the divider, set at random for the start-up runs
DYNAMIC_NODES = [f"{flop}.{node}" for flop in ("xp1", "xp2", "xc0", "xc1", "xwin")
                 for node in ("a", "b", "c")]
LATCH_PAIRS = [("xfb.m", "xfb.mb"), ("xfb.s", "xfb.sb")]


def environment():
    try:
        return (spice.bench_header(), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, RuntimeError) as missing:
        sys.exit(f"div: {missing}")


def label(f_ghz):
    return "" if f_ghz == 1.0 else "_" + f"{f_ghz:.1f}".replace(".", "g")


def simulate(workdir, header, netlist, f_ghz, instances, stem, extra=(), initial=(),
             steps_per_cycle=None):
    longest = max(ratio for _, ratio in instances)
    stop_ns = (START_PERIODS + MEASURED_PERIODS + 1.5) * longest / f_ghz
    deck = workdir / f"{stem}.sp"
    write_deck(deck, header, netlist, f_ghz, instances, stop_ns, f"{stem}.dat",
               extra_vectors=extra, initial=initial,
               steps_per_cycle=steps_per_cycle or STEPS_PER_CYCLE.get(f_ghz, DEFAULT_STEPS))
    run_ngspice(deck, workdir)
    try:
        return read_wrdata(workdir / f"{stem}.dat")
    except ValueError as error:
        sys.exit(f"div: {error}")


def worst_count(counts, expected):
    return max(counts, key=lambda count: abs(count - expected))


def window(time, win, found, vdd, ratio):
    """Opening and closing of win around each fb rise, in ring periods from the rise."""
    level = vdd / 2
    opens = crossings(time, win, level, "rise")
    closes = crossings(time, win, level, "fall")
    ring_period = float(np.mean(np.diff(found["ck_rise"])))
    fb_rise = found["fb_rise"]

    open_at, close_at = [], []
    for start, stop in zip(fb_rise[:-1], fb_rise[1:]):
        before = opens[(opens < start) & (opens > start - 0.5 * (stop - start))]
        after = closes[(closes > start) & (closes < start + 0.5 * (stop - start))]
        inside = opens[(opens > start) & (opens < stop)]
        if before.size != 1 or after.size != 1 or inside.size != 1:
            sys.exit(f"div: ratio {ratio}: win does not open once and close once around fb rising")
        open_at.append((before[0] - start) / ring_period)
        close_at.append((after[0] - start) / ring_period)

    # win must be low at every fb fall in the measured span
    falls = found["fb_fall"][(found["fb_fall"] > fb_rise[0]) & (found["fb_fall"] < fb_rise[-1])]
    if np.any(np.interp(falls, time, win) > level):
        sys.exit(f"div: ratio {ratio}: win is high at a falling edge of fb")
    return min(open_at), max(close_at)


def run_frequency(workdir, header, netlist, vdd, f_ghz):
    instances = [(f"r{ratio}", ratio) for ratio in RATIO_PINS]
    extra = [f"v(win_{name})" for name, _ in instances]
    if f_ghz == 1.0:
        extra += [f"i(vdd_{name})" for name, _ in instances]
    data = simulate(workdir, header, netlist, f_ghz, instances, "div" + label(f_ghz), extra)

    suffix = label(f_ghz)
    for name, ratio in instances:
        try:
            found = analyse(data["time"], data[f"v(ck_{name})"], data[f"v(fb_{name})"],
                            data[f"v(fb_b_{name})"], vdd, ratio)
        except RuntimeError as error:
            sys.exit(f"div: {error}")
        opening, closing = window(data["time"], data[f"v(win_{name})"], found, vdd, ratio)
        print(f"cycles_{ratio}{suffix} = {worst_count(found['cycles_each'], ratio)}")
        print(f"high_{ratio}{suffix} = {worst_count(found['high_each'], ratio // 2)}")
        print(f"skew_{ratio}{suffix}_ps = {found['skew_ps']:.2f}")
        print(f"win_open_{ratio}{suffix} = {opening:.2f}")
        print(f"win_close_{ratio}{suffix} = {closing:.2f}")
        print(f"win_width_{ratio}{suffix} = {closing - opening:.2f}")
        if f_ghz == 1.0:
            power = average_power(data["time"], data[f"i(vdd_{name})"], vdd,
                                  found["fb_rise"][0], found["fb_rise"][-1])
            print(f"power_{ratio}_mw = {power * 1e3:.3f}")


def random_states(names, vdd):
    generator = random.Random(SEED)
    lines = []
    for name in names:
        for node in DYNAMIC_NODES:
            lines.append(f".ic v(xdiv_{name}.{node})={generator.choice([0, vdd])}")
        for true, complement in LATCH_PAIRS:
            high = generator.choice([True, False])
            lines.append(f".ic v(xdiv_{name}.{true})={vdd if high else 0} "
                         f"v(xdiv_{name}.{complement})={0 if high else vdd}")
    return lines


def run_startup(workdir, header, netlist, vdd):
    instances = [(f"s{ratio}_{state}", ratio) for ratio in RATIO_PINS
                 for state in range(STARTUP_STATES)]
    initial = random_states([name for name, _ in instances], vdd)
    data = simulate(workdir, header, netlist, 1.0, instances, "div_startup", initial=initial,
                    steps_per_cycle=DEFAULT_STEPS)

    failures = 0
    for name, ratio in instances:
        try:
            found = analyse(data["time"], data[f"v(ck_{name})"], data[f"v(fb_{name})"],
                            data[f"v(fb_b_{name})"], vdd, ratio)
        except RuntimeError as error:
            print(f"div: start-up {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        if any(count != ratio for count in found["cycles_each"]) or \
                any(count != ratio // 2 for count in found["high_each"]):
            failures += 1
    print(f"startup_states = {len(instances)}")
    print(f"startup_failures = {failures}")


def main():
    header, netlist, workdir, vdd = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        for f_ghz in FREQUENCIES_GHZ:
            run_frequency(workdir, header, netlist, vdd, f_ghz)
        run_startup(workdir, header, netlist, vdd)
    except RuntimeError as error:
        sys.exit(f"div: {error}")


if __name__ == "__main__":
    main()
