import os
import re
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
GUESS_MEASURE = 5e-9
PROBE_MEASURE = 3.5e-9
PROBE_EDGES = 3
PROBE_SETTLED = 2e-3
SLOW_PROBE = 2.5
BAND_ROUNDS = 4
KV_GUESS = 300e6
SECOND_STEP = (0.05, 0.3)
CONTROL_RANGE = (0.45, 1.35)
TOLERANCE = 0.01

# settling after the operating point, a band change and a control change
# the starving gates take about 4 ns to follow a band change, so at ff a 1 ns settle left the
# period 0.5% short at the window's start
SETTLE = {"start": 2.5e-9, "band": 4e-9, "control": 5e-9}
EDGE = 100e-12

# duty run
# the starving gates are wide, so the ring's period settles over a few cycles from the
# probe's state
SETTLE_CYCLES = 4
MEASURE_CYCLES = 3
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


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints, as node -> volts."""
    part = log.split("Initial Transient Solution", 1)
    if len(part) < 2:
        raise ValueError("the log holds no initial transient solution")
    state = {}
    rows = part[1].split("\n")
    start = next((index for index, row in enumerate(rows)
                  if len(row.split()) == 2 and not row.replace("-", "").split()), None)
    if start is None:
        raise ValueError("the initial transient solution has no table")
    for row in rows[start + 1:]:
        fields = row.split()
        if len(fields) != 2:
            break
        name, value = fields
        if "#" in name:
            continue
        try:
            state[name] = float(value)
        except ValueError:
            raise ValueError(f"the initial transient solution gives {name} = {value}") from None
    if not state:
        raise ValueError("the initial transient solution is empty")
    return state


def nodeset(lines, state):
    """A .nodeset for every node of state that neither a bench source nor an .ic of the deck holds."""
    held = {match.group(1).lower() for line in lines for match in [re.match(r"\.ic v\((\S+)\)", line)] if match}
    return [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(state.items())
            if node.lower() not in held and not node.endswith("_src")]


def segments(settings, measure_time):
    """Length of each setting's segment, its settling picked by what changed from the one before."""
    lengths = []
    for index, (band, va, vb) in enumerate(settings):
        if index == 0:
            kind = "start"
        elif (va, vb) != tuple(settings[index - 1][1:]):
            kind = "control"
        else:
            kind = "band"
        lengths.append(SETTLE[kind] + measure_time)
    return lengths


def window_frequency(edges, stop, measure_time):
    """Frequency of the rising edges within measure_time before stop; the mean periods of the
    window's first and last halves must agree."""
    inside = edges[(edges > stop - measure_time) & (edges <= stop)]
    if inside.size < PROBE_EDGES:
        raise ValueError(f"{inside.size} ring edges, too slow to measure")

    # halves, not single periods, because a fast band at 20 ps steps moves by 0.3% from period to
    # period with the divider's load and the step alone
    periods = np.diff(inside)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    if abs(late / early - 1) > PROBE_SETTLED:
        raise ValueError(f"still settling ({1 / early:.6g} and {1 / late:.6g} Hz)")
    return measure.frequency(inside)


def ring_probe(env, cells, settings, name, measure_time, state=None, retry=True):
    """Ring frequency at each (band, va, vb), stepped in one transient; the log's operating point too.

    The settings follow each other in one run from the first one's operating point, because a fresh
    operating point costs more than the ring's settling. With state (an earlier run's operating
    point) the run starts from a .nodeset of it.
    """
    vdd = env["vdd"]
    settings = [tuple(setting) for setting in settings]
    lengths = segments(settings, measure_time)
    ends = np.cumsum(lengths)
    lines = blocks.ring_lines(env, cells, "ring probe", f"{vdd / 2}", settings[0][0], RATIO)

    # sources stepped at each segment's start
    waves = {}
    for index, (band, va, vb) in enumerate(settings):
        levels = {"Vva": va, "Vvb": vb}
        levels.update({f"Vband{bit}": vdd if (band >> bit) & 1 else 0.0 for bit in range(5)})
        start = ends[index] - lengths[index]
        for source, level in levels.items():
            points = waves.setdefault(source, [(0.0, level)])
            if index:
                points += [(start, points[-1][1]), (start + EDGE, level)]
    for source, points in waves.items():
        text = " ".join(f"{when:.6e} {level:.6f}" for when, level in points + [(ends[-1], points[-1][1])])
        lines = [f"{source} {source[1:].lower()}_src 0 pwl({text})" if line.startswith(f"{source} ") else line
                 for line in lines]
    if state:
        lines += nodeset(lines, state)
    lines += blocks.control(name, ["v(ck_out)"], [([], blocks.transient(blocks.RING_STEP, ends[-1]))]) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = blocks.run_ngspice(deck)
    data = blocks.read(Path(env["dir"]) / f"{name}0.dat")
    edges = measure.crossings(data["time"], data["v(ck_out)"], vdd / 2, "rise")
    found = []
    for stop in ends:
        try:
            found.append(window_frequency(edges, stop, measure_time))
        except ValueError:
            found.append(None)
    try:
        point = operating_point(log)
    except ValueError as error:
        fail(f"{deck.name}: {error}")

    # a slow band needs a longer look
    slow = [index for index, value in enumerate(found) if value is None]
    if slow and retry:
        again, _ = ring_probe(env, cells, [settings[index] for index in slow], f"{name}_long",
                              SLOW_PROBE * measure_time, state or point, retry=False)
        for index, value in zip(slow, again):
            found[index] = value
    if any(value is None for value in found):
        fail(f"ring does not run steadily at band, va, vb = {settings[found.index(None)]}")
    return found, point


