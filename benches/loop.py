import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from daltwin import measure, spice  # noqa: E402
from divider_check import check_divider  # noqa: E402

CELLS = ["refrx", "pfd", "cp", "lf", "vco", "div", "bias", "obuf"]
F_REF = 50e6
PERIOD = 1 / F_REF
RATIO = 20
TARGET = RATIO * F_REF
TRIM = 16
OFFSET = 5e-9
LOCK_OFFSET = 10e-12
SETTLE = 1.8e-6
WINDOW_CYCLES = 10
RING_STEP = 20e-12
SETTLE_STEP = 100e-12
FINE_STEP = 5e-12
EDGE = 200e-12
UP_SKEW = 0.025
PROBE_STOP = 14e-9
PROBE_FROM = 4e-9
FIT_SPAN = 0.15
TRIAL_CYCLES = 6
STAND_INS = ROOT / "benches" / "behavioural"


def parse_args():
    parser = argparse.ArgumentParser()
    parser.add_argument("--release", choices=["ref_high", "after_fall"], default="ref_high",
                        help="where in the reference cycle the preset is released")
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone instead of the two-run method")
    parser.add_argument("--behavioural", default="",
                        help="with --full: comma-separated blocks taken from benches/behavioural")
    return parser.parse_args()


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "duty": float(os.environ["SIGNOFF_REF_DUTY"]),
        }
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set")


def subcircuits(text):
    return {match.group(1).lower(): match.group(0)
            for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)}


def cell_library(netlist, swaps, workdir, name="cells"):
    # transistor cells from the netlist, with the named cells swapped for stand-ins
    text = netlist.read_text()
    circuits = subcircuits(text)
    for cell in CELLS:
        if cell not in circuits and cell not in swaps:
            sys.exit(f"loop: cell {cell} is missing from {netlist}")
    for cell, folder in swaps.items():
        if cell in circuits:
            text = text.replace(circuits[cell], "")
        text += "\n" + (folder / f"{cell}.spice").read_text()
    path = workdir / f"{name}.spice"
    path.write_text(text + "\n")
    return path


def run_ngspice(deck):
    try:
        spice.run(deck)
    except RuntimeError as error:
        sys.exit(f"loop: {error}")


def sources(name, bits, value, vdd):
    # logic-driven pins reach the IP through 1 kOhm, as from a standard cell
    lines = []
    for bit in range(bits - 1, -1, -1):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"V{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return lines


def control(data_name, probes, runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(probes)]
    for index, (alters, analysis) in enumerate(runs):
        lines += alters + [analysis, f"wrdata {data_name}{index}.dat " + " ".join(probes)]
    return lines + ["quit", ".endc"]


def transient(step, stop):
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def read(workdir, name):
    try:
        return measure.read_wrdata(workdir / name)
    except ValueError as error:
        sys.exit(f"loop: {error}")


def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


# ring probes: ring with its real taps and bias, controls held by sources
def probe_deck(env, cells, settings, name, stop=PROBE_STOP, retry=True):
    vdd = env["vdd"]
    lines = [
        "ring probe",
        f".include {env['header']}",
        f".include {cells}",
        f".include {ROOT / 'benches' / 'serializer_load.spice'}",
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd 0 0 nbias icp_ref vpre bias",
        "Xvco vdd 0 va vb band4 band3 band2 band1 band0 nbias vdd ck_out ck_div vco",
        "Xdiv vdd 0 ck_div 0 vdd 0 fb fb_b fb_clk win good div",
        "Xobuf vdd 0 ck_out vdd clk_out obuf",
        "Xload vdd 0 clk_out serializer_load",
        "Cw_nbias nbias 0 20f", "Cw_ck_out ck_out 0 5f", "Cw_ck_div ck_div 0 5f",
        "Cw_fb fb 0 13f", "Cw_fb_b fb_b 0 13f", "Cfb_clk fb_clk 0 10f", "Cwin win 0 5f", "Cgood good 0 5f",
        f"Vva va_src 0 {vdd / 2}", "Rva va_src va 1k",
        f"Vvb vb_src 0 {vdd / 2}", "Rvb vb_src vb 1k",
        "Cicp icp_ref 0 20f",
    ]
    lines += sources("band", 5, 0, vdd)
    # a defined start, so the ring does not wait on its metastable point
    lines += [".ic v(xvco.n1)=0", ".options method=trap klu"]
    runs = []
    for band, volts in settings:
        alters = [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(5)]
        alters += [f"alter vva dc={volts}", f"alter vvb dc={volts}"]
        runs.append((alters, transient(RING_STEP, stop)))
    lines += control(name, ["v(ck_out)"], runs) + [".end"]
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    found = []
    for index in range(len(settings)):
        data = read(env["dir"], f"{name}{index}.dat")
        edges = rising(data, "v(ck_out)", env["vdd"])
        edges = edges[edges > PROBE_FROM]
        found.append(measure.frequency(edges) if edges.size >= 5 else None)

    # the slowest bands at ss need a longer look
    slow = [index for index, value in enumerate(found) if value is None]
    if slow and retry:
        again = probe_deck(env, cells, [settings[index] for index in slow], f"{name}_long",
                           stop=2.5 * stop, retry=False)
        for index, value in zip(slow, again):
            found[index] = value
    if any(value is None for value in found):
        sys.exit(f"loop: ring does not run at {settings[found.index(None)]}")
    return found


