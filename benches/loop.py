import argparse
import fcntl
import hashlib
import pickle
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from blocks import RING_STEP, cell_library, sources, transient  # noqa: E402,F401
from daltwin import calibration, measure, spice  # noqa: E402
from daltwin.model import LoopParams, ParameterError, simulate  # noqa: E402
import divider_check  # noqa: E402

# reference and channel
F_REF = calibration.F_REF_HZ
PERIOD = 1 / F_REF
RATIO = 20
TARGET = RATIO * F_REF
EDGE = 200e-12

# settling run and its model
OFFSET = 5e-9
SETTLE = 1.8e-6
# at 100 ps the fitted loop falls into a limit cycle at ss and ff, its phase error jumping by some
# 30 ps from cycle to cycle
SETTLE_STEP = 50e-12
FIT_SPAN = 0.15
MODEL_SPAN = 0.45
MODEL_PLACEMENTS = 4
MODEL_PLACE_TOLERANCE = 0.1e-12
STAND_INS = ROOT / "benches" / "behavioural"

# band probes
GUESS_CODES = (4, 16)
BAND_LAST = calibration.BAND_LAST
BAND_ROUNDS = 6

# transistor segments: start, free run, trial, checks, then the lock run
START_RUN = 8e-9
# two fb periods hold one whole period wherever the divider starts
FREE_RUN = 2 * PERIOD
TRIAL_CYCLES = 4
CHECK_CYCLES = 5
CHECKS = 2
SKIP_EDGES = 1
QUIET = 0.25 * PERIOD
SEGMENT_END = PERIOD - QUIET + 0.2e-9
LOCK_OFFSET = 10e-12
# the lock points at tt, ff and ss lie 11 to 42 ps before the duty's share, so the trial starts
# in the middle
SEED_PHASE = -25e-12
RECEIVER_START = 1e-9
RECEIVER_STEP = 5e-12
# the run ends this long after the second rising edge's source, which the receiver passes in under 0.3 ns
RECEIVER_TAIL = 2e-9
WINDOW_CYCLES = 10
DRIFT_CYCLES = 5

# one step for the lock run and every segment that finds its start, since a closed loop's
# equilibrium belongs to the step that found it. 50 steps a ring cycle is coarser than the 200
# asked of timing figures, but the whole sequence at 5 ps moves wander, phase error and spur by
# under 0.5 ps, 2 ps and 0.5 dB at tt and ss
LOCK_STEP = 20e-12
CONVERGENCE_STEPS = (20e-12, 10e-12, 5e-12)

# lock point and its checks
DRIFT_LIMIT = 1e-12
GAIN_SPAN = 10e-12
FREE_CHARGE = 1e-15
GOOD_LEAD = 100e-12

# state carried between segments
LOOK = 2e-9
LOOK_POINTS = 2000
FLOAT_FLOOR = 0.2
RING = "xpll.xvco."
SHUNT = 1e12
# a defined start, so the ring does not wait on its metastable point
RING_START = {"xpll.xvco.n1": 0.0}
# both detectors disarmed until a falling reference edge. with the reference low the retime slave
# is open, so its master latch must start low as well, or the operating point can arm a detector
DISARMED = {f"xpll.xpfd_{side}.{node}": 0.0 for side in "ab" for node in ("master", "enabled")}

# the mismatch is read at mid-rail alone, where the model bench's 20 ns step gives the 10 ns step's
# figure within 0.0001% at tt, ss and ff
MISMATCH_STEP = 20e-9

DIVIDER_PROBES = ["v(ck_div)", "v(fb)", "v(fb_b)"]
PROBES = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.va)", "v(xpll.vb)", "v(xpll.vi)"]
LOCK_PROBES = PROBES + ["v(clk_out)", "v(good)", "i(vdd)"]


def parse_args():
    parser = argparse.ArgumentParser()
    parser.add_argument("--release", choices=["ref_high", "after_fall"], default="ref_high",
                        help="where in the reference cycle the preset is released")
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone instead of the two-run method")
    parser.add_argument("--behavioural", default="",
                        help="with --full: comma-separated blocks taken from benches/behavioural")
    parser.add_argument("--lock-step", type=float, default=LOCK_STEP,
                        help="maximum step of the lock run and the segments that find its start (s)")
    parser.add_argument("--convergence", action="store_true",
                        help="the whole lock sequence at each step of --steps, side by side")
    parser.add_argument("--steps", default=",".join(f"{step:g}" for step in CONVERGENCE_STEPS),
                        help="with --convergence: comma-separated lock steps (s)")
    parser.add_argument("--workers", type=int, default=len(CONVERGENCE_STEPS),
                        help="with --convergence: lock sequences run at once")
    parser.add_argument("--settle-only", action="store_true",
                        help="stop after the settling run")
    parser.add_argument("--settle-step", type=float, default=SETTLE_STEP,
                        help="maximum step of the settling run (s)")
    args = parser.parse_args()
    try:
        args.steps = [float(step) for step in args.steps.split(",") if step]
    except ValueError:
        fail(f"--steps {args.steps!r} is not a list of steps")
    if not args.steps or min(args.steps + [args.lock_step, args.settle_step]) <= 0 or args.workers < 1:
        fail("steps must be positive and --workers at least 1")
    return args


def fail(message):
    sys.exit(f"loop: {message}")


def environment():
    env = blocks.environment()
    if "duty" not in env:
        fail("SIGNOFF_REF_DUTY is not set")
    return env


def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


