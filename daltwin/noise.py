import math
import re
from dataclasses import dataclass

import numpy as np

JITTER_BAND_HZ = (1e4, 25e6)
RAILS = ("vdd", "vss", "0")

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_", re.I)
XHIGH = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.I)
PLAIN_XHIGH = "noise_xhigh_po"

# the reference source, a crystal oscillator: -140 dBc/Hz at 10 kHz, falling as 1/f^2 onto a floor
# of -155 dBc/Hz that it meets near 56 kHz
CRYSTAL_DBC = (-140.0, 1e4, -155.0)


# netlists
@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    params: dict
    lines: tuple


@dataclass(frozen=True)
class Device:
    path: tuple
    kind: str
    model: str
    nodes: tuple
    params: tuple
    cell: str = ""

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def is_mosfet(self):
        return self.kind == "x" and bool(MOSFET.match(self.model))


def units(text):
    """Each statement of a netlist as (its lines as written, the statement joined and in lower case).

    Comment and blank lines are statements of their own with an empty second part.
    """
    found = []
    for raw in text.splitlines():
        stripped = raw.split(";", 1)[0].strip()
        if stripped.startswith("+"):
            if not found or not found[-1][1]:
                raise ValueError(f"a continuation line follows no statement: {raw!r}")
            lines, joined = found[-1]
            found[-1] = (lines + [raw], f"{joined} {stripped[1:].strip().lower()}")
        elif not stripped or stripped.startswith("*"):
            found.append(([raw], ""))
        else:
            found.append(([raw], stripped.lower()))
    return found


def logical_lines(text):
    """Statements of a netlist with continuations joined and comments dropped, in lower case."""
    return [joined for _, joined in units(text) if joined]


def split_params(tokens):
    """Nodes and model of an instance, and its name=value tokens, with spaces around = closed up."""
    text = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    words = text.split()
    plain = [word for word in words if "=" not in word]
    params = tuple(word for word in words if "=" in word)
    return plain, params