def ring_fit(env, cells):
    # binary bank: 1/f is close to linear in the code, so two sweeps find the band
    mid = env["vdd"] / 2
    codes = [0, 10, 20, 31]
    coarse = probe_deck(env, cells, [(code, mid) for code in codes], "probe_coarse")
    slope, intercept = np.polyfit(codes, 1 / np.array(coarse), 1)
    guess = int(np.clip(round((1 / TARGET - intercept) / slope), 1, 30))
    near = [guess - 1, guess, guess + 1]
    fine = probe_deck(env, cells, [(code, mid) for code in near], "probe_band")
    table = dict(zip(codes, coarse)) | dict(zip(near, fine))
    band = min(table, key=lambda code: abs(table[code] - TARGET))

    # quadratic in the common control around the mid tap, for the fitted ring
    volts = [mid - FIT_SPAN, mid + FIT_SPAN]
    sides = probe_deck(env, cells, [(band, level) for level in volts], "probe_fit")
    k2, k1, f0 = np.polyfit([-FIT_SPAN, 0.0, FIT_SPAN], [sides[0], table[band], sides[1]], 2)
    return band, {"f0": f0, "k1": k1, "k2": k2, "v_mid": mid}


# closed loop
def pll_line():
    # pump A up and pump B down by half the A-against-B budget
    skew = f" up_skew_a={UP_SKEW} up_skew_b={-UP_SKEW}"
    return ("Xpll vdd 0 ref_in clk_out ref_clk fb_clk good band4 band3 band2 band1 band0 "
            "trim5 trim4 trim3 trim2 trim1 trim0 ratio1 ratio0 dual preset tap1 tap0 en "
            f"daltwin_pll{skew}")


def loop_deck(env, cells, band, ref_delay, preset, stop, step, fine_from, initial,
              probes, name, load=True, params=None, tap=0):
    vdd = env["vdd"]
    high = env["duty"] * PERIOD - EDGE
    lines = [
        "daltwin loop",
        f".include {env['header']}",
        f".include {cells}",
        f".include {ROOT / 'analog' / 'daltwin_pll.spice'}",
        f"Vdd vdd 0 {vdd}",
        pll_line(),
        "* reference through 50 Ohm with real edges",
        f"Vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD:.6e})",
        "Rref ref_src ref_in 50",
        "Cref_clk ref_clk 0 10f", "Cfb_clk fb_clk 0 10f", "Cgood good 0 5f",
    ]
    if load:
        lines += [f".include {ROOT / 'benches' / 'serializer_load.spice'}",
                  "Xload vdd 0 clk_out serializer_load"]
    lines += sources("band", 5, band, vdd)
    lines += sources("trim", 6, TRIM, vdd)
    lines += sources("ratio", 2, 2, vdd)
    lines += sources("tap", 2, tap, vdd)
    lines += [f"Vdual dual_src 0 {vdd}", "Rdual dual_src dual 1k",
              f"Ven en_src 0 {vdd}", "Ren en_src en 1k",
              f"Vpreset preset_src 0 {preset}", "Rpreset preset_src preset 1k"]
    if fine_from < stop:
        # breakpoints every fine step over the spur window, since .tran has one maximum step
        lines += [f"Vfine fine 0 pulse(0 1 {fine_from:.6e} {FINE_STEP / 2:.3e} {FINE_STEP / 2:.3e} 0 "
                  f"{FINE_STEP:.3e})", "Rfine fine 0 1k"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value:.6e}")
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    lines += [".options method=trap klu"]
    lines += control(name, probes, [([], transient(step, stop))]) + [".end"]
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    return read(env["dir"], f"{name}0.dat")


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
        return ref, measure.phase_errors(ref, fb)
    except ValueError as error:
        sys.exit(f"loop: {error}")


SETTLE_PROBES = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.va)", "v(xpll.vb)", "v(xpll.vi)"]
LOCK_PROBES = SETTLE_PROBES + ["v(clk_out)", "i(vdd)"]


