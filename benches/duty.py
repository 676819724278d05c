import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from daltwin import calibration, measure  # noqa: E402

CELLS = ("vco", "obuf", "div", "bias")
RATIO = 20
TARGET = RATIO * calibration.F_REF_HZ

# band nearest the target at the mid tap, then its second control voltage
GUESS_BANDS = (4, 12)
PROBE_MEASURE = 7e-9
BAND_ROUNDS = 4
KV_GUESS = 300e6
SECOND_STEP = (0.05, 0.3)
CONTROL_RANGE = (0.45, 1.35)
TOLERANCE = 0.01

# duty run
SETTLE_CYCLES = 4
MEASURE_CYCLES = 5
STEPS_PER_CYCLE = 200
STEP_MARGIN = 1.02
PROBES = ["v(ck_out)", "v(clk_out)"]


def fail(message):
    sys.exit(f"duty: {message}")


def check_cells(netlist):
    if not netlist.is_file():
        fail(f"netlist {netlist} is missing")
    found = blocks.subcircuits(netlist.read_text())
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        fail(f"the netlist holds no {', '.join(missing)} cell, so the bench's cell list must name it")


def band_fit(codes, frequencies):
    """Slope and intercept of 1/f against the band code."""
    slope, intercept = np.polyfit(codes, 1 / np.asarray(frequencies, dtype=float), 1)
    if not slope > 0:
        raise ValueError(f"the ring does not slow as the band code rises ({list(frequencies)})")
    return slope, intercept


def band_guess(fit, target=TARGET):
    slope, intercept = fit
    return int(np.clip(round((1 / target - intercept) / slope), 0, calibration.BAND_LAST))


def second_control(mid, predicted, target=TARGET):
    """Second probe voltage of a band, toward target on a guessed gain, at least SECOND_STEP[0] from mid."""
    smallest, largest = SECOND_STEP
    step = float(np.clip((target - predicted) / KV_GUESS, -largest, largest))
    if abs(step) < smallest:
        step = smallest if step >= 0 else -smallest
    return round(mid + step, 5)


def nearest(found, target=TARGET):
    """Nearest band of those probed, and its neighbour toward the target if that is still unknown.

    The frequency falls as the code rises, so only the neighbour on the target's side can be nearer.
    """
    band = min(found, key=lambda code: abs(found[code] - target))
    neighbour = band + 1 if found[band] >= target else band - 1
    if 0 <= neighbour <= calibration.BAND_LAST and neighbour not in found:
        return band, neighbour
    return band, None


class Probes:
    """Ring frequencies by band and common control voltage, each batch one stepped run."""

    def __init__(self, env, cells):
        self.env, self.cells = env, cells
        self.found = {}
        self.runs = 0

    @staticmethod
    def key(band, volts):
        return (int(band), round(float(volts), 5))

    def fetch(self, wanted, measure_time):
        missing = list(dict.fromkeys(key for key in (self.key(*item) for item in wanted) if key not in self.found))
        if not missing:
            return
        settings = [(band, volts, volts) for band, volts in missing]
        found = blocks.ring_probe(self.env, self.cells, settings, f"probe_{self.runs}", RATIO,
                                  measure_time=measure_time)
        self.runs += 1
        self.found.update(zip(missing, found))

    def __call__(self, band, volts):
        return self.found[self.key(band, volts)]


def secant(first, second, target=TARGET):
    """Control voltage for target on the line through two (volts, frequency) points."""
    (v1, f1), (v2, f2) = first, second
    if v1 == v2 or not (f2 - f1) / (v2 - v1) > 0:
        raise ValueError(f"the ring does not speed up with its controls ({first} and {second})")
    volts = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    low, high = CONTROL_RANGE
    if not low <= volts <= high:
        raise ValueError(f"{target / 1e9:.3g} GHz wants {volts:.3f} V on the controls, outside {low} to {high} V")
    return round(volts, 5)


def search(probes, mid):
    """Band nearest the target at the mid tap, and the control voltage that puts it on the target.

    The band guessed from the first two probes is probed at a second control voltage in the same
    run as its neighbour, so the secant mostly needs no run of its own.
    """
    probes.fetch([(code, mid) for code in GUESS_BANDS], PROBE_MEASURE)
    found = {code: probes(code, mid) for code in GUESS_BANDS}
    try:
        fit = band_fit(GUESS_BANDS, [found[code] for code in GUESS_BANDS])
    except ValueError as error:
        fail(str(error))
    band = band_guess(fit)
    predicted = 1 / (fit[0] * band + fit[1])
    neighbour = band + 1 if predicted >= TARGET else band - 1
    wanted = [(band, mid), (band, second_control(mid, predicted))]
    if 0 <= neighbour <= calibration.BAND_LAST:
        wanted.append((neighbour, mid))
    for _ in range(BAND_ROUNDS):
        probes.fetch(wanted, PROBE_MEASURE)
        found |= {code: probes(code, volts) for code, volts in wanted if volts == mid}
        band, neighbour = nearest(found)
        second = second_control(mid, found[band])
        seconds = [volts for code, volts in probes.found if code == band and volts != mid]
        if neighbour is None and seconds:
            break
        wanted = [] if seconds else [(band, second)]
        if neighbour is not None:
            wanted.append((neighbour, mid))
    else:
        fail(f"no band is nearest {TARGET / 1e9:.3g} GHz with its neighbour probed after {BAND_ROUNDS} rounds")
    try:
        volts = secant((mid, found[band]), (seconds[0], probes(band, seconds[0])))
    except ValueError as error:
        fail(f"band {band}: {error}")
    return band, volts


