import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from daltwin import calibration, spice  # noqa: E402
from daltwin.measure import crossings, read_wrdata  # noqa: E402

# ratio -> (ratio1, ratio0)
RATIO_PINS = {16: (0, 0), 18: (0, 1), 20: (1, 0)}
PFD_LOAD = "5f"
FB_WIRE = "8f"
FB_CLK_LOAD = "10f"
WIN_LOAD = "5f"
GOOD_LOAD = "5f"
CK_WIRE = "5f"
SOURCE_RESISTANCE = "1k"
MEASURED_PERIODS = 3
START_PERIODS = 1
# the count needs one fb rise more than it measures periods, and the fifth comes at 90 ns at
# ratios 18 and 20 at every corner
COUNT_TAIL = 0.8

# fastest ring setting, band 0 with both controls at the top of their range
FAST_BAND = 0
FAST_CONTROL = 1.35
FAST_ORDER = (20, 18, 16)
FAST_SETTLE = 5e-9
FAST_STEPS = 50
RATIO_EDGE = 100e-12

# reference for the good timing run, through 50 Ohm with the loop bench's edges
REF_PERIOD = 1 / calibration.F_REF_HZ
REF_EDGE = 200e-12
GOOD_RATIO = 16
# the receiver's delay to ref, only to aim a reference edge at fb's rise inside win
RECEIVER_AIM = 0.4e-9


def clock_driver(name, f_ghz):
    # pulse with edges of a fifth of the period into a kit inverter like the ring's tap
    # the source starts high, so that ck starts low as in the divider's held state
    period = 1.0 / f_ghz
    edge = 0.2 * period
    width = 0.5 * period - edge
    return [
        f"Vsrc_{name} src_{name} 0 pulse({{vdd}} 0 {period / 4:.4f}n {edge:.4f}n {edge:.4f}n "
        f"{width:.4f}n {period:.4f}n)",
        f"Rsrc_{name} src_{name} tap_{name} {SOURCE_RESISTANCE}",
        f"Xtapn_{name} ck_{name} tap_{name} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"Xtapp_{name} ck_{name} tap_{name} vtap vtap sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Cw_ck_{name} ck_{name} 0 {CK_WIRE}",
    ]


def divider_instance(name, ratio, ref="0"):
    ratio1, ratio0 = RATIO_PINS[ratio]
    level = {0: "0", 1: "{vdd}"}
    return [
        f"Vdd_{name} vdd_{name} 0 {{vdd}}",
        f"Vratio1_{name} ratio1_{name} 0 {level[ratio1]}",
        f"Vratio0_{name} ratio0_{name} 0 {level[ratio0]}",
        f"Xdiv_{name} vdd_{name} 0 ck_{name} {ref} ratio1_{name} ratio0_{name} fb_{name} fb_b_{name} "
        f"fb_clk_{name} win_{name} good_{name} div",
        f"Cpfd_{name} fb_{name} 0 {PFD_LOAD}",
        f"Cpfd_b_{name} fb_b_{name} 0 {PFD_LOAD}",
        f"Cw_fb_{name} fb_{name} 0 {FB_WIRE}",
        f"Cw_fb_b_{name} fb_b_{name} 0 {FB_WIRE}",
        f"Cfb_clk_{name} fb_clk_{name} 0 {FB_CLK_LOAD}",
        f"Cwin_{name} win_{name} 0 {WIN_LOAD}",
        f"Cgood_{name} good_{name} 0 {GOOD_LOAD}",
    ]


def held_state(state, name):
    """.ic lines that put instance name in the divider's held state (nodes of blocks.divider_state)."""
    items = []
    for node, volts in sorted(state.items()):
        if node.startswith("xdiv."):
            node = f"xdiv_{name}." + node[len("xdiv."):]
        else:
            node = f"{node}_{name}"
        items.append(f"v({node})={volts:.6g}")
    return [".ic " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8)]


def write_deck(path, header, netlist, f_ghz, instances, stop_ns, data_name,
               extra_vectors=(), initial=(), steps_per_cycle=50, extra_lines=()):
    """instances: list of (name, ratio). Returns the vector names written, time excluded."""
    lines = [
        "divider count check",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap klu",
        "Vtap vtap 0 {vdd}",
    ]
    vectors = []
    for name, ratio in instances:
        lines += clock_driver(name, f_ghz)
        lines += divider_instance(name, ratio)
        vectors += [f"v(ck_{name})", f"v(fb_{name})", f"v(fb_b_{name})"]
    vectors += list(extra_vectors)
    lines += list(extra_lines)
    lines += list(initial)

    step_ns = 1.0 / f_ghz / steps_per_cycle
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran {step_ns:.5f}n {stop_ns:.3f}n 0 {step_ns:.5f}n",
        f"wrdata {data_name} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return vectors