def settling_run(env, netlist, band, fit, skew, mode):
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
    data = loop_deck(env, cells, band, first_rise % PERIOD, release_source(vdd, release), stop,
                     SETTLE_STEP, stop, {"xpll.xvco.x": 0.0, "xpll.xvco.y": -1.0}, SETTLE_PROBES,
                     "settle", load=False, params=params)
    ref, errors = phase_errors(data, vdd)
    np.savetxt(env["dir"] / "phase_error.csv", np.column_stack([ref[:len(errors)] - release, errors]),
               delimiter=",", header="time_after_release_s,phase_error_s", comments="")
    # averages over the last reference period, since va and vb carry the pumps' ripple
    time = data["time"]
    last = time >= time[-1] - PERIOD
    final = {node: float(np.trapezoid(data[f"v(xpll.{node})"][last], time[last]) / (time[last][-1] - time[last][0]))
             for node in ("va", "vb", "vi")}

    # receiver delay, from the source's mid-rail crossing to the detector input
    source = first_rise % PERIOD + EDGE / 2 + PERIOD * np.round((ref - first_rise % PERIOD) / PERIOD)
    delay = float(np.median(ref - source))
    return errors[-WINDOW_CYCLES:], final, delay


def ring_frequency(fit, va, vb):
    da, db = va - fit["v_mid"], vb - fit["v_mid"]
    return fit["f0"] + 0.5 * fit["k1"] * (da + db) + 0.5 * fit["k2"] * (da * da + db * db)


def lock_controls(settled, fit):
    """Settled controls moved together until the transistor ring's fit gives the target."""
    # the fitted ring runs a little slow from its own integration error, so the settled
    # controls sit slightly high; the shift also removes what ripple is left in the averages
    shift = 0.0
    for _ in range(8):
        va, vb = settled["va"] + shift, settled["vb"] + shift
        slope = fit["k1"] + fit["k2"] * (va + vb - 2 * fit["v_mid"])
        shift -= (ring_frequency(fit, va, vb) - TARGET) / slope
    return {node: value + shift for node, value in settled.items()}


def lock_run(env, cells, band, controls, settled_error, receiver_delay, kv):
    # transistors alone, started in lock with the reference LOCK_OFFSET further ahead
    vdd = env["vdd"]

    def arranged(controls, name):
        # free-running start with the reference held low finds the divider's first edge
        initial = {f"xpll.{node}": value for node, value in controls.items()}
        initial |= {"xpll.xvco.n1": 0.0, "xpll.xpfd_a.enabled": 0.0, "xpll.xpfd_b.enabled": 0.0}
        start = loop_deck(env, cells, band, 1.0, "0", 45e-9, RING_STEP, 45e-9, initial,
                          ["v(xpll.fb)"], name)
        fb = rising(start, "v(xpll.fb)", vdd)
        fb = fb[fb > PERIOD + 1e-9]
        if fb.size == 0:
            sys.exit("loop: the transistor divider gives no edge in the start run")
        first_rise = fb[0] - settled_error - LOCK_OFFSET
        return initial, first_rise, first_rise - PERIOD - receiver_delay - EDGE / 2

    # a short trial shows how far the transistor ring runs from the fitted one under the pumps' ripple
    initial, first_rise, ref_delay = arranged(controls, "lock_start")
    stop = first_rise + TRIAL_CYCLES * PERIOD + 1e-9
    trial = loop_deck(env, cells, band, ref_delay, "0", stop, RING_STEP, stop, initial,
                      ["v(xpll.fb)"], "lock_trial")
    fb = rising(trial, "v(xpll.fb)", vdd)
    fb = fb[fb > first_rise - 0.5 * PERIOD]
    if fb.size < TRIAL_CYCLES:
        sys.exit("loop: the trial run gives too few divider edges")
    excess = RATIO / float(np.mean(np.diff(fb))) - TARGET
    controls = {node: value - excess / kv for node, value in controls.items()}

    initial, first_rise, ref_delay = arranged(controls, "lock_start_trimmed")
    window = first_rise + 0.5 * PERIOD
    stop = window + WINDOW_CYCLES * PERIOD + 1e-9
    data = loop_deck(env, cells, band, ref_delay, "0", stop, RING_STEP, window, initial,
                     LOCK_PROBES, "lock")
    return data, window, excess


def ring_counts(data, vdd):
    # ring cycles between fb edges, from the output tap
    out = rising(data, "v(clk_out)", vdd)
    fb = rising(data, "v(xpll.fb)", vdd)
    return [int(np.count_nonzero((out >= start) & (out < stop))) for start, stop in zip(fb, fb[1:])]


