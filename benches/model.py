import os
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

# one BLAS thread for this process and the model workers, since the model's arrays are small and
# idle BLAS threads spin on cores that the ngspice runs need
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from blocks import control, fail, read, run_ngspice, sources  # noqa: E402
from daltwin import calibration, measure, spice  # noqa: E402
from daltwin.model import (ParameterError, enable_sweep, load_params, lock_time, mode_switch,  # noqa: E402
                           settled, small_signal)
from divider_check import analyse, check_divider, report  # noqa: E402

RATIOS = (16, 18, 20)
PERIOD = 1 / calibration.F_REF_HZ
CURVE_ENDS = (0.45, 1.35)
MISMATCH_SAMPLES = 10
MISMATCH_SEED = 1
BW_WINDOW = (2.0, 4.0)
PFD_EDGE = 150e-12
PFD_STEP = 10e-12
PFD_CYCLES = 2
# the band search splits each round's probes over two decks; a probe deck steps its settings in one
# transient, so this split fixes which probes share a deck and stays at two. every other ngspice run
# and the model processes take one of four slots, since a fault run has the machine's spare cores
# (one job at a time): at tt the block runs took 80 s and the six model files 74 s on four slots
# alone, against 143 s and 98 s on two slots in a fault's run beside the other faults
SEARCH_WORKERS = 2
SLOTS = 4
# settle and measure time of each curve point. the 0.45 V point is reached by a step down and
# settles several times slower than the others. a tap that the band search or gain measure has
# probed is taken from its table and left out of the run, so the run may step from the mid tap
# straight to 0.45 V and on to 1.35 V. those longer steps settle as far in the same times (within
# 90 ppm of the values reached by way of the taps, at tt, ss, -40 C and 125 C). note that a
# probe settles 10 ns after its step, so a shared tap reads up to 130 ppm from a curve's own
CURVE_TIMES = {"mid": (8e-9, 10e-9), "low": (18e-9, 10e-9), "bottom": (24e-9, 12e-9), "high": (14e-9, 10e-9),
               "top": (12e-9, 10e-9)}
CURVE_START = 6e-9
CURVE_POINTS = ("mid", "low", "bottom", "high", "top")
# pump b starts within 0.4 us at every corner, and its current is the same at 1.0 us as at 1.5 us
PUMP_START_RUN = 1.0e-6
# the mismatch samples are read at mid-rail only, where 10 mV steps of the output ramp suffice
MISMATCH_STEP = 20e-9
# the divider repeats every fb period once started, so two periods give its counts, delay and
# skew as three did
DIVIDER_PERIODS = 2
# band and trim are set once, at start-up, so a part calibrated at one end of the temperature
# range keeps them at the other
ENDS = {"cold": -40.0, "hot": 125.0}
DIRECTIONS = (("cold", "hot"), ("hot", "cold"))
MODES = ("dual", "fallback")


# detector timing with the pump as its load, reference and feedback in phase
def pfd_deck(env, cells, trim, name="pfd_timing"):
    vdd = env["vdd"]
    width = PERIOD / 2 - PFD_EDGE
    start = PERIOD / 4
    stop = start + (PFD_CYCLES + 0.3) * PERIOD
    lines = [
        "detector reset width",
        f".include {env['header']}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
    ]
    # both inputs through 100 Ohm into a kit inverter, inverted sources so the inverters give rising edges
    for node in ("ref", "fb"):
        lines += [f"V{node}_src {node}_src 0 pulse({vdd} 0 {start:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} "
                  f"{width:.6e} {PERIOD:.6e})",
                  f"R{node} {node}_src {node}_drive 100",
                  f"XM{node}_n {node} {node}_drive 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 "
                  "ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"XM{node}_p {node} {node}_drive vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"Cw_{node} {node} 0 8f"]
    lines += [
        f"Ven en_src 0 {vdd}", "Ren en_src en 1k",
        "Vhold hold_src 0 0", "Rhold hold_src hold 1k",
        "Xpfd vdd 0 ref fb en hold up upb dn dnb pfd",
        "Xbias vdd 0 vdd 0 0 0 pfix nfix icp_ref vpre bias", "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cw_icp icp_ref 0 20f",
        "Xcp vdd 0 up upb dn dnb vdd vdd trim5 trim4 trim3 trim2 trim1 trim0 icp_ref out cp",
        f"Vout out 0 {vdd / 2}",
        "Cw_up up 0 3f", "Cw_upb upb 0 3f", "Cw_dn dn 0 3f", "Cw_dnb dnb 0 3f",
        ".options method=trap klu",
    ]
    lines += sources("trim", 6, trim, vdd)
    probes = ["v(ref)", "v(up)", "v(dn)", "i(vout)"]
    lines += control(name, probes, [([], blocks.transient(PFD_STEP, stop))]) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    try:
        return pfd_timing(read(Path(env["dir"]) / f"{name}0.dat"), vdd)
    except ValueError as error:
        fail(f"{name}: {error}")


