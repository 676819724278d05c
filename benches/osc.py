import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from daltwin import spice  # noqa: E402
from daltwin.measure import crossings, frequency, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.45, 1.35
BANDS = range(32)
PROCESSES = 2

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


def header_lines(title):
    return [
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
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
        "Xbias vdd 0 en tap1 tap0 nbias icp_ref vpre bias",
        "Cw_nbias nbias 0 20f",
        "Cw_icp icp_ref 0 20f",
        "Cw_vpre vpre 0 20f",
    ]


def tap_deck():
    lines = header_lines("osc mid tap") + bias_lines()
    lines += [".control", "op", "let vpre_v = v(vpre)", 'echo "vpre_v = $&vpre_v"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tap(text, vdd):
    """The mid tap voltage printed by the tap deck."""
    found = re.findall(r"^vpre_v = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"tap deck printed {len(found)} vpre_v lines")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"tap deck printed vpre_v = {found[0]}") from None
    if not math.isfinite(value) or not 0 < value < vdd:
        raise RuntimeError(f"mid tap at {value} V is off the supply range")
    return value


def mid_tap(folder, vdd):
    path = folder / "tap.sp"
    path.write_text(tap_deck())
    return read_tap(spice.run(path), vdd)


def state_deck():
    lines = header_lines("osc divider state") + [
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
    state = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", text, re.M):
        if not (name.startswith("xdiv.") or name in DIVIDER_OUTPUTS) or "#" in name:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise RuntimeError(f"divider state deck printed {name} = {value}") from None
        if not math.isfinite(volts):
            raise RuntimeError(f"divider state deck printed {name} = {value}")
        state[name] = volts
    missing = [name for name in DIVIDER_OUTPUTS if name not in state]
    if missing or len(state) <= len(DIVIDER_OUTPUTS):
        raise RuntimeError(f"divider state deck printed no state for {missing or 'the inner nodes'}")
    return state


def divider_state(folder):
    path = folder / "state.sp"
    path.write_text(state_deck())
    return read_state(spice.run(path))


def deck(points, wire, vdd, folder, name, state):
    lines = header_lines(f"osc {name}")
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
        f"Xvco vdd 0 va vb band4 band3 band2 band1 band0 nbias en ck_out ck_div vco wire={wire}",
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
    points, wire, vdd, folder, name, state, cycles = job
    path = folder / f"{name}.sp"
    path.write_text(deck(points, wire, vdd, folder, name, state))
    text = spice.run(path, folder / f"{name}.log")
    if "Transient op" in text:
        raise RuntimeError(f"no operating point in {path}, see {name}.log")

    results = []
    for index, point in enumerate(points):
        data = read_wrdata(folder / f"{name}_{index}.txt")
        results.append((point, ring_frequency(data["time"], data["v(ck_out)"], vdd / 2, cycles)))
    return results


def plan(band, control, f_low, f_high, cycles=MEASURE):
    tstop = (sum(cycles) + 1) / f_low
    return (band, control, tstop, 1 / (f_high * STEPS_PER_CYCLE))


def run(points, wire, vdd, folder, label, state, cycles=MEASURE):
    """Frequency of every point; a point short of cycles or of steps runs again, wider, at most twice."""
    found = {}
    for attempt in range(3):
        groups = [points[k::PROCESSES] for k in range(PROCESSES)]
        jobs = [(group, wire, vdd, folder, f"{label}{attempt}_{k}", state, cycles)
                for k, group in enumerate(groups) if group]
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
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


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    missing = [cell for cell in ("bias", "vco", "obuf", "div") if not re.search(rf"^\.subckt {cell}\s", netlist, re.M | re.I)]
    if missing:
        sys.exit(f"osc: the netlist holds no {', '.join(missing)} cell, so the bench's cell list must name it")
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        tap = pool.submit(mid_tap, folder, vdd)
        state = pool.submit(divider_state, folder)
        mid, state = round(tap.result(), 4), state.result()
    controls = [LOW, mid, HIGH]

    # sizing: two anchor bands at the mid tap with wide margins, then the other bands of single
    # bits and the anchors' control ends placed from them
    rough = {band: 1.8e9 / (1 + 0.08 * band) for band in BANDS}
    anchors = [plan(band, mid, 0.5 * rough[band], 1.8 * rough[band], SIZING) for band in ANCHOR_BANDS]
    sizing = run(anchors, 1, vdd, folder, "anchor", state, SIZING)
    line = anchor_line({band: sizing[(band, mid)] for band in ANCHOR_BANDS})
    calibration = [plan(band, mid, 0.92 * line[band], 1.06 * line[band], SIZING)
                   for band in CALIBRATION_BANDS if band not in ANCHOR_BANDS]
    for band in ANCHOR_BANDS:
        f = sizing[(band, mid)]
        calibration += [plan(band, LOW, 0.6 * f, f, SIZING), plan(band, HIGH, f, 1.5 * f, SIZING)]
    sizing.update(run(calibration, 1, vdd, folder, "calibration", state, SIZING))
    expected = band_model({band: sizing[(band, mid)] for band in CALIBRATION_BANDS})
    shape = {control: sum(sizing[(band, control)] / sizing[(band, mid)] for band in ANCHOR_BANDS) / len(ANCHOR_BANDS)
             for control in (LOW, HIGH)}
    shape[mid] = 1.0

    # every band at the mid tap and at both ends of the control range
    # the sizing runs are measured again here, because a run's frequency reads about 0.1% low at 52
    # steps a cycle and 0.02% low at 104, and adjacent bands must be compared at one resolution
    sweep = [plan(band, control, 0.98 * expected[band] * shape[control], 1.02 * expected[band] * shape[control])
             for band in BANDS for control in controls]
    table = run(sweep, 1, vdd, folder, "sweep", state)
    f_mid = {band: table[(band, mid)] for band in BANDS}

    # gain of the band nearest 1.0 GHz, and the fastest band without wire estimates
    kv_band = min(BANDS, key=lambda band: abs(f_mid[band] - 1e9))
    fastest = max(BANDS, key=lambda band: f_mid[band])
    gain = [plan(kv_band, round(mid + delta, 4), 0.9 * f_mid[kv_band], 1.1 * f_mid[kv_band]) for delta in (-0.1, 0.1)]
    table.update(run(gain, 1, vdd, folder, "gain", state))
    bare = run([plan(fastest, mid, f_mid[fastest], 1.2 * f_mid[fastest])], 0, vdd, folder, "bare", state)[(fastest, mid)]

    with open(folder / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "control_v", "frequency_ghz"])
        for (band, control), f in sorted(table.items()):
            writer.writerow([band, f"{control:.4g}", f"{f / 1e9:.5f}"])

    low = {band: table[(band, LOW)] for band in BANDS}
    high = {band: table[(band, HIGH)] for band in BANDS}
    overlaps, ratios = band_pairs(f_mid, low, high)
    order = sorted(BANDS, key=lambda band: f_mid[band])

    kv = (table[(kv_band, round(mid + 0.1, 4))] - table[(kv_band, round(mid - 0.1, 4))]) / 0.2

    print(f"fmin_ghz = {min(f_mid.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(f_mid.values()) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"fine_to_step_min = {min(ratios):.3f}")
    print(f"fmax_bare_ghz = {bare / 1e9:.4f}")
    print(f"mid_tap_v = {mid:.4f}")
    print(f"gain measured on band {kv_band}, fastest band {fastest}, slowest band {order[0]}")


if __name__ == "__main__":
    main()
