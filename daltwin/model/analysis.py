import copy
import dataclasses
import math

import numpy as np

from daltwin import calibration as cal
from daltwin.measure import spur_dbc, worst

from .params import FigureError, ParameterError
from .simulate import engine, good_flags, nearest, pumps, ring, set_mode, started

LOCK_PHASE_S = 100e-12


def lock_point(params):
    """Common control voltage at which the ring runs on target, and Kv there."""
    ring_model = ring(params)
    if not params.has_ring_curve:
        return 0.5 * params.vdd, params.kv_hz_per_v
    v = params.ring_v
    low, high = v[0], v[-1]
    if not ring_model.rate(low, low)[0] <= params.target <= ring_model.rate(high, high)[0]:
        raise ParameterError(f"the ring curve does not reach {params.target / 1e9:.4g} GHz")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if ring_model.rate(middle, middle)[0] < params.target:
            low = middle
        else:
            high = middle
    v_lock = 0.5 * (low + high)
    _, ka, kb = ring_model.rate(v_lock, v_lock)
    return v_lock, ka + kb


def trimmed(params, unit_a=1e-6):
    """The loop at the pump trim that the logic sets from its gain measure on this ring.

    The count difference D is taken over GAIN_CYCLES between the low and high taps, from the
    ring curve (or Kv), each count truncated as a counter does.
    """
    if params.has_pump_curves:
        raise ParameterError("pump curves hold their own trim; trim a file of scalar pump currents")
    loop_ring = ring(params)
    counts = []
    for tap in (0.4, 0.6):
        v = tap * params.vdd
        counts.append(math.floor(cal.GAIN_CYCLES * loop_ring.rate(v, v)[0] / params.target))
    difference = counts[1] - counts[0]
    trim = cal.trim_from_count(difference)
    if trim is None:
        raise ParameterError(f"the gain measure reads D = {difference}, which gives no trim")
    unit = (1 + trim) * unit_a
    icp_a = unit if params.mode == "dual" else 2 * unit
    return dataclasses.replace(params, icp_a=icp_a, icp_b=unit), trim, difference


def open_loop(params, mode):
    """Exact discrete-time loop gain L(z) of the sampled loop, as a function of frequency.

    Each detector edge puts a charge Icp e into its node, which is exact for pulses much
    shorter than the ripple time constant R C2. The state is va, vb, vi and the ring's excess
    cycles w, with w' = Kv (va + vb) / 2, sampled at every detector edge: half a reference
    period apart in dual-edge mode and a whole one in fallback.
    """
    v_lock, kv = lock_point(params)
    pump_a, pump_b = pumps(params, mode)
    gains = [0.5 * sum(pump_a.currents(v_lock))]
    if mode == "dual":
        gains.append(0.5 * sum(pump_b.currents(v_lock)))
    icp = float(np.mean(gains))
    sample = params.period / len(gains)

    # transition matrix from the filter's own closed form, one column a unit state
    loop = engine(params)
    phi = np.zeros((4, 4))
    for column in range(3):
        x = [0.0, 0.0, 0.0]
        x[column] = 1.0
        x1, area_a, area_b = loop.network.step(x, 0.0, 0.0, False, 0.0, sample)
        phi[:3, column] = x1
        phi[3, column] = 0.5 * kv * (area_a + area_b)
    phi[3, 3] = 1.0
    gamma = np.array([1 / params.c2_f, 0.0, 0.0, 0.0])
    gain = icp / params.target
    after = phi @ gamma

    def gain_at(f):
        z = np.exp(2j * np.pi * f * sample)
        return gain * np.linalg.solve(z * np.eye(4) - phi, after)[3]

    return gain_at, sample, icp, kv, v_lock


