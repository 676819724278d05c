import csv
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from daltwin import calibration, spice  # noqa: E402
from daltwin.measure import crossings, frequency, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.45, 1.35
BANDS = range(32)
PROCESSES = 2
# every ngspice run of the bench takes a slot, whichever thread starts it
SLOTS = threading.BoundedSemaphore(PROCESSES)

TAPS = {"mid": calibration.TAP_MID, "low": calibration.TAP_LOW, "high": calibration.TAP_HIGH}
CHANNELS = sorted(calibration.RATIOS)
ENDS = {"cold": -40, "hot": 125}
DIRECTIONS = {"cold_to_hot": ("cold", "hot"), "hot_to_cold": ("hot", "cold")}
KV_TARGET = 1e9
KV_STEP = 0.1
# supply step either side of the corner's for the pushing, with the controls held
PUSH_STEP = 0.05

# cycles skipped and counted in a run
# the period settles to about 0.1% in two cycles from the start, and the divider's load
# alternates the period by 0.05% from cycle to cycle, so an even count of cycles is measured
MEASURE = (2, 2)
# sizing runs only place the measured runs, so 0.2% will do
SIZING = (1, 1)
STEPS_PER_CYCLE = 52
ANCHOR_BANDS = [0, 16]
CALIBRATION_BANDS = [0, 1, 2, 4, 8, 16]
DIVIDER_OUTPUTS = ["fb", "fb_b", "fb_clk", "win", "good"]


def header_lines(title, header=None):
    return [
        title,
        f'.include "{header or spice.bench_header()}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        "",
        "Vdd vdd 0 {vdd}",
    ]


def bias_lines():
    return [
        "",
        "* bias block at the mid tap, enabled",
        "Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        "Vtap1 tap1_src 0 0",
        "Rtap1 tap1_src tap1 1k",
        "Vtap0 tap0_src 0 0",
        "Rtap0 tap0_src tap0 1k",
        "Xbias vdd 0 en 0 tap1 tap0 pfix nfix icp_ref vpre bias",
        "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f",
        "Cw_icp icp_ref 0 20f",
        "Cw_vpre vpre 0 20f",
    ]


def ngspice(path, log=None):
    with SLOTS:
        return spice.run(path, log)


