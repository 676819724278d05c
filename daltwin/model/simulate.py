from dataclasses import dataclass

import numpy as np

from .loop import OFF, CurvePump, CurveRing, LinearRing, Loop, Network, Pump
from .params import Curve, ParameterError

START_KEYS = {"va", "vb", "vi", "phase_error_s", "freq_error"}


@dataclass
class Trace:
    times: np.ndarray
    phase_error: np.ndarray
    phase_error_b: np.ndarray
    va: np.ndarray
    vb: np.ndarray
    vi: np.ndarray
    good: np.ndarray
    fb_edges: np.ndarray
    out_edges: np.ndarray


def pumps(params, mode):
    """Pumps A and B as they run in mode; pump A doubles in fallback and pump B is off."""
    scale = {("dual", "fallback"): 2.0, ("fallback", "dual"): 0.5}.get((params.mode, mode), 1.0)
    gain = params.pump_edge_gain
    if mode == "dual" and params.icp_b <= 0:
        raise ParameterError("dual mode needs icp_b")
    if params.has_pump_curves:
        v = params.pump_v
        pump_a = CurvePump(Curve(v, params.pump_up_a), Curve(v, params.pump_dn_a), gain * scale)
        pump_b = CurvePump(Curve(v, params.pump_up_b), Curve(v, params.pump_dn_b), gain)
    else:
        m = params.up_dn_mismatch
        pump_a = Pump(gain * scale * params.icp_a * (1 + m / 2), gain * scale * params.icp_a * (1 - m / 2))
        pump_b = Pump(gain * params.icp_b * (1 + m / 2), gain * params.icp_b * (1 - m / 2))
    return pump_a, pump_b if mode == "dual" else OFF


def ring(params, scale=1.0):
    if params.has_ring_curve:
        return CurveRing(Curve(params.ring_v, params.ring_hz), scale)
    return LinearRing(params.target, params.kv_hz_per_v, 0.5 * params.vdd, scale)


def engine(params, record_edges=False, lanes=None):
    network = Network(params.r_ohm, params.c1_f, params.c2_f, params.r_preset_ohm, params.r_gate_ohm)
    return Loop(network, params.period, params.ref_duty, params.reset_width_s, params.div_delay_s,
                params.skew_s, params.retime, params.retime_delay_s, params.max_step_s, record_edges, lanes)


def set_mode(loop, params, mode):
    # pump B's mirrors start from off only when dual is set on a running fallback loop
    kit = loop.kit
    starting = loop.b_off if mode == "dual" else False
    loop.pump_a, loop.pump_b = pumps(params, mode)
    loop.b_off = kit.full(mode != "dual")
    if kit.any(starting):
        loop.b_enabled_at = kit.where(starting, loop.t, loop.b_enabled_at)
        loop.b_start = (params.pump_b_up_start_s, params.pump_b_dn_start_s)
    loop.request(loop.a, True)
    loop.request(loop.b, mode == "dual")


def started(params, start, mode=None, record_edges=False):
    """Loop at the reference falling edge before time 0, detectors requested, fb placed."""
    unknown = sorted(set(start) - START_KEYS)
    if unknown:
        raise ParameterError(f"unknown start key {unknown[0]!r}")
    missing = sorted({"va", "vb", "vi"} - set(start))
    if missing:
        raise ParameterError(f"start needs {missing[0]}")
    error = float(start.get("phase_error_s", 0.0))
    if not abs(error) < 0.5 * params.period:
        raise ParameterError(f"phase_error_s = {error} is not within half a reference period")

    loop = engine(params, record_edges)
    loop.ring = ring(params)
    x = (float(start["va"]), float(start["vb"]), float(start["vi"]))
    if "freq_error" in start:
        f, _, _ = loop.ring.rate(x[0], x[1])
        loop.ring.scale = params.target * (1 + float(start["freq_error"])) / f
    loop.start((params.ref_duty - 1) * params.period, x, 0.0, params.n)
    loop.place_fb(error)
    set_mode(loop, params, mode or params.mode)
    return loop


def simulate(params, cycles, start, record_edges=True):
    """Run cycles reference periods from start; see Trace."""
    if cycles < 1:
        raise ParameterError("cycles must be 1 or more")
    loop = started(params, start, record_edges=record_edges)
    loop.run((cycles - 0.5) * params.period)
    return trace(params, loop, cycles)


def trace(params, loop, cycles=None):
    rises = np.array(loop.ref_rises)
    samples = np.array(loop.samples).reshape(-1, 3)
    if cycles is not None:
        rises, samples = rises[:cycles], samples[:cycles]
    falls = rises + params.ref_duty * params.period
    return Trace(
        times=rises,
        phase_error=nearest(rises, loop.fb_rises),
        phase_error_b=nearest(falls, loop.fbb_rises),
        va=samples[:, 0],
        vb=samples[:, 1],
        vi=samples[:, 2],
        good=good_flags(params, rises, loop.fb_rises, loop.fb_rates),
        fb_edges=np.array(loop.fb_rises),
        out_edges=np.array(loop.out_edges),
    )


def nearest(ref_edges, fb_edges):
    """Nearest fb edge minus each reference edge, nan where there is no fb edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        return np.full(ref_edges.shape, np.nan)
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    return np.where(np.abs(late) < np.abs(early), late, early)


def good_flags(params, ref_edges, fb_edges, fb_rates):
    """win captured at each reference rising edge: an fb rise within the window around it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    rates = np.asarray(fb_rates, dtype=float)
    if fb_edges.size == 0:
        return np.zeros(ref_edges.shape, dtype=bool)
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    good = np.zeros(ref_edges.shape, dtype=bool)
    for index in (after, np.clip(after - 1, 0, fb_edges.size - 1)):
        lag = ref_edges - fb_edges[index]
        good |= (lag >= -params.win_open_periods / rates[index]) & (lag <= params.win_close_periods / rates[index])
    return good