def full_run(env, netlist, band, behavioural, mode):
    # make target: settle on transistors, the named blocks excepted
    vdd = env["vdd"]
    swaps = {cell: STAND_INS for cell in behavioural}
    cells = cell_library(netlist, swaps, env["dir"], "cells_full")
    initial = {"xpll.xvco.x": 1.0, "xpll.xvco.y": 0.0} if "vco" in behavioural else {"xpll.xvco.n1": 0.0}
    hold = 100e-9
    start = loop_deck(env, cells, band, 0.0, str(vdd), hold, RING_STEP, hold, initial,
                      ["v(xpll.fb)"], "full_start")
    fb = rising(start, "v(xpll.fb)", vdd)
    fb = fb[fb > 60e-9]
    if fb.size == 0:
        sys.exit("loop: no divider edge while preset is held")
    first_rise = fb[0] - OFFSET
    release = release_time(first_rise, env["duty"], mode)
    settle_end = release + SETTLE
    stop = settle_end + WINDOW_CYCLES * PERIOD + 2e-9
    data = loop_deck(env, cells, band, first_rise % PERIOD, release_source(vdd, release), stop,
                     RING_STEP, settle_end, initial, LOCK_PROBES, "full")
    ref, errors = phase_errors(data, vdd)
    np.savetxt(env["dir"] / "phase_error.csv", np.column_stack([ref[:len(errors)] - release, errors]),
               delimiter=",", header="time_after_release_s,phase_error_s", comments="")
    return data, settle_end, errors[-WINDOW_CYCLES:]


def report_output(data, window, vdd):
    out = rising(data, "v(clk_out)", vdd)
    out = out[out > window]
    power = measure.average_power(data["time"], data["i(vdd)"], vdd, window, data["time"][-1])
    print(f"spur_dbc = {measure.spur_dbc(out, F_REF):.2f}")
    print(f"power_mw = {1e3 * power:.4f}")


def main():
    args = parse_args()
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    cells = cell_library(env["netlist"], {}, env["dir"])

    # divider counts at every ratio
    try:
        counts = check_divider(env["header"], cells, env["dir"] / "divider", vdd)
    except RuntimeError as error:
        sys.exit(f"loop: divider check failed: {error}")
    skew = max((result["skew_ps"] for result in counts.values()), key=abs) * 1e-12
    print(f"div_skew_ps = {1e12 * skew:.2f}")

    # band nearest the target at the mid tap
    band, fit = ring_fit(env, cells)
    print(f"band_code = {band}")
    print(f"band_offset_pct = {100 * (fit['f0'] - TARGET) / TARGET:.3f}")
    print(f"kv_mhz_per_v = {1e-6 * fit['k1']:.1f}")

    if args.full:
        behavioural = [cell for cell in args.behavioural.split(",") if cell]
        data, window, recent = full_run(env, env["netlist"], band, behavioural, args.release)
        print(f"wander_ps = {1e12 * measure.wander(recent, WINDOW_CYCLES):.3f}")
        print(f"static_phase_error_ps = {1e12 * measure.static_phase_error(recent):.3f}")
        report_output(data, window, vdd)
        return

    # settling run
    recent, settled, receiver_delay = settling_run(env, env["netlist"], band, fit, skew, args.release)
    settled_error = float(np.mean(recent))
    print(f"static_phase_error_ps = {1e12 * measure.static_phase_error(recent):.3f}")
    print(f"settle_wander_ps = {1e12 * measure.wander(recent, WINDOW_CYCLES):.3f}")
    for node, value in settled.items():
        print(f"{node}_settled_v = {value:.4f}")

    # ten cycles on transistors
    print(f"receiver_delay_ps = {1e12 * receiver_delay:.2f}")
    start = lock_controls(settled, fit)
    print(f"lock_start_shift_mv = {1e3 * (start['vi'] - settled['vi']):.3f}")
    data, window, excess = lock_run(env, cells, band, start, settled_error, receiver_delay, fit["k1"])
    print(f"lock_trial_excess_mhz = {1e-6 * excess:.4f}")
    ref, errors = phase_errors(data, vdd)
    if errors.size < WINDOW_CYCLES + 1:
        sys.exit(f"loop: only {errors.size} detector edges in the transistor run")
    counts = ring_counts(data, vdd)
    if any(count != RATIO for count in counts[1:]):
        sys.exit(f"loop: ring cycles per fb period {counts}, expected {RATIO}")
    correction = errors[0] - np.mean(errors[-5:])
    print(f"lock_first_error_ps = {1e12 * errors[0]:.3f}")
    print(f"lock_correction_ps = {1e12 * correction:.3f}")
    if correction <= 0:
        sys.exit("loop: the transistor run did not correct the phase offset toward lock")
    print(f"wander_ps = {1e12 * measure.wander(errors[-WINDOW_CYCLES:], WINDOW_CYCLES):.3f}")
    report_output(data, window, vdd)


if __name__ == "__main__":
    main()
