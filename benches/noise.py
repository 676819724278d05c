import csv
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from blocks import control, read, run_ngspice, sources  # noqa: E402
from daltwin import calibration, measure, noise  # noqa: E402
from daltwin.model import LoopParams, ParameterError  # noqa: E402
from daltwin.model import noise as transfer  # noqa: E402

RATIO = 20
F0 = RATIO * calibration.F_REF_HZ
F_REF = calibration.F_REF_HZ
SLOTS = 2
MODES = ("dual", "fallback")
SOURCES = ("ring_stage", "ring_network", "pump", "filter", "reference", "edges")

# ring nets that the bench reaches; the bank plates and the starving gates are found from the netlist
RING_NODES = ("n1", "n2", "n3")
SUPPLY_NODES = ("sp1", "sp2", "sp3", "sn1", "sn2", "sn3")
KICK_NODE = "n1"

# lock point by a secant on ring probes, each round a pair of probes around the guess
LOCK_SPAN = 0.02
LOCK_TOLERANCE = 0.005
LOCK_ROUNDS = 4
CONTROL_RANGE = (0.45, 1.35)

# impulse sensitivity: kicks into n1 at phases spread over the cycle, a few at twice the charge at
# the first phases to check linearity, and a few of no charge whose breakpoints alone show the floor
STEPS_PER_CYCLE = 200
# the ring's period still moves by tens of fs a cycle over the first 15 ns of a run, so the edges
# before the first kick that set the reference come after that
ISF_SETTLE = 15e-9
ISF_START = 25e-9
KICK_PHASES = 24
KICK_DOUBLE = 3
KICK_NULL = 2
KICK_SPACING = 7
KICK_SHARE = 0.01
KICK_EDGES = (1e-12, 3e-12, 4e-12)
# the double kicks may land where the ISF is steep, so the limit allows for the interpolation
LINEARITY_LIMIT = 0.1
# the kicks of no charge must read well under the single kicks' shifts
FLOOR_LIMIT = 0.05
# largest share of the cycle between adjacent single kicks, in steps of the plan
GAP_LIMIT = 1.5
INSTANTS = 40

# noise sweeps, 4 points a decade; the stage's white level is read at the top point, near the ring
NOISE_DECADE = 4
STAGE_SWEEP = (1e4, 1e9)
SWEEP = (1e4, 1e8)
EDGE_SWEEP = (1e4, 1e8)
EDGE_WHITE_HZ = 1e6
NODE_CAP_HZ = 1e9

# edges through the receiver and the rising-edge detector: the reference rises, falls to arm the
# detector, and rises again just before fb; then the divider alone for one fb period
DETECTOR_REF = (0.5e-9, 2e-9, 4e-9)
DETECTOR_FB = 4.1e-9
DETECTOR_STOP = 6e-9
EDGE_STEP = 5e-12
EDGE_DECADE = 3
# the fb driver is sized like the divider's output inverter, the ring clock like the ring's tap
FB_DRIVER = (1.26, 2.52)
TAP_DRIVER = (0.7, 1.7)
TABLE_DEVICES = 12


def fail(message):
    sys.exit(f"noise: {message}")


# netlist
def ring_structure(cells_text):
    try:
        cells = noise.parse_cells(cells_text)
        parts = noise.ring_parts(noise.flatten(cells, "vco"), RING_NODES, SUPPLY_NODES)
    except ValueError as error:
        fail(f"the ring's structure cannot be read: {error}")
    return cells, parts


def ring_nets(parts):
    return RING_NODES + SUPPLY_NODES + tuple(parts.starving_gates)


def top(net):
    return f"vco_{net}"


# the bench's own nets for each block's ports; a port that it does not name joins the net of its own
# name, which another block in the deck must have too (a new bias line between bias and vco, say)
BIAS = {"vdd": "vdd", "vss": "0", "en": "vdd", "bypass": "0", "tap1": "0", "tap0": "0", "icp_ref": "icp_ref",
        "vpre": "vpre"}
FILTER = {"vdd": "vdd", "vss": "0", "va": "va", "vb": "vb", "vi": "vi", "preset": "preset", "vpre": "vpre"}
PUMP = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "icp_ref": "icp_ref",
        **{f"trim{bit}": f"t{bit}" for bit in range(6)}}
DIVIDER = {"vdd": "vdd", "vss": "0", "ck": "ck_div", "ref": "ref", "ratio1": "ratio1", "ratio0": "ratio0", "fb": "fb",
           "fb_b": "fb_b", "fb_clk": "fb_clk", "win": "win", "good": "good"}
RECEIVER = {"vdd": "vdd", "vss": "0", "ref_in": "ref_in", "ref": "ref", "ref_b": "ref_b", "ref_clk": "ref_clk"}
DETECTOR = {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "en": "en", "hold": "hold", "up": "up", "upb": "upb",
            "dn": "dn", "dnb": "dnb"}
BUFFER = {"vdd": "vdd", "vss": "0", "in": "ck_out", "en": "vdd", "out": "clk_out"}


def bias_ports(parts):
    # a starving gate that is already a port of vco (the filtered fixed gates) keeps the bench's name
    # in every block that drives it
    return {**BIAS, **{net: top(net) for net in ring_nets(parts)}}


def bias_alone(cells):
    # without the ring, the bias block's lines into it end on their wire estimate
    return {**{port: port for port in cells["bias"].ports}, **BIAS}


def bias_loads(cells):
    return [f"Cw_{port} {port} 0 20f" for port in cells["bias"].ports if port not in BIAS]


def vco_ports(parts, va="va", vb="vb"):
    connections = {"vdd": "vdd", "vss": "0", "va": va, "vb": vb, "en": "vdd",
                   "ck_out": "ck_out", "ck_div": "ck_div"}
    connections.update({f"band{bit}": f"band{bit}" for bit in range(5)})
    connections.update({net: top(net) for net in ring_nets(parts)})
    return connections


def wiring(cells, instances):
    """Instance lines of (instance, cell, {port: net}), and the instances with every port's net."""
    joined, found = {}, []
    for instance, cell, named in instances:
        if cell not in cells:
            fail(f"the netlist holds no {cell} cell")
        nets = {port: named.get(port, port) for port in cells[cell].ports}
        for port in cells[cell].ports:
            if port not in named:
                joined.setdefault(port, []).append(instance)
        found.append((instance, cell, nets))
    lonely = [port for port, owners in joined.items() if len(owners) < 2]
    if lonely:
        fail(f"port {lonely[0]} of {joined[lonely[0]][0]} is one that the bench cannot drive")
    lines = [f"{instance} {' '.join(nets[port] for port in cells[cell].ports)} {cell}"
             for instance, cell, nets in found]
    # ngspice names every inner node and device in lower case
    return lines, [(instance.lower(), cell, nets) for instance, cell, nets in found]


def levels(name, bits, value, vdd):
    # direct sources, since a noise deck must not count the logic's 1 kOhm
    return [f"V{name}{bit} {name}{bit} 0 {vdd if (value >> bit) & 1 else 0.0}" for bit in range(bits - 1, -1, -1)]


def noisy(devices):
    return [device.name for device in devices
            if noise.is_transistor(device) or device.kind == "r" or "res_" in device.model]