# ring: band nearest the target at the mid tap, and its curve there
def nearest_band(table, mid):
    # binary bank: 1/f is close to linear in the code, so two probes give a guess. the frequency
    # falls steadily with the code, so the nearest band found is the nearest of all once both
    # its neighbours are known
    table.fetch([(code, mid, mid) for code in GUESS_CODES], RATIO)
    coarse = [table(code, mid, mid) for code in GUESS_CODES]
    slope, intercept = np.polyfit(GUESS_CODES, 1 / np.array(coarse), 1)
    guess = int(np.clip(round((1 / TARGET - intercept) / slope), 0, BAND_LAST))
    found = dict(zip(GUESS_CODES, coarse))
    wanted = [guess - 1, guess, guess + 1]
    for _ in range(BAND_ROUNDS):
        wanted = [code for code in wanted if 0 <= code <= BAND_LAST and code not in found]
        table.fetch([(code, mid, mid) for code in wanted], RATIO)
        found |= {code: table(code, mid, mid) for code in wanted}
        band = min(found, key=lambda code: abs(found[code] - TARGET))
        wanted = [band - 1, band + 1]
        if all(code in found for code in wanted if 0 <= code <= BAND_LAST):
            return band
    fail(f"no band is nearest the target with both neighbours probed after {BAND_ROUNDS} rounds")


def ring_fit(table, mid):
    """Band nearest the target, its quadratic fit, and the divider's fb_b against fb skew."""
    band = nearest_band(table, mid)

    # quadratic in the common control and the gain measure's taps, stepped from the mid tap in one
    # run, because a fresh operating point away from the mid tap fails to converge on some bands at ss
    taps = [table.taps["low"], table.taps["high"]]
    curve, data = blocks.ring_curve_run(table.env, table.cells, band, [mid - FIT_SPAN, mid + FIT_SPAN] + taps,
                                        "ring_fit", mid, RATIO, DIVIDER_PROBES)
    if len(curve) != 5:
        fail(f"the ring curve gave {len(curve)} frequencies for the mid tap, two sides and two taps")
    for volts, value in zip(taps, curve[3:]):
        table.found[table.key(band, volts, volts)] = value
    k2, k1, f0 = np.polyfit([-FIT_SPAN, 0.0, FIT_SPAN], [curve[1], curve[0], curve[2]], 2)
    if k1 <= 0:
        fail(f"band {band} slows as its controls rise ({1e-6 * k1:.1f} MHz/V)")
    return band, {"f0": f0, "k1": k1, "k2": k2, "v_mid": mid}, divider_skew(data, table.env["vdd"])


def divider_skew(data, vdd):
    """fb_b against fb of the transistor divider in a ring run, after checking its counts."""
    # the ring run loads fb and fb_b as the loop's wires and detectors do, so its skew is the loop's
    try:
        waves = [data[probe] for probe in DIVIDER_PROBES]
    except KeyError as missing:
        fail(f"{missing} is not in the ring run's output")
    found = divider_check.judge(data["time"], *waves, vdd, RATIO)
    if found["wrong"]:
        fail(f"divider in the ring run: {found['reason']}")
    return 1e-12 * found["skew_ps"]


def ring_frequency(fit, va, vb):
    da, db = va - fit["v_mid"], vb - fit["v_mid"]
    return fit["f0"] + 0.5 * fit["k1"] * (da + db) + 0.5 * fit["k2"] * (da * da + db * db)


def ring_gain(fit, common):
    return fit["k1"] + 2 * fit["k2"] * (common - fit["v_mid"])


# closed loop
def pll_line(skews):
    return ("Xpll vdd 0 ref_in clk_out ref_clk fb_clk good band4 band3 band2 band1 band0 "
            "trim5 trim4 trim3 trim2 trim1 trim0 ratio1 ratio0 dual preset tap1 tap0 en 0 "
            f"daltwin_pll up_skew_a={skews[0]:.6f} up_skew_b={skews[1]:.6f}")


def loop_deck(env, cells, band, ref_delay, preset, stop, step, initial, probes, name,
              load=True, params=None, tap=0, *, trim, skews, keep_state=False):
    vdd = env["vdd"]
    high = env["duty"] * PERIOD - EDGE
    reference = "0" if ref_delay is None else f"pulse(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD:.6e})"
    lines = [
        "daltwin loop",
        f".include {env['header']}",
        f".include {cells}",
        f".include {ROOT / 'analog' / 'daltwin_pll.spice'}",
        f"Vdd vdd 0 {vdd}",
        pll_line(skews),
        "* reference through 50 Ohm with real edges",
        f"Vref ref_src 0 {reference}",
        "Rref ref_src ref_in 50",
        "Cref_clk ref_clk 0 10f", "Cfb_clk fb_clk 0 10f", "Cgood good 0 5f",
    ]
    if load:
        lines += [f".include {ROOT / 'benches' / 'serializer_load.spice'}",
                  "Xload vdd 0 clk_out serializer_load"]
    lines += sources("band", 5, band, vdd)
    lines += sources("trim", 6, trim, vdd)
    lines += sources("ratio", 2, calibration.RATIOS[RATIO], vdd)
    lines += sources("tap", 2, tap, vdd)
    lines += [f"Vdual dual_src 0 {vdd}", "Rdual dual_src dual 1k",
              f"Ven en_src 0 {vdd}", "Ren en_src en 1k",
              f"Vpreset preset_src 0 {preset}", "Rpreset preset_src preset 1k"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value:.6e}")
    items = [f"v({node})={value:.9f}" for node, value in (initial or {}).items()]
    for start in range(0, len(items), 8):
        lines.append(".ic " + " ".join(items[start:start + 8]))
    # 1 TOhm from every node to ground: without it the operating point of the whole loop at ss can
    # find a pump tail floating, fail its source stepping and hang in the transient search
    lines += [f".options method=trap klu rshunt={SHUNT:.0e}"]

    # a segment that a later one continues keeps every node, for its last point
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save all" if keep_state else "save " + " ".join(probes),
              transient(step, stop), f"wrdata {name}0.dat " + " ".join(probes)]
    if keep_state:
        lines += ["set filetype=binary", f"write {name}.raw"]
    lines += ["quit", ".endc", ".end"]
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    blocks.run_ngspice(deck)
    data = blocks.read(env["dir"] / f"{name}0.dat")
    if not keep_state:
        return data, None
    raw = env["dir"] / f"{name}.raw"
    try:
        tail = measure.read_raw_tail(raw, LOOK_POINTS)
    except ValueError as error:
        fail(str(error))
    raw.unlink()
    return data, tail