def duty_deck(env, cells, band, volts, frequency, name="duty"):
    # a margin on the step, since the tuned ring may run up to TOLERANCE fast
    step = 1 / (STEP_MARGIN * frequency * STEPS_PER_CYCLE)
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 2.5) / frequency
    lines = blocks.ring_lines(env, cells, "duty at the serializer clock input", f"{volts}", band, RATIO)
    lines += blocks.control(name, PROBES, [([], blocks.transient(step, stop))]) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def analyse(data, vdd):
    """Duty at clk_out and ck_out and the frequency, over MEASURE_CYCLES after SETTLE_CYCLES."""
    missing = [node for node in ["time"] + PROBES if node not in data]
    if missing:
        raise ValueError(f"{missing[0]} is not in the simulation output")
    time_points = data["time"]
    rises = measure.crossings(time_points, data["v(clk_out)"], vdd / 2, "rise")
    if rises.size < SETTLE_CYCLES + MEASURE_CYCLES + 1:
        raise ValueError(f"{rises.size} rising edges at clk_out, {SETTLE_CYCLES + MEASURE_CYCLES + 1} wanted")
    rises = rises[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1]
    start, stop = rises[0], rises[-1]
    steps = np.count_nonzero((time_points >= start) & (time_points <= stop))
    if steps < STEPS_PER_CYCLE * MEASURE_CYCLES:
        raise ValueError(f"{steps} time points over {MEASURE_CYCLES} cycles, "
                         f"{STEPS_PER_CYCLE} a cycle wanted")
    frequency = blocks.settled_frequency(rises, stop, stop - start + 1e-15)
    falls = measure.crossings(time_points, data["v(clk_out)"], vdd / 2, "fall")
    duty = measure.duty_cycles(rises, falls[(falls > start) & (falls < stop)])

    # the ring's tap over the same window, a cycle ahead of the buffer
    tap_rises = measure.crossings(time_points, data["v(ck_out)"], vdd / 2, "rise")
    tap_falls = measure.crossings(time_points, data["v(ck_out)"], vdd / 2, "fall")
    tap_rises = tap_rises[(tap_rises > start - 1 / frequency) & (tap_rises <= stop)][:MEASURE_CYCLES + 1]
    tap_duty = measure.duty_cycles(tap_rises, tap_falls[(tap_falls > tap_rises[0]) & (tap_falls < tap_rises[-1])])
    return {"duty": duty, "tap_duty": tap_duty, "frequency": frequency}


def main():
    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    env = blocks.environment()
    check_cells(env["netlist"])
    cells = env["netlist"]
    vdd = env["vdd"]

    taps = blocks.tap_voltages(env, cells)
    mid = round(taps["mid"], 5)
    probes = Probes(env, cells)
    band, volts = search(probes, mid)

    deck = duty_deck(env, cells, band, volts, TARGET)
    blocks.run_ngspice(deck)
    data = blocks.read(Path(env["dir"]) / "duty0.dat")
    try:
        result = analyse(data, vdd)
    except ValueError as error:
        fail(f"{deck.name}: {error}")
    if abs(result["frequency"] / TARGET - 1) > TOLERANCE:
        fail(f"the ring runs at {result['frequency'] / 1e9:.4f} GHz at band {band} and {volts} V, "
             f"not within {TOLERANCE:.0%} of {TARGET / 1e9:.3g} GHz")

    duty = result["duty"]
    print(f"duty_pct = {100 * np.mean(duty):.3f}")
    print(f"duty_min_pct = {100 * np.min(duty):.3f}")
    print(f"duty_max_pct = {100 * np.max(duty):.3f}")
    print(f"tap_duty_pct = {100 * np.mean(result['tap_duty']):.3f}")
    print(f"f_ghz = {result['frequency'] / 1e9:.5f}")
    print(f"f_mid_ghz = {probes(band, mid) / 1e9:.5f}")
    print(f"band = {band}")
    print(f"control_v = {volts:.4f}")
    print(f"mid_tap_v = {mid:.4f}")
    print(f"duty_wall_s = {time.time() - start_wall:.1f}")
    print(f"duty_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")
    print(f"seed {os.environ.get('SIGNOFF_SEED', 'none')}: band probes "
          + ", ".join(f"{code}@{volts:.3f} V {value / 1e9:.4f} GHz" for (code, volts), value in sorted(probes.found.items())))


if __name__ == "__main__":
    main()