def pfd_timing(data, vdd):
    """Up and down pulse widths, their overlap and the net charge, at the last reference edge."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    if ref.size < 2:
        raise ValueError(f"only {ref.size} reference edges")
    edge = ref[-1]
    pulses = {}
    for node in ("up", "dn"):
        rises = measure.crossings(time, data[f"v({node})"], vdd / 2, "rise")
        falls = measure.crossings(time, data[f"v({node})"], vdd / 2, "fall")
        rises = rises[(rises > edge - 0.25 * PERIOD) & (rises < edge + 0.25 * PERIOD)]
        if rises.size != 1:
            raise ValueError(f"{rises.size} {node} pulses at the last reference edge")
        falls = falls[falls > rises[0]]
        if falls.size == 0 or falls[0] - rises[0] > 0.25 * PERIOD:
            raise ValueError(f"the {node} pulse does not end")
        pulses[node] = (rises[0], falls[0])
    overlap = min(pulses["up"][1], pulses["dn"][1]) - max(pulses["up"][0], pulses["dn"][0])

    # net charge over the last whole period; the pump sources current into the held output
    inside = (time >= edge - 0.5 * PERIOD) & (time <= edge + 0.25 * PERIOD)
    if time[-1] < edge + 0.25 * PERIOD - 1e-12:
        raise ValueError("the run ends before the last pulse has settled")
    charge = -float(np.trapezoid(data["i(vout)"][inside], time[inside]))
    return {
        "up_s": pulses["up"][1] - pulses["up"][0],
        "dn_s": pulses["dn"][1] - pulses["dn"][0],
        "overlap_s": overlap,
        "charge_c": charge,
    }


# divider delay from the divider check's own run
def divider_delays(workdir, vdd):
    data = read(Path(workdir) / "divider_check.dat")
    delays = {}
    for ratio in RATIOS:
        name = f"r{ratio}"
        try:
            found = analyse(data["time"], data[f"v(ck_{name})"], data[f"v(fb_{name})"], data[f"v(fb_b_{name})"],
                            vdd, ratio, periods=DIVIDER_PERIODS)
        except (KeyError, RuntimeError) as error:
            fail(f"divider delay at ratio {ratio}: {error}")
        delays[ratio] = delay_from_edges(found["ck_rise"], found["fb_rise"])
    return delays


def delay_from_edges(clock, out):
    """Median time from the latest clock rise to each output rise.

    fb carries no mark of the ring edge that moved it, so a delay longer than a ring period
    reads modulo that period (under a degree of phase margin at these bandwidths).
    """
    clock = np.sort(np.asarray(clock, dtype=float))
    delays = []
    for edge in np.asarray(out, dtype=float):
        before = clock[clock <= edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no clock edge before an output edge")
    return float(np.median(delays))


# ring curves and pumps
def curve_steps(taps):
    # down from the mid tap first, then up, so each step stays within the band's fine range
    return [taps["low"], CURVE_ENDS[0], taps["high"], CURVE_ENDS[1]]


def curve_volts(taps):
    return dict(zip(CURVE_POINTS, [taps["mid"]] + curve_steps(taps)))


def curve_run_points(taps, held):
    """(name, volts, settle, measure) of each point that the curve run steps through.

    held names the taps whose probes are in the table. The run always starts at the mid tap,
    unmeasured when it is held, and leaves out the other held taps.
    """
    volts = curve_volts(taps)
    points = []
    for name in CURVE_POINTS:
        if name == "mid" and name in held:
            points.append((name, volts[name], CURVE_START, 0.0))
        elif name not in held:
            points.append((name, volts[name], *CURVE_TIMES[name]))
    return points


def curve_values(points, measured, held):
    """Frequency at every curve point, from the run where it measured the point, else from held."""
    values = dict(held)
    for (name, _, _, measure_time), found in zip(points, measured, strict=True):
        if measure_time > 0:
            values[name] = found
    missing = [name for name in CURVE_POINTS if values.get(name) is None]
    if missing:
        fail(f"the ring curve has no value at the {missing[0]} point")
    return [values[name] for name in CURVE_POINTS]


def ring_curve(env, cells, band, table):
    taps = table.taps
    keys = {tap: table.key(band, taps[tap], taps[tap]) for tap in ("mid", "low", "high")}
    stored = table.held(keys.values())
    held = {tap: stored[key] for tap, key in keys.items() if key in stored}
    points = curve_run_points(taps, held)
    measured = blocks.ring_curve_timed(env, cells, band, [point[1:] for point in points], f"curve_band{band}")
    found = curve_values(points, measured, held)
    volts = list(curve_volts(taps).values())
    order = np.argsort(volts)
    return np.array(volts)[order], np.array(found)[order]


def pump_curve_set(env, cells, trims, name):
    """Dual and fallback pump curves at every trim, from one ngspice session, by (trim, fallback)."""
    keys = [(trim, fallback) for trim in trims for fallback in (False, True)]
    return dict(zip(keys, blocks.pump_curve_runs(env, cells, keys, name=name))) if keys else {}


def deviation(volts, current):
    # largest departure over the compliance range from the current at mid-rail
    middle = np.interp(0.5 * (volts[0] + volts[-1]), volts, current)
    return float(np.max(np.abs(current / middle - 1)))


def pump_figures(volts, curves, fallback):
    pair = curves[0]
    sides = [pair["a"]["up"], pair["a"]["dn"]] + ([] if fallback else [pair["b"]["up"], pair["b"]["dn"]])
    return max(deviation(volts, side) for side in sides)


def updn_three_sigma(volts, curves, at):
    # pump A's own up-against-down share over the samples, of its own current
    shares = []
    for pair in curves:
        up, dn = (float(np.interp(at, volts, pair["a"][side])) for side in ("up", "dn"))
        shares.append((up - dn) / (0.5 * (up + dn)))
    return blocks.three_sigma(shares)


# parameter files
def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f"{float(value):.9g}"


def write_params(path, table):
    lines = ["# written by benches/model.py from the block runs at this corner"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def channel_params(corner, ratio, mode, env, ring, pumps, mismatch, blocks_found, tag=""):
    """Model parameters of one channel and mode from the block runs.

    Pump B's start-up goes in only when blocks_found holds it.
    """
    volts, nominal = pumps
    pair = nominal[0]
    if mode == "dual":
        # pump A up by half the 3 sigma A-against-B mismatch and pump B down by half, as the loop runs
        up_a = pair["a"]["up"] * (1 + mismatch["a_b"] / 2)
        up_b = pair["b"]["up"] * (1 - mismatch["a_b"] / 2)
        dn_a, dn_b = pair["a"]["dn"], pair["b"]["dn"]
    else:
        # pump A alone, its own 3 sigma up-against-down mismatch added to up
        up_a = pair["a"]["up"] * (1 + mismatch["up_dn"])
        dn_a = pair["a"]["dn"]
        up_b = dn_b = np.zeros_like(volts)
    middle = env["vdd"] / 2
    icp_a = float(np.interp(middle, volts, 0.5 * (up_a + dn_a)))
    icp_b = float(np.interp(middle, volts, 0.5 * (up_b + dn_b)))
    ring_v, ring_hz = ring
    kv = float(np.interp(middle, ring_v, np.gradient(ring_hz, ring_v)))
    lf, pfd, divider, release = (blocks_found[key] for key in ("lf", "pfd", "divider", "release"))
    starts = {}
    if "pump_start" in blocks_found:
        starts = {"pump_b_up_start_s": blocks_found["pump_start"][ratio]["up_s"],
                  "pump_b_dn_start_s": blocks_found["pump_start"][ratio]["dn_s"]}
    return {
        "name": f"{corner}_n{ratio}_{mode}" + (f"_{tag}" if tag else ""),
        "mode": mode,
        "n": ratio,
        "f_ref_hz": calibration.F_REF_HZ,
        "icp_a": icp_a,
        "icp_b": icp_b,
        "r_ohm": lf["r_ohm"],
        "c1_f": lf["c1_f"],
        "c2_f": lf["c2_loaded_f"],
        "kv_hz_per_v": kv,
        "ring_v": list(ring_v),
        "ring_hz": list(ring_hz),
        "pump_v": list(volts),
        "pump_up_a": list(up_a),
        "pump_dn_a": list(dn_a),
        "pump_up_b": list(up_b),
        "pump_dn_b": list(dn_b),
        "pump_edge_gain": blocks_found["edge_gain"],
        **starts,
        "reset_width_s": 0.5 * (pfd["up_s"] + pfd["dn_s"]),
        "div_delay_s": divider["delay"][ratio],
        "skew_s": 1e-12 * divider["counts"][ratio]["skew_ps"],
        "ref_duty": env["duty"],
        "vdd": env["vdd"],
        "r_preset_ohm": lf["r_preset_ohm"],
        "r_gate_ohm": lf["r_gate_ohm"],
        "release_tap": release["tap"] / env["vdd"],
        "release_va": release["va"],
        "release_vb": release["vb"],
        "release_vi": release["vi"],
    }


def run_model(path, sweeps):
    """Model figures of one parameter file, in its own mode."""
    params = load_params(path)
    mode = params.mode
    found = small_signal(params, mode)
    result = {"bw_mhz": found["bw_mhz"], "pm_deg": found["pm_deg"], "kv_mhz_per_v": found["kv_mhz_per_v"],
              "v_lock_v": found["v_lock_v"]}
    result["spur_dbc"] = settled(params, mode)["spur_dbc"]
    result["lock_us"] = lock_time(params, mode, settling=False)["lock_us"]
    if sweeps:
        result["false_locks"] = enable_sweep(params, mode)["false_locks"]
        if mode == "dual":
            switch = mode_switch(params)
            result["switch_excursion_ps"] = switch["excursion_ps"]
            result["switch_half_period"] = switch["half_period"]
            result["switch_not_locked"] = switch["not_locked"]
    return result


def bw_worst(values, window=BW_WINDOW):
    """The value furthest outside the window or, if all are inside, the one nearest an edge."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        fail(f"bandwidths {values.tolist()} are missing or not finite")
    margins = np.minimum(values - window[0], window[1] - values)
    return float(values[int(np.argmin(margins))])