def kept_state(tail):
    """Last value of every carried node, and its lowest value over the final LOOK of the run."""
    times = tail["time"]
    recent = times >= times[-1] - LOOK
    state = carried_state({name: values[-1] for name, values in tail.items()})
    lows = {node: float(np.min(tail[f"v({node})"][recent] if f"v({node})" in tail else tail[node][recent]))
            for node in state}
    return state, lows


def lifted(state, lows):
    """Kept state with every ring node that swings below ground by more than FLOAT_FLOOR raised
    until its lowest point is at ground, and the lifts."""
    # the divider's and detectors' dynamic nodes undershoot too, and raising them would change
    # their logic state, so only the ring's own nodes are considered
    lifts = {node: -low for node, low in lows.items() if node.startswith(RING) and low < -FLOAT_FLOOR}
    return {node: value + lifts.get(node, 0.0) for node, value in state.items()}, lifts


def carried_state(last):
    """Node voltages that a continuation sets with .ic: every node the bench's sources leave free."""
    state = {}
    for name, value in last.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if name.lower() == "time" or "#" in node or "(" in node:
            continue
        if node in ("vdd", "0") or node.endswith("_src"):
            continue
        state[node] = value
    if not {"xpll.va", "xpll.vb", "xpll.vi", "xpll.fb"} <= set(state):
        fail("the kept state lacks the loop's controls")
    return state


def release_source(vdd, release):
    return f"pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)"


def release_time(first_rise, duty, mode):
    # the detectors arm on the falling reference edge before first_rise
    fall_before = first_rise - PERIOD + duty * PERIOD
    if mode == "after_fall":
        return fall_before - PERIOD + 1e-9
    return fall_before - 0.5 * duty * PERIOD


def phase_errors(data, vdd):
    ref = rising(data, "v(xpll.ref)", vdd)
    fb = rising(data, "v(xpll.fb)", vdd)
    try:
        return measure.edge_phase_errors(ref, fb)
    except ValueError as error:
        fail(str(error))


def receiver_delay(edges, source_delay):
    """Median delay from the reference source's mid-rail crossings to the detector edges."""
    source = source_delay + EDGE / 2
    source = source + PERIOD * np.round((np.asarray(edges) - source) / PERIOD)
    return float(np.median(edges - source))


def cycle_mean(data, node, start, stop):
    return measure.window_mean(data["time"], data[node], start, stop)


def settling_run(env, netlist, band, trim, skews, fit, skew, mode, step=SETTLE_STEP):
    # fitted ring and divider, the rest on transistors
    vdd = env["vdd"]
    fitted = STAND_INS / "fitted"
    cells = cell_library(netlist, {"vco": fitted, "div": fitted, "obuf": fitted}, env["dir"],
                         "cells_settle")
    params = {f"fitted_{key}": value for key, value in fit.items()} | {"fitted_skew": skew}

    # the fitted divider starts its fb period at time zero
    fb_period = RATIO / (fit["f0"])
    target_fb = fb_period * np.ceil(60e-9 / fb_period)
    first_rise = target_fb - OFFSET
    release = release_time(first_rise, env["duty"], mode)
    stop = release + SETTLE + WINDOW_CYCLES * PERIOD + 2e-9
    data, _ = loop_deck(env, cells, band, first_rise % PERIOD, release_source(vdd, release), stop, step,
                        {"xpll.xvco.x": 0.0, "xpll.xvco.y": -1.0}, PROBES, "settle", load=False,
                        params=params, trim=trim, skews=skews)
    ref, errors = phase_errors(data, vdd)
    np.savetxt(env["dir"] / "phase_error.csv", np.column_stack([ref - release, errors]),
               delimiter=",", header="time_after_release_s,phase_error_s", comments="")

    # response from the first detector edge, the one after the arming fall, for the model
    after = ref > first_rise - 0.5 * PERIOD
    if not np.any(after):
        fail("the settling run has no detector edge after release")
    first = ref[after][0]
    armed = first - (1 - env["duty"]) * PERIOD
    start = {node: float(np.interp(armed, data["time"], data[f"v(xpll.{node})"])) for node in ("va", "vb", "vi")}

    # averages over the last reference period, since va and vb carry the pumps' ripple
    end = data["time"][-1]
    final = {node: cycle_mean(data, f"v(xpll.{node})", end - PERIOD, end) for node in ("va", "vb", "vi")}

    return {
        "recent": errors[-WINDOW_CYCLES:],
        "settled": final,
        "receiver_delay": receiver_delay(ref, first_rise % PERIOD),
        "response": errors[after],
        "start": start,
        "first": first,
        "release": release,
    }


# model of the settling run
def model_params(env, fit, trim, pumps, mismatch, lf, skew, edge_gain):
    mid = fit["v_mid"]
    ring_v = np.linspace(mid - MODEL_SPAN, mid + MODEL_SPAN, 19)
    ring_hz = [ring_frequency(fit, v, v) for v in ring_v]
    volts, curve = pumps
    icp = (1 + trim) * 1e-6
    return LoopParams(
        mode="dual", n=RATIO, f_ref_hz=F_REF, icp_a=icp, icp_b=icp,
        r_ohm=lf["r_ohm"], c1_f=lf["c1_f"], c2_f=lf["c2_f"], kv_hz_per_v=float(fit["k1"]),
        ring_v=tuple(ring_v), ring_hz=tuple(ring_hz),
        # the same split as the transistor pumps' up_skew hooks
        pump_v=tuple(volts),
        pump_up_a=tuple(curve["a"]["up"] * (1 + mismatch / 2)), pump_dn_a=tuple(curve["a"]["dn"]),
        pump_up_b=tuple(curve["b"]["up"] * (1 - mismatch / 2)), pump_dn_b=tuple(curve["b"]["dn"]),
        pump_edge_gain=edge_gain, skew_s=skew, ref_duty=env["duty"], vdd=env["vdd"], f_target_hz=TARGET,
    )