def tap_deck(vdd, header=None):
    lines = header_lines("osc taps", header) + bias_lines() + [".control"]
    for name, code in TAPS.items():
        lines += [
            f"alter vtap1 dc={vdd if code >> 1 & 1 else 0}",
            f"alter vtap0 dc={vdd if code & 1 else 0}",
            "op",
            f"let {name}_v = v(vpre)",
            f'echo "tap_{name}_v = $&{name}_v"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_taps(text, vdd):
    """Ladder voltage at each preset tap from the tap deck's log, as tap code -> volts."""
    taps = {}
    for name, code in TAPS.items():
        found = re.findall(rf"^tap_{name}_v = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"tap deck printed {len(found)} tap_{name}_v lines")
        try:
            value = float(found[0])
        except ValueError:
            raise RuntimeError(f"tap deck printed tap_{name}_v = {found[0]}") from None
        if not math.isfinite(value) or not 0 < value < vdd:
            raise RuntimeError(f"{name} tap at {value} V is off the supply range")
        taps[code] = value
    if not taps[TAPS["low"]] < taps[TAPS["mid"]] < taps[TAPS["high"]]:
        raise RuntimeError(f"taps out of order: {taps}")
    return taps


def ladder_taps(folder, vdd, header=None, name="tap"):
    path = folder / f"{name}.sp"
    path.write_text(tap_deck(vdd, header))
    return {code: round(volts, 4) for code, volts in read_taps(ngspice(path), vdd).items()}


def state_deck(header=None):
    lines = header_lines("osc divider state", header) + [
        "Vck ck 0 0",
        "Vratio ratio 0 {vdd}",
        "Xdiv vdd 0 ck 0 ratio 0 fb fb_b fb_clk win good div",
        ".options method=trap klu",
        ".control",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_state(text):
    """Every divider node from the printed operating point, as node -> volts."""
    try:
        state = spice.printed_voltages(
            text, lambda name: (name.startswith("xdiv.") or name in DIVIDER_OUTPUTS) and "#" not in name)
    except ValueError as error:
        raise RuntimeError(f"divider state deck {error}") from None
    missing = [name for name in DIVIDER_OUTPUTS if name not in state]
    if missing or len(state) <= len(DIVIDER_OUTPUTS):
        raise RuntimeError(f"divider state deck printed no state for {missing or 'the inner nodes'}")
    return state


def divider_state(folder, header=None, name="state"):
    path = folder / f"{name}.sp"
    path.write_text(state_deck(header))
    return read_state(ngspice(path))


def deck(points, wire, vdd, folder, name, state, header=None):
    lines = header_lines(f"osc {name}", header)
    lines[3:3] = [f'.include "{ROOT / "benches/serializer_load.spice"}"']
    lines += bias_lines() + [
        "",
        "* controls and band bits through a source resistance",
        "Vva va_src 0 0.9",
        "Rva va_src va 20k",
        "Vvb vb_src 0 0.9",
        "Rvb vb_src vb 20k",
    ]
    for bit in range(5):
        lines += [f"Vband{bit} band{bit}_src 0 0", f"Rband{bit} band{bit}_src band{bit} 1k"]
    lines += [
        "",
        "Vhigh high_src 0 {vdd}",
        "Rhigh high_src high 1k",
        "Vratio ratio_src 0 {vdd}",
        "Rratio ratio_src ratio 1k",
        "",
        f"Xvco vdd 0 va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div vco wire={wire}",
        "Xobuf vdd 0 ck_out high clk_out obuf",
        "Xload vdd 0 clk_out serializer_load",
        "Xdiv vdd 0 ck_div 0 ratio 0 fb fb_b fb_clk win good div",
        "",
        "* the first stage starts low, away from the balanced operating point",
        ".ic v(xvco.n1)=0",
        "",
        "* divider held in its own state for ck low, because its latches stop the operating point",
        "* from converging at ss once the ring is held",
    ]
    lines += [f".ic v({node})={volts:.6g}" for node, volts in sorted(state.items())]
    lines += [
        ".options method=trap klu",
        ".control",
        "* a failed operating point must stop the run, not start a transient search that never ends",
        "optran 1 1 1 1p 10p 0",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ck_out)",
    ]
    for index, point in enumerate(points):
        band, control, tstop, step = point
        for bit in range(5):
            lines.append(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}")
        lines += [
            f"alter vva dc={control}",
            f"alter vvb dc={control}",
            f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
            f"wrdata {folder / f'{name}_{index}.txt'} v(ck_out)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(t, v, level, cycles):
    """Frequency over the counted cycles after the skipped ones, or None when the run holds too
    few edges or fewer than 50 samples a counted cycle."""
    skip, count = cycles
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < count + 1:
        return None
    edges = edges[:count + 1]
    inside = (t >= edges[0]) & (t <= edges[-1])
    if inside.sum() < 50 * count:
        return None
    return frequency(edges)


def simulate(job):
    points, wire, vdd, folder, name, state, cycles, header = job
    path = folder / f"{name}.sp"
    path.write_text(deck(points, wire, vdd, folder, name, state, header))
    text = ngspice(path, folder / f"{name}.log")
    if "Transient op" in text:
        raise RuntimeError(f"no operating point in {path}, see {name}.log")

    results = []
    for index, point in enumerate(points):
        data = read_wrdata(folder / f"{name}_{index}.txt")
        results.append((point, ring_frequency(data["time"], data["v(ck_out)"], vdd / 2, cycles)))
    return results


def supply_deck(points, vdd, supply, folder, name, state, header=None):
    """The ring deck with the supply source alone at supply volts; the bias codes, band bits and
    controls keep their sources at the corner's supply."""
    text = deck(points, 1, vdd, folder, name, state, header)
    line = "Vdd vdd 0 {vdd}"
    if text.count(line) != 1:
        raise RuntimeError(f"the ring deck holds {text.count(line)} supply lines, not one")
    return text.replace(line, f"Vdd vdd 0 {supply:.6g}")


def pushed_frequency(job):
    band, control, f_guess, vdd, supply, folder, name, state = job
    point = plan(band, control, 0.8 * f_guess, 1.2 * f_guess)
    path = folder / f"{name}.sp"
    path.write_text(supply_deck([point], vdd, supply, folder, name, state))
    text = ngspice(path, folder / f"{name}.log")
    if "Transient op" in text:
        raise RuntimeError(f"no operating point in {path}, see {name}.log")
    data = read_wrdata(folder / f"{name}_0.txt")
    f = ring_frequency(data["time"], data["v(ck_out)"], supply / 2, MEASURE)
    if f is None:
        raise RuntimeError(f"{path} holds too few cycles or steps for a frequency")
    return f


def supply_pushing(band, control, f_guess, vdd, folder, state):
    """Pushing in Hz/V of one band with its controls held, from the supply PUSH_STEP either side."""
    jobs = [(band, control, f_guess, vdd, vdd + sign * PUSH_STEP, folder, f"push_{name}", state)
            for sign, name in ((-1, "low"), (1, "high"))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        below, above = pool.map(pushed_frequency, jobs)
    return chord_gain(below, above, 2 * PUSH_STEP)


def plan(band, control, f_low, f_high, cycles=MEASURE):
    tstop = (sum(cycles) + 1) / f_low
    return (band, control, tstop, 1 / (f_high * STEPS_PER_CYCLE))


def run(points, wire, vdd, folder, label, state, cycles=MEASURE, header=None, decks=PROCESSES):
    """Frequency of every point; a point short of cycles or of steps runs again, wider, at most twice."""
    found = {}
    for attempt in range(3):
        groups = [points[k::decks] for k in range(decks)]
        jobs = [(group, wire, vdd, folder, f"{label}{attempt}_{k}", state, cycles, header)
                for k, group in enumerate(groups) if group]
        with ThreadPoolExecutor(max_workers=decks) as pool:
            results = [result for batch in pool.map(simulate, jobs) for result in batch]
        points = []
        for (band, control, tstop, step), f in results:
            if f is None:
                points.append((band, control, 2 * tstop, step / 1.5))
            else:
                found[(band, control)] = f
        if not points:
            return found
    raise RuntimeError(f"no frequency for {[(band, control) for band, control, _, _ in points]}")


def anchor_line(f_mid):
    """Mid-tap frequency of every band from two anchor bands, with 1/f linear in the band number."""
    (first, f_first), (last, f_last) = sorted(f_mid.items())
    slope = (1 / f_last - 1 / f_first) / (last - first)
    return {band: 1 / (1 / f_first + slope * (band - first)) for band in BANDS}


def band_model(f_mid):
    """Mid-tap frequency of every band from the calibration bands, with 1/f linear in the bits."""
    base = 1 / f_mid[0]
    weight = [1 / f_mid[1 << bit] - base for bit in range(5)]
    return {band: 1 / (base + sum(weight[bit] for bit in range(5) if band >> bit & 1)) for band in BANDS}


def band_pairs(f_mid, low, high):
    """Overlap in percent and fine range over step, for each adjacent pair in frequency order."""
    for band in f_mid:
        if not low[band] < f_mid[band] < high[band]:
            raise RuntimeError(f"band {band} does not rise with its control voltage")
    order = sorted(f_mid, key=lambda band: f_mid[band])
    overlaps, ratios = [], []
    for slow, fast in zip(order, order[1:]):
        mean = 0.5 * (f_mid[slow] + f_mid[fast])
        overlaps.append(100 * (high[slow] - low[fast]) / mean)
        ratios.append((high[fast] - low[fast]) / (f_mid[fast] - f_mid[slow]))
    return overlaps, ratios


def reach_pct(f_low, f_high, f_channel):
    """Short side of a band's control range around a channel, in percent of the channel; negative
    when the band misses it."""
    values = (f_low, f_high, f_channel)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               and value > 0 for value in values):
        raise ValueError(f"reach needs three positive frequencies, not {values}")
    if not f_low < f_high:
        raise ValueError(f"band falls from {f_low:.6g} Hz to {f_high:.6g} Hz over its control range")
    return 100 * min(f_high - f_channel, f_channel - f_low) / f_channel


def drift_reach(reaches):
    """Smallest reach over every channel and both directions, and the (ratio, direction) it falls on."""
    wanted = [(ratio, direction) for ratio in CHANNELS for direction in DIRECTIONS]
    missing = [key for key in wanted if key not in reaches]
    if missing:
        raise RuntimeError(f"no reach for {missing}")
    for key in wanted:
        if not isinstance(reaches[key], (int, float)) or not math.isfinite(reaches[key]):
            raise RuntimeError(f"reach for {key} is {reaches[key]!r}")
    worst = min(wanted, key=lambda key: reaches[key])
    return reaches[worst], worst


def nearest_band(f_mid, target):
    if not f_mid:
        raise RuntimeError("no band measured at the mid tap")
    return min(sorted(f_mid), key=lambda band: abs(f_mid[band] - target))


def chord_gain(f_below, f_above, span):
    """Gain in Hz/V from two points span volts apart, the lower control first."""
    return (f_above - f_below) / span


def fine_halves(f_low, f_mid, f_high, mid):
    """Gain in Hz/V over the lower and the upper half of the control range, split at the mid tap,
    and the upward reach from the mid tap in percent."""
    values = (f_low, f_mid, f_high, mid)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               and value > 0 for value in values):
        raise ValueError(f"fine halves need positive figures, not {values}")
    if not LOW < mid < HIGH or not f_low < f_mid < f_high:
        raise ValueError(f"band does not rise over {LOW}, {mid} and {HIGH} V: {f_low:.6g}, {f_mid:.6g}, {f_high:.6g} Hz")
    return (chord_gain(f_low, f_mid, mid - LOW), chord_gain(f_mid, f_high, HIGH - mid),
            100 * (f_high - f_mid) / f_mid)


class Missing(Exception):
    pass


def search_step(found, taps, ratio):
    """The sequencer's band search for one channel on the probes found so far at one temperature:
    (band, failed, final code of the binary search).

    found maps (band, control volts) to frequency, and Missing carries the probes asked for next.
    """
    def counted(band, control):
        if (band, control) not in found:
            raise Missing([(band, control)])
        return calibration.edge_count(found[(band, control)], ratio, calibration.SEARCH_CYCLES)

    def count_mid(band):
        return counted(band, taps[calibration.TAP_MID])

    def count_tap(band, code):
        # the final code and its neighbour are counted at both taps, so all four are asked at once
        final = calibration.binary_search(count_mid)
        neighbour = final + 1 if final < calibration.BAND_LAST else final - 1
        wanted = [(each, taps[tap]) for each in (final, neighbour)
                  for tap in (calibration.TAP_LOW, calibration.TAP_HIGH)]
        missing = [key for key in wanted if key not in found]
        if missing:
            raise Missing(missing)
        return counted(band, taps[code])

    band, failed = calibration.choose_band(count_mid, count_tap)
    return band, failed, calibration.binary_search(count_mid)


class End:
    """Probes at one end of the temperature range, run in rounds and planned from the corner's own
    estimate, scaled by what this end has measured so far."""

    def __init__(self, name, header, taps, state, vdd, folder, estimate):
        self.name, self.header, self.taps, self.state = name, header, taps, state
        self.vdd, self.folder, self.estimate = vdd, folder, estimate
        self.mid = taps[calibration.TAP_MID]
        self.found = {}
        self.rounds = 0

    def plan(self, band, control):
        guess = self.estimate(band, control)
        if not self.found:
            # nothing measured at this temperature yet, so the window allows for a wide shift
            return plan(band, control, 0.6 * guess, 1.6 * guess)

        # the window widens with the distance to the nearest control measured here
        nearest = min(self.found, key=lambda key: (abs(key[1] - control), abs(key[0] - band)))
        guess *= self.found[nearest] / self.estimate(*nearest)
        width = 0.05 + 0.4 * abs(nearest[1] - control)
        return plan(band, control, (1 - width) * guess, (1 + width) * guess)

    def fetch(self, wanted):
        wanted = [key for key in dict.fromkeys(wanted) if key not in self.found]
        if not wanted:
            return
        points = [self.plan(band, control) for band, control in wanted]
        label = f"{self.name}_round{self.rounds}_"
        self.rounds += 1
        # a short round stays in one deck, because the other end's rounds take the other slot
        decks = PROCESSES if len(points) >= 2 * PROCESSES else 1
        self.found.update(run(points, 1, self.vdd, self.folder, label, self.state, header=self.header, decks=decks))


def search_end(end):
    """Band search of every channel at one end, each round's probes for all channels run together."""
    results = {}
    for _ in range(calibration.BAND_BITS + 3):
        wanted = []
        for ratio in CHANNELS:
            if ratio in results:
                continue
            try:
                results[ratio] = search_step(end.found, end.taps, ratio)
            except Missing as missing:
                wanted += missing.args[0]
        if not wanted:
            return results
        end.fetch(wanted)
    raise RuntimeError(f"band search at the {end.name} end did not finish")


def finish_end(end, bands, final):
    """Both control ends on the bands chosen at the other end, and the gain band with its chord."""
    # the pair around the target is counted by the search, except band 0 when no code reaches it
    pair = [(band, end.mid) for band in (final, min(final + 1, calibration.BAND_LAST))]
    end.fetch(pair)
    f_mid = {band: f for (band, control), f in end.found.items() if control == end.mid}
    kv_band = nearest_band(f_mid, KV_TARGET)
    chord = [(kv_band, round(end.mid + sign * KV_STEP, 4)) for sign in (-1, 1)]
    ends = [(kv_band, LOW), (kv_band, HIGH)]
    end.fetch([(band, control) for band in bands for control in (LOW, HIGH)] + chord + ends)
    kv = chord_gain(end.found[chord[0]], end.found[chord[1]], 2 * KV_STEP)
    halves = fine_halves(end.found[ends[0]], f_mid[kv_band], end.found[ends[1]], end.mid)
    return kv_band, kv, halves


def write_table(path, table):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "control_v", "frequency_ghz"])
        for (band, control), f in sorted(table.items()):
            writer.writerow([band, f"{control:.4g}", f"{f / 1e9:.5f}"])