def small_signal(params, mode=None, partial=False):
    """Closed-loop -3 dB bandwidth and phase margin of the exact sampled loop.

    A figure the loop does not have raises FigureError, or with partial is returned as one.
    """
    mode = mode or params.mode
    gain_at, sample, icp, kv, v_lock = open_loop(params, mode)
    nyquist = 0.5 / sample
    grid = np.geomspace(1e3, 0.999 * nyquist, 2000)
    loop_gain = np.array([gain_at(f) for f in grid])
    closed = np.abs(loop_gain / (1 + loop_gain))

    def first_drop(values, level):
        below = np.flatnonzero(values < level)
        if below.size == 0 or below[0] == 0:
            return None
        return below[0]

    result = {"kv_mhz_per_v": kv / 1e6, "icp_ua": icp * 1e6, "v_lock_v": v_lock}
    index = first_drop(closed, 1 / math.sqrt(2))
    if index is None:
        result["bw_mhz"] = FigureError(f"{mode}: no -3 dB point below Nyquist")
    else:
        bandwidth = _refine(lambda f: abs(gain_at(f) / (1 + gain_at(f))) - 1 / math.sqrt(2),
                            grid[index - 1], grid[index])
        result["bw_mhz"] = bandwidth / 1e6
    index = first_drop(np.abs(loop_gain), 1.0)
    if index is None:
        result["pm_deg"] = result["crossover_mhz"] = FigureError(f"{mode}: no unity loop gain below Nyquist")
    else:
        crossover = _refine(lambda f: abs(gain_at(f)) - 1.0, grid[index - 1], grid[index])
        angle = math.degrees(np.angle(gain_at(crossover)))
        if angle > 0:
            angle -= 360
        result["pm_deg"] = 180 + angle
        result["crossover_mhz"] = crossover / 1e6
    if not partial:
        for value in result.values():
            if isinstance(value, FigureError):
                raise value
    return result


def _refine(function, low, high):
    # bisection on a sign change, in log frequency
    f_low = function(low)
    for _ in range(60):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def step_cycle(loop, params):
    """Run one reference period from a handled rising edge; (good, fb edges, error) at that edge."""
    now = loop.t
    loop.run(now + params.period, inclusive=True)
    rises = [t for t in loop.fb_rises if now <= t < now + params.period]
    good = bool(good_flags(params, [now], loop.fb_rises, loop.fb_rates)[0])
    error = float(nearest([now], loop.fb_rises)[0])
    keep = [index for index, t in enumerate(loop.fb_rises) if t > now - params.period]
    loop.fb_rises = [loop.fb_rises[index] for index in keep]
    loop.fb_rates = [loop.fb_rates[index] for index in keep]
    loop.fbb_rises = loop.fbb_rises[-2:]
    loop.ref_rises = loop.ref_rises[-2:]
    loop.samples = loop.samples[-2:]
    return good, len(rises), error


def released(params, release, freq_error, phase_error):
    """Loop just after the reference edge at time 0, preset released, ring freq_error off at the tap."""
    loop = engine(params)
    loop.ring = ring(params)
    tap = params.release_tap * params.vdd
    f_tap, _, _ = loop.ring.rate(tap, tap)
    loop.ring.scale = params.target * (1 + freq_error) / f_tap
    x = (release["va"], release["vb"], release["vi"])
    loop.start(0.0, x, 0.0, params.n)
    loop.pump_a, loop.pump_b = pumps(params, "fallback")
    loop.b_off = True
    loop.run(0.0, inclusive=True)
    loop.place_fb(phase_error)
    loop.request(loop.a, True)
    return loop


def lock_run(params, mode, release, freq_error, phase_error, cycles, stop_at_lock=False):
    """One acquisition as the logic runs it; times in s from release, inf where never reached.

    With stop_at_lock the run ends on the cycle that locks, and settle_s is None.
    """
    loop = released(params, release, freq_error, phase_error)
    detector = cal.LockDetector(dual_request=mode == "dual")
    lock_time = math.inf
    dual_time = None
    errors = []
    for k in range(cycles):
        good, fb_edges, error = step_cycle(loop, params)
        errors.append(error)
        now = (k + 1) * params.period

        # the logic's own rule sets and drops dual before lock
        was_dual = detector.dual
        locked = detector.cycle(good, fb_edges)
        if detector.dual != was_dual:
            set_mode(loop, params, "dual" if detector.dual else "fallback")
            if detector.dual and dual_time is None:
                dual_time = now
        if locked and lock_time == math.inf:
            lock_time = now
            if stop_at_lock:
                return {"lock_s": lock_time, "settle_s": None, "dual_s": dual_time, "errors": np.array(errors)}

    errors = np.array(errors)
    outside = np.flatnonzero(~(np.abs(errors) <= LOCK_PHASE_S))
    settle_time = math.inf if outside.size and outside[-1] >= cycles - 20 else (
        (outside[-1] + 1) * params.period if outside.size else 0.0)
    return {"lock_s": lock_time, "settle_s": settle_time, "dual_s": dual_time, "errors": errors}