def model_error(params, settling):
    response = settling["response"]
    placed = float(response[0])
    try:
        # the controls relax through R before the first edge, so fb is placed again until that
        # edge lands where the settling run's did
        for _ in range(MODEL_PLACEMENTS):
            trace = simulate(params, response.size, dict(settling["start"]) | {"phase_error_s": placed})
            miss = float(trace.phase_error[0] - response[0])
            if abs(miss) < MODEL_PLACE_TOLERANCE:
                return measure.response_gap(response, trace.phase_error), trace
            placed -= miss
    except (ParameterError, ValueError) as error:
        fail(f"model against the settling run: {error}")
    fail(f"the model's first edge stays {1e12 * miss:.2f} ps from the settling run's")


# lock run on transistors
def lock_controls(settled, fit):
    """Controls moved together until the transistor ring's fit gives the target."""
    shift = 0.0
    for _ in range(8):
        va, vb = settled["va"] + shift, settled["vb"] + shift
        slope = fit["k1"] + fit["k2"] * (va + vb - 2 * fit["v_mid"])
        shift -= (ring_frequency(fit, va, vb) - TARGET) / slope
    return {node: value + shift for node, value in settled.items()}


def lock_seed(fit, volts, curve, duty, lag):
    """Where the lock sequence starts: controls at the fit's target, a phase guess, the receiver's
    delay, and the pumps' mean current there."""
    # the trial finds the lock point from any start within the detectors' linear range, so the
    # sequence needs nothing of the settling run and runs beside it. the two detectors settle where
    # their charges cancel, so fb at the rising edge lags by half the falling edge's shift
    controls = lock_controls({node: fit["v_mid"] for node in ("va", "vb", "vi")}, fit)
    icp = 0.25 * sum(float(np.interp(controls["vi"], volts, curve[pump][side]))
                     for pump in ("a", "b") for side in ("up", "dn"))
    return {"controls": controls, "phase": SEED_PHASE + 0.5 * (duty - 0.5) * PERIOD, "lag": lag, "icp": icp}


def segment_cycles(data, vdd, caps, skip=0):
    """Per detector edge: phase error and the net charge the pumps add around it; per fb period:
    ring frequency and mean common control."""
    time = data["time"]
    edges, errors = phase_errors(data, vdd)
    charge = (caps["c1_f"] * data["v(xpll.vi)"]
              + caps["c2_f"] * (data["v(xpll.va)"] + data["v(xpll.vb)"]))

    # both detectors act between two quiet points a reference period apart
    inside = (edges - QUIET >= time[0]) & (edges + PERIOD - QUIET <= time[-1])
    inside[:skip] = False
    before = measure.levels_before(time, charge, edges[inside], QUIET)
    after = measure.levels_before(time, charge, edges[inside] + PERIOD, QUIET)

    fb = rising(data, "v(xpll.fb)", vdd)
    fb = fb[fb > (edges[skip] - 0.5 * PERIOD if edges.size > skip else time[-1])]
    frequency = RATIO / np.diff(fb)
    common = np.array([0.5 * (cycle_mean(data, "v(xpll.va)", start, stop)
                              + cycle_mean(data, "v(xpll.vb)", start, stop))
                       for start, stop in zip(fb, fb[1:])])
    return {"edges": edges, "errors": errors, "phase": errors[inside], "charge": after - before,
            "fb": fb, "frequency": frequency, "common": common}


def charge_gain(cycles):
    """Net pump charge per second of phase error, fitted over a segment whose phase error spans
    enough to show it; None otherwise."""
    phase, charge = cycles["phase"], cycles["charge"]
    if phase.size < 3 or np.ptp(phase) < GAIN_SPAN:
        return None
    slope, _ = np.polyfit(phase, charge, 1)
    if slope <= 0:
        fail(f"the pumps' net charge falls as fb lags more ({slope:.3e} C/s)")
    return float(slope)


def equilibrium(cycles, fit, gain, count):
    """Phase error at which the pumps add no net charge, and common control at which the ring
    runs on target, each from the last count cycles of a transistor segment."""
    phase, charge = cycles["phase"][-count:], cycles["charge"][-count:]
    frequency, common = cycles["frequency"][-count:], cycles["common"][-count:]
    if phase.size < 2 or frequency.size < 2:
        fail(f"{phase.size} charge and {frequency.size} frequency cycles, too few to find the lock point")
    phase_lock = float(np.mean(phase - charge / gain))
    control_lock = float(np.mean(common - (frequency - TARGET) / ring_gain(fit, common)))
    return phase_lock, control_lock


def continued(state, data, cycles, control_lock, phase_target, lag, ahead=0):
    """Kept state with the controls moved to the lock point, and the reference delay that puts the
    next detector edge phase_target ahead of fb; ahead periods later when the detectors still have
    to arm on a falling edge."""
    end = data["time"][-1]
    vi = cycle_mean(data, "v(xpll.vi)", end - PERIOD, end)
    common = 0.5 * (cycle_mean(data, "v(xpll.va)", end - PERIOD, end)
                    + cycle_mean(data, "v(xpll.vb)", end - PERIOD, end))
    initial = dict(state)
    initial["xpll.vi"] += control_lock - vi
    initial["xpll.va"] += control_lock - common
    initial["xpll.vb"] += control_lock - common

    # the ring finishes its fb period at the target once the controls have moved
    fb_last, f_last = cycles["fb"][-1], cycles["frequency"][-1]
    fb_next = (RATIO - (end - fb_last) * f_last) / TARGET + ahead * PERIOD
    rise = fb_next - phase_target
    source = rise - lag - EDGE / 2 - ahead * PERIOD
    if source < EDGE and ahead:
        rise += PERIOD
        source += PERIOD
    if not 0 < source < 2 * PERIOD:
        fail(f"the next detector edge lands {1e9 * rise:.3f} ns after the segment starts")
    return initial, source, rise


def held_divider(env, cells):
    """Divider nodes of the loop top in the divider's own state for ck and the reference low."""
    state = blocks.divider_state(env, cells, RATIO)
    return {f"xpll.{node}": value for node, value in state.items()
            if node.startswith("xdiv.") or node in ("fb", "fb_b", "win")}