def corner_sizing(vdd, folder, state, mid):
    """Mid-tap estimate of every band and the shape over the control range, from sizing runs."""
    # two anchor bands at the mid tap with wide margins, then the other bands of single bits and
    # the anchors' control ends placed from them
    rough = {band: 1.8e9 / (1 + 0.08 * band) for band in BANDS}
    anchors = [plan(band, mid, 0.5 * rough[band], 1.8 * rough[band], SIZING) for band in ANCHOR_BANDS]
    sizing = run(anchors, 1, vdd, folder, "anchor", state, SIZING)
    line = anchor_line({band: sizing[(band, mid)] for band in ANCHOR_BANDS})
    calibration_runs = [plan(band, mid, 0.92 * line[band], 1.06 * line[band], SIZING)
                        for band in CALIBRATION_BANDS if band not in ANCHOR_BANDS]
    for band in ANCHOR_BANDS:
        f = sizing[(band, mid)]
        calibration_runs += [plan(band, LOW, 0.6 * f, f, SIZING), plan(band, HIGH, f, 1.5 * f, SIZING)]
    sizing.update(run(calibration_runs, 1, vdd, folder, "calibration", state, SIZING))
    expected = band_model({band: sizing[(band, mid)] for band in CALIBRATION_BANDS})
    shape = {control: sum(sizing[(band, control)] / sizing[(band, mid)] for band in ANCHOR_BANDS) / len(ANCHOR_BANDS)
             for control in (LOW, HIGH)}
    shape[mid] = 1.0
    return expected, shape