def lock_time(params, mode=None, release=None, freq_errors=(0.01, -0.01), phases=8, cycles=400, settling=True):
    """Worst lock time over start phases and both signs of the frequency error.

    Preset is released in fallback just after a reference rising edge; dual-edge mode is set
    after GOOD_TO_DUAL good cycles and locks after GOOD_TO_LOCK good cycles in dual. Without
    settling, each run stops at its lock and the result has no settle_us.
    """
    mode = mode or params.mode
    if mode not in ("dual", "fallback"):
        raise ParameterError(f"mode must be 'dual' or 'fallback', not {mode!r}")
    release = release or params.release
    cases = []
    for freq_error in freq_errors:
        for k in range(phases):
            phase_error = (k + 0.5) / phases * params.period - 0.5 * params.period
            run = lock_run(params, mode, release, freq_error, phase_error, cycles, stop_at_lock=not settling)
            cases.append({"freq_error": freq_error, "phase_error_s": phase_error,
                          "lock_s": run["lock_s"], "settle_s": run["settle_s"]})
    result = {"lock_us": 1e6 * worst([case["lock_s"] for case in cases], "max"), "cases": cases}
    if settling:
        result["settle_us"] = 1e6 * worst([case["settle_s"] for case in cases], "max")
    return result


def settled(params, mode=None, settle_cycles=600, record_cycles=20):
    """The loop settled from the lock point; spur from its output edges and the static phase error."""
    mode = mode or params.mode
    v_lock, _ = lock_point(params)
    start = {"va": v_lock, "vb": v_lock, "vi": v_lock, "phase_error_s": 0.0}
    loop = started(params, start, mode=mode)
    loop.run(settle_cycles * params.period, inclusive=True)
    loop.record_edges = True
    loop.next_edge = math.floor(loop.phase) + 1
    first = len(loop.ref_rises)
    loop.run((settle_cycles + record_cycles + 1) * params.period)

    rises = np.array(loop.ref_rises[first:first + record_cycles])
    errors = nearest(rises, loop.fb_rises)
    errors_b = nearest(rises + params.ref_duty * params.period, loop.fbb_rises)
    edges = np.array(loop.out_edges)
    result = {
        "spur_dbc": spur_dbc(edges, params.f_ref_hz),
        "static_phase_error_ps": 1e12 * float(np.mean(errors)),
        "static_phase_error_b_ps": 1e12 * float(np.mean(errors_b)) if mode == "dual" else math.nan,
        "ripple_ps": 1e12 * float(np.ptp(errors)),
    }
    return result