def run_ngspice(deck, workdir):
    with blocks.SLOTS:
        return spice.run(Path(workdir).resolve() / Path(deck).name)


def read_data(path):
    try:
        return read_wrdata(path)
    except ValueError as error:
        raise RuntimeError(f"divider check: {error}") from None


def count_edges(edges, start, stop):
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def analyse(time, ck, fb, fb_b, vdd, ratio, periods=MEASURED_PERIODS, skip=START_PERIODS):
    """Ring cycles per fb period and in its high phase, and fb against fb_b skew."""
    level = vdd / 2
    ck_rise = crossings(time, ck, level, "rise")
    fb_rise = crossings(time, fb, level, "rise")
    fb_fall = crossings(time, fb, level, "fall")
    fb_b_rise = crossings(time, fb_b, level, "rise")
    fb_b_fall = crossings(time, fb_b, level, "fall")

    # skip the start-up periods, then take whole fb periods
    starts = fb_rise[skip:]
    if starts.size < periods + 1:
        raise RuntimeError(f"ratio {ratio}: only {fb_rise.size} fb rising edges, "
                           f"need {skip + periods + 1}")
    cycles, high = [], []
    for start, stop in zip(starts[:periods], starts[1:periods + 1]):
        cycles.append(count_edges(ck_rise, start, stop))
        falls = fb_fall[(fb_fall > start) & (fb_fall < stop)]
        if falls.size != 1:
            raise RuntimeError(f"ratio {ratio}: {falls.size} fb falling edges in one period")
        high.append(count_edges(ck_rise, start, falls[0]))

    # fb_b edge nearest each fb edge in the measured span, fb_b minus fb
    span = (starts[0], starts[periods])
    skews = []
    for own, other in ((fb_rise, fb_b_fall), (fb_fall, fb_b_rise)):
        for edge in own[(own >= span[0]) & (own <= span[1])]:
            if other.size == 0:
                raise RuntimeError(f"ratio {ratio}: fb_b does not switch")
            skews.append(other[np.argmin(np.abs(other - edge))] - edge)
    skews = np.array(skews)
    return {
        "cycles_each": cycles,
        "high_each": high,
        "skew_ps": float(skews[np.argmax(np.abs(skews))] * 1e12),
        "fb_rise": starts[:periods + 1],
        "fb_fall": fb_fall,
        "ck_rise": ck_rise,
    }