def corner_sweep(vdd, folder, state, mid, expected, shape):
    # the sizing runs are measured again here, because a run's frequency reads about 0.1% low at 52
    # steps a cycle and 0.02% low at 104, and adjacent bands must be compared at one resolution
    sweep = [plan(band, control, 0.98 * expected[band] * shape[control], 1.02 * expected[band] * shape[control])
             for band in BANDS for control in (LOW, mid, HIGH)]
    table = run(sweep, 1, vdd, folder, "sweep", state)
    f_mid = {band: table[(band, mid)] for band in BANDS}

    # gain of the band nearest 1.0 GHz, and the fastest band without wire estimates
    kv_band = nearest_band(f_mid, KV_TARGET)
    fastest = max(BANDS, key=lambda band: f_mid[band])
    gain = [plan(kv_band, round(mid + delta, 4), 0.9 * f_mid[kv_band], 1.1 * f_mid[kv_band])
            for delta in (-KV_STEP, KV_STEP)]
    table.update(run(gain, 1, vdd, folder, "gain", state))
    bare = run([plan(fastest, mid, f_mid[fastest], 1.2 * f_mid[fastest])], 0, vdd, folder, "bare", state)
    pushing = supply_pushing(kv_band, mid, f_mid[kv_band], vdd, folder, state)
    kv = chord_gain(table[(kv_band, round(mid - KV_STEP, 4))], table[(kv_band, round(mid + KV_STEP, 4))], 2 * KV_STEP)
    return table, kv_band, kv, fastest, bare[(fastest, mid)], pushing


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = [cell for cell in ("bias", "vco", "obuf", "div") if not re.search(rf"^\.subckt {cell}\s", netlist, re.M | re.I)]
    if missing:
        sys.exit(f"osc: the netlist holds no {', '.join(missing)} cell, so the bench's cell list must name it")

    # copies of the corner's header at both ends of the temperature range
    # an end at the corner's own temperature is the corner itself, and reads the sweep's probes
    header = spice.bench_header()
    headers = {"corner": None}
    own = []
    for name, temp in ENDS.items():
        path = spice.header_at(header, temp, folder)
        if path.read_text() == header.read_text():
            own.append(name)
        else:
            headers[name] = path
    suffix = {name: "" if name == "corner" else f"_{name}" for name in headers}
    with ThreadPoolExecutor(max_workers=2 * len(headers)) as pool:
        tap_jobs = {name: pool.submit(ladder_taps, folder, vdd, path, f"tap{suffix[name]}")
                    for name, path in headers.items()}
        state_jobs = {name: pool.submit(divider_state, folder, path, f"state{suffix[name]}")
                      for name, path in headers.items()}
        taps = {name: job.result() for name, job in tap_jobs.items()}
        states = {name: job.result() for name, job in state_jobs.items()}
    mid = taps["corner"][calibration.TAP_MID]
    state = states["corner"]

    expected, shape = corner_sizing(vdd, folder, state, mid)
    shape_controls = sorted(shape)

    def estimate(band, control):
        return expected[band] * np.interp(control, shape_controls, [shape[volts] for volts in shape_controls])

    # the corner's sweep runs beside the band searches at both ends, all through the same slots
    setting = {name: "corner" if name in own else name for name in ENDS}
    ends = {name: End(name, headers[setting[name]], taps[setting[name]], states[setting[name]], vdd, folder, estimate)
            for name in ENDS}
    with ThreadPoolExecutor(max_workers=1 + len(ENDS)) as pool:
        corner = pool.submit(corner_sweep, vdd, folder, state, mid, expected, shape)

        def search(name):
            if name in own:
                ends[name].found.update(corner.result()[0])
            return search_end(ends[name])

        search_jobs = {name: pool.submit(search, name) for name in ENDS}
        searches = {name: job.result() for name, job in search_jobs.items()}
        finish_jobs = {}
        for start, finish in DIRECTIONS.values():
            bands = [searches[start][ratio][0] for ratio in CHANNELS]
            final = searches[finish][round(KV_TARGET / calibration.F_REF_HZ)][2]
            finish_jobs[finish] = pool.submit(finish_end, ends[finish], bands, final)
        gains = {name: job.result() for name, job in finish_jobs.items()}
        table, kv_band, kv, fastest, bare, pushing = corner.result()

    write_table(folder / "tuning.csv", table)
    for name, end in ends.items():
        write_table(folder / f"tuning_{name}.csv", end.found)

    f_mid = {band: table[(band, mid)] for band in BANDS}
    low = {band: table[(band, LOW)] for band in BANDS}
    high = {band: table[(band, HIGH)] for band in BANDS}
    overlaps, ratios = band_pairs(f_mid, low, high)
    order = sorted(BANDS, key=lambda band: f_mid[band])

    reaches = {}
    for direction, (start, finish) in DIRECTIONS.items():
        found = ends[finish].found
        for ratio in CHANNELS:
            band = searches[start][ratio][0]
            reaches[(ratio, direction)] = reach_pct(found[(band, LOW)], found[(band, HIGH)],
                                                    ratio * calibration.F_REF_HZ)
    worst, (worst_ratio, worst_direction) = drift_reach(reaches)

    print(f"fmin_ghz = {min(f_mid.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(f_mid.values()) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"fine_to_step_min = {min(ratios):.3f}")
    print(f"fmax_bare_ghz = {bare / 1e9:.4f}")
    print(f"mid_tap_v = {mid:.4f}")
    print(f"supply_pushing_mhz_per_v = {pushing / 1e6:.1f}")
    print(f"gain and supply pushing measured on band {kv_band}, fastest band {fastest}, slowest band {order[0]}")

    print(f"drift_reach_pct = {worst:.3f}")
    for ratio in CHANNELS:
        for name in ENDS:
            print(f"band_n{ratio}_{name} = {searches[name][ratio][0]}")
        for direction in DIRECTIONS:
            print(f"reach_n{ratio}_{direction}_pct = {reaches[(ratio, direction)]:.3f}")
    for name in ENDS:
        print(f"kv_{name}_mhz_per_v = {gains[name][1] / 1e6:.1f}")
        kv_lower, kv_upper, reach_up = gains[name][2]
        print(f"kv_lower_half_{name}_mhz_per_v = {kv_lower / 1e6:.1f}")
        print(f"kv_upper_half_{name}_mhz_per_v = {kv_upper / 1e6:.1f}")
        print(f"reach_up_{name}_pct = {reach_up:.3f}")
        print(f"mid_tap_{name}_v = {ends[name].mid:.4f}")
        print(f"probe_rounds_{name} = {ends[name].rounds}")
    print(f"drift reach smallest at ratio {worst_ratio}, {worst_direction.replace('_', ' ')}")
    for name, temp in ENDS.items():
        reused = ", on the corner's own sweep" if name in own else ""
        print(f"at {temp} C: gain measured on band {gains[name][0]}{reused}")
        for ratio in CHANNELS:
            band, failed, _ = searches[name][ratio]
            if failed:
                print(f"band search at ratio {ratio} fails at {temp} C: band {band} reaches its channel at neither tap")


if __name__ == "__main__":
    main()