def parse_cells(text):
    """Every subcircuit of a netlist by name; ValueError on a cell opened twice or left open."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"cell {current[0]} holds another .subckt")
            plain, params = split_params(words[1:])
            if not plain:
                raise ValueError("a .subckt line names no cell")
            current = (plain[0], tuple(plain[1:]), dict(param.split("=", 1) for param in params), [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a cell")
            name, ports, params, body = current
            if name in cells:
                raise ValueError(f"cell {name} is defined twice")
            cells[name] = Cell(name, ports, params, tuple(body))
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise ValueError(f"cell {current[0]} has no .ends")
    return cells


def flatten(cells, name, prefix=(), nets=None):
    """Leaf devices of a cell with their nodes as ngspice names them.

    nets maps the cell's ports to nets outside it (each port to itself when not given), and inner
    nets take the instance path as a prefix (xvco.n1). A leaf is an element, or an instance of a
    cell that the netlist does not define (the kit's devices and standard cells).
    """
    if name not in cells:
        raise ValueError(f"cell {name} is not in the netlist")
    cell = cells[name]
    nets = dict(nets) if nets is not None else {port: port for port in cell.ports}
    if set(nets) != set(cell.ports):
        raise ValueError(f"cell {name} has ports {cell.ports}, not {sorted(nets)}")

    def node(net):
        if net in nets:
            return nets[net]
        if net in ("0", "gnd"):
            return "0"
        return ".".join(prefix + (net,))

    devices = []
    for line in cell.lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        instance = words[0]
        kind = instance[0]
        plain, params = split_params(words[1:])
        if kind == "x":
            if len(plain) < 2:
                raise ValueError(f"instance {instance} in {name} names no cell")
            model, connected = plain[-1], plain[:-1]
            if model in cells:
                inner = cells[model]
                if len(connected) != len(inner.ports):
                    raise ValueError(f"instance {instance} in {name} connects {len(connected)} nets to "
                                     f"{model}'s {len(inner.ports)} ports")
                devices += flatten(cells, model, prefix + (instance,),
                                   {port: node(net) for port, net in zip(inner.ports, connected)})
                continue
            devices.append(Device(prefix + (instance,), "x", model, tuple(node(net) for net in connected), params,
                                  name))
        elif kind in "rcl":
            if len(plain) < 3:
                raise ValueError(f"element {instance} in {name} has {len(plain)} fields")
            devices.append(Device(prefix + (instance,), kind, plain[2], tuple(node(net) for net in plain[:2]),
                                  params, name))
        elif kind == "m":
            if len(plain) < 5:
                raise ValueError(f"element {instance} in {name} has {len(plain)} fields")
            devices.append(Device(prefix + (instance,), kind, plain[4], tuple(node(net) for net in plain[:4]),
                                  params, name))
        else:
            raise ValueError(f"element {instance} in {name} is of a kind that is not read ({kind})")
    return devices


def channel(device):
    """Drain and source of a MOSFET (a kit instance or an M element)."""
    return device.nodes[0], device.nodes[2]


def gate(device):
    return device.nodes[1]


def is_transistor(device):
    return device.kind == "m" or device.is_mosfet


# ring structure
@dataclass(frozen=True)
class RingParts:
    stage: frozenset
    network: frozenset
    plates: frozenset
    starving_gates: tuple
    devices: tuple


def ring_parts(devices, ring_nodes, supply_nodes, rails=RAILS):
    """Stage and network devices of a ring cell, by its nets alone.

    A stage device has a terminal on a ring node, a stage supply node or a bank plate; every
    other device is in the control and bias network. A bank plate is a net that a MIM capacitor
    joins to a ring node. The starving gates are the gates of the transistors whose channel
    reaches a stage supply node.
    """
    nets = {net for device in devices for net in device.nodes}
    missing = [net for net in tuple(ring_nodes) + tuple(supply_nodes) if net not in nets]
    if missing:
        raise ValueError(f"the ring holds no net {missing[0]}")
    ring_nodes, supply_nodes = set(ring_nodes), set(supply_nodes)
    plates = set()
    for device in devices:
        if device.kind == "x" and MIM.match(device.model):
            ends = set(device.nodes[:2])
            if ends & ring_nodes:
                plates |= ends - ring_nodes - supply_nodes - set(rails)
    marked = ring_nodes | supply_nodes | plates
    stage = frozenset(device.name for device in devices if set(device.nodes) & marked)
    network = frozenset(device.name for device in devices if device.name not in stage)
    gates = sorted({gate(device) for device in devices if is_transistor(device)
                    and set(channel(device)) & supply_nodes} - ring_nodes - set(rails))
    if not gates:
        raise ValueError("no transistor's channel reaches a stage supply node")
    if not network:
        raise ValueError("every device of the ring touches a ring node, a supply node or a plate")
    return RingParts(stage, network, frozenset(plates), tuple(gates), tuple(devices))


def promote(text, cell, nets):
    """A netlist whose cell has the given inner nets as ports after its own, so a bench can reach them.

    The .subckt line is rewritten on one line with its parameters after the ports.
    """
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s(?:.*)(?:\n\+.*)*", re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} .subckt lines of {cell}, not one")
    plain, params = split_params(found[0].replace("\n+", " ").split()[1:])
    ports = plain[1:]
    added = [net for net in nets if net not in ports]
    if len(added) != len(nets):
        raise ValueError(f"{cell} already has a port among {list(nets)}")
    line = " ".join([".subckt", plain[0]] + ports + added + list(params))
    return pattern.sub(lambda _: line, text), tuple(ports) + tuple(added)


# edges through logic
def polarity(device):
    model = device.model.lower()
    if "nfet" in model or "nmos" in model:
        return "n"
    if "pfet" in model or "pmos" in model:
        return "p"
    return None


def stack_nets(devices, inner, rails=RAILS):
    """Nets among inner that join the channels of transistors of one polarity and nothing else, the
    middles of stacks; a net that both kinds drive is a stage's output."""
    touched = {}
    for device in devices:
        for position, net in enumerate(device.nodes):
            on_channel = is_transistor(device) and position in (0, 2)
            touched.setdefault(net, set()).add(polarity(device) if on_channel else None)
    return frozenset(net for net in inner if net not in rails and touched.get(net) in ({"n"}, {"p"}))


def stage_of(devices, net, stack, rails=RAILS):
    """Transistors whose channel reaches net, directly or through stack nets."""
    found, reached, frontier = [], {net}, [net]
    while frontier:
        current = frontier.pop()
        for device in devices:
            if not is_transistor(device) or device in found or current not in channel(device):
                continue
            found.append(device)
            for other in channel(device):
                if other in stack and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    return found


def trace_path(devices, crossings, output, time, inputs, stack, window=2e-9, rails=RAILS):
    """The nets whose crossings lead to the output's crossing at time, from the output back.

    At each net the stage's inputs (its transistors' gates and the far ends of their channels)
    are searched for the latest crossing before the net's own, within window; the search stops
    at one of inputs. crossings maps a net to its crossing times. Returns (net, time) pairs, the
    input last.
    """
    path = [(output, time)]
    seen = {output}
    net = output
    while net not in inputs:
        candidates = set()
        for device in stage_of(devices, net, stack, rails):
            candidates.add(gate(device))
            candidates |= set(channel(device))
        candidates -= seen | set(stack) | set(rails)
        best = None
        for candidate in sorted(candidates):
            times = np.asarray(crossings.get(candidate, ()), dtype=float)
            times = times[(times < time) & (times > time - window)]
            if times.size and (best is None or times[-1] > best[1]):
                best = (candidate, float(times[-1]))
        if best is None:
            raise ValueError(f"no input of {net}'s stage crosses in the {window:.3g} s before it")
        net, time = best
        seen.add(net)
        path.append(best)
    return path


# xhigh_po as a plain resistor
@dataclass(frozen=True)
class Resistor:
    cell: str
    instance: str
    width: float
    length: float
    nodes: tuple
    count: int = 1


def xhigh_width(model, params):
    found = XHIGH.match(model)
    if not found:
        raise ValueError(f"{model} is not an xhigh_po cell")
    values = dict(param.split("=", 1) for param in params)
    if "mult" in values and float(values["mult"]) != 1:
        raise ValueError(f"an xhigh_po with mult = {values['mult']} is not handled")
    if "m" in values:
        count = float(values["m"])
        if not count.is_integer() or count < 1:
            raise ValueError(f"an xhigh_po with m = {values['m']} is not handled")
    if found.group(1):
        return float(f"{found.group(1)}.{found.group(2)}"), values
    if "w" not in values:
        raise ValueError(f"{model} carries no width")
    return float(values["w"]), values


def xhigh_resistors(cells):
    """Every xhigh_po instance of every cell, generic or width cell, with its width and length."""
    found = []
    for cell in cells.values():
        for line in cell.lines:
            words = line.split()
            if not words[0].startswith("x"):
                continue
            plain, params = split_params(words[1:])
            if len(plain) < 2 or not XHIGH.match(plain[-1]):
                continue
            if len(plain) != 4:
                raise ValueError(f"xhigh_po {words[0]} in {cell.name} has {len(plain) - 1} terminals, not 3")
            width, values = xhigh_width(plain[-1], params)
            if "l" not in values:
                raise ValueError(f"xhigh_po {words[0]} in {cell.name} carries no length")
            count = int(float(values.get("m", 1)))
            found.append(Resistor(cell.name, words[0], width, float(values["l"]), tuple(plain[:3]), count))
    return found


def plain_xhigh(text, values):
    """The netlist with every xhigh_po as a plain resistor at its operating value, since ngspice's
    noise analysis gives the kit's voltage-dependent body no thermal noise.

    values maps (cell, instance) to Ohm, the whole instance's value (units in parallel counted). The
    parasitic capacitance to the body stays as the kit writes it, once for each unit.
    """
    cells = parse_cells(text)
    resistors = {(resistor.cell, resistor.instance): resistor for resistor in xhigh_resistors(cells)}
    missing = [key for key in resistors if key not in values]
    if missing:
        raise ValueError(f"no operating value for xhigh_po {missing[0][1]} in {missing[0][0]}")
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"xhigh_po {key[1]} in {key[0]} has the value {value!r}")

    out, cell, done = [], None, set()
    for lines, joined in units(text):
        words = joined.split()
        if words and words[0] == ".subckt":
            cell = split_params(words[1:])[0][0]
        elif words and words[0] == ".ends":
            cell = None
        key = (cell, words[0]) if words else None
        if cell is not None and key in resistors:
            resistor = resistors[key]
            lines = [f"{words[0]} {' '.join(resistor.nodes)} {PLAIN_XHIGH} w={resistor.width:g} "
                     f"l={resistor.length:g} r={values[key]:.9g} units={resistor.count}"]
            done.add(key)
        out += lines
    if done != set(resistors):
        raise ValueError("an xhigh_po instance was not rewritten")
    out += [f".subckt {PLAIN_XHIGH} r0 r1 sub w=1 l=1 r=1 units=1",
            "rplain r0 r1 {r}",
            "xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w={w-0.056+2*sw_polycd} l={l+2.08} m={0.5*units}",
            "xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w={w-0.056+2*sw_polycd} l={l+2.08} m={0.5*units}",
            ".ends"]
    return "\n".join(out) + "\n"