def free_run(env, cells, band, trim, skews, controls, fit, caps, step):
    """Start segment and free run at the seed controls with the reference held low: the kept
    state, the free run's waves and fb periods, the ring's lifts, and each segment's CPU time."""
    vdd = env["vdd"]
    started = spice.thread_cpu_seconds()

    # ring from its operating point, reference held low and detectors disarmed. the divider starts
    # in its own held state, because at ss its latches leave the operating point to a transient
    # search that ran for over 15 minutes
    initial = {f"xpll.{node}": value for node, value in controls.items()}
    initial |= RING_START | DISARMED | held_divider(env, cells)
    _, tail = loop_deck(env, cells, band, None, "0", START_RUN, step, initial, PROBES,
                        "lock_start", trim=trim, skews=skews, keep_state=True)

    # the band bank's unused plates float; from the operating point those of the stages that start
    # high swing below ground and then charge up through their junctions for microseconds, which
    # moves the ring by about 1 MHz at tt. a settled chip has long done that, so they start lifted
    state, lifts = lifted(*kept_state(tail))
    free_started = spice.thread_cpu_seconds()

    # free run on the lifted ring: its frequency and the divider's phase at the seed controls
    data, tail = loop_deck(env, cells, band, None, "0", FREE_RUN, step, state, PROBES,
                           "lock_free", trim=trim, skews=skews, keep_state=True)
    state, _ = kept_state(tail)
    held = caps["c1_f"] * data["v(xpll.vi)"] + caps["c2_f"] * (data["v(xpll.va)"] + data["v(xpll.vb)"])
    if abs(held[-1] - held[0]) > FREE_CHARGE:
        fail(f"the filter gained {1e15 * (held[-1] - held[0]):.2f} fC in the free run, with the detectors disarmed")
    fb = rising(data, "v(xpll.fb)", vdd)
    if fb.size < 2:
        fail(f"{fb.size} divider edges in the free run of {1e9 * FREE_RUN:.0f} ns")
    cpu = {"start": free_started - started, "free": spice.thread_cpu_seconds() - free_started}
    return {"state": state, "data": data, "free": {"fb": fb, "frequency": RATIO / np.diff(fb)},
            "lifts": lifts, "cpu": cpu}


def lock_run(env, key, cells, band, trim, skews, controls, seed_phase, seed_lag, fit, caps, edge_gain, step):
    vdd = env["vdd"]
    cpu = {}

    # the reference is held low until the trial, so both duties' runs share these two segments
    found = shared(env, key, f"free_{1e12 * step:g}ps",
                   lambda: free_run(env, cells, band, trim, skews, controls, fit, caps, step))
    state, data, free, lifts = (found[name] for name in ("state", "data", "free", "lifts"))
    if not found["shared"]:
        cpu |= found["cpu"]
    end = data["time"][-1]
    common = 0.5 * (cycle_mean(data, "v(xpll.va)", end - PERIOD, end)
                    + cycle_mean(data, "v(xpll.vb)", end - PERIOD, end))
    control_lock = common - (free["frequency"][-1] - TARGET) / ring_gain(fit, common)
    initial, source, first_rise = continued(state, data, free, control_lock, seed_phase, seed_lag, ahead=1)

    # trial from the free run's controls, then a check from the transistor loop's own lock point.
    # each check takes the receiver delay from the segment before it
    started = spice.thread_cpu_seconds()
    stop = first_rise + (TRIAL_CYCLES - 1) * PERIOD + SEGMENT_END
    data, tail = loop_deck(env, cells, band, source, "0", stop, step, initial, PROBES,
                           "lock_trial", trim=trim, skews=skews, keep_state=True)
    cpu["trial"] = spice.thread_cpu_seconds() - started
    state, _ = kept_state(tail)
    cycles = segment_cycles(data, vdd, caps, skip=SKIP_EDGES)
    lag = receiver_delay(cycles["edges"], source)
    landed = float(cycles["errors"][SKIP_EDGES])
    # without a fit, both pumps at the pulsed pump bench's charge per edge. every fit came within 14%
    # of it, while the pumps' DC current is 20 to 47% above the fits
    fitted = charge_gain(cycles)
    gain = fitted if fitted is not None else 2 * edge_gain()
    count = TRIAL_CYCLES - SKIP_EDGES
    trials = []
    for attempt in range(CHECKS):
        phase_lock, control_lock = equilibrium(cycles, fit, gain, count)
        initial, source, rise = continued(state, data, cycles, control_lock, phase_lock, lag)
        started = spice.thread_cpu_seconds()
        stop = rise + (CHECK_CYCLES - 1) * PERIOD + SEGMENT_END
        data, tail = loop_deck(env, cells, band, source, "0", stop, step, initial, PROBES,
                               f"lock_check{attempt}", trim=trim, skews=skews, keep_state=True)
        cpu[f"check{attempt}"] = spice.thread_cpu_seconds() - started
        state, _ = kept_state(tail)
        # the first cycle after a continuation carries the step in the controls and the reference
        cycles = segment_cycles(data, vdd, caps, skip=SKIP_EDGES)
        lag = receiver_delay(cycles["edges"], source)
        try:
            drift = measure.drift(cycles["errors"][SKIP_EDGES:], CHECK_CYCLES - SKIP_EDGES)
        except ValueError as error:
            fail(f"check segment {attempt}: {error}")
        trials.append({"phase": phase_lock, "control": control_lock, "drift": drift,
                       "placed": cycles["errors"][0] - phase_lock})
        count = CHECK_CYCLES - SKIP_EDGES
        if abs(drift) <= DRIFT_LIMIT:
            break

    # ten cycles from the lock point with the reference LOCK_OFFSET further ahead
    phase_lock, control_lock = equilibrium(cycles, fit, gain, count)
    initial, source, rise = continued(state, data, cycles, control_lock, phase_lock + LOCK_OFFSET, lag)
    window = rise + 0.5 * PERIOD
    stop = window + WINDOW_CYCLES * PERIOD + 1e-9
    started = spice.thread_cpu_seconds()
    data, _ = loop_deck(env, cells, band, source, "0", stop, step, initial, LOCK_PROBES,
                        "lock", trim=trim, skews=skews)
    cpu["run"] = spice.thread_cpu_seconds() - started
    point = {"phase": phase_lock, "control": control_lock, "gain": gain, "fitted": fitted is not None,
             "lag": lag, "landed": landed, "lift": max(lifts.values(), default=0.0), "lifted": len(lifts),
             "free": float(free["frequency"][-1]), "shared": found["shared"], "cpu": cpu}
    return data, window, trials, point