# band and trim at one end of the temperature range, the loop at the other
def header_temperature(header):
    try:
        found = spice.TEMPERATURE.findall(Path(header).read_text())
    except OSError as error:
        fail(f"the model header cannot be read: {error}")
    if len(found) != 1:
        fail(f"{header} holds {len(found)} .temp lines, not one")
    try:
        return float(found[0].split()[1])
    except ValueError:
        fail(f"{header} sets {found[0].strip()!r}, not a temperature")


def end_environment(env, name, temp):
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.header_at(env["header"], temp, folder)
    except RuntimeError as error:
        fail(str(error))
    return dict(env, header=header, dir=folder)


def calibrate(env, cells, where):
    """The logic's band search and gain measure of every ratio on the ring of env's header."""
    taps = blocks.tap_voltages(env, cells)
    table = blocks.RingTable(env, cells, taps, workers=SEARCH_WORKERS, sessions=True)
    searches = blocks.band_searches(env, cells, RATIOS, table)
    gains = {ratio: blocks.gain_measure(env, cells, searches[ratio]["band"], ratio, table) for ratio in RATIOS}
    table.close()
    for ratio, gain in gains.items():
        if gain["trim"] is None:
            fail(f"the gain measure at ratio {ratio} reads D = {gain['difference']} at {where}, which is cal_fail")
    return {"env": env, "table": table, "bands": {ratio: searches[ratio]["band"] for ratio in RATIOS},
            "gains": gains}