class Probes:
    """Ring frequencies by band and common control voltage, each batch one stepped run.

    Each run's operating point seeds the next run, the duty run included. The latest is kept,
    because at ff a state from another band still leaves the operating point to gmin stepping.
    """

    def __init__(self, env, cells):
        self.env, self.cells = env, cells
        self.found = {}
        self.runs = 0
        self.state = None

    @staticmethod
    def key(band, volts):
        return (int(band), round(float(volts), 5))

    def fetch(self, wanted, measure_time):
        missing = list(dict.fromkeys(key for key in (self.key(*item) for item in wanted) if key not in self.found))
        if not missing:
            return

        # settings at the first one's control voltage first, so that the control steps once
        first = missing[0][1]
        missing.sort(key=lambda item: item[1] != first)
        settings = [(band, volts, volts) for band, volts in missing]
        found, state = ring_probe(self.env, self.cells, settings, f"probe_{self.runs}", measure_time, self.state)
        self.state = state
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

    The band guessed from the first two probes is probed with both neighbours and at a second
    control voltage in one run, so that a guess one band out needs no run of its own. A band
    without a second point borrows the relative gain of the nearest band that has one, because
    adjacent bands differ by one unit capacitor.
    """
    probes.fetch([(code, mid) for code in GUESS_BANDS], GUESS_MEASURE)
    found = {code: probes(code, mid) for code in GUESS_BANDS}
    try:
        fit = band_fit(GUESS_BANDS, [found[code] for code in GUESS_BANDS])
    except ValueError as error:
        fail(str(error))
    band = band_guess(fit)
    predicted = 1 / (fit[0] * band + fit[1])
    wanted = [(code, mid) for code in (band, band - 1, band + 1) if 0 <= code <= calibration.BAND_LAST]
    wanted.append((band, second_control(mid, predicted)))
    for _ in range(BAND_ROUNDS):
        probes.fetch(wanted, PROBE_MEASURE)
        found |= {code: probes(code, volts) for code, volts in wanted if volts == mid}
        band, neighbour = nearest(found)
        if neighbour is None:
            break
        wanted = [(neighbour, mid)]
    else:
        fail(f"no band is nearest {TARGET / 1e9:.3g} GHz with its neighbour probed after {BAND_ROUNDS} rounds")

    seconds = [(code, volts) for code, volts in probes.found if volts != mid]
    if not seconds:
        fail("no band was probed at a second control voltage")
    code, volts = min(seconds, key=lambda item: (abs(item[0] - band), item[0]))
    gain = probes(code, volts) / probes(code, mid)
    try:
        volts = secant((mid, found[band]), (volts, gain * found[band]))
    except ValueError as error:
        fail(f"band {band}: {error}")
    return band, volts


def duty_deck(env, cells, band, volts, frequency, name="duty", state=None):
    # a margin on the step, since the tuned ring may run up to TOLERANCE fast
    step = 1 / (STEP_MARGIN * frequency * STEPS_PER_CYCLE)
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 1.5) / frequency
    lines = blocks.ring_lines(env, cells, "duty at the serializer clock input", f"{volts}", band, RATIO)

    # the last probe's operating point as a start, since a fresh one takes seconds of gmin stepping
    if state:
        lines += nodeset(lines, state)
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
    frequency = window_frequency(rises, stop, stop - start + 1e-15)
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

    deck = duty_deck(env, cells, band, volts, TARGET, state=probes.state)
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