def ring_counts(data, vdd):
    # ring cycles between fb edges, from the output tap
    out = rising(data, "v(clk_out)", vdd)
    fb = rising(data, "v(xpll.fb)", vdd)
    return [int(np.count_nonzero((out >= start) & (out < stop))) for start, stop in zip(fb, fb[1:])]


def good_check(data, vdd):
    """good just before every reference edge after the first: (cycles, missed)."""
    ref = rising(data, "v(xpll.ref)", vdd)[1:]
    ref = ref[ref - GOOD_LEAD > data["time"][0]]
    if ref.size == 0:
        fail("no reference edge to check good at")
    if "v(good)" not in data:
        fail("good is not in the transistor run's output")
    try:
        levels = measure.levels_before(data["time"], data["v(good)"], ref, GOOD_LEAD)
    except ValueError as error:
        fail(f"good: {error}")
    return int(levels.size), int(np.count_nonzero(levels < vdd / 2))


def full_run(env, netlist, band, behavioural, mode, trim, skews):
    # make target: settle on transistors, the named blocks excepted
    vdd = env["vdd"]
    swaps = {cell: STAND_INS for cell in behavioural}
    cells = cell_library(netlist, swaps, env["dir"], "cells_full")
    initial = {"xpll.xvco.x": 1.0, "xpll.xvco.y": 0.0} if "vco" in behavioural else RING_START
    if "div" not in behavioural:
        initial = initial | held_divider(env, cells)
    hold = 100e-9
    start, _ = loop_deck(env, cells, band, 0.0, str(vdd), hold, RING_STEP, initial,
                         ["v(xpll.fb)"], "full_start", trim=trim, skews=skews)
    fb = rising(start, "v(xpll.fb)", vdd)
    fb = fb[fb > 60e-9]
    if fb.size == 0:
        fail("no divider edge while preset is held")
    first_rise = fb[0] - OFFSET
    release = release_time(first_rise, env["duty"], mode)
    settle_end = release + SETTLE
    stop = settle_end + WINDOW_CYCLES * PERIOD + 2e-9
    data, _ = loop_deck(env, cells, band, first_rise % PERIOD, release_source(vdd, release), stop,
                        RING_STEP, initial, LOCK_PROBES, "full", trim=trim, skews=skews)
    ref, errors = phase_errors(data, vdd)
    np.savetxt(env["dir"] / "phase_error.csv", np.column_stack([ref - release, errors]),
               delimiter=",", header="time_after_release_s,phase_error_s", comments="")
    return data, settle_end, errors[-WINDOW_CYCLES:]


def output_figures(data, window, vdd):
    out = rising(data, "v(clk_out)", vdd)
    out = out[out > window]
    power = measure.average_power(data["time"], data["i(vdd)"], vdd, window, data["time"][-1])
    return {"spur_dbc": f"{measure.spur_dbc(out, F_REF):.2f}", "power_mw": f"{1e3 * power:.4f}"}


def lock_figures(data, window, vdd):
    """Lock run figures by name, and what the run failed."""
    ref, errors = phase_errors(data, vdd)
    if errors.size < WINDOW_CYCLES + 1:
        fail(f"only {errors.size} detector edges in the transistor run")
    recent = errors[-WINDOW_CYCLES:]
    correction = errors[0] - np.mean(errors[-DRIFT_CYCLES:])
    figures = {
        "lock_first_error_ps": f"{1e12 * errors[0]:.3f}",
        "lock_correction_ps": f"{1e12 * correction:.3f}",
        "wander_ps": f"{1e12 * measure.wander(recent, WINDOW_CYCLES):.3f}",
        "drift_ps_per_cycle": f"{1e12 * measure.drift(recent, DRIFT_CYCLES):.3f}",
        "lock_phase_error_ps": f"{1e12 * measure.static_phase_error(recent):.3f}",
    } | output_figures(data, window, vdd)
    good_cycles, good_missed = good_check(data, vdd)
    figures |= {"good_cycles": str(good_cycles), "good_missed": str(good_missed)}

    problems = []
    counts = ring_counts(data, vdd)
    if any(count != RATIO for count in counts[1:]):
        problems.append(f"ring cycles per fb period {counts}, expected {RATIO}")
    if correction <= 0:
        problems.append("the transistor run did not correct the phase offset toward lock")
    if good_missed:
        problems.append(f"good was low before {good_missed} of {good_cycles} reference edges in lock")
    return figures, problems


def lock_sequence(env, key, cells, band, trim, skews, seed, fit, lf, step, edge_gain):
    """The lock run and its start segments at one step: figures by name, and what failed."""
    start_wall, start_cpu = time.time(), spice.thread_cpu_seconds()
    icp = seed["icp"]
    data, window, trials, point = lock_run(env, key, cells, band, trim, skews, seed["controls"], seed["phase"],
                                           seed["lag"], fit, lf, edge_gain, step)
    figures = {
        "lock_free_shared": str(int(point["shared"])),
        "ring_lifted_nodes": str(point["lifted"]),
        "ring_lift_mv": f"{1e3 * point['lift']:.1f}",
        "ring_free_offset_mhz": f"{1e-6 * (point['free'] - TARGET):.4f}",
        "pump_charge_gain_pct": f"{100 * point['gain'] / (2 * icp):.1f}",
        "pump_charge_gain_fitted": str(int(point["fitted"])),
        "lock_trial_first_ps": f"{1e12 * point['landed']:.3f}",
    }
    for index, trial in enumerate(trials):
        figures |= {
            f"lock_point{index}_phase_ps": f"{1e12 * trial['phase']:.3f}",
            f"lock_point{index}_vi_mv": f"{1e3 * trial['control']:.3f}",
            f"lock_check{index}_placed_ps": f"{1e12 * trial['placed']:.3f}",
            f"lock_check{index}_drift_ps_per_cycle": f"{1e12 * trial['drift']:.3f}",
        }
    figures |= {
        "lock_phase_ps": f"{1e12 * point['phase']:.3f}",
        "lock_vi_mv": f"{1e3 * point['control']:.3f}",
        "lock_receiver_delay_ps": f"{1e12 * point['lag']:.2f}",
        "lock_step_ps": f"{1e12 * step:g}",
    }
    found, problems = lock_figures(data, window, env["vdd"])
    figures |= found
    figures |= {f"lock_{segment}_cpu_s": f"{seconds:.1f}" for segment, seconds in point["cpu"].items()}
    figures["lock_wall_s"] = f"{time.time() - start_wall:.1f}"
    figures["lock_cpu_s"] = f"{spice.thread_cpu_seconds() - start_cpu:.1f}"
    return figures, problems