def swing_cases(ends):
    """Band and trim of every channel, mode and direction (calibrated end, running end)."""
    cases = {}
    for first, other in DIRECTIONS:
        if other not in ends:
            fail(f"no calibration at the {other} end")
        for ratio in RATIOS:
            try:
                band, trim = ends[first]["bands"][ratio], ends[first]["gains"][ratio]["trim"]
            except KeyError:
                fail(f"no band or trim at ratio {ratio} from the {first} end")
            if trim is None:
                fail(f"no trim at ratio {ratio} from the {first} end")
            for mode in MODES:
                cases[(ratio, mode, first, other)] = {"band": band, "trim": trim}
    return cases


def swing_curves(cases, ends, corner, corner_bands):
    """The calibration whose ring runs each (running end, band) curve, None where the corner's own curve serves."""
    needed = {}
    for other, band in sorted({(other, case["band"]) for (_, _, _, other), case in cases.items()}):
        needed[(other, band)] = None if ends[other] is corner and band in corner_bands else ends[other]
    return needed


def case_name(key):
    ratio, mode, first, other = key
    return f"bw_swing_{mode}_n{ratio}_{first}_to_{other}_mhz"


def swing_lines(cases, bandwidths, lost):
    """Printed lines of every case and of bw_swing_mhz, the case nearest a bound.

    A case in lost holds the reason the loop has no bandwidth there (it cannot lock, say), and
    then bw_swing_mhz is left unprinted, so the row is not measured.
    """
    missing = [key for key in cases if key not in bandwidths and key not in lost]
    if missing:
        fail(f"{case_name(missing[0])} was not computed")
    lines = []
    for key in cases:
        if key in lost:
            lines.append(f"{case_name(key)} has no value: {lost[key]}")
        else:
            lines.append(f"{case_name(key)} = {bandwidths[key]:.4f}")
    if lost:
        lines.append(f"bw_swing_mhz is not given, since {len(lost)} of {len(cases)} cases have no bandwidth")
    else:
        lines.append(f"bw_swing_mhz = {bw_worst([bandwidths[key] for key in cases]):.4f}")
    return lines