def judge(time, ck, fb, fb_b, vdd, ratio, skip=START_PERIODS, periods=MEASURED_PERIODS):
    """Counts of one ratio; a divider that miscounts or stops is reported, not raised."""
    try:
        found = analyse(time, ck, fb, fb_b, vdd, ratio, periods=periods, skip=skip)
    except RuntimeError as error:
        return {"wrong": True, "reason": str(error), "cycles": None, "high": None, "skew_ps": None}
    wrong = any(count != ratio for count in found["cycles_each"]) or \
        any(count != ratio // 2 for count in found["high_each"])
    reason = (f"ratio {ratio}: {found['cycles_each']} ring cycles per fb period and "
              f"{found['high_each']} high, expected {ratio} and {ratio // 2}") if wrong else ""
    return {"wrong": wrong, "reason": reason,
            "cycles": max(found["cycles_each"], key=lambda count: abs(count - ratio)),
            "high": max(found["high_each"], key=lambda count: abs(count - ratio // 2)),
            "skew_ps": found["skew_ps"], "ck_rise": found["ck_rise"], "fb_rise": found["fb_rise"]}


def good_margin(time, good, clock, vdd):
    """Smallest time from a change of good to the rising clock edge before or after it.

    Only changes with a clock edge on both sides count. Returns (seconds, changes counted).
    """
    level = vdd / 2
    edges = crossings(time, clock, level, "rise")
    changes = np.sort(np.concatenate([crossings(time, good, level, "rise"),
                                      crossings(time, good, level, "fall")]))
    if edges.size < 2:
        raise RuntimeError(f"{edges.size} rising reference edges, need two around a change of good")
    changes = changes[(changes > edges[0]) & (changes < edges[-1])]
    if changes.size == 0:
        raise RuntimeError("good does not change between two reference edges")
    after = np.searchsorted(edges, changes)
    distance = np.minimum(changes - edges[after - 1], edges[after] - changes)
    return float(distance.min()), int(changes.size)


def good_timing(header, netlist, workdir, vdd, state, fb_rise, duty):
    """good against the logic's clock edge, the reference aimed so that good rises and falls once.

    One ratio-16 divider runs at 1.0 GHz from the same held state as in the count run, so its fb
    rises where it did there. Its fb period is 16 ns against the 20 ns reference, so the reference
    edge aimed at one fb rise finds win open and the next finds it shut.
    """
    later = fb_rise[fb_rise > 1.2 * REF_PERIOD]
    if later.size == 0:
        raise RuntimeError(f"ratio {GOOD_RATIO}: no fb rise after {1.2 * REF_PERIOD * 1e9:.0f} ns to aim at")
    aim = float(later[0])
    start = aim - REF_PERIOD - RECEIVER_AIM - REF_EDGE / 2
    stop = aim + 2 * REF_PERIOD + 1e-9
    name = f"r{GOOD_RATIO}"
    high = duty * REF_PERIOD - REF_EDGE
    lines = clock_driver(name, 1.0) + divider_instance(name, GOOD_RATIO, ref="ref") + [
        "Vdd_rx vdd_rx 0 {vdd}",
        f"Vref ref_src 0 pulse(0 {{vdd}} {start:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})",
        "Rref ref_src ref_in 50",
        "Xrefrx vdd_rx 0 ref_in ref ref_b ref_clk refrx",
        # detector inputs and wire on ref and ref_b, and the logic's clock input on ref_clk
        f"Cpfd_ref ref 0 {PFD_LOAD}", "Cw_ref ref 0 8f",
        f"Cpfd_ref_b ref_b 0 {PFD_LOAD}", "Cw_ref_b ref_b 0 8f",
        "Cref_clk ref_clk 0 10f",
    ]
    deck = Path(workdir) / "good_timing.sp"
    write_deck(deck, header, netlist, 1.0, [], stop * 1e9, "good_timing.dat",
               extra_vectors=["v(ref_clk)", f"v(good_{name})"], initial=held_state(state, name),
               extra_lines=lines)
    run_ngspice(deck, workdir)
    data = read_data(Path(workdir) / "good_timing.dat")
    try:
        margin, changes = good_margin(data["time"], data[f"v(good_{name})"], data["v(ref_clk)"], vdd)
    except KeyError as missing:
        raise RuntimeError(f"good timing: {missing} is not in the simulation output") from None
    if changes < 2:
        raise RuntimeError(f"good changed {changes} times, not rising and falling; "
                           "the reference edge aimed at fb missed win")
    return margin, changes


def fastest_run(env, cells, f_probe):
    """Counts at each ratio with the ring itself at its fastest setting, ratios stepped in one run.

    The ring drives the divider through its own tap, so the divider sees the tap's edges and duty at
    that speed, which a pulse source would idealise. f_probe, from a probe of the same setting, sizes
    each ratio's segment to whole fb periods.
    """
    vdd = env["vdd"]
    segments, start = [], 0.0
    for index, ratio in enumerate(FAST_ORDER):
        length = (START_PERIODS + MEASURED_PERIODS + 1.2) * ratio / f_probe + (FAST_SETTLE if index == 0 else 0)
        segments.append((ratio, start, start + length))
        start += length
    lines = blocks.ring_lines(env, cells, "divider at the ring's fastest setting", f"{FAST_CONTROL}",
                              FAST_BAND, FAST_ORDER[0])

    # ratio pins stepped at each segment's start
    for bit in (1, 0):
        level = [vdd if (calibration.RATIOS[ratio] >> bit) & 1 else 0.0 for ratio, _, _ in segments]
        points = [f"0 {level[0]:.4f}"]
        for index in range(1, len(segments)):
            at = segments[index][1]
            points += [f"{at:.6e} {level[index - 1]:.4f}", f"{at + RATIO_EDGE:.6e} {level[index]:.4f}"]
        source = f"Vratio{bit} ratio{bit}_src 0 pwl({' '.join(points)})"
        lines = [source if line.startswith(f"Vratio{bit} ") else line for line in lines]
    step = 1 / (FAST_STEPS * f_probe)
    probes = ["v(ck_div)", "v(fb)", "v(fb_b)"]
    lines += blocks.control("fastest_counts", probes, [([], blocks.transient(step, start))]) + [".end"]
    deck = Path(env["dir"]) / "fastest_counts.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, env["dir"])
    data = read_data(Path(env["dir"]) / "fastest_counts0.dat")

    found = {}
    for ratio, begin, end in segments:
        inside = (data["time"] >= begin) & (data["time"] <= end)
        try:
            waves = [data[vector][inside] for vector in probes]
        except KeyError as missing:
            raise RuntimeError(f"fastest setting: {missing} is not in the simulation output") from None
        found[ratio] = judge(data["time"][inside], *waves, vdd, ratio)
    edges = crossings(data["time"], data["v(ck_div)"], vdd / 2, "rise")
    edges = edges[edges > FAST_SETTLE]
    if edges.size < 2:
        raise RuntimeError("fastest setting: the ring does not run")
    return found, float((edges.size - 1) / (edges[-1] - edges[0]))


def check_divider(header, netlist, workdir, vdd, fastest=True, duty=0.5, periods=MEASURED_PERIODS):
    """Counts at 1.0 GHz over periods fb periods (and at the ring's fastest setting), and good against
    the reference edge."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RuntimeError(f"divider check: {path} is missing")
    env = {"header": Path(header), "dir": workdir, "vdd": vdd}
    states = {ratio: blocks.divider_state(env, Path(netlist), ratio) for ratio in RATIO_PINS}

    # counts at 1.0 GHz, every ratio side by side from its held state
    instances = [(f"r{ratio}", ratio) for ratio in RATIO_PINS]
    initial = [line for name, ratio in instances for line in held_state(states[ratio], name)]
    stop_ns = (START_PERIODS + periods + COUNT_TAIL) * 20
    deck = workdir / "divider_check.sp"
    write_deck(deck, header, netlist, 1.0, instances, stop_ns, "divider_check.dat", initial=initial)
    run_ngspice(deck, workdir)
    data = read_data(workdir / "divider_check.dat")
    counts = {}
    for name, ratio in instances:
        try:
            waves = [data[f"v({node}_{name})"] for node in ("ck", "fb", "fb_b")]
        except KeyError as missing:
            raise RuntimeError(f"ratio {ratio}: {missing} is not in the simulation output") from None
        counts[ratio] = judge(data["time"], *waves, vdd, ratio, periods=periods)

    # good, from the ratio-16 divider's own fb rises
    fb_rise = crossings(data["time"], data[f"v(fb_r{GOOD_RATIO})"], vdd / 2, "rise")
    margin, changes = good_timing(header, netlist, workdir, vdd, states[GOOD_RATIO], fb_rise, duty)

    result = {"counts": counts, "fast": {}, "fast_hz": None, "good_margin_s": margin, "good_changes": changes}
    if fastest:
        result["fast"], result["fast_hz"] = fastest_check(header, netlist, workdir, vdd)
    result["errors"] = miscounted(counts, result["fast"])
    return result


def fastest_check(header, netlist, workdir, vdd):
    """Counts at the ring's fastest setting, from a probe of that setting, and the ring's frequency."""
    env = {"header": Path(header), "dir": Path(workdir), "vdd": vdd}
    env["dir"].mkdir(parents=True, exist_ok=True)
    cells = Path(netlist)
    f_probe = blocks.ring_probe(env, cells, [(FAST_BAND, FAST_CONTROL, FAST_CONTROL)], "fastest_probe")[0]
    return fastest_run(env, cells, f_probe)


def miscounted(*runs):
    """Ratios wrong in any of the runs, each counted once."""
    return len({ratio for found in runs for ratio, entry in found.items() if entry["wrong"]})


def report(result):
    """Figure lines of a divider check; a miscount is a figure, its reason goes to stderr."""
    lines = []
    for label, found in (("", result["counts"]), ("_fast", result["fast"])):
        for ratio, entry in found.items():
            if entry["reason"]:
                print(f"divider check: {entry['reason']}{' at the fastest setting' if label else ''}",
                      file=sys.stderr)
            if entry["cycles"] is not None:
                lines.append(f"div{ratio}_cycles{label} = {entry['cycles']}")
                lines.append(f"div{ratio}_high{label} = {entry['high']}")
    for ratio, entry in result["counts"].items():
        if entry["skew_ps"] is not None:
            lines.append(f"div{ratio}_skew_ps = {entry['skew_ps']:.2f}")
    if result["fast_hz"] is not None:
        lines.append(f"divider_fast_ghz = {result['fast_hz'] * 1e-9:.4f}")
    lines.append(f"good_margin_ns = {result['good_margin_s'] * 1e9:.3f}")
    lines.append(f"divider_errors = {result['errors']}")
    return lines


def main():
    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    try:
        header = spice.bench_header()
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, RuntimeError) as missing:
        sys.exit(f"divider_check: {missing}")
    duty = float(os.environ.get("SIGNOFF_REF_DUTY") or 0.5)

    # the 1.0 GHz counts and the fastest setting side by side, two ngspice runs at a time
    try:
        with ThreadPoolExecutor(2) as pool:
            counts = pool.submit(check_divider, header, netlist, workdir, vdd, fastest=False, duty=duty)
            fast = pool.submit(fastest_check, header, netlist, workdir, vdd)
            result = counts.result()
            result["fast"], result["fast_hz"] = fast.result()
    except RuntimeError as error:
        sys.exit(f"divider_check: {error}")
    result["errors"] = miscounted(result["counts"], result["fast"])
    for line in report(result):
        print(line)
    print(f"divider_wall_s = {time.time() - start_wall:.1f}")
    print(f"divider_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")


if __name__ == "__main__":
    main()