def convergence(env, key, cells, band, trim, skews, seed, fit, lf, steps, workers, edge_gain):
    # each step from its own start, in its own folder; the finest first, since it takes longest
    def one(step):
        own = dict(env, dir=env["dir"] / f"lock_{1e12 * step:g}ps")
        own["dir"].mkdir(parents=True, exist_ok=True)
        return lock_sequence(own, key, cells, band, trim, skews, seed, fit, lf, step, edge_gain)

    order = sorted(steps)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(order, pool.map(one, order)))
    problems = []
    for step in sorted(steps, reverse=True):
        figures, failed = results[step]
        for key, value in figures.items():
            print(f"step{1e12 * step:g}_{key} = {value}")
        problems += [f"at {1e12 * step:g} ps: {problem}" for problem in failed]
    return problems


# block runs at one corner, shared by the runs of both reference duties
SHARED_SOURCES = [ROOT / "benches" / name for name in ("loop.py", "blocks.py", "divider_check.py", "osc.py")] + \
    [ROOT / "daltwin" / name for name in ("calibration.py", "measure.py", "spice.py")]


def corner_key(env, cells):
    """Digest of what the block runs read: the corner's header less its duty, the cells, the code."""
    # no block deck uses ref_duty, so the two duties' headers give the same block runs
    # the card's resistor models sit in each run's folder, and are the same file in both
    header = [spice.CARD_NAME if spice.CARD_NAME in line else line
              for line in Path(env["header"]).read_text().splitlines()
              if not line.startswith("*") and not line.replace(" ", "").startswith(".paramref_duty=")]
    digest = hashlib.sha256("\n".join(header).encode())
    for path in [Path(cells)] + SHARED_SOURCES:
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def shared(env, key, name, compute):
    """compute() once for every run of the corner beside this one; the others wait for it and read it.

    The result carries shared = True in the runs that read it."""
    folder = Path(env.get("corner_dir") or Path(env["dir"]).parent) / f"corner_{key}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.pickle"
    with open(folder / f"{name}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if path.is_file():
            try:
                with open(path, "rb") as stored:
                    return pickle.load(stored) | {"shared": True}
            except (pickle.UnpicklingError, EOFError, TypeError) as error:
                fail(f"{path}: {error}")
        value = compute()
        written = path.with_suffix(".part")
        with open(written, "wb") as stored:
            pickle.dump(value, stored)
        written.replace(path)
    return value | {"shared": False}


def receiver_run(env, cells):
    """Delay from the reference source to the rising-edge detector's input, with the receiver's
    loads of the loop top."""
    vdd = env["vdd"]
    lines = [
        "daltwin receiver delay",
        f".include {env['header']}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_src 0 pulse(0 {vdd} {RECEIVER_START:.6e} {EDGE} {EDGE} {0.5 * PERIOD - EDGE:.6e} {PERIOD:.6e})",
        "Rref ref_src ref_in 50",
        "Xrefrx vdd 0 ref_in ref ref_b ref_clk refrx",
        "* both detectors, the divider's reference inverter and the wires",
        "Xpfd_a vdd 0 ref 0 0 0 up_a upb_a dn_a dnb_a pfd",
        "Xpfd_b vdd 0 ref_b 0 0 0 up_b upb_b dn_b dnb_b pfd",
        "XMdiv_n ref_n ref 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "XMdiv_p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26",
        "Cw_ref ref 0 8f", "Cw_ref_b ref_b 0 8f", "Cref_clk ref_clk 0 10f",
        ".options method=trap klu",
    ]
    lines += blocks.control("receiver", ["v(ref)"],
                            [([], transient(RECEIVER_STEP, RECEIVER_START + PERIOD + RECEIVER_TAIL))]) + [".end"]
    deck = env["dir"] / "receiver.sp"
    deck.write_text("\n".join(lines) + "\n")
    blocks.run_ngspice(deck)
    data = blocks.read(env["dir"] / "receiver0.dat")
    edges = rising(data, "v(ref)", vdd)
    if edges.size != 2:
        fail(f"the receiver run gave {edges.size} rising edges on ref, not 2")
    return receiver_delay(edges, RECEIVER_START)


def corner_blocks(env, cells):
    """Band, ring fit, divider skew, gain measure and trim, receiver delay, pump mismatch and
    curves, filter."""
    # band nearest the target at the mid tap, then the logic's gain measure on it
    taps = blocks.tap_voltages(env, cells)
    table = blocks.RingTable(env, cells, taps, sessions=True)
    band, fit, skew = ring_fit(table, taps["mid"])
    gain = blocks.gain_measure(env, cells, band, RATIO, table)
    table.close()
    found = {"band": band, "fit": fit, "skew": skew, "gain": gain, "trim": gain["trim"]}
    if gain["trim"] is None:
        return found | {"mismatch": None, "volts": None, "curve": None, "lf": None, "receiver": None}

    # pumps at that trim; the A-against-B mismatch splits between them
    mismatch = blocks.pump_mismatch(env, cells, gain["trim"], step=MISMATCH_STEP)["three_sigma"]
    volts, curves = blocks.pump_curves(env, cells, gain["trim"])
    return found | {"mismatch": mismatch, "volts": volts, "curve": curves[0], "lf": blocks.filter_values(env, cells),
                    "receiver": receiver_run(env, cells)}


def main():
    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    args = parse_args()
    env = environment()
    env["dir"] = env["dir"].resolve()
    env["dir"].mkdir(parents=True, exist_ok=True)
    env["corner_dir"] = env["dir"].parent
    vdd = env["vdd"]
    cells = cell_library(env["netlist"], {}, env["dir"])

    # the block runs hold for both reference duties, so whichever duty's run comes first does them
    key = corner_key(env, cells)
    found = shared(env, key, "blocks", lambda: corner_blocks(env, cells))
    band, fit, skew, gain, trim = (found[name] for name in ("band", "fit", "skew", "gain", "trim"))
    mismatch, volts, curve, lf = (found[name] for name in ("mismatch", "volts", "curve", "lf"))
    print(f"blocks_shared = {int(found['shared'])}")
    print(f"div_skew_ps = {1e12 * skew:.2f}")
    print(f"band_code = {band}")
    print(f"band_offset_pct = {100 * (fit['f0'] - TARGET) / TARGET:.3f}")
    print(f"kv_mhz_per_v = {1e-6 * fit['k1']:.1f}")
    print(f"gain_count_low = {gain['count_low']}")
    print(f"gain_count_high = {gain['count_high']}")
    print(f"gain_difference = {gain['difference']}")
    if trim is None:
        fail(f"the gain measure reads D = {gain['difference']}, which the logic fails as cal_fail")
    print(f"trim = {trim}")
    skews = (mismatch / 2, -mismatch / 2)
    print(f"pump_mismatch_pct = {100 * mismatch:.3f}")

    if args.full:
        behavioural = [cell for cell in args.behavioural.split(",") if cell]
        data, window, recent = full_run(env, env["netlist"], band, behavioural, args.release, trim, skews)
        print(f"wander_ps = {1e12 * measure.wander(recent, WINDOW_CYCLES):.3f}")
        print(f"static_phase_error_ps = {1e12 * measure.static_phase_error(recent):.3f}")
        for key, value in output_figures(data, window, vdd).items():
            print(f"{key} = {value}")
        return

    print(f"filter_r_kohm = {1e-3 * lf['r_ohm']:.3f}")
    print(f"filter_c1_pf = {1e12 * lf['c1_f']:.4f}")
    print(f"filter_c2_pf = {1e12 * lf['c2_f']:.4f}")

    print(f"block_wall_s = {time.time() - start_wall:.1f}")

    # transistors alone from the transistor loop's own lock point, beside the settling run
    seed = lock_seed(fit, volts, curve, env["duty"], found["receiver"])
    print(f"receiver_seed_ps = {1e12 * seed['lag']:.2f}")
    print(f"icp_ua = {1e6 * seed['icp']:.3f}")
    if args.convergence:
        edge = shared(env, key, "edge", lambda: blocks.pump_edge_gain(env, cells, trim))
        problems = convergence(env, key, cells, band, trim, skews, seed, fit, lf, args.steps, args.workers,
                               lambda: edge["gain_a"])
        report_time(start_wall, start_cpu)
        if problems:
            fail("; ".join(problems))
        return

    # settling run, and beside it the pump's charge per edge into the filter; the settling run's
    # ring is a fitted stand-in without input capacitance, so the filter alone is the load
    settle_wall, settle_cpu = time.time(), spice.thread_cpu_seconds()
    model_wanted = not args.settle_only
    with ThreadPoolExecutor(max_workers=3) as pool:
        edge_job = pool.submit(shared, env, key, "edge", lambda: blocks.pump_edge_gain(env, cells, trim)) \
            if model_wanted else None
        lock_job = pool.submit(lock_sequence, env, key, cells, band, trim, skews, seed, fit, lf, args.lock_step,
                               lambda: edge_job.result()["gain_a"]) if model_wanted else None
        settling = settling_run(env, env["netlist"], band, trim, skews, fit, skew, args.release,
                                args.settle_step)
        recent, settled = settling["recent"], settling["settled"]
        print(f"settle_step_ps = {1e12 * args.settle_step:g}")
        print(f"static_phase_error_ps = {1e12 * measure.static_phase_error(recent):.3f}")
        print(f"settle_wander_ps = {1e12 * measure.wander(recent, WINDOW_CYCLES):.3f}")
        for node, value in settled.items():
            print(f"{node}_settled_v = {value:.4f}")
        print(f"receiver_delay_ps = {1e12 * settling['receiver_delay']:.2f}")
        print(f"settle_wall_s = {time.time() - settle_wall:.1f}")
        print(f"settle_cpu_s = {spice.thread_cpu_seconds() - settle_cpu:.1f}")
        if args.settle_only:
            print(f"settle_last_errors_ps = {' '.join(f'{1e12 * error:.1f}' for error in settling['response'][-15:])}")
            return

        # the model on the same settling
        edge_gain = blocks.edge_share(edge_job.result()["gain_a"], volts, curve["a"], vdd / 2)
        print(f"pump_edge_gain_pct = {100 * edge_gain:.1f}")
        params = model_params(env, fit, trim, (volts, curve), mismatch, lf, skew, edge_gain)
        gap, trace = model_error(params, settling)
        np.savetxt(env["dir"] / "model_phase_error.csv",
                   np.column_stack([trace.times + settling["first"] - settling["release"], trace.phase_error]),
                   delimiter=",", header="time_after_release_s,phase_error_s", comments="")
        print(f"settle_peak_ps = {1e12 * np.max(np.abs(settling['response'])):.1f}")
        print(f"model_error_pct = {100 * gap:.2f}")
        sys.stdout.flush()

        figures, problems = lock_job.result()
        for key, value in figures.items():
            print(f"{key} = {value}")

    report_time(start_wall, start_cpu)
    if problems:
        fail("; ".join(problems))


def report_time(start_wall, start_cpu):
    print(f"loop_wall_s = {time.time() - start_wall:.1f}")
    print(f"loop_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")


if __name__ == "__main__":
    main()