def operating_resistance(volts, amps):
    """V/I of a resistor held at its operating voltages; ValueError unless both are finite and it conducts."""
    if not (math.isfinite(volts) and math.isfinite(amps)) or amps == 0 or volts / amps <= 0:
        raise ValueError(f"a resistor reads {volts} V and {amps} A")
    return volts / amps


# ngspice noise output
FLICKER = ("1overf",)


def element_noise(vectors):
    """Noise of every element, (V/rtHz)^2 at the output, with its flicker part, by element path.

    vectors is ngspice's noise plot with every generator (pts_per_summary set): onoise_spectrum,
    frequency, and for each element its total and its parts (r.x1.xr1.rbody, ..._thermal,
    ..._1overf; m.x1.xm1.msky130_..., ....id, ....1overf). ValueError on a missing or garbled
    vector, or when the elements do not add up to the total.
    """
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise ValueError(f"the noise output holds no {key}")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    total = np.asarray(vectors["onoise_spectrum"], dtype=float)
    if frequency.size == 0 or total.shape != frequency.shape:
        raise ValueError("the noise output's frequency and total do not match")
    names = {name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    elements = {}
    for name in sorted(names):
        flicker = [name + sep + part for sep in "._" for part in FLICKER if name + sep + part in names]
        if not flicker:
            continue
        values = [np.asarray(vectors[key], dtype=float) for key in (name, flicker[0])]
        for value in values:
            if value.shape != frequency.shape or not np.all(np.isfinite(value)) or np.any(value < 0):
                raise ValueError(f"{name} holds a value that is not a finite noise density")
        elements[name[len("onoise."):]] = (values[0] ** 2, values[1] ** 2)
    if not elements:
        raise ValueError("the noise output holds no element's noise")
    if not np.all(np.isfinite(total)) or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("the noise output's total or frequency is not finite")
    summed = sum(power for power, _ in elements.values())
    if not np.allclose(summed, total ** 2, rtol=1e-3, atol=1e-40):
        worst = int(np.argmax(np.abs(summed - total ** 2) / np.maximum(total ** 2, 1e-300)))
        raise ValueError(f"the elements add up to {math.sqrt(summed[worst]):.4g} against the total "
                         f"{total[worst]:.4g} at {frequency[worst]:.4g} Hz, so an element is missing")
    return frequency, elements


def device_noise(elements, devices):
    """Element noise summed over each device, the longest device path that holds the element.

    elements is element_noise's map, devices the paths (xvco.xmsp1) that own noise. An element
    that no device owns keeps its own path. Every device of a transistor or resistor kind must
    own an element.
    """
    owners = {tuple(path.split(".")): path for path in devices}
    found = {}
    for name, (power, flicker) in elements.items():
        # ngspice names an element inside a subcircuit by its kind and path (m.xvco.xm1.msky130_...)
        # and a top-level one by its own name (r1)
        parts = tuple(name.split("."))
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        owner = ".".join(parts)
        for size in range(len(parts), 0, -1):
            if parts[:size] in owners:
                owner = owners[parts[:size]]
                break
        old = found.get(owner, (0.0, 0.0))
        found[owner] = (old[0] + power, old[1] + flicker)
    missing = [path for path in devices if path not in found]
    if missing:
        raise ValueError(f"the noise output holds nothing of {missing[0]}")
    return found


# impulse sensitivity
def kick_shifts(rises, falls, kicks, settle=2, rhos=np.linspace(0.0, 0.95, 96)):
    """Settled delay of the output's edges after each kick, from one run.

    rises and falls are the output's crossing times and kicks the kick times, the first kick after
    at least four edges of either kind. Every edge follows a + T i + the settled delays of the
    kicks before it + a tail b_k rho^(i - i_k) that dies out, rho common to every kick, skipping
    settle cycles after each kick. Returns the delays (s, positive when the edges come later), T,
    rho and the fit's rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise ValueError("no kicks")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("the kick times are not increasing")
    rows = []
    for group, edges in enumerate((rises, falls)):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError("an edge list is short, not finite or not increasing")
        if np.count_nonzero(edges < kicks[0]) < 4:
            raise ValueError("fewer than four edges come before the first kick")
        before = np.searchsorted(edges, kicks)
        for index, time in enumerate(edges):
            acted = int(np.count_nonzero(before <= index))
            if acted and index - before[acted - 1] < settle:
                continue
            rows.append((group, index, time, acted, before[:acted]))
    counts = np.bincount([row[3] for row in rows], minlength=kicks.size + 1)
    if np.any(counts[1:] < 4):
        raise ValueError(f"kick {int(np.argmax(counts[1:] < 4))} is followed by fewer than two settled edges "
                         "of each kind before the next")

    best = None
    width = 4 + 2 * kicks.size
    scale = max(row[1] for row in rows)
    for rho in rhos:
        matrix = np.zeros((len(rows), width))
        target = np.zeros(len(rows))
        for row, (group, index, time, acted, starts) in enumerate(rows):
            matrix[row, group] = 1.0
            matrix[row, 2] = index
            matrix[row, 3] = (index / scale) ** 2
            matrix[row, 4:4 + acted] = 1.0
            matrix[row, 4 + kicks.size:4 + kicks.size + acted] = rho ** (index - starts)
            target[row] = time
        solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = target - matrix @ solution
        rms = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or rms < best[0]:
            best = (rms, rho, solution)
    rms, rho, solution = best
    return {"delays": solution[4:4 + kicks.size], "period": float(solution[2]), "rho": float(rho),
            "residual": rms}


def kick_phases(node_rises, kicks, period):
    """Each kick's place in the cycle, as a share of it from the kicked node's last rising crossing."""
    node_rises = np.asarray(node_rises, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    last = np.searchsorted(node_rises, kicks) - 1
    if np.any(last < 0):
        raise ValueError("a kick comes before the node's first rising crossing")
    return ((kicks - node_rises[last]) / period) % 1.0


def largest_gap(phases):
    """Largest share of the cycle between adjacent phases in [0, 1), across the wrap too."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ValueError("a gap needs two or more finite phases")
    return float(np.max(np.diff(np.concatenate((phases, [phases[0] + 1.0])))))


def isf_samples(delays, charges, period):
    """Phase shift per charge, rad/C, positive when a kick advances the edges."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.shape != charges.shape or np.any(charges == 0):
        raise ValueError("every kick needs a charge other than zero")
    return -2 * math.pi * delays / period / charges


def periodic_interp(phases, values, at):
    """Linear interpolation on a periodic grid of phases in [0, 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("the periodic samples are too few or not finite")
    order = np.argsort(phases % 1.0)
    x = (phases % 1.0)[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share a phase")
    y = values[order]
    x = np.concatenate(([x[-1] - 1.0], x, [x[0] + 1.0]))
    y = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


def isf_moments(phases, values, points=4096):
    """Mean and rms over the cycle of the periodic linear interpolation of the samples."""
    grid = (np.arange(points) + 0.5) / points
    curve = periodic_interp(phases, values, grid)
    return float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))


# phase noise
def stage_phase_noise(h, offset_power, high_power, frequencies, stages=3):
    """One-sided phase noise in rad^2/Hz of the free ring from one device's cyclostationary noise.

    h holds the ISF (rad/C) at each instant, offset_power the device's noise current (A^2/Hz)
    at each instant (rows) and offset frequency (columns), high_power its white level at each
    instant. The baseband term takes the noise at the offset, flicker included, and the terms
    about the ring's harmonics take the white level.
    """
    h = np.asarray(h, dtype=float)
    offset_power = np.asarray(offset_power, dtype=float)
    high_power = np.asarray(high_power, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offset_power.shape != (h.size, frequencies.size) or high_power.shape != h.shape:
        raise ValueError("the ISF and the noise do not share their instants and frequencies")
    for value in (h, offset_power, high_power, frequencies):
        if not np.all(np.isfinite(value)):
            raise ValueError("a noise or ISF value is not finite")
    if np.any(offset_power < 0) or np.any(high_power < 0) or np.any(frequencies <= 0):
        raise ValueError("a noise power is negative or a frequency not positive")
    baseband = np.mean(h[:, None] * np.sqrt(offset_power), axis=0) ** 2
    harmonic = np.mean(h ** 2 * high_power) - np.mean(h * np.sqrt(high_power)) ** 2
    return stages * (baseband + harmonic) / (2 * math.pi * frequencies) ** 2


def switched_noise(on_power, on_flicker, off_power, duty):
    """Time average of a noise that is on for a share duty of each reference period.

    The flicker part is slow against the period and moves every pulse alike, so it scales with
    duty^2; the white part is independent from pulse to pulse and scales with duty; the
    off-state noise is there all the time and is kept as it is.
    """
    if not 0 < duty < 1:
        raise ValueError(f"the on share {duty} is not between 0 and 1")
    on_power = np.asarray(on_power, dtype=float)
    on_flicker = np.asarray(on_flicker, dtype=float)
    white = np.clip(on_power - on_flicker, 0.0, None)
    return duty ** 2 * on_flicker + duty * white + np.asarray(off_power, dtype=float)


def edge_timing(white_power, flicker_power, current, slew, vdd):
    """Timing noise of one edge from the noise current of its own stage at the threshold.

    The stage's noise charge up to the threshold, over about half the swing at the slew, is
    read as a voltage on the node and divided by the slew: a white current S gives a variance
    S t / 2 over the time t, and a slow (flicker) current moves every edge by i t / I. Returns
    the white variance (s^2) and the flicker spectrum (s^2/Hz) at the frequencies given.
    """
    if not (current > 0 and slew > 0 and vdd > 0):
        raise ValueError(f"an edge needs a positive current and slew, not {current} A and {slew} V/s")
    if not (np.isfinite(white_power) and white_power >= 0):
        raise ValueError(f"the white noise current {white_power} is not a noise power")
    window = 0.5 * vdd / slew
    variance = white_power * window / 2 / current ** 2
    return variance, np.asarray(flicker_power, dtype=float) * (window / current) ** 2


def crystal_phase_noise(frequencies, spec=CRYSTAL_DBC):
    """One-sided phase noise (rad^2/Hz) of the reference crystal, twice L(f)."""
    at_offset, offset, floor = spec
    frequencies = np.asarray(frequencies, dtype=float)
    level = 10 ** (at_offset / 10) * (offset / frequencies) ** 2 + 10 ** (floor / 10)
    return 2 * level


def loglog_interp(frequencies, data_frequencies, power):
    """Power spectrum interpolated in log-log onto frequencies, which the data must span."""
    data_frequencies = np.asarray(data_frequencies, dtype=float)
    power = np.asarray(power, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if data_frequencies.size < 2 or power.shape != data_frequencies.shape:
        raise ValueError("a spectrum needs two or more points")
    if np.any(np.diff(data_frequencies) <= 0) or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ValueError("a spectrum's frequencies do not rise or its power is not finite")
    if frequencies.min() < data_frequencies[0] * (1 - 1e-9) or frequencies.max() > data_frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the spectrum spans {data_frequencies[0]:.4g} to {data_frequencies[-1]:.4g} Hz, "
                         f"not {frequencies.min():.4g} to {frequencies.max():.4g} Hz")
    floor = np.maximum(power, 1e-300)
    return np.exp(np.interp(np.log(frequencies), np.log(data_frequencies), np.log(floor)))


def integrated_jitter(frequencies, phase_power, f0, band=JITTER_BAND_HZ):
    """rms jitter in seconds, sqrt of the phase noise integrated over band, over 2 pi f0."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_power = np.asarray(phase_power, dtype=float)
    if frequencies.ndim != 1 or phase_power.shape != frequencies.shape or frequencies.size < 2:
        raise ValueError("the phase noise and its frequencies do not match")
    if not np.all(np.isfinite(phase_power)) or np.any(phase_power < 0):
        raise ValueError("the phase noise holds a value that is not a noise power")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies do not rise")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the phase noise spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                         f"not the band {band[0]:.4g} to {band[1]:.4g} Hz")
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    area = np.trapezoid(phase_power[inside], frequencies[inside])
    return math.sqrt(area) / (2 * math.pi * f0)


def band_grid(points=400, band=JITTER_BAND_HZ):
    return np.geomspace(band[0], band[1], points)