def flat_devices(cells, instances):
    """Leaf devices of top-level instances, (instance, cell, {port: net}) each."""
    found = []
    for instance, cell, nets in instances:
        try:
            found += noise.flatten(cells, cell, (instance,), nets)
        except ValueError as error:
            fail(f"{instance}: {error}")
    return found


# ngspice output
def printed(log, names):
    """name = value lines of a log, each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
        if len(values) != 1:
            fail(f"the log prints {len(values)} values for {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            fail(f"{name} reads {values[0]!r}")
        if not math.isfinite(found[name]):
            fail(f"{name} reads {values[0]}")
    return found


def node_voltages(log):
    found = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    found["0"] = 0.0
    return found


def raw_noise(path, devices):
    try:
        vectors = measure.read_raw_tail(path, 1 << 20)
        frequency, elements = noise.element_noise(vectors)
        return frequency, noise.device_noise(elements, devices)
    except ValueError as error:
        fail(f"{Path(path).name}: {error}")


def sweep(decade, span):
    return f"dec {decade} {span[0]:.6g} {span[1]:.6g} 1"


def write_deck(env, name, lines):
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# lock point
def lock_point(env, cells, band, table):
    """Common control at which the ring runs at F0 on its band, and Kv there, by a secant on probes."""
    known = sorted((volts, table(band, volts, volts)) for volts in table.taps.values()
                   if table.key(band, volts, volts) in table.found)
    if len(known) < 2:
        fail(f"band {band} has fewer than two probes at the taps")
    below = [point for point in known if point[1] <= F0] or known[:1]
    above = [point for point in known if point[1] > F0] or known[-1:]
    (v0, f0), (v1, f1) = below[-1], above[0]
    if f1 == f0:
        fail(f"band {band} reads {f0:.6g} Hz at two taps")
    guess = v0 + (F0 - f0) * (v1 - v0) / (f1 - f0)
    for round_index in range(LOCK_ROUNDS):
        if not CONTROL_RANGE[0] + LOCK_SPAN <= guess <= CONTROL_RANGE[1] - LOCK_SPAN:
            fail(f"the lock point of band {band} lies at {guess:.4f} V, outside the control range")
        pair = [round(guess - LOCK_SPAN, 6), round(guess + LOCK_SPAN, 6)]
        low, high = blocks.ring_probe(env, cells, [(band, volts, volts) for volts in pair], f"lock_{round_index}")
        kv = (high - low) / (2 * LOCK_SPAN)
        if not kv > 0:
            fail(f"the ring does not speed up with its controls at {guess:.4f} V")
        found = guess + (F0 - 0.5 * (low + high)) / kv
        if abs(found - guess) < LOCK_TOLERANCE:
            return {"v_lock": found, "kv": kv, "rounds": round_index + 1}
        guess = found
    fail(f"the lock point of band {band} did not settle in {LOCK_ROUNDS} rounds")


# operating values of xhigh_po, and the kicked node's capacitance
def operating_deck(env, ring_cells, cells, parts, band, v_lock, trim):
    vdd = env["vdd"]
    wired, instances = wiring(cells, [
        ("xbias", "bias", bias_ports(parts)), ("xvco", "vco", vco_ports(parts)), ("xlf", "lf", FILTER),
        ("xcp_a", "cp", {**PUMP, "en": "vdd", "x2b": "vdd", "out": "out_a"}),
        ("xcp_b", "cp", {**PUMP, "en": "vdd", "x2b": "vdd", "out": "out_b"})])
    lines = ["xhigh_po operating point", f".include {env['header']}", f".include {ring_cells}", f"Vdd vdd 0 {vdd}"]
    lines += wired + [f"Cw_pfix {top('pfix')} 0 20f", f"Cw_nfix {top('nfix')} 0 20f", "Cw_icp icp_ref 0 20f", "Cck ck_out 0 5f", "Cdiv ck_div 0 5f",
                      f"Vva va 0 {v_lock:.6f}", f"Vvb vb 0 {v_lock:.6f}", "Vpreset preset 0 0",
                      f"Vout_a out_a 0 {v_lock:.6f}", f"Vout_b out_b 0 {v_lock:.6f}",
                      "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}"]
    lines += levels("band", 5, band, vdd) + levels("t", 6, trim, vdd)
    # ring nodes held at mid-rail, the kicked one with an ac source for its capacitance
    for net in RING_NODES:
        lines.append(f"Vhold_{net} {top(net)} 0 dc {vdd / 2}" + (" ac 1" if net == KICK_NODE else ""))
    lines += [".control", "set numdgt=12", "op", "print all", f"ac lin 1 {NODE_CAP_HZ} {NODE_CAP_HZ}",
              f"let node_c = abs(imag(i(vhold_{KICK_NODE})))/(2*pi*{NODE_CAP_HZ})",
              "echo \"node_capacitance = $&node_c\"", "quit", ".endc", ".end"]
    return lines, instances


def xhigh_values(env, ring_cells, cells, parts, band, v_lock, trim):
    """Each xhigh_po's V/I at its own operating voltages, from an operating point at the lock point.

    One that carries no current there (the filter's, the fixed bias filter's) is read with 1 mV
    across it, which gives its small-signal value.
    """
    lines, instances = operating_deck(env, ring_cells, cells, parts, band, v_lock, trim)
    log = run_ngspice(write_deck(env, "xhigh_op", lines))
    volts = node_voltages(log)
    capacitance = printed(log, ["node_capacitance"])["node_capacitance"]
    resistors = {}
    for device in flat_devices(cells, instances):
        if device.kind != "x" or not noise.XHIGH.match(device.model):
            continue
        key = (device.cell, device.path[-1])
        if key in resistors:
            continue
        missing = [node for node in device.nodes if node not in volts]
        if missing:
            fail(f"the operating point prints no voltage for {missing[0]}")
        resistors[key] = (device, [volts[node] for node in device.nodes])
    if not resistors:
        fail("the operating point holds no xhigh_po")

    deck = ["xhigh_po at its operating voltages", f".include {env['header']}"]
    for index, (device, (top_v, bottom_v, body_v)) in enumerate(resistors.values()):
        if abs(top_v - bottom_v) < 1e-3:
            bottom_v = top_v - 1e-3
        deck += [f"Vra{index} ra{index} 0 {top_v:.9g}", f"Vrb{index} rb{index} 0 {bottom_v:.9g}",
                 f"Vrs{index} rs{index} 0 {body_v:.9g}",
                 f"Xr{index} ra{index} rb{index} rs{index} {device.model} {' '.join(device.params)}"]
    deck += [".control", "set numdgt=12", "op"]
    for index in range(len(resistors)):
        # the source at the top end feeds the resistor, so its current reads negative
        deck += [f"let volts{index} = v(ra{index})-v(rb{index})", f"let amps{index} = -i(vra{index})",
                 f"echo \"volts{index} = $&volts{index}\"", f"echo \"amps{index} = $&amps{index}\""]
    deck += ["quit", ".endc", ".end"]
    names = [f"{kind}{index}" for index in range(len(resistors)) for kind in ("volts", "amps")]
    found = printed(run_ngspice(write_deck(env, "xhigh_values", deck)), names)
    values = {}
    for index, key in enumerate(resistors):
        try:
            values[key] = noise.operating_resistance(found[f"volts{index}"], found[f"amps{index}"])
        except ValueError as error:
            fail(f"xhigh_po {key[1]} in {key[0]}: {error}")
    return values, capacitance


# impulse sensitivity transient
def kick_plan(period, charge):
    charges = [charge] * KICK_PHASES + [2 * charge] * KICK_DOUBLE + [0.0] * KICK_NULL
    starts = [ISF_START + index * (KICK_SPACING + 1 / KICK_PHASES) * period for index in range(len(charges))]
    return starts, charges


def kick_source(starts, charges, node):
    """A current pulse into node at each start: up in rise, held until flat, down by fall, so
    that its area is the charge."""
    rise, flat, fall = KICK_EDGES
    width = 0.5 * (flat + fall - rise)
    points = ["0 0"]
    for start, charge in zip(starts, charges):
        current = charge / width
        points.append(f"{start:.6e} 0 {start + rise:.6e} {current:.6e} {start + flat:.6e} {current:.6e} "
                      f"{start + fall:.6e} 0")
    lines = [f"Ikick 0 {node} pwl("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    lines[-1] += ")"
    return lines


def ring_lines(env, ring_cells, cells_path, cells, parts, band, v_lock, title):
    """The ring at the lock point as the oscillator benches run it: bias with its taps, controls
    through 1 kOhm, the taps into the buffer with the serializer load and into the divider."""
    vdd = env["vdd"]
    wired, _ = wiring(cells, [("Xbias", "bias", bias_ports(parts)), ("Xvco", "vco", vco_ports(parts)),
                              ("Xdiv", "div", {**DIVIDER, "ref": "0"}), ("Xobuf", "obuf", BUFFER)])
    lines = [title, f".include {env['header']}", f".include {ring_cells}",
             f".include {ROOT / 'benches' / 'serializer_load.spice'}", f"Vdd vdd 0 {vdd}"]
    lines += wired + ["Xload vdd 0 clk_out serializer_load",
                      f"Cw_pfix {top('pfix')} 0 20f", f"Cw_nfix {top('nfix')} 0 20f", "Cw_ck_out ck_out 0 5f", "Cw_ck_div ck_div 0 5f", "Cw_fb fb 0 13f",
                      "Cw_fb_b fb_b 0 13f", "Cfb_clk fb_clk 0 10f", "Cwin win 0 5f", "Cgood good 0 5f",
                      "Cicp icp_ref 0 20f",
                      f"Vva va_src 0 {v_lock:.6f}", "Rva va_src va 1k", f"Vvb vb_src 0 {v_lock:.6f}", "Rvb vb_src vb 1k"]
    lines += sources("band", 5, band, vdd) + sources("ratio", 2, calibration.RATIOS[RATIO], vdd)
    # a defined start away from the ring's balanced point, and the divider in its own held state
    lines.append(f".ic v({top(KICK_NODE)})=0")
    lines += [f".ic v({node})={volts:.6g}" for node, volts in sorted(blocks.divider_state(env, cells_path, RATIO).items())]
    return lines + [".options method=trap klu"]


def isf_run(env, ring_cells, cells_path, cells, parts, band, v_lock, charge, outer):
    step = 1 / (F0 * STEPS_PER_CYCLE)
    lines = ring_lines(env, ring_cells, cells_path, cells, parts, band, v_lock, "ring impulse sensitivity")

    # starving gates that come into the ring from outside are filtered over tens of us, where the
    # run starts them at a dc point that the ring's own coupling then moves by tens of uV over the
    # run; a large capacitor holds them where they sit once the ring has run that long
    lines += [f"Chold_{net} {top(net)} 0 1u" for net in outer]

    # the kicks step through the cycle by a share of the ring's own period, so that period is read
    # first from the same deck up to the first kick: at seven cycles between kicks, a ring 0.1% off
    # the planned period leaves a sixth of the cycle without a kick
    probe = lines + control("isf_period", ["v(ck_out)"], [([], f"tran {step:.4e} {ISF_START:.6e} 0 {step:.4e}")])
    run_ngspice(write_deck(env, "isf_period", probe + [".end"]))
    early = read(Path(env["dir"]) / "isf_period0.dat")
    try:
        edges = measure.crossings(early["time"], early["v(ck_out)"], env["vdd"] / 2, "rise")
        period = 1 / measure.frequency(edges[edges > ISF_SETTLE])
    except (KeyError, ValueError) as error:
        fail(f"isf: the ring's period before the kicks: {error}")

    starts, charges = kick_plan(period, charge)
    stop = starts[-1] + (KICK_SPACING + 1) * period
    lines += kick_source(starts, charges, top(KICK_NODE))
    probes = ["v(ck_out)"] + [f"v({top(net)})" for net in ring_nets(parts)]
    lines += control("isf", probes, [([], f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")]) + [".end"]
    run_ngspice(write_deck(env, "isf", lines))
    data = read(Path(env["dir"]) / "isf0.dat")
    return data, np.array(starts), np.array(charges)


def isf_figures(data, starts, charges, vdd, parts):
    """ISF samples, their moments, the linearity and floor checks, and the noise instants' values."""
    time_axis = data["time"]
    centres = starts + 0.5 * KICK_EDGES[2]
    try:
        rises = measure.crossings(time_axis, data["v(ck_out)"], vdd / 2, "rise")
        falls = measure.crossings(time_axis, data["v(ck_out)"], vdd / 2, "fall")
        fit = noise.kick_shifts(rises[rises > ISF_SETTLE], falls[falls > ISF_SETTLE], centres)
        node_rises = measure.crossings(time_axis, data[f"v({top(KICK_NODE)})"], vdd / 2, "rise")
        phases = noise.kick_phases(node_rises, centres, fit["period"])
    except (KeyError, ValueError) as error:
        fail(f"isf: {error}")
    delays = fit["delays"]
    single = slice(0, KICK_PHASES)
    double = slice(KICK_PHASES, KICK_PHASES + KICK_DOUBLE)
    null = slice(KICK_PHASES + KICK_DOUBLE, None)
    gap = noise.largest_gap(phases[single])
    if gap > GAP_LIMIT / KICK_PHASES:
        fail(f"isf: the single kicks leave {gap:.3f} of the cycle without a sample")
    h = noise.isf_samples(delays[single], charges[single], fit["period"])
    mean, rms = noise.isf_moments(phases[single], h)
    # both checks as shares of the single kicks' rms, since a share of the local value means
    # nothing where the ISF crosses zero
    expected = noise.periodic_interp(phases[single], h, phases[double])
    measured = noise.isf_samples(delays[double], charges[double], fit["period"])
    linearity = float(np.max(np.abs(measured - expected)) / np.sqrt(np.mean(h ** 2)))
    floor = float(np.max(np.abs(delays[null])) / np.sqrt(np.mean(delays[single] ** 2)))

    # noise instants over the last whole cycle of the kicked node before the first kick
    before = node_rises[node_rises + fit["period"] < starts[0]]
    if before.size == 0:
        fail("isf: no whole cycle of the kicked node before the first kick")
    first = before[-1]
    instant_phases = np.arange(INSTANTS) / INSTANTS
    instants = first + instant_phases * fit["period"]
    values = {net: np.interp(instants, time_axis, data[f"v({top(net)})"]) for net in ring_nets(parts)}
    means = {net: measure.window_mean(time_axis, data[f"v({top(net)})"], first, first + fit["period"])
             for net in RING_NODES + SUPPLY_NODES}
    return {"h": h, "phases": phases[single], "mean": mean, "rms": rms, "linearity": linearity,
            "floor": floor, "fit": fit, "h_instants": noise.periodic_interp(phases[single], h, instant_phases),
            "values": values, "means": means}