def main():
    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    env = blocks.environment()
    if "duty" not in env:
        fail("SIGNOFF_REF_DUTY is not set")
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    cells = blocks.cell_library(env["netlist"], {}, env["dir"])
    found = {}

    # every ngspice run of the bench takes one of the slots, so that the divider check and the
    # filter fill those that the band search's rounds leave idle
    blocks.SLOTS = threading.BoundedSemaphore(SLOTS)
    pool = ThreadPoolExecutor(max_workers=16)
    divider_dir = env["dir"] / "divider"
    divider_dir.mkdir(exist_ok=True)
    divider = pool.submit(check_divider, env["header"], cells, divider_dir, vdd, fastest=False,
                          duty=env.get("duty", 0.5), periods=DIVIDER_PERIODS)
    filter_job = pool.submit(blocks.filter_values, env, cells)

    # band search and trim at each end of the temperature range that the corner is not at,
    # in their own folders beside the corner's runs
    corner_temp = header_temperature(env["header"])
    end_jobs = {name: pool.submit(calibrate, end_environment(env, name, temp), cells, f"{temp:g} C")
                for name, temp in ENDS.items() if temp != corner_temp}

    # band search, each round's probes split over two decks. the gain measure and trim take the
    # probes the search already made
    corner = calibrate(env, cells, env["corner"])
    search_wall = time.time() - start_wall
    taps, table, gains = corner["table"].taps, corner["table"], corner["gains"]
    chosen = corner["bands"]
    trims = sorted({gain["trim"] for gain in gains.values()})

    # filter first, since the pump's charge per edge takes the ring's input on va from it
    found["lf"] = filter_job.result()
    ring_input = found["lf"]["c2_loaded_f"] - found["lf"]["c2_f"]

    # ring curves, the pumps at every commanded trim, the detector and the preset, longest runs first
    bands = sorted(set(chosen.values()))
    curve_jobs = {band: pool.submit(ring_curve, env, cells, band, table) for band in bands}
    mismatch_job = pool.submit(blocks.pump_mismatch, env, cells, trims[0], MISMATCH_SAMPLES, MISMATCH_SEED,
                               step=MISMATCH_STEP)
    preset_job = pool.submit(blocks.preset_sequence, env, cells, gains[20]["trim"], calibration.ACQUIRE_WAIT_CYCLES)
    pfd_job = pool.submit(pfd_deck, env, cells, gains[20]["trim"])
    edge_job = pool.submit(blocks.pump_edge_gain, env, cells, gains[20]["trim"], ring_input)
    start_job = pool.submit(blocks.pump_start_runs, env, cells, trims, "pump_start", PUMP_START_RUN)
    pump_job = pool.submit(pump_curve_set, env, cells, trims, "pump_curves")

    # ring curves at the running end for the bands chosen at the other, and pump curves at their
    # trims. the pump, filter, detector, divider and preset are taken at the corner's temperature.
    # the pump's reference is V/R on res_xhigh_po, which the kit's model holds flat over
    # temperature, but the pump's own current at tt is still about 2% lower at -40 C and 2% higher
    # at 125 C than at 27 C
    ends = {name: corner if temp == corner_temp else end_jobs[name].result() for name, temp in ENDS.items()}
    cases = swing_cases(ends)
    swing_curve_jobs = {}
    for (other, band), end in swing_curves(cases, ends, corner, curve_jobs).items():
        swing_curve_jobs[(other, band)] = curve_jobs[band] if end is None else \
            pool.submit(ring_curve, end["env"], cells, band, end["table"])
    swing_trims = sorted({case["trim"] for case in cases.values()} - set(trims))
    swing_pump_job = pool.submit(pump_curve_set, env, cells, swing_trims, "pump_curves_swing")
    curves = {band: job.result() for band, job in curve_jobs.items()}
    mismatch = mismatch_job.result()
    pumps = pump_job.result()
    starts = start_job.result()
    found["pfd"] = pfd_job.result()
    sequence = preset_job.result()
    edge = edge_job.result()
    try:
        checked = divider.result()
    except RuntimeError as error:
        fail(f"divider check failed: {error}")

    # a miscount is a figure, but the model needs fb at every ratio at 1.0 GHz
    stopped = [ratio for ratio, entry in checked["counts"].items() if entry["skew_ps"] is None]
    if stopped:
        for line in report(checked):
            print(line)
        fail(f"the divider gives no whole fb period at ratio {stopped[0]} at 1.0 GHz")
    found["divider"] = {"counts": checked["counts"], "delay": divider_delays(env["dir"] / "divider", vdd)}

    # block figures
    block_wall = time.time() - start_wall
    lf = found["lf"]
    print(f"lf_r_kohm = {1e-3 * lf['r_ohm']:.3f}")
    print(f"lf_c1_pf = {1e12 * lf['c1_f']:.4f}")
    print(f"lf_c2_pf = {1e12 * lf['c2_f']:.4f}")
    print(f"lf_c2_loaded_pf = {1e12 * lf['c2_loaded_f']:.4f}")
    print(f"preset_gate_kohm = {1e-3 * lf['r_gate_ohm']:.3f}")
    print(f"preset_tap_kohm = {1e-3 * lf['r_preset_ohm']:.3f}")
    for tap, volts in taps.items():
        print(f"tap_{tap}_v = {volts:.5f}")
    pfd = found["pfd"]
    print(f"pfd_up_ps = {1e12 * pfd['up_s']:.2f}")
    print(f"pfd_dn_ps = {1e12 * pfd['dn_s']:.2f}")
    print(f"pfd_overlap_ps = {1e12 * pfd['overlap_s']:.2f}")
    # the pump's own current at mid-rail, not the commanded one, since the unit moves with the corner
    volts, nominal = pumps[(gains[20]["trim"], False)]
    icp_20 = float(np.interp(vdd / 2, volts, 0.5 * (nominal[0]["a"]["up"] + nominal[0]["a"]["dn"])))
    print(f"pump_unit_ua = {1e6 * icp_20 / (1 + gains[20]['trim']):.4f}")
    print(f"pump_q_edge_pct = {100 * pfd['charge_c'] / (icp_20 * pfd['overlap_s']):.3f}")
    found["edge_gain"] = blocks.edge_share(edge["gain_a"], volts, nominal[0]["a"], vdd / 2)
    print(f"pump_edge_gain_pct = {100 * found['edge_gain']:.1f}")
    found["pump_start"] = {ratio: starts[gains[ratio]["trim"]] for ratio in RATIOS}
    for trim, start in sorted(starts.items()):
        print(f"pump_b_start_up_t{trim}_us = {1e6 * start['up_s']:.4f}")
        print(f"pump_b_start_dn_t{trim}_us = {1e6 * start['dn_s']:.4f}")
    print(f"pump_b_start_us = {1e6 * max(start['start_s'] for start in starts.values()):.4f}")
    for ratio in RATIOS:
        print(f"div{ratio}_delay_ps = {1e12 * found['divider']['delay'][ratio]:.1f}")

    for ratio in RATIOS:
        band, gain = chosen[ratio], gains[ratio]
        print(f"band_n{ratio} = {band}")
        print(f"count_d_n{ratio} = {gain['difference']}")
        print(f"trim_n{ratio} = {gain['trim']}")
        # from the curve, which holds the mid tap even where the search never probed it (band 0)
        f_mid = float(np.interp(taps["mid"], *curves[band]))
        print(f"band_offset_n{ratio}_pct = {100 * (f_mid / (ratio * calibration.F_REF_HZ) - 1):.3f}")

    shares = np.array(mismatch["samples"])
    a_b = mismatch["three_sigma"]
    up_dn = updn_three_sigma(mismatch["volts"], mismatch["curves"], vdd / 2)
    print(f"pump_mismatch_3sigma_pct = {100 * a_b:.3f}")
    print(f"pump_mismatch_mean_pct = {100 * float(np.mean(shares)):.3f}")
    print(f"pump_mismatch_trim = {trims[0]}")
    print(f"pump_updn_3sigma_pct = {100 * up_dn:.3f}")
    print(f"pump_dev_dual_pct = {100 * max(pump_figures(*pumps[(t, False)], False) for t in trims):.3f}")
    print(f"pump_dev_fallback_pct = {100 * max(pump_figures(*pumps[(t, True)], True) for t in trims):.3f}")

    wait = calibration.ACQUIRE_WAIT_CYCLES
    release = {node: sequence["settled"][node] + blocks.error_at(sequence, wait, node) for node in ("va", "vb", "vi")}
    release["tap"] = sequence["settled"]["vi"]
    found["release"] = release
    print(f"preset_wait_cycles = {wait}")
    print(f"preset_vi_error_mv = {1e3 * (release['vi'] - release['tap']):.3f}")

    # parameter files and the model, one process a slot
    files = {}
    for ratio in RATIOS:
        band, trim = chosen[ratio], gains[ratio]["trim"]
        ring = curves[band]
        for mode in ("dual", "fallback"):
            table_params = channel_params(env["corner"], ratio, mode, env, ring, pumps[(trim, mode == "fallback")],
                                          {"a_b": a_b, "up_dn": up_dn}, found)
            path = env["dir"] / f"model_n{ratio}_{mode}.toml"
            write_params(path, table_params)
            files[(ratio, mode)] = path
    # each model process holds a slot, so that it shares the slots with the divider run
    with ProcessPoolExecutor(max_workers=SLOTS) as processes:
        def in_slot(path):
            with blocks.SLOTS:
                return processes.submit(run_model, path, True).result()

        jobs = {key: pool.submit(in_slot, path) for key, path in files.items()}
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except ParameterError as error:
                fail(f"the model cannot run {files[key]}: {error}")

    # swing cases, small signal alone. their files leave pump B's start-up out rather than
    # take it at another trim, since small_signal does not read it
    swing_pumps = {**pumps, **swing_pump_job.result()}
    swing_found = {key: value for key, value in found.items() if key != "pump_start"}
    swing, lost = {}, {}
    for key, case in cases.items():
        ratio, mode, first, other = key
        ring = swing_curve_jobs[(other, case["band"])].result()
        table_params = channel_params(env["corner"], ratio, mode, env, ring,
                                      swing_pumps[(case["trim"], mode == "fallback")],
                                      {"a_b": a_b, "up_dn": up_dn}, swing_found, tag=f"{first}_to_{other}")
        path = env["dir"] / f"swing_n{ratio}_{mode}_{first}_to_{other}.toml"
        write_params(path, table_params)
        try:
            params = load_params(path)
        except ParameterError as error:
            fail(f"the model cannot read {path}: {error}")
        # a loop that cannot lock on this ring is a result of the case, not a fault of the bench
        try:
            swing[key] = small_signal(params, params.mode)["bw_mhz"]
        except ParameterError as error:
            lost[key] = str(error)

    # the divider's miscount figure belongs to the divider bench, which also runs the fastest setting
    pool.shutdown()
    for line in report(checked):
        if not line.startswith("divider_errors ="):
            print(line)
    print(f"search_wall_s = {search_wall:.1f}")
    print(f"block_wall_s = {block_wall:.1f}")

    # per channel, for the datasheet
    for (ratio, mode), result in sorted(results.items()):
        for key in ("bw_mhz", "pm_deg", "spur_dbc", "lock_us", "false_locks"):
            name = key.replace("_", f"_{mode}_n{ratio}_", 1) if key != "false_locks" else f"false_locks_{mode}_n{ratio}"
            print(f"{name} = {result[key]:.4g}" if isinstance(result[key], float) else f"{name} = {result[key]}")
        if mode == "dual":
            print(f"kv_n{ratio}_mhz_per_v = {result['kv_mhz_per_v']:.2f}")
            print(f"v_lock_n{ratio}_v = {result['v_lock_v']:.4f}")
            print(f"switch_excursion_n{ratio}_ps = {result['switch_excursion_ps']:.2f}")
            print(f"switch_half_period_n{ratio} = {result['switch_half_period']}")

    # rows
    dual = [results[(ratio, "dual")] for ratio in RATIOS]
    fallback = [results[(ratio, "fallback")] for ratio in RATIOS]
    print(f"spur_0g8_dbc = {results[(16, 'dual')]['spur_dbc']:.2f}")
    print(f"spur_0g9_dbc = {results[(18, 'dual')]['spur_dbc']:.2f}")
    print(f"spur_1g0_model_dbc = {results[(20, 'dual')]['spur_dbc']:.2f}")
    print(f"spur_fallback_dbc = {measure.worst([r['spur_dbc'] for r in fallback], 'max'):.2f}")
    for mode, group in (("dual", dual), ("fallback", fallback)):
        bws = [r["bw_mhz"] for r in group]
        print(f"bw_{mode}_mhz = {bw_worst(bws):.4f}")
        print(f"bw_{mode}_min_mhz = {min(bws):.4f}")
        print(f"bw_{mode}_max_mhz = {max(bws):.4f}")
        print(f"pm_{mode}_deg = {measure.worst([r['pm_deg'] for r in group], 'min'):.2f}")
        print(f"lock_{mode}_us = {measure.worst([r['lock_us'] for r in group], 'max'):.3f}")
        print(f"false_locks_{mode} = {sum(r['false_locks'] for r in group)}")
    print(f"switch_excursion_ps = {measure.worst([r['switch_excursion_ps'] for r in dual], 'max'):.2f}")
    print(f"switch_half_period = {sum(r['switch_half_period'] for r in dual)}")
    print(f"switch_not_locked = {sum(r['switch_not_locked'] for r in dual)}")

    for name in ENDS:
        for ratio in RATIOS:
            print(f"band_n{ratio}_{name} = {ends[name]['bands'][ratio]}")
            print(f"count_d_n{ratio}_{name} = {ends[name]['gains'][ratio]['difference']}")
            print(f"trim_n{ratio}_{name} = {ends[name]['gains'][ratio]['trim']}")
    for line in swing_lines(cases, swing, lost):
        print(line)
    print(f"model_wall_s = {time.time() - start_wall:.1f}")
    print(f"model_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")


if __name__ == "__main__":
    main()