def classify(params, errors, fb_counts=None):
    """Final state from the last rising-detector errors: locked, half_period or unsettled."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or np.any(np.isnan(errors)):
        return "unsettled"
    period = params.period
    wrapped = (errors + 0.5 * period) % period - 0.5 * period
    window = params.win_open_periods / params.target
    if np.all(np.abs(wrapped) < window):
        return "locked"
    if np.all(np.abs(wrapped) > 0.25 * period):
        return "half_period"
    return "unsettled"


def enable_sweep(params, mode=None, phases=96, offset_s=5e-9, cycles=400, tail=20):
    """Enable the detectors at phases spread over a period with fb offset_s late; count false locks."""
    mode = mode or params.mode
    states = enable_states(params, mode, np.arange(phases) / phases * params.period, offset_s, cycles, tail)
    return {"false_locks": sum(state != "locked" for state in states),
            "half_period": sum(state == "half_period" for state in states), "states": states}


def enable_states(params, mode, releases, offset_s=5e-9, cycles=400, tail=20):
    """Final state of the loop with preset released and the detectors enabled at each time of releases.

    The ring starts on target with fb offset_s late and preset held. An array of times runs as
    lanes of one loop, and a single time as a single loop.
    """
    v_lock, _ = lock_point(params)
    lanes = None if np.ndim(releases) == 0 else len(releases)
    loop = engine(params, lanes=lanes)
    loop.ring = ring(params)
    loop.start(0.0, (v_lock,) * 3, 0.0, params.n)
    loop.preset = True
    loop.v_tap = v_lock
    loop.pump_a, loop.pump_b = pumps(params, mode)
    loop.run(0.0, inclusive=True)
    loop.place_fb(offset_s)

    loop.run(releases)
    loop.preset = False
    set_mode(loop, params, mode)
    loop.run((cycles + 1) * params.period)
    if lanes is None:
        return classify(params, nearest(loop.ref_rises[-tail - 1:-1], loop.fb_rises))
    return [classify(params, nearest(rises[-tail - 1:-1], fb_rises))
            for rises, fb_rises in zip(loop.ref_rises, loop.fb_rises)]


def mode_switch(params, phases=24, settle_cycles=400, after_cycles=300, tail=20):
    """Set dual-edge mode on a locked fallback loop at phases over a period.

    Returns the largest excursion of the rising-detector phase error from its settled
    fallback value, and how many phases end in the half-period state.
    """
    v_lock, _ = lock_point(params)
    start = {"va": v_lock, "vb": v_lock, "vi": v_lock, "phase_error_s": 0.0}
    locked = started(params, start, mode="fallback")
    locked.run(settle_cycles * params.period, inclusive=True)
    before = float(np.mean(nearest(locked.ref_rises[-tail - 1:-1], locked.fb_rises)))
    switch_time = locked.t
    for name in ("ref_rises", "samples", "fb_rises", "fb_rates", "fbb_rises"):
        setattr(locked, name, getattr(locked, name)[-4:])

    excursions = []
    states = []
    for k in range(phases):
        loop = copy.deepcopy(locked)
        loop.run(switch_time + k / phases * params.period)
        set_mode(loop, params, "dual")
        first = len(loop.ref_rises)
        loop.run(switch_time + (after_cycles + 1) * params.period)
        errors = nearest(loop.ref_rises[first:-1], loop.fb_rises)
        excursions.append(float(np.nanmax(np.abs(errors - before))) if np.all(np.isfinite(errors)) else math.inf)
        states.append(classify(params, errors[-tail:]))
    return {
        "excursion_ps": 1e12 * worst(excursions, "max"),
        "half_period": sum(state == "half_period" for state in states),
        "not_locked": sum(state != "locked" for state in states),
        "settled_fallback_ps": 1e12 * before,
        "excursions_ps": [1e12 * value for value in excursions],
        "states": states,
    }


def figures(params):
    """Small-signal figures in both modes, and the settled spur and lock times.

    A figure that the loop does not have is a FigureError in place of its value.
    """
    result = {}
    modes = ["dual", "fallback"] if params.mode == "dual" or params.icp_b > 0 else ["fallback"]
    for mode in modes:
        for key, value in small_signal(params, mode, partial=True).items():
            result[f"{key}_{mode}" if key in ("bw_mhz", "pm_deg", "crossover_mhz", "icp_ua") else key] = value
    result["bw_mhz"] = result[f"bw_mhz_{params.mode}"]
    result["pm_deg"] = result[f"pm_deg_{params.mode}"]

    for mode in modes:
        spur = settled(params, mode)
        result[f"spur_{mode}_dbc"] = spur["spur_dbc"]
        result[f"static_phase_error_{mode}_ps"] = spur["static_phase_error_ps"]
        timing = lock_time(params, mode)
        result[f"lock_{mode}_us"] = timing["lock_us"]
        result[f"lock_100ps_{mode}_us"] = timing["settle_us"]
    result["spur_dbc"] = result[f"spur_{params.mode}_dbc"]
    return result


def failed_figures(result, mode):
    """Figures of result missing in mode, or in neither mode's name."""
    other = "fallback" if mode == "dual" else "dual"
    return [key for key, value in result.items() if isinstance(value, FigureError) and other not in key]