# noise decks
def ring_noise_lines(env, noise_cells, cells, parts, band, title, va="va", vb="vb"):
    vdd = env["vdd"]
    wired, _ = wiring(cells, [("Xbias", "bias", bias_ports(parts)), ("Xvco", "vco", vco_ports(parts, va, vb))])
    lines = [title, f".include {env['header']}", f".include {noise_cells}", f"Vdd vdd 0 {vdd}"] + wired
    lines += [f"Cw_pfix {top('pfix')} 0 20f", f"Cw_nfix {top('nfix')} 0 20f", "Cw_icp icp_ref 0 20f", "Cck ck_out 0 5f", "Cdiv ck_div 0 5f",
              "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1"]
    return lines + levels("band", 5, band, vdd)


def stage_noise(env, noise_cells, cells, parts, band, v_lock, isf, devices):
    """Each stage device's noise current into n1 at every instant, n1 to n3 and the starving gates held."""
    lines = ring_noise_lines(env, noise_cells, cells, parts, band, "ring stage noise")
    lines += [f"Vva va 0 {v_lock:.6f}", f"Vvb vb 0 {v_lock:.6f}"]
    held = list(RING_NODES) + list(parts.starving_gates)
    values = isf["values"]
    lines += [f"Vhold_{net} {top(net)} 0 dc {values[net][0]:.9g}" for net in held]
    lines += [f"Hout out 0 vhold_{KICK_NODE} 1", ".control", "set filetype=binary"]
    for index in range(INSTANTS):
        lines += [f"alter vhold_{net} dc={values[net][index]:.9g}" for net in held]
        lines += [f"noise v(out) vnin {sweep(NOISE_DECADE, STAGE_SWEEP)}", "setplot noise1",
                  f"write stage_{index}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    run_ngspice(write_deck(env, "stage_noise", lines))
    runs = [raw_noise(Path(env["dir"]) / f"stage_{index}.raw", devices) for index in range(INSTANTS)]
    return runs[0][0], [found for _, found in runs]


def network_noise(env, noise_cells, cells, parts, band, v_lock, isf, devices):
    """Starving current's noise from the whole bias and vco, referred to the controls, ring held at its means."""
    lines = ring_noise_lines(env, noise_cells, cells, parts, band, "ring control and bias network noise", "ctl", "ctl")
    lines.append(f"Vctl ctl 0 dc {v_lock:.6f} ac 1")
    means = isf["means"]
    lines += [f"Vhold_{net} {top(net)} 0 dc {means[net]:.9g}" for net in RING_NODES + SUPPLY_NODES]
    # the mean of the pfet and the nfet starving currents; the nfet side reads negative
    pfets = [net for net in SUPPLY_NODES if net.startswith("sp")]
    nfets = [net for net in SUPPLY_NODES if net.startswith("sn")]
    controls = " ".join(f"vhold_{net}" for net in pfets + nfets)
    gains = " ".join(["0.5"] * len(pfets) + ["-0.5"] * len(nfets))
    lines += [f"Hout out 0 poly({len(pfets) + len(nfets)}) {controls} 0 {gains}", ".control", "set filetype=binary",
              f"noise v(out) vctl {sweep(NOISE_DECADE, SWEEP)}", "setplot noise1", "write network.raw", "quit",
              ".endc", ".end"]
    run_ngspice(write_deck(env, "network_noise", lines))
    path = Path(env["dir"]) / "network.raw"
    frequency, found = raw_noise(path, devices)
    vectors = measure.read_raw_tail(path, 1 << 20)
    gain = np.asarray(vectors["onoise_spectrum"]) / np.asarray(vectors["inoise_spectrum"])
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        fail("the control's gain to the starving current is not finite and positive")
    return frequency, found, gain


def pump_noise(env, noise_cells, cells, v_lock, trim):
    """Both pumps with their bias, outputs held at the lock point, on and off, in both modes."""
    vdd = env["vdd"]
    wired, instances = wiring(cells, [("Xbias", "bias", bias_alone(cells)),
                                      ("Xcp_a", "cp", {**PUMP, "en": "vdd", "x2b": "x2b_a", "out": "out_a"}),
                                      ("Xcp_b", "cp", {**PUMP, "en": "en_b", "x2b": "vdd", "out": "out_b"})])
    lines = ["pump noise", f".include {env['header']}", f".include {noise_cells}", f"Vdd vdd 0 {vdd}"] + wired
    lines += bias_loads(cells) + ["Cw_icp icp_ref 0 20f",
             f"Vout_a out_a 0 dc {v_lock:.6f}", f"Vout_b out_b 0 dc {v_lock:.6f}",
             "Hout out 0 poly(2) vout_a vout_b 0 1 1", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1",
             f"Vx2b_a x2b_a 0 {vdd}", f"Ven_b en_b 0 {vdd}",
             "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}"]
    lines += levels("t", 6, trim, vdd)
    lines += [".control", "set filetype=binary", "set numdgt=12"]
    switches = {"up": (vdd, 0.0, 0.0, vdd), "dn": (0.0, vdd, vdd, 0.0), "on": (vdd, 0.0, vdd, 0.0),
                "off": (0.0, vdd, 0.0, vdd)}

    def set_switches(state):
        return [f"alter v{pin} dc={level}" for pin, level in zip(("up", "upb", "dn", "dnb"), switches[state])]

    names = []
    for mode in MODES:
        level = vdd if mode == "dual" else 0.0
        lines += [f"alter vx2b_a dc={level}", f"alter ven_b dc={level}"]
        for tag, at in (("lock", v_lock), ("mid", vdd / 2)):
            lines += [f"alter vout_a dc={at:.6f}", f"alter vout_b dc={at:.6f}"]
            for state in ("up", "dn"):
                name = f"{mode}_{tag}_{state}"
                lines += set_switches(state) + ["op", f"let {name}_a = i(vout_a)", f"let {name}_b = i(vout_b)",
                                                f"echo \"{name}_a = $&{name}_a\"", f"echo \"{name}_b = $&{name}_b\"",
                                                "destroy all"]
                names += [f"{name}_a", f"{name}_b"]
        lines += [f"alter vout_a dc={v_lock:.6f}", f"alter vout_b dc={v_lock:.6f}"]
        for state in ("on", "off"):
            lines += set_switches(state) + [f"noise v(out) vnin {sweep(NOISE_DECADE, SWEEP)}", "setplot noise1",
                                            f"write pump_{mode}_{state}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    log = run_ngspice(write_deck(env, "pump_noise", lines))
    currents = printed(log, names)
    devices = noisy(flat_devices(cells, instances))
    found = {}
    for mode in MODES:
        for state in ("on", "off"):
            found[(mode, state)] = raw_noise(Path(env["dir"]) / f"pump_{mode}_{state}.raw", devices)
    return currents, found


def pump_currents(currents):
    """Each pump's mean of up and down current at the lock point and at mid-rail, in both modes.

    The held output's source takes the up current into its positive end, so up reads positive
    and down negative.
    """
    found = {}
    for mode in MODES:
        for tag in ("lock", "mid"):
            for pump in ("a", "b"):
                up, down = currents[f"{mode}_{tag}_up_{pump}"], -currents[f"{mode}_{tag}_dn_{pump}"]
                if pump == "a" or mode == "dual":
                    if not (up > 0 and down > 0):
                        fail(f"pump {pump} in {mode} mode reads up {up:.4g} A and down {down:.4g} A")
                found[(mode, tag, pump)] = 0.5 * (up + down)
    return found


def filter_noise(env, noise_cells, cells, v_lock, ring_input):
    """Noise of (va + vb) / 2 from the filter with the pumps open, the ring's input on va and vb."""
    vdd = env["vdd"]
    wired, instances = wiring(cells, [("Xlf", "lf", FILTER)])
    lines = ["filter noise", f".include {env['header']}", f".include {noise_cells}", f"Vdd vdd 0 {vdd}"] + wired
    lines += ["Vpreset preset 0 0", f"Vpre vpre 0 dc {v_lock:.6f}",
             f"Cload_a va 0 {ring_input:.4e}", f"Cload_b vb 0 {ring_input:.4e}",
             "Eavg avg 0 poly(2) va 0 vb 0 0 0.5 0.5", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1",
             ".control", "set filetype=binary", f"noise v(avg) vnin {sweep(NOISE_DECADE, SWEEP)}", "setplot noise1",
             "write filter.raw", "quit", ".endc", ".end"]
    run_ngspice(write_deck(env, "filter_noise", lines))
    return raw_noise(Path(env["dir"]) / "filter.raw", noisy(flat_devices(cells, instances)))


# edges through the receiver, the detector and the divider, each block as a flat netlist
def safe(net):
    return net.replace(".", "_")


def flat_block(cells, instances):
    _, instances = wiring(cells, instances)
    devices = flat_devices(cells, instances)
    devices = [noise.Device(device.path, device.kind, device.model, tuple(safe(node) for node in device.nodes),
                            device.params, device.cell) for device in devices]
    nets = sorted({node for device in devices for node in device.nodes} - set(noise.RAILS))
    return devices, nets


def flat_lines(devices):
    lines = []
    for index, device in enumerate(devices):
        text = " ".join(device.params)
        if "{" in text or "{" in device.model:
            fail(f"{device.name} carries a parameter expression, which a flat netlist cannot hold")
        kind = device.kind if device.kind in "mrcl" else "x"
        lines.append(f"{kind}e{index} {' '.join(device.nodes)} {device.model} {text}")
    return lines


def driver(name, rises, falls, vdd, sizes):
    """A net driven by a kit inverter from a PWL source with 50 ps edges, low at the start."""
    edge = 50e-12
    points = [(0.0, vdd)]
    for when, level in sorted([(time, 0.0) for time in rises] + [(time, vdd) for time in falls]):
        points += [(when, vdd - level), (when + edge, level)]
    wave = " ".join(f"{time:.6e} {level}" for time, level in points)
    n_width, p_width = sizes
    return [f"V{name} {name}_src 0 pwl({wave})", f"R{name} {name}_src {name}_drive 100",
            f"XM{name}_n {name} {name}_drive 0 0 sky130_fd_pr__nfet_01v8 W={n_width} L=0.15 nf=1",
            f"XM{name}_p {name} {name}_drive vdd vdd sky130_fd_pr__pfet_01v8 W={p_width} L=0.15 nf=1"]


def detector_run(env, cells_path, cells, v_lock, trim):
    """Receiver and rising-edge detector: the pump's load, a reference edge, and fb just after it."""
    vdd = env["vdd"]
    devices, nets = flat_block(cells, [("xrefrx", "refrx", RECEIVER), ("xpfd", "pfd", DETECTOR)])
    wired, _ = wiring(cells, [("Xbias", "bias", bias_alone(cells)), ("Xcp", "cp", {**PUMP, "en": "vdd", "x2b": "vdd", "out": "out"}),
                              ("Xpfd_b", "pfd", {**DETECTOR, "ref": "ref_b", "fb": "fb_b", "up": "up_b", "upb": "upb_b",
                                                 "dn": "dn_b", "dnb": "dnb_b"})])
    lines = ["receiver and detector edges"] + flat_lines(devices) + [
        f".include {env['header']}", f".include {cells_path}", f"Vdd vdd 0 {vdd}"] + wired + bias_loads(cells) + [
        "Cw_icp icp_ref 0 20f", f"Vout out 0 {v_lock:.6f}", f"Vfb_b fb_b 0 {vdd}",
        "Cw_ref ref 0 8f", "Cw_ref_b ref_b 0 8f", "Cw_fb fb 0 8f", "Cref_clk ref_clk 0 5f",
        "Cw_up up 0 3f", "Cw_upb upb 0 3f", "Cw_dn dn 0 3f", "Cw_dnb dnb 0 3f",
        f"Ven en_src 0 {vdd}", "Ren en_src en 1k", "Vhold_in hold_src 0 0", "Rhold hold_src hold 1k"]
    # the reference's fall arms the detector, and fb, from an inverter like the divider's output,
    # rises just after the reference
    lines += driver("ref_in", DETECTOR_REF[0::2], DETECTOR_REF[1::2], vdd, (1, 2))
    lines += driver("fb", [DETECTOR_FB], [], vdd, FB_DRIVER)
    lines += sources("t", 6, trim, vdd) + [".options method=trap"]
    lines += control("detector", [f"v({net})" for net in nets],
                     [([], f"tran {EDGE_STEP:.4e} {DETECTOR_STOP:.6e} 0 {EDGE_STEP:.4e}")]) + [".end"]
    run_ngspice(write_deck(env, "detector", lines))
    return devices, nets, read(Path(env["dir"]) / "detector0.dat")


def divider_run(env, cells_path, cells):
    """The divider at 1.0 GHz from a tap-like inverter, the detectors as its load, for one fb period."""
    vdd = env["vdd"]
    devices, nets = flat_block(cells, [("xdiv", "div", DIVIDER)])
    period = 1 / F0
    cycles = np.arange(round(F0 / F_REF) + 2)
    wired, _ = wiring(cells, [("Xpfd_a", "pfd", {**DETECTOR, "up": "up_a", "upb": "upb_a", "dn": "dn_a",
                                                 "dnb": "dnb_a"}),
                              ("Xpfd_b", "pfd", {**DETECTOR, "fb": "fb_b", "up": "up_b", "upb": "upb_b", "dn": "dn_b",
                                                 "dnb": "dnb_b"})])
    lines = ["divider edges"] + flat_lines(devices) + [
        f".include {env['header']}", f".include {cells_path}", f"Vdd vdd 0 {vdd}"] + wired + [
        "Cw_fb fb 0 8f", "Cw_fb_b fb_b 0 8f", "Cw_ck_div ck_div 0 5f", "Cw_win win 0 3f", "Cfb_clk fb_clk 0 10f",
        "Cgood good 0 5f", "Vref ref 0 0", f"Ven en 0 {vdd}", "Vhold_in hold 0 0"]
    lines += driver("ck_div", (cycles + 0.25) * period, (cycles + 0.75) * period, vdd, TAP_DRIVER)
    lines += sources("ratio", 2, calibration.RATIOS[RATIO], vdd)
    state = blocks.divider_state(env, cells_path, RATIO)
    lines += [f".ic v({safe(node)})={volts:.6g}" for node, volts in sorted(state.items()) if safe(node) in nets]
    lines.append(".options method=trap")
    stop = (F0 / F_REF + 1.5) * period
    lines += control("divider", [f"v({net})" for net in nets],
                     [([], f"tran {EDGE_STEP:.4e} {stop:.6e} 0 {EDGE_STEP:.4e}")]) + [".end"]
    run_ngspice(write_deck(env, "divider", lines))
    return devices, nets, read(Path(env["dir"]) / "divider0.dat")


def crossing_table(nets, data, vdd):
    time_axis = data["time"]
    return {net: np.sort(np.concatenate([measure.crossings(time_axis, data[f"v({net})"], vdd / 2, edge)
                                         for edge in ("rise", "fall")])) for net in nets}


def detector_pulses(data, vdd):
    """The up and down pulses after the detector is armed, and the time both conduct."""
    time_axis = data["time"]
    found = {}
    for output in ("up", "dn"):
        wave = data[f"v({output})"]
        rises = measure.crossings(time_axis, wave, vdd / 2, "rise")
        falls = measure.crossings(time_axis, wave, vdd / 2, "fall")
        rises = rises[rises > DETECTOR_REF[1]]
        if rises.size != 1 or not np.any(falls > rises[0]):
            fail(f"edges: {output} makes {rises.size} pulses after the detector is armed, not one that ends")
        found[output] = (float(rises[0]), float(falls[falls > rises[0]][0]))
    overlap = min(found["up"][1], found["dn"][1]) - max(found["up"][0], found["dn"][0])
    if not overlap > 0:
        fail("edges: the up and down pulses do not overlap")
    return {"up": found["up"][0], "dn": found["dn"][0], "overlap": overlap}


def trace(devices, nets, data, vdd, output, time, start, prefixes):
    """The stages on an edge's path, each with its crossing and slew, the input left out."""
    time_axis = data["time"]
    stack = noise.stack_nets(devices, [net for net in nets if net.startswith(prefixes)])
    try:
        path = noise.trace_path(devices, crossing_table(nets, data, vdd), output, time, {start}, stack)
    except ValueError as error:
        fail(f"edges: {error}")
    stages = []
    for net, when in path[:-1]:
        wave = data[f"v({net})"]
        index = int(np.searchsorted(time_axis, when))
        slew = abs(wave[index] - wave[index - 1]) / (time_axis[index] - time_axis[index - 1])
        stages.append({"net": net, "time": when, "slew": slew})
    return stages, stack


def edge_noise(env, name, devices, stack, stages, data):
    """Noise current of each stage into its own node at its crossing, with every net around it held.

    Only the devices that touch a stage's node or its stack are in the deck, since every other net
    is held and nothing else reaches the node.
    """
    kept = []
    for stage in stages:
        reached = {stage["net"]} | {net for device in noise.stage_of(devices, stage["net"], stack)
                                    for net in noise.channel(device) if net in stack}
        kept += [device for device in devices if set(device.nodes) & reached and device not in kept]
    held = sorted({node for device in kept for node in device.nodes} - set(noise.RAILS) - set(stack))
    index = {net: position for position, net in enumerate(held)}
    time_axis = data["time"]
    lines = [f"{name} stage noise", f".include {env['header']}", f"Vdd vdd 0 {env['vdd']}",
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1"] + flat_lines(kept)
    lines += [f"Vh{index[net]} {net} 0 dc {data[f'v({net})'][0]:.9g}" for net in held]
    lines += [f"Hx{position} ox{position} 0 vh{index[stage['net']]} 1" for position, stage in enumerate(stages)]
    lines += [".control", "set filetype=binary", "set numdgt=12"]
    for position, stage in enumerate(stages):
        lines += [f"alter vh{index[net]} dc={np.interp(stage['time'], time_axis, data[f'v({net})']):.9g}"
                  for net in held]
        lines += ["op", f"let current{position} = i(vh{index[stage['net']]})",
                  f"echo \"{name}_current{position} = $&current{position}\"", "destroy all",
                  f"noise v(ox{position}) vnin {sweep(EDGE_DECADE, EDGE_SWEEP)}", "setplot noise1",
                  f"write {name}_{position}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    log = run_ngspice(write_deck(env, f"{name}_noise", lines))
    currents = printed(log, [f"{name}_current{position}" for position in range(len(stages))])
    names = {f"xe{position}": device.name for position, device in enumerate(kept)}
    names.update({f"me{position}": device.name for position, device in enumerate(kept)})
    owners = [f"{'m' if device.kind == 'm' else 'x'}e{position}" for position, device in enumerate(kept)
              if noise.is_transistor(device)]
    results = []
    for position, stage in enumerate(stages):
        frequency, found = raw_noise(Path(env["dir"]) / f"{name}_{position}.raw", owners)
        found = {names.get(key, key): value for key, value in found.items()}
        results.append({**stage, "current": abs(currents[f"{name}_current{position}"]), "frequency": frequency,
                        "noise": found})
    return results


def detector_edges(env, cells_path, cells, v_lock, trim):
    """Stages from the reference to up and from fb to dn with their noise, and the reset width."""
    vdd = env["vdd"]
    devices, nets, data = detector_run(env, cells_path, cells, v_lock, trim)
    pulses = detector_pulses(data, vdd)
    up, stack = trace(devices, nets, data, vdd, "up", pulses["up"], "ref_in", ("xrefrx_", "xpfd_"))
    down, _ = trace(devices, nets, data, vdd, "dn", pulses["dn"], "fb", ("xrefrx_", "xpfd_"))
    return edge_noise(env, "detector", devices, stack, up + down, data), up, down, pulses["overlap"]


def divider_edges(env, cells_path, cells):
    """Stages from the ring's tap to fb, with their noise."""
    vdd = env["vdd"]
    devices, nets, data = divider_run(env, cells_path, cells)
    rises = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if rises.size == 0:
        fail("edges: fb does not rise within a reference period")
    stages, stack = trace(devices, nets, data, vdd, "fb", float(rises[0]), "ck_div", ("xdiv_",))
    return edge_noise(env, "divider", devices, stack, stages, data), stages


# combining
def stage_phase(frequency, runs, h, grid):
    """Free ring's phase noise from every stage device, each with its cyclostationary noise."""
    devices = sorted(runs[0])
    found = {}
    for device in devices:
        offset = np.array([noise.loglog_interp(grid, frequency, run[device][0]) for run in runs])
        high = np.array([run[device][0][-1] for run in runs])
        found[device] = noise.stage_phase_noise(h, offset, high, grid)
    return found


def edge_phase(results, grid, vdd, mode):
    """Reference-phase noise (rad^2/Hz at the reference) of each device on the edges' paths.

    Every stage's white timing noise is independent from edge to edge, and the loop samples it at
    each acting detector's edges; the flicker part moves both detectors' edges alike.
    """
    rate = 2 * F_REF if mode == "dual" else F_REF
    scale = (2 * math.pi * F_REF) ** 2
    found = {}
    for result in results:
        for device, (power, flicker) in result["noise"].items():
            white = float(noise.loglog_interp([EDGE_WHITE_HZ], result["frequency"], power - flicker)[0])
            slow = noise.loglog_interp(grid, result["frequency"], flicker)
            variance, spectrum = noise.edge_timing(white, slow, result["current"], result["slew"], vdd)
            found[device] = found.get(device, 0.0) + scale * (2 * variance / rate + spectrum)
    return found


def mode_params(mode, lf, icp, kv, edge_share, vdd):
    try:
        return LoopParams(mode=mode, n=RATIO, f_ref_hz=F_REF, icp_a=icp[(mode, "lock", "a")],
                          icp_b=icp[("dual", "lock", "b")] if mode == "dual" else 0.0, r_ohm=lf["r_ohm"],
                          c1_f=lf["c1_f"], c2_f=lf["c2_loaded_f"], kv_hz_per_v=kv, pump_edge_gain=edge_share,
                          vdd=vdd, name=f"noise_{mode}")
    except ParameterError as error:
        fail(f"the model cannot take the {mode} loop: {error}")


def combine(found):
    """Output phase noise of every device in both modes, each through the model's own transfer."""
    icp, vdd = found["icp"], found["vdd"]
    loop = {"edge_share": found["edge_gain"] / icp[("dual", "mid", "a")], "duty": found["overlap"] * F_REF}
    grid = noise.band_grid()
    ring_free = stage_phase(*found["stage"], found["isf"]["h_instants"], grid)
    frequency, network, gain = found["network"]
    network_volts = {device: noise.loglog_interp(grid, frequency, value[0] / gain ** 2)
                     for device, value in network.items()}
    frequency, filtered = found["filter"]
    filter_volts = {device: noise.loglog_interp(grid, frequency, value[0]) for device, value in filtered.items()}
    crystal = noise.crystal_phase_noise(grid)

    totals, devices, jitter = {}, {}, {}
    for mode in MODES:
        params = mode_params(mode, found["lf"], icp, found["kv"], loop["edge_share"], vdd)
        try:
            gains = transfer.loop_gains(params, mode, grid)
        except ParameterError as error:
            fail(str(error))
        loop[mode] = {"icp": gains["icp"], "kv": gains["kv"]}
        on_frequency, on_found = found["pumps"][(mode, "on")]
        _, off_found = found["pumps"][(mode, "off")]
        pump_power = {device: noise.loglog_interp(grid, on_frequency, noise.switched_noise(
            on_found[device][0], on_found[device][1], off_found[device][0], loop["duty"])) for device in on_found}
        shaped = {
            "ring_stage": {device: value * transfer.ring_transfer(gains) for device, value in ring_free.items()},
            "ring_network": {device: value * transfer.control_transfer(gains, grid)
                             for device, value in network_volts.items()},
            "pump": {device: value * transfer.pump_transfer(gains) for device, value in pump_power.items()},
            "filter": {device: value * transfer.control_transfer(gains, grid) for device, value in filter_volts.items()},
            "reference": {"crystal": crystal * transfer.reference_transfer(gains)},
            "edges": {device: value * transfer.reference_transfer(gains)
                      for device, value in edge_phase(found["edges"], grid, vdd, mode).items()},
        }
        totals[mode] = {source: sum(shaped[source].values()) for source in SOURCES}
        totals[mode]["total"] = sum(totals[mode][source] for source in SOURCES)
        jitter[mode] = {source: noise.integrated_jitter(grid, totals[mode][source], F0)
                        for source in SOURCES + ("total",)}
        for source in SOURCES:
            for device, value in shaped[source].items():
                devices.setdefault((source, device), {})[mode] = noise.integrated_jitter(grid, value, F0)
    return grid, totals, devices, jitter, loop


def dbc(power):
    return 10 * np.log10(np.maximum(np.asarray(power) / 2, 1e-300))


def write_tables(folder, grid, totals, devices):
    with open(folder / "phase_noise.csv", "w", newline="") as out:
        writer = csv.writer(out)
        columns = [(mode, source) for mode in MODES for source in ("total",) + SOURCES]
        writer.writerow(["frequency_hz"] + [f"{mode}_{source}_dbc_hz" for mode, source in columns])
        for index, f in enumerate(grid):
            writer.writerow([f"{f:.6g}"] + [f"{dbc(totals[mode][source][index]):.3f}" for mode, source in columns])
    with open(folder / "devices.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["device", "source", "dual_ps", "fallback_ps"])
        for (source, device), values in sorted(devices.items(), key=lambda item: -item[1]["dual"]):
            writer.writerow([device, source, f"{1e12 * values['dual']:.5f}", f"{1e12 * values['fallback']:.5f}"])


def main():
    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    env = blocks.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    blocks.SLOTS = threading.BoundedSemaphore(SLOTS)
    cells_path = blocks.cell_library(env["netlist"], {}, env["dir"])
    text = cells_path.read_text()
    cells, parts = ring_structure(text)
    try:
        inner = [net for net in ring_nets(parts) if net not in cells["vco"].ports]
        ring_text, _ = noise.promote(text, "vco", inner)
    except ValueError as error:
        fail(str(error))
    ring_cells = env["dir"] / "cells_ring.spice"
    ring_cells.write_text(ring_text)
    cells = noise.parse_cells(ring_text)

    # the divider and the filter need no lock point, so they take the slot that the band search leaves
    pool = ThreadPoolExecutor(max_workers=4)
    divider_job = pool.submit(divider_edges, env, cells_path, cells)
    filter_job = pool.submit(blocks.filter_values, env, cells_path)

    # lock point: the logic's band and trim for the channel, both controls where the ring runs at F0
    table = blocks.RingTable(env, cells_path, blocks.tap_voltages(env, cells_path), workers=SLOTS)
    band = blocks.band_search(env, cells_path, RATIO, table)["band"]
    gain = blocks.gain_measure(env, cells_path, band, RATIO, table)
    trim = gain["trim"]
    if trim is None:
        fail(f"the gain measure reads D = {gain['difference']}, which gives no trim")
    lock = lock_point(env, cells_path, band, table)
    v_lock, kv = lock["v_lock"], lock["kv"]

    values, capacitance = xhigh_values(env, ring_cells, cells, parts, band, v_lock, trim)
    charge = KICK_SHARE * capacitance * vdd
    outer = [net for net in ring_nets(parts) if net not in inner]
    isf_job = pool.submit(isf_run, env, ring_cells, cells_path, cells, parts, band, v_lock, charge, outer)

    try:
        noise_text = noise.plain_xhigh(ring_text, values)
    except ValueError as error:
        fail(str(error))
    noise_cells = env["dir"] / "cells_noise.spice"
    noise_cells.write_text(noise_text)

    lf = filter_job.result()
    ring_input = lf["c2_loaded_f"] - lf["c2_f"]
    edge_gain_job = pool.submit(blocks.pump_edge_gain, env, cells_path, trim, ring_input)
    pump_job = pool.submit(pump_noise, env, noise_cells, cells, v_lock, trim)
    filter_noise_job = pool.submit(filter_noise, env, noise_cells, cells, v_lock, ring_input)

    detector_job = pool.submit(detector_edges, env, cells_path, cells, v_lock, trim)

    # the ring: stage devices at the cycle's instants, the network at the cycle's means
    _, instances = wiring(cells, [("xbias", "bias", bias_ports(parts)), ("xvco", "vco", vco_ports(parts)), ("xlf", "lf", FILTER)])
    flat = {instance[0]: flat_devices(cells, [instance]) for instance in instances}
    vco_flat, bias_flat, lf_flat = flat["xvco"], flat["xbias"], flat["xlf"]
    vco_devices = noisy(vco_flat)
    stage_devices = [device for device in vco_devices if device.split(".", 1)[1] in parts.stage]
    bias_devices = noisy(bias_flat)
    network_devices = [device for device in vco_devices if device.split(".", 1)[1] in parts.network]
    network_devices += bias_devices
    data, starts, charges = isf_job.result()
    isf = isf_figures(data, starts, charges, vdd, parts)
    if isf["linearity"] > LINEARITY_LIMIT:
        fail(f"isf: a kick of twice the charge reads {100 * isf['linearity']:.1f}% of the ISF's rms off twice "
             "the single kick's, so the kicks are not small")
    if isf["floor"] > FLOOR_LIMIT:
        fail(f"isf: a kick of no charge reads {100 * isf['floor']:.1f}% of the single kicks' rms delay, so the "
             "run's own edges are no reference")
    stage_job = pool.submit(stage_noise, env, noise_cells, cells, parts, band, v_lock, isf, vco_devices)
    network_job = pool.submit(network_noise, env, noise_cells, cells, parts, band, v_lock, isf,
                              vco_devices + bias_devices)

    stage_frequency, stage_runs = stage_job.result()
    network_frequency, network_found, network_gain = network_job.result()
    currents, pumps_found = pump_job.result()
    filter_frequency, filter_found = filter_noise_job.result()
    detector_results, up, down, overlap = detector_job.result()
    divider_results, divided = divider_job.result()
    edge_results = detector_results + divider_results
    paths = {"up": [stage["net"] for stage in up], "dn": [stage["net"] for stage in down + divided]}
    edge = edge_gain_job.result()
    pool.shutdown()

    found = {"icp": pump_currents(currents), "edge_gain": edge["gain_a"], "overlap": overlap, "lf": lf, "kv": kv,
             "vdd": vdd, "isf": isf, "stage": (stage_frequency, [{device: run[device] for device in stage_devices}
                                                                   for run in stage_runs]),
             "network": (network_frequency, {device: network_found[device] for device in network_devices},
                         network_gain),
             "pumps": pumps_found, "filter": (filter_frequency, filter_found), "edges": edge_results}
    grid, totals, devices, jitter, loop = combine(found)
    write_tables(env["dir"], grid, totals, devices)
    period = isf["fit"]["period"]
    print("every jitter and phase noise figure of this bench is an estimate from .noise of the schematic "
          "blocks at their operating points and the ring's impulse sensitivity, shaped by the loop model")
    print(f"band_n{RATIO} = {band}")
    print(f"count_d_n{RATIO} = {gain['difference']}")
    print(f"trim_n{RATIO} = {trim}")
    print(f"v_lock_v = {v_lock:.5f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.2f}")
    print(f"lock_rounds = {lock['rounds']}")
    icp = found["icp"]
    print(f"icp_a_dual_ua = {1e6 * icp[('dual', 'lock', 'a')]:.4f}")
    print(f"icp_b_dual_ua = {1e6 * icp[('dual', 'lock', 'b')]:.4f}")
    print(f"icp_a_fallback_ua = {1e6 * icp[('fallback', 'lock', 'a')]:.4f}")
    print(f"pump_edge_gain_pct = {100 * loop['edge_share']:.2f}")
    print(f"reset_width_ps = {1e12 * overlap:.2f}")
    print(f"pump_on_share_pct = {100 * loop['duty']:.3f}")
    print(f"lf_r_kohm = {1e-3 * lf['r_ohm']:.3f}")
    print(f"lf_c1_pf = {1e12 * lf['c1_f']:.4f}")
    print(f"lf_c2_loaded_pf = {1e12 * lf['c2_loaded_f']:.4f}")
    for (cell, instance), value in sorted(values.items()):
        print(f"xhigh_{cell}_{instance}_kohm = {1e-3 * value:.3f}")
    print(f"isf_ring_period_ps = {1e12 * period:.3f}")
    print(f"isf_node_capacitance_ff = {1e15 * capacitance:.2f}")
    print(f"isf_kick_charge_fc = {1e15 * charge:.3f}")
    print(f"isf_kicks = {KICK_PHASES + KICK_DOUBLE + KICK_NULL}")
    print(f"isf_mean_rad_per_pc = {1e-12 * isf['mean']:.4f}")
    print(f"isf_rms_rad_per_pc = {1e-12 * isf['rms']:.4f}")
    # Hajimiri and Lee's normalised ISF, on the node's charge over the whole supply
    print(f"isf_gamma_rms = {isf['rms'] * capacitance * vdd:.4f}")
    print(f"isf_linearity_pct = {100 * isf['linearity']:.2f}")
    print(f"isf_floor_pct = {100 * isf['floor']:.3f}")
    print(f"isf_fit_rms_fs = {1e15 * isf['fit']['residual']:.3f}")
    print(f"isf_tail_ratio = {isf['fit']['rho']:.3f}")
    frequency, network, gain = found["network"]
    print(f"network_gain_ua_per_v = {1e6 * float(np.interp(1e6, frequency, gain)):.2f}")
    referred = sum(value[0] for value in network.values()) / gain ** 2
    for offset, label in ((1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz")):
        print(f"network_noise_{label}_nv_rthz = {1e9 * math.sqrt(noise.loglog_interp([offset], frequency, referred)[0]):.1f}")
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz")):
        print(f"phase_noise_{label}_dbc_hz = {float(np.interp(offset, grid, dbc(totals['dual']['total']))):.2f}")
    for output in ("up", "dn"):
        print(f"edge path to {output}: " + ", ".join(paths[output]))
    print(f"jitter_ps = {1e12 * jitter['dual']['total']:.3f}")
    for mode in MODES:
        print(f"jitter_{mode}_ps = {1e12 * jitter[mode]['total']:.3f}")
    for source in SOURCES:
        print(f"jitter_{source}_ps = {1e12 * jitter['dual'][source]:.3f}")
        print(f"jitter_{source}_fallback_ps = {1e12 * jitter['fallback'][source]:.3f}")
    resistor_names = {device.name for device in vco_flat + bias_flat + lf_flat
                      if device.kind == "r" or "res_" in device.model}
    resistors = {key for key in devices if key[1] in resistor_names}
    ranked = sorted(devices, key=lambda key: -devices[key]["dual"])
    shown = ranked[:TABLE_DEVICES] + [key for key in ranked[TABLE_DEVICES:] if key in resistors]
    print("leading devices and every resistor, rms jitter of each alone in ps (estimate), dual and fallback:")
    for source, device in shown:
        print(f"  {device:<24} {source:<13} {1e12 * devices[(source, device)]['dual']:9.4f} "
              f"{1e12 * devices[(source, device)]['fallback']:9.4f}")
    print(f"noise_wall_s = {time.time() - start_wall:.1f}")
    print(f"noise_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")


if __name__ == "__main__":
    main()
