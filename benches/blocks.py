import contextlib
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daltwin import calibration, measure, spice  # noqa: E402

import osc  # noqa: E402

CELLS = ["refrx", "pfd", "cp", "lf", "vco", "div", "bias", "obuf"]
F_REF = calibration.F_REF_HZ
TAPS = {"mid": calibration.TAP_MID, "low": calibration.TAP_LOW, "high": calibration.TAP_HIGH}
RING_STEP = 20e-12
PROBE_SETTLE = 10e-9
# a probe that follows a step of band alone, its controls held, is within 70 ppm of its value
# after three times as long. a start from the operating point or a step of the controls still
# moves by 100 to 700 ppm after 5 ns, and so does a step that opens bit 4's bank at tt
BAND_SETTLE = 8e-9
PROBE_MEASURE = 10e-9
SLOW_PROBE = 2.5
CURVE_SETTLE = 24e-9
CURVE_MEASURE = 12e-9
CURVE_SETTLED = 2e-3
CURVE_EDGES = 5
PUMP_VOLTS = (0.35, 1.35, 0.05)
PUMP_RAMP = (200e-9, 2e-6, 200e-9)
PUMP_STEP = 10e-9


# a bench that runs decks from several threads sets a semaphore here to cap its ngspice runs
SLOTS = contextlib.nullcontext()


def fail(message):
    sys.exit(f"blocks: {message}")


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "corner": "SIGNOFF_CORNER"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        fail(f"{missing[0]} is not set")
    env = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("header", "netlist", "dir"):
        env[key] = Path(env[key])
    try:
        env["vdd"] = float(env["vdd"])
    except ValueError:
        fail(f"SIGNOFF_VDD is {env['vdd']!r}, not a number")
    if os.environ.get("SIGNOFF_REF_DUTY"):
        try:
            env["duty"] = float(os.environ["SIGNOFF_REF_DUTY"])
        except ValueError:
            fail(f"SIGNOFF_REF_DUTY is {os.environ['SIGNOFF_REF_DUTY']!r}, not a number")
    # every deck runs xhigh_po with the foundry card's temperature coefficient
    try:
        env["header"] = spice.card_header(env["header"], env["dir"])
    except (OSError, RuntimeError) as error:
        fail(str(error))
    return env


def subcircuits(text):
    return {match.group(1).lower(): match.group(0)
            for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)}


def cell_library(netlist, swaps, workdir, name="cells"):
    # transistor cells from the netlist, with the named cells swapped for stand-ins
    netlist = Path(netlist)
    if not netlist.is_file():
        fail(f"netlist {netlist} is missing")
    text = netlist.read_text()
    circuits = subcircuits(text)
    for cell in CELLS:
        if cell not in circuits and cell not in swaps:
            fail(f"cell {cell} is missing from {netlist}")
    for cell, folder in swaps.items():
        if cell in circuits:
            text = text.replace(circuits[cell], "")
        text += "\n" + (Path(folder) / f"{cell}.spice").read_text()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(text + "\n")
    return path


def cpu_seconds():
    # this process and every finished child, ngspice and the model workers included
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_ngspice(deck):
    try:
        with SLOTS:
            return spice.run(deck)
    except RuntimeError as error:
        fail(str(error))


def read(path):
    try:
        return measure.read_wrdata(path)
    except ValueError as error:
        fail(str(error))


def sources(name, bits, value, vdd):
    # logic-driven pins reach the IP through 1 kOhm, as from a standard cell
    lines = []
    for bit in range(bits - 1, -1, -1):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"V{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return lines


def alters(name, bits, value, vdd):
    return [f"alter v{name}{bit} dc={vdd if (value >> bit) & 1 else 0}" for bit in range(bits)]


def control(data_name, probes, runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(probes)]
    for index, (changes, analysis) in enumerate(runs):
        lines += changes + [analysis, f"wrdata {data_name}{index}.dat " + " ".join(probes)]
    return lines + ["quit", ".endc"]


def transient(step, stop):
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


# ring with its real taps, divider, buffer, serializer load and bias; controls driven by sources
def ring_lines(env, cells, title, control_source, band, ratio):
    vdd = env["vdd"]
    lines = [
        title,
        f".include {env['header']}",
        f".include {cells}",
        f".include {ROOT / 'benches' / 'serializer_load.spice'}",
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd 0 0 0 pfix nfix icp_ref vpre bias",
        "Xvco vdd 0 va vb band4 band3 band2 band1 band0 pfix nfix vdd ck_out ck_div vco",
        "Xdiv vdd 0 ck_div 0 ratio1 ratio0 fb fb_b fb_clk win good div",
        "Xobuf vdd 0 ck_out vdd clk_out obuf",
        "Xload vdd 0 clk_out serializer_load",
        "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cw_ck_out ck_out 0 5f", "Cw_ck_div ck_div 0 5f",
        "Cw_fb fb 0 13f", "Cw_fb_b fb_b 0 13f", "Cfb_clk fb_clk 0 10f", "Cwin win 0 5f", "Cgood good 0 5f",
        f"Vva va_src 0 {control_source}", "Rva va_src va 1k",
        f"Vvb vb_src 0 {control_source}", "Rvb vb_src vb 1k",
        "Cicp icp_ref 0 20f",
    ]
    lines += sources("band", 5, band, vdd)
    lines += sources("ratio", 2, calibration.RATIOS[ratio], vdd)
    # a defined start, so the ring does not wait on its metastable point
    lines.append(".ic v(xvco.n1)=0")
    # divider held in its own state for ck low, because its latches stop the operating point
    # from converging at ss once the ring is held
    lines += [f".ic v({node})={volts:.6g}" for node, volts in sorted(divider_state(env, cells, ratio).items())]
    return lines + [".options method=trap klu"]


DIVIDER_STATES = {}
DIVIDER_STATE_LOCKS = {}
DIVIDER_STATE_LOCK = threading.Lock()


def divider_state(env, cells, ratio):
    """Divider nodes at the operating point with ck_div held low, worked out once a bench."""
    key = (str(env["header"]), str(cells), ratio)
    # one lock a key, so that a slow operating point at one temperature holds up no other
    with DIVIDER_STATE_LOCK:
        lock = DIVIDER_STATE_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in DIVIDER_STATES:
            vdd = env["vdd"]
            lines = [f"divider state, ratio {ratio}", f".include {env['header']}", f".include {cells}",
                     f"Vdd vdd 0 {vdd}", "Vck ck_div 0 0",
                     "Xdiv vdd 0 ck_div 0 ratio1 ratio0 fb fb_b fb_clk win good div"]
            lines += sources("ratio", 2, calibration.RATIOS[ratio], vdd)
            lines += [".options method=trap klu", ".control", "op", "print all", ".endc", ".end"]
            deck = Path(env["dir"]) / f"divider_state_n{ratio}.sp"
            deck.write_text("\n".join(lines) + "\n")
            try:
                DIVIDER_STATES[key] = osc.read_state(run_ngspice(deck))
            except RuntimeError as error:
                fail(f"{deck.name}: {error}")
        return DIVIDER_STATES[key]


class RingSession:
    """One ngspice process in pipe mode that runs probe decks of one netlist one after another.

    The first deck sets the netlist. A later deck may differ from it only in its PWL sources, which
    are altered before the run; each run finds its own operating point, so it reads bit for bit as
    the deck run alone, and the netlist is read and expanded once.
    """

    MARK = "@@ring_session_done"
    PWL = re.compile(r"^(V\S+) \S+ 0 pwl\((.*)\)$")

    def __init__(self, folder, name):
        self.folder, self.name = Path(folder), name
        self.process = None
        self.lines = None
        self.runs = 0

    def run(self, lines, probes, analysis, data_name):
        """Run the circuit lines (no control section) and write data_name with the probes."""
        commands = []
        if self.process is None:
            self.start(lines, probes)
        else:
            if len(lines) != len(self.lines):
                fail(f"{self.name}: a deck of {len(lines)} lines does not fit the session's {len(self.lines)}")
            for line, first in zip(lines, self.lines):
                if line == first:
                    continue
                found, base = self.PWL.match(line), self.PWL.match(first)
                if not (found and base and found.group(1) == base.group(1)):
                    fail(f"{self.name}: the deck differs from the session's in more than its PWL sources ({line})")
                commands.append(f"alter @{found.group(1).lower()}[pwl] = [ {found.group(2)} ]")
        self.lines = list(lines)
        commands += [analysis, f"wrdata {data_name} " + " ".join(probes), "destroy all"]
        with SLOTS:
            output = self.send(commands)
        self.runs += 1
        with open(self.folder / f"{self.name}.log", "a") as log:
            log.write(output)
        problem = spice.FAILURE.search(output)
        if problem:
            fail(f"{self.name}: ngspice failed on run {self.runs} ({problem.group(0).strip()}), "
                 f"see {self.folder / f'{self.name}.log'}")

    def start(self, lines, probes):
        deck = self.folder / f"{self.name}.sp"
        deck.write_text("\n".join(list(lines) + [".end"]) + "\n")
        try:
            spice.check_resistors(deck)
        except RuntimeError as error:
            fail(str(error))
        spice.prepare(self.folder)
        (self.folder / f"{self.name}.log").write_text("")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            fail(f"ngspice did not start: {error}")
        self.send(["set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save " + " ".join(probes)])

    def send(self, commands):
        self.process.stdin.write("\n".join(commands + [f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                return "".join(output)
            output.append(line)
        fail(f"{self.name}: ngspice stopped before its run ended, see {self.folder / f'{self.name}.log'}")

    def close(self):
        """Quit ngspice and reap it, so that its CPU time counts with the bench's children."""
        if self.process is None:
            return
        process, self.process = self.process, None
        try:
            process.stdin.write("quit\n")
            process.stdin.close()
        except OSError:
            pass
        rest = process.stdout.read()
        returncode = process.wait()
        with open(self.folder / f"{self.name}.log", "a") as log:
            log.write(rest)
        problem = spice.FAILURE.search(rest)
        if problem or returncode != 0:
            fail(f"{self.name}: ngspice ended with {problem.group(0).strip() if problem else f'exit {returncode}'}")


def ring_probe(env, cells, settings, name, ratio=20, measure_time=PROBE_MEASURE, retry=True, session=None):
    """Ring frequency at each (band, va, vb), stepped in one transient from the mid tap.

    A fresh operating point for each setting fails on some bands at the low tap at ss (a singular
    matrix in the ring, then a transient operating point that runs for minutes), so the run finds
    one operating point at the first band and the mid tap and steps band and controls from there.
    With a RingSession the deck runs in that session's ngspice, else as a deck of its own.
    """
    vdd = env["vdd"]
    settings = [tuple(setting) for setting in settings]
    if not settings:
        return []
    ends = np.cumsum(probe_segments(settings, measure_time))
    starts = np.concatenate([[0.0], ends[:-1]])
    edge = 100e-12
    lines = ring_lines(env, cells, "ring probe", f"{vdd / 2}", settings[0][0], ratio)
    waves = {"vva": [(0.0, vdd / 2)], "vvb": [(0.0, vdd / 2)]}
    waves.update({f"vband{bit}": [(0.0, vdd if (settings[0][0] >> bit) & 1 else 0.0)] for bit in range(5)})
    for start, (band, va, vb) in zip(starts, settings):
        levels = {"vva": va, "vvb": vb}
        levels.update({f"vband{bit}": vdd if (band >> bit) & 1 else 0.0 for bit in range(5)})
        for source, level in levels.items():
            waves[source] += [(start + edge / 2, waves[source][-1][1]), (start + edge, level)]
    for source, points in waves.items():
        text = " ".join(f"{when:.6e} {level:.6f}" for when, level in points[1:])
        lines = [line if not line.startswith(f"{source[0].upper()}{source[1:]} ") else
                 f"{source[0].upper()}{source[1:]} {source[1:]}_src 0 pwl(0 {points[0][1]:.6f} {text})"
                 for line in lines]
    analysis = transient(RING_STEP, ends[-1])
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines + control(name, ["v(ck_out)"], [([], analysis)]) + [".end"]) + "\n")
    if session is None:
        run_ngspice(deck)
    else:
        session.run(lines, ["v(ck_out)"], analysis, f"{name}0.dat")
    data = read(Path(env["dir"]) / f"{name}0.dat")
    found = probe_frequencies(data, vdd, ends, measure_time)

    # the slowest bands at ss need a longer look
    slow = [index for index, value in enumerate(found) if value is None]
    if slow and retry:
        again = ring_probe(env, cells, [settings[index] for index in slow], f"{name}_long", ratio,
                           measure_time=SLOW_PROBE * measure_time, retry=False, session=session)
        for index, value in zip(slow, again):
            found[index] = value
    if any(value is None for value in found):
        fail(f"ring does not run steadily at band, va, vb = {settings[found.index(None)]}")
    return found


def probe_segments(settings, measure_time):
    """Length of each probe's segment: a step of band alone settles in BAND_SETTLE, the first
    probe and a step of the controls in PROBE_SETTLE."""
    lengths = []
    for index, (_, va, vb) in enumerate(settings):
        held = index > 0 and (va, vb) == tuple(settings[index - 1][1:])
        lengths.append((BAND_SETTLE if held else PROBE_SETTLE) + measure_time)
    return lengths


def probe_frequencies(data, vdd, ends, measure_time):
    """Frequency over the last measure_time before each segment's end, None where too few edges or
    unsettled."""
    edges = measure.crossings(data["time"], data["v(ck_out)"], vdd / 2, "rise")
    found = []
    for stop in ends:
        try:
            found.append(settled_frequency(edges, stop, measure_time))
        except ValueError:
            found.append(None)
    return found


def settled_frequency(edges, stop, measure_time):
    """Frequency of the edges within measure_time before stop; the two halves must agree."""
    inside = edges[(edges > stop - measure_time) & (edges <= stop)]
    if inside.size < CURVE_EDGES:
        raise ValueError(f"{inside.size} ring edges, too slow to measure")
    half = inside.size // 2
    first, second = measure.frequency(inside[:half + 1]), measure.frequency(inside[half:])
    if abs(second / first - 1) > CURVE_SETTLED:
        raise ValueError(f"still settling ({first:.6g} and {second:.6g} Hz)")
    return measure.frequency(inside)


def ring_curve(env, cells, band, volts, name, start, ratio=20):
    """Ring frequency at start and at each common control voltage of one band, stepped in one transient.

    The run starts at start (the mid tap), where every band finds its operating point. A fresh
    operating point at 0.45 V fails to converge on some bands at ss, so the other points are
    reached by stepping both controls within the run.
    """
    return ring_curve_run(env, cells, band, volts, name, start, ratio)[0]


def stepped_ring_run(env, cells, band, levels, ends, name, ratio=20, probes=()):
    """Waveforms of one transient that holds both controls at each level until its end time.

    Each level after the first is reached by a 100 ps step at the previous level's end, and the
    run stops at the last end. ck_out is always saved, and the probes asked for beside it.
    """
    edge = 100e-12
    pwl = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        pwl += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + edge, levels[index])]
    text = " ".join(f"{when:.6e} {level:.6f}" for when, level in pwl)
    lines = ring_lines(env, cells, "ring curve", f"pwl({text})", band, ratio)
    saved = ["v(ck_out)"] + [probe for probe in probes if probe != "v(ck_out)"]
    lines += control(name, saved, [([], transient(RING_STEP, ends[-1]))]) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    return read(Path(env["dir"]) / f"{name}0.dat")


def ring_curve_run(env, cells, band, volts, name, start, ratio=20, probes=()):
    """ring_curve's frequencies, and the run's waveforms of ck_out and the probes asked for."""
    points = [start] + [float(v) for v in volts]
    segment = CURVE_SETTLE + CURVE_MEASURE
    ends = [(index + 1) * segment for index in range(len(points))]
    data = stepped_ring_run(env, cells, band, points, ends, name, ratio, probes)
    try:
        return segment_frequencies(data, env["vdd"], len(points), segment), data
    except ValueError as error:
        fail(f"{name}: band {band}: {error}")


def ring_curve_timed(env, cells, band, points, name, ratio=20):
    """Ring frequency at each (volts, settle, measure) of one band, stepped in one transient.

    As ring_curve, but every point has its own settle and measure time, since a step down to
    the bottom of the control range settles several times slower than the other steps. The
    first point is the start, where the operating point is found. A measure time of zero
    leaves that point unmeasured (None).
    """
    ends = np.cumsum([settle + measure for _, settle, measure in points])
    data = stepped_ring_run(env, cells, band, [volts for volts, _, _ in points], ends, name, ratio)
    try:
        return timed_frequencies(data, env["vdd"], points)
    except ValueError as error:
        fail(f"{name}: band {band}: {error}")


def timed_frequencies(data, vdd, points):
    """Frequency over the measure time that ends each (volts, settle, measure) point; None where unmeasured."""
    edges = measure.crossings(data["time"], data["v(ck_out)"], vdd / 2, "rise")
    stop = 0.0
    found = []
    for volts, settle, measure_time in points:
        stop += settle + measure_time
        if measure_time <= 0:
            found.append(None)
            continue
        if data["time"][-1] < stop - 1e-12:
            raise ValueError(f"the run ends before the point at {volts:.4f} V")
        try:
            found.append(settled_frequency(edges, stop, measure_time))
        except ValueError as error:
            raise ValueError(f"at {volts:.4f} V: {error}") from None
    return found


def segment_frequencies(data, vdd, count, segment):
    """Frequency over the last CURVE_MEASURE of each segment; the two halves must agree."""
    edges = measure.crossings(data["time"], data["v(ck_out)"], vdd / 2, "rise")
    found = []
    for index in range(count):
        try:
            found.append(settled_frequency(edges, (index + 1) * segment, CURVE_MEASURE))
        except ValueError as error:
            raise ValueError(f"segment {index}: {error}") from None
    return found


def tap_voltages(env, cells, name="taps"):
    """vpre of the bias block at each preset tap, from operating points."""
    vdd = env["vdd"]
    lines = [
        "preset taps",
        f".include {env['header']}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd 0 tap1 tap0 pfix nfix icp_ref vpre bias",
        "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cicp icp_ref 0 20f", "Cvpre vpre 0 10f",
    ]
    lines += sources("tap", 2, 0, vdd)
    lines += [".control", "set numdgt=12"]
    for tap, code in TAPS.items():
        lines += alters("tap", 2, code, vdd) + ["op", f"echo \"tap_{tap} = $&v(vpre)\""]
    lines += ["quit", ".endc", ".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return parse_taps(run_ngspice(deck), vdd)


def parse_taps(log, vdd):
    found = {}
    for tap in TAPS:
        values = re.findall(rf"^tap_{tap} = (\S+)\s*$", log, re.M)
        if len(values) != 1:
            fail(f"the tap deck printed {len(values)} values for tap {tap}")
        try:
            found[tap] = float(values[0])
        except ValueError:
            fail(f"tap {tap} reads {values[0]!r}")
    # the ladder puts the taps at 0.4, 0.5 and 0.6 of vdd
    for tap, share in (("low", 0.4), ("mid", 0.5), ("high", 0.6)):
        if not math.isfinite(found[tap]) or abs(found[tap] / vdd - share) > 0.05:
            fail(f"tap {tap} is at {found[tap]:.4f} V, not near {share} vdd")
    return found


def count(frequency, ratio, cycles):
    return calibration.edge_count(float(frequency), ratio, cycles)


class RingTable:
    """Ring probes by band and control voltages, run in batches and kept for the rest of the bench.

    The divider's ratio pins move the ring by under 1e-7 (band 10 at tt, ratio 16 against 20),
    so every channel reads the same probes.
    """

    def __init__(self, env, cells, taps, name="probe", workers=1, sessions=False):
        self.env, self.cells, self.taps, self.name, self.workers = env, cells, taps, name, workers
        self.found = {}
        self.batches = 0
        # with sessions, each worker's probe decks at a ratio run in one ngspice session, which
        # close() ends
        self.sessions = {} if sessions else None

    def session(self, ratio, part):
        if self.sessions is None:
            return None
        key = (ratio, part)
        if key not in self.sessions:
            self.sessions[key] = RingSession(self.env["dir"], f"{self.name}_session_n{ratio}_{part}")
        return self.sessions[key]

    def close(self):
        for session in (self.sessions or {}).values():
            session.close()

    @staticmethod
    def key(band, va, vb):
        return (int(band), round(float(va), 6), round(float(vb), 6))

    def missing(self, wanted):
        return list(dict.fromkeys(key for key in (self.key(*item) for item in wanted) if key not in self.found))

    def held(self, wanted):
        """The probes among wanted that the table already holds, by key; nothing is run."""
        keys = (self.key(*item) for item in wanted)
        return {key: self.found[key] for key in keys if key in self.found}

    def fetch(self, wanted, ratio=20):
        missing = self.missing(wanted)
        if not missing:
            return
        name = f"{self.name}_{self.batches}"
        self.batches += 1
        parts = [missing[index::self.workers] for index in range(min(self.workers, len(missing)))]
        if len(parts) == 1:
            self.found.update(zip(missing, ring_probe(self.env, self.cells, missing, name, ratio,
                                                      session=self.session(ratio, 0))))
            return
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            jobs = [pool.submit(ring_probe, self.env, self.cells, part, f"{name}_{index}", ratio,
                                session=self.session(ratio, index))
                    for index, part in enumerate(parts)]
            for part, job in zip(parts, jobs):
                self.found.update(zip(part, job.result()))

    def __call__(self, band, va, vb):
        return self.found[self.key(band, va, vb)]

    def tap(self, band, tap):
        volts = self.taps[tap]
        return self(band, volts, volts)


class Missing(Exception):
    pass


def search_step(table, ratio):
    """The logic's band search on the probes known so far; Missing names the probes it needs next."""
    taps = table.taps

    def count_mid(band):
        wanted = [(band, taps["mid"], taps["mid"])]
        if table.missing(wanted):
            raise Missing(wanted)
        return count(table.tap(band, "mid"), ratio, calibration.SEARCH_CYCLES)

    def count_tap(band, code):
        # the final code and its neighbour are counted at both taps, so all four are asked at once
        final = calibration.binary_search(count_mid)
        neighbour = final + 1 if final < calibration.BAND_LAST else final - 1
        wanted = [(each, taps[tap], taps[tap]) for each in (final, neighbour) for tap in ("low", "high")]
        if table.missing(wanted):
            raise Missing(wanted)
        tap = {calibration.TAP_LOW: "low", calibration.TAP_HIGH: "high"}[code]
        return count(table.tap(band, tap), ratio, calibration.SEARCH_CYCLES)

    band, failed = calibration.choose_band(count_mid, count_tap)
    counts = {tap: {} for tap in taps}
    for (each, va, vb), value in sorted(table.found.items()):
        for tap, volts in taps.items():
            if va == vb == round(volts, 6):
                counts[tap][each] = count(value, ratio, calibration.SEARCH_CYCLES)
    return {"band": band, "failed": failed, "counts": counts}


def band_searches(env, cells, ratios, table=None, limit=12, extra=()):
    """Band search of every ratio, each round's probes for all ratios in one deck.

    extra settings go with the first round, whose single probe leaves a worker free.
    """
    if table is None:
        table = RingTable(env, cells, tap_voltages(env, cells))
    results = {}
    extra = list(extra)
    for _ in range(limit):
        wanted = []
        for ratio in ratios:
            if ratio in results:
                continue
            try:
                results[ratio] = search_step(table, ratio)
            except Missing as missing:
                wanted += missing.args[0]
        if not wanted:
            break
        table.fetch(wanted + extra)
        extra = []
    if len(results) != len(ratios):
        fail(f"band search did not finish in {limit} rounds")
    for ratio, result in results.items():
        if result["failed"]:
            fail(f"band search at ratio {ratio} fails: band {result['band']} cannot reach the target")
    return results


def band_search(env, cells, ratio, table=None):
    return band_searches(env, cells, [ratio], table)[ratio]


def gain_from_frequencies(f_low, f_high, ratio):
    count_low = count(f_low, ratio, calibration.GAIN_CYCLES)
    count_high = count(f_high, ratio, calibration.GAIN_CYCLES)
    difference = count_high - count_low
    return {"count_low": count_low, "count_high": count_high, "difference": difference,
            "trim": calibration.trim_from_count(difference)}


def gain_measure(env, cells, band, ratio, table=None):
    """Counts at the low and high taps over the gain window and the logic's trim (None is cal_fail)."""
    if table is None:
        table = RingTable(env, cells, tap_voltages(env, cells))
    table.fetch([(band, table.taps[tap], table.taps[tap]) for tap in ("low", "high")], ratio)
    return gain_from_frequencies(table.tap(band, "low"), table.tap(band, "high"), ratio)


# filter from an ac run at the corner
FILTER_FREQUENCY = 1e6


def filter_values(env, cells, name="filter"):
    """R, C1 and C2 of the lf cell, C2 as the loop sees it with the ring's input, and the preset path."""
    vdd = env["vdd"]
    mid = vdd / 2
    lines = [
        "filter values",
        f".include {env['header']}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
        "Voff off_src 0 0", "Roff off_src off 1k",
        f"Von on_src 0 {vdd}", "Ron on_src on 1k",
    ]
    # one lf per driven node, every other node held by a source at mid-rail
    for tag, driven, preset in (("a", "va", "off"), ("i", "vi", "off"), ("g", "vpre", "on"),
                                ("r", "va", "off")):
        for node in ("va", "vb", "vi"):
            stimulus = " ac 1" if node == driven else ""
            lines.append(f"V{node}_{tag} {node}_{tag} 0 {mid}{stimulus}")
        vpre = f"vpre_{tag}"
        lines.append(f"Vpre_{tag} {vpre} 0 {mid}" + (" ac 1" if driven == "vpre" else ""))
        lines.append(f"Xlf_{tag} vdd 0 va_{tag} vb_{tag} vi_{tag} {preset} {vpre} lf")
    # the ring's control inputs and the loop top's wire on va
    lines += ["Xbias vdd 0 vdd 0 0 0 pfix nfix icp_ref vpre_bias bias", "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cicp icp_ref 0 20f",
              "Xvco vdd 0 va_r vb_r band4 band3 band2 band1 band0 pfix nfix vdd ck_out ck_div vco",
              "Cw_va va_r 0 10f", "Cw_ck_out ck_out 0 5f", "Cw_ck_div ck_div 0 5f"]
    lines += sources("band", 5, 0, vdd)
    # tap resistance of the bias block at the mid tap
    lines += ["Xtap vdd 0 vdd 0 0 0 pfix_t nfix_t icp_t vpre_t bias", "Cw_pfix_t pfix_t 0 20f", "Cw_nfix_t nfix_t 0 20f",
              "Cicp_t icp_t 0 20f", "Itap 0 vpre_t dc 0 ac 1"]
    currents = {"y_va": "i(vva_a)", "y_vi": "i(vvi_i)", "y_gate": "i(vvi_g)", "y_ring": "i(vva_r)"}
    lines += [".control", f"ac lin 1 {FILTER_FREQUENCY} {FILTER_FREQUENCY}"]
    for key, vector in currents.items() | {"z_tap": "v(vpre_t)"}.items():
        lines += [f"let {key}_re = real({vector})", f"let {key}_im = imag({vector})",
                  f"echo \"{key} = $&{key}_re $&{key}_im\""]
    lines += ["quit", ".endc", ".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return filter_from_log(run_ngspice(deck))


def complex_lines(log, keys):
    found = {}
    for key in keys:
        values = [line.split("=", 1)[1].split() for line in log.splitlines()
                  if line.split("=", 1)[0].strip() == key]
        if len(values) != 1 or len(values[0]) != 2:
            fail(f"the filter run printed {len(values)} lines for {key}")
        try:
            found[key] = complex(float(values[0][0]), float(values[0][1]))
        except ValueError:
            fail(f"{key} reads {values[0]}")
    return found


def filter_from_log(log, frequency=FILTER_FREQUENCY):
    """Filter elements from the admittances; a source sinks the current it drives, so each reads negative."""
    y = complex_lines(log, ("y_va", "y_vi", "y_gate", "y_ring", "z_tap"))
    omega = 2 * math.pi * frequency
    y_va, y_vi, y_ring = -y["y_va"], -y["y_vi"], -y["y_ring"]
    # the held vi source takes the gate's current, so it reads positive
    y_gate = y["y_gate"]
    values = {
        "r_ohm": 1 / y_va.real,
        "r_from_vi_ohm": 2 / y_vi.real,
        "c1_f": y_vi.imag / omega,
        "c2_f": y_va.imag / omega,
        "c2_loaded_f": y_ring.imag / omega,
        "r_gate_ohm": 1 / y_gate.real if y_gate.real > 0 else math.inf,
        "r_preset_ohm": y["z_tap"].real,
    }
    for key, value in values.items():
        if not math.isfinite(value) or value <= 0:
            fail(f"filter {key} reads {value}")
    if abs(values["r_from_vi_ohm"] / values["r_ohm"] - 1) > 0.05:
        fail(f"the two halves of the filter differ: {values['r_ohm']:.4g} and {values['r_from_vi_ohm']:.4g} Ohm")
    return values


# pump pairs as in the loop top, each sample with its own bias, outputs held by one swept source
def pump_lines(index):
    tag = f"s{index}"
    return [
        f"Xbias_{tag} vdd 0 vdd 0 0 0 pfix_{tag} nfix_{tag} icp_{tag} vpre_{tag} bias",
        f"Cw_icp_{tag} icp_{tag} 0 20f",
        f"Xcp_a_{tag} vdd 0 up upb dn dnb vdd x2b_a t5 t4 t3 t2 t1 t0 icp_{tag} out_a_{tag} cp",
        f"Xcp_b_{tag} vdd 0 up upb dn dnb en_b vdd t5 t4 t3 t2 t1 t0 icp_{tag} out_b_{tag} cp",
        f"Va_{tag} vout out_a_{tag} 0",
        f"Vb_{tag} vout out_b_{tag} 0",
    ]


def pump_curves(env, cells, trim, samples=1, seed=1, fallback=False, mismatch=False, name=None, step=PUMP_STEP):
    """Up and down currents against the output voltage for every sample, pumps as in the loop top.

    Fallback turns pump B off and doubles pump A (x2b low), as the dual bit does.
    """
    name = name or f"pump_{'fallback' if fallback else 'dual'}_t{trim}{'_mm' if mismatch else ''}"
    return pump_curve_runs(env, cells, [(trim, fallback)], samples, seed, mismatch, name, step)[0]


def pump_curve_runs(env, cells, cases, samples=1, seed=1, mismatch=False, name="pump_curves", step=PUMP_STEP,
                    state=None):
    """pump_curves at each (trim, fallback) of cases, one run after another in one ngspice session.

    Each run finds its own operating point after the pins are altered, so it reads the same as a
    deck of its own, and the netlist is read and expanded once. state (pump_state of one nominal
    sample) is a .nodeset for every sample.
    """
    vdd = env["vdd"]
    trim, fallback = cases[0]
    lines = pump_deck(env, cells, trim, fallback, samples, seed, mismatch)
    if state:
        lines += pump_nodesets(state, samples)
    lines.append(".options method=trap klu")
    probes = ["v(vout)"] + [f"i(v{pump}_s{index})" for index in range(samples) for pump in "ab"]
    settle, ramp, hold = PUMP_RAMP
    up_end = settle + ramp
    down_start = up_end + hold
    analysis = transient(step, down_start + ramp)
    runs = [([], analysis)]
    for trim, fallback in cases[1:]:
        dual = 0.0 if fallback else vdd
        runs.append((alters("t", 6, trim, vdd) + [f"alter vx2b_a dc={dual}", f"alter ven_b dc={dual}"], analysis))
    lines += control(name, probes, runs) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    found = []
    for index, (trim, fallback) in enumerate(cases):
        try:
            found.append(pump_tables(read(Path(env["dir"]) / f"{name}{index}.dat"), samples, (settle, up_end),
                                     (down_start, down_start + ramp)))
        except ValueError as error:
            where = name if len(cases) == 1 else f"{name} at trim {trim}{' in fallback' if fallback else ''}"
            fail(f"{where}: {error}")
    return found


def pump_deck(env, cells, trim, fallback, samples, seed, mismatch):
    """Circuit lines of the pump curve deck, without options or control."""
    vdd = env["vdd"]
    low, high, _ = PUMP_VOLTS
    lines = [f"pump currents, trim {trim}"]
    if mismatch:
        # the first seed option wins, so it goes ahead of the header's own
        lines.append(f".option seed={seed}")
    lines.append(f".include {env['header']}")
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {cells}", f"Vdd vdd 0 {vdd}"]

    # output ramped up with the up switches on, then down with the down switches on.
    # a dc sweep of this deck needs gmin stepping at every point, so the ramps are slow transients
    settle, ramp, hold = PUMP_RAMP
    up_end = settle + ramp
    down_start = up_end + hold
    swap = up_end + hold / 2
    lines.append(f"Vout vout 0 pwl(0 {low} {settle:.4e} {low} {up_end:.4e} {high} "
                 f"{down_start:.4e} {high} {down_start + ramp:.4e} {low})")
    for pin, first in (("up", vdd), ("upb", 0.0), ("dn", 0.0), ("dnb", vdd)):
        second = vdd - first
        lines += [f"V{pin} {pin}_src 0 pwl(0 {first} {swap:.4e} {first} {swap + 1e-9:.4e} {second})",
                  f"R{pin} {pin}_src {pin} 1k"]
    dual = 0.0 if fallback else vdd
    lines += [f"Vx2b_a x2b_a_src 0 {dual}", "Rx2b_a x2b_a_src x2b_a 1k",
              f"Ven_b en_b_src 0 {dual}", "Ren_b en_b_src en_b 1k"]
    lines += sources("t", 6, trim, vdd)
    for index in range(samples):
        lines += pump_lines(index)
    return lines


def pump_state(env, cells, trim, name):
    """Node voltages of one nominal pump pair and its bias at the curve deck's start, dual mode."""
    lines = pump_deck(env, cells, trim, False, 1, 1, False)
    lines += [".options method=trap klu", ".control", "op", "print all", "quit", ".endc", ".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        return read_pump_state(run_ngspice(deck))
    except ValueError as error:
        fail(f"{name}: {error}")


def read_pump_state(log):
    """Printed node voltages of sample 0 and its shared pins; held and source nodes are left out."""
    state = spice.printed_voltages(
        log, lambda node: not ("#" in node or "(" in node or node.endswith("_src") or node in ("vdd", "vout")))
    if not any(node.startswith("xbias_s0.") for node in state) or "icp_s0" not in state:
        raise ValueError("the operating point printed no state for sample 0")
    return state


def pump_nodesets(state, samples):
    """.nodeset lines that start every sample from sample 0's state.

    vout is held by its source, and under KLU a .nodeset on a node without a diagonal entry stops
    the run, so it is left out.
    """
    pattern = re.compile(r"_s0(?=\.|$)")
    lines = []
    for node, volts in sorted(state.items()):
        if node == "vout":
            continue
        names = [pattern.sub(f"_s{index}", node) for index in range(samples)] if pattern.search(node) else [node]
        lines += [f".nodeset v({name})={volts:.9g}" for name in names]
    return lines


def pump_tables(data, samples, up_span, down_span):
    """Volts and, per sample, pump a and b up and down currents in A, both positive."""
    low, high, step = PUMP_VOLTS
    volts = np.round(np.arange(low, high + step / 2, step), 6)
    time, vout = data["time"], data["v(vout)"]
    spans = {}
    for side, (start, stop) in (("up", up_span), ("dn", down_span)):
        # a picosecond either way, since the breakpoints are printed to four digits
        inside = (time >= start - 1e-12) & (time <= stop + 1e-12)
        order = np.argsort(vout[inside])
        if np.count_nonzero(inside) < volts.size or vout[inside][order][0] > low + 1e-3 \
                or vout[inside][order][-1] < high - 1e-3:
            raise ValueError(f"the {side} ramp does not cover {low} to {high} V")
        spans[side] = (inside, order)
    curves = []
    for index in range(samples):
        pair = {}
        for pump in ("a", "b"):
            column = f"i(v{pump}_s{index})"
            if column not in data:
                raise ValueError(f"{column} is not in the simulation output")
            pair[pump] = {}
            for side, (inside, order) in spans.items():
                current = np.interp(volts, vout[inside][order], data[column][inside][order])
                # the ammeter runs from vout into the pump, so current the pump sources reads negative
                pair[pump][side] = -current if side == "up" else current
        curves.append(pair)
    return volts, curves


def net_mismatch(volts, curves, at):
    """A-against-B net charge per edge at voltage at, as a share of the sample's own pump current.

    In lock both switches of a pump conduct for the reset width, so its net charge per edge is
    (up - down) times that width. The width is common to A and B and cancels in the share.
    """
    shares = []
    for pair in curves:
        value = {(pump, side): float(np.interp(at, volts, pair[pump][side])) for pump in ("a", "b")
                 for side in ("up", "dn")}
        current = np.mean(list(value.values()))
        if not current > 0:
            fail(f"a pump sample carries no current at {at} V")
        net_a = value[("a", "up")] - value[("a", "dn")]
        net_b = value[("b", "up")] - value[("b", "dn")]
        shares.append((net_a - net_b) / current)
    return shares


def three_sigma(values):
    """Magnitude of the mean plus three standard deviations."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        fail(f"three sigma needs at least two finite samples, got {values.tolist()}")
    return float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))


def pump_mismatch(env, cells, trim, samples=10, seed=1, name=None, step=PUMP_STEP):
    """3 sigma A-against-B net charge mismatch per edge in dual mode, as a fraction, fixed-seed samples.

    The loop applies it as pump A up by half and pump B down by half.
    """
    # the samples' operating point needs some thousand iterations of gmin stepping from scratch, and
    # a handful from one nominal sample's state
    name = name or f"pump_dual_t{trim}_mm"
    state = pump_state(env, cells, trim, f"{name}_state")
    volts, curves = pump_curve_runs(env, cells, [(trim, False)], samples, seed, True, name, step, state)[0]
    shares = net_mismatch(volts, curves, env["vdd"] / 2)
    return {"three_sigma": three_sigma(shares), "samples": shares, "volts": volts, "curves": curves}


# pump b's mirrors starting when dual rises, both pumps as in the loop top
START_DELAY = 100e-9
START_RUN = 3e-6
START_SETTLE = 300e-9
START_STEP = 1e-9


def pump_start(env, cells, trim, name=None, run=START_RUN):
    """Time from dual's rise to 90% of pump B's up current and of its down current.

    One pump pair holds its up switches on and another its down switches, outputs at mid-rail,
    each pair with its own bias. dual enables pump B and halves pump A, as in the loop top.
    """
    return pump_start_runs(env, cells, [trim], name or f"pump_start_t{trim}", run)[trim]


def pump_start_runs(env, cells, trims, name="pump_start", run=START_RUN):
    """pump_start at each trim, one run after another in one ngspice session, by trim."""
    vdd = env["vdd"]
    trim = trims[0]
    lines = [f"pump b start-up, trim {trim}", f".include {env['header']}", f".include {cells}",
             f"Vdd vdd 0 {vdd}", f"Vout vout 0 {vdd / 2}",
             f"Vdual dual_src 0 pwl(0 0 {START_DELAY:.4e} 0 {START_DELAY + 100e-12:.4e} {vdd})",
             "Rdual dual_src dual 1k", "Cw_dual dual 0 10f"]
    for side, on in (("u", ("up", "dnb")), ("d", ("dn", "upb"))):
        for pin in ("up", "upb", "dn", "dnb"):
            lines += [f"V{pin}_{side} {pin}_{side}_src 0 {vdd if pin in on else 0.0}",
                      f"R{pin}_{side} {pin}_{side}_src {pin}_{side} 1k"]
        switches = f"up_{side} upb_{side} dn_{side} dnb_{side}"
        lines += [
            f"Xbias_{side} vdd 0 vdd 0 0 0 pfix_{side} nfix_{side} icp_{side} vpre_{side} bias",
            f"Cw_icp_{side} icp_{side} 0 20f",
            f"Xcp_a_{side} vdd 0 {switches} vdd dual t5 t4 t3 t2 t1 t0 icp_{side} out_a_{side} cp",
            f"Xcp_b_{side} vdd 0 {switches} dual vdd t5 t4 t3 t2 t1 t0 icp_{side} out_b_{side} cp",
            f"Va_{side} vout out_a_{side} 0",
            f"Vb_{side} vout out_b_{side} 0",
        ]
    lines += sources("t", 6, trim, vdd)
    # gear, because trap rings from point to point in the held outputs' currents after the step
    # and the ringing outlasts the start by microseconds
    lines.append(".options method=gear klu")
    probes = ["v(dual)", "i(vb_u)", "i(vb_d)", "i(va_u)", "i(va_d)"]
    analysis = transient(START_STEP, START_DELAY + run)
    runs = [([], analysis)] + [(alters("t", 6, other, vdd), analysis) for other in trims[1:]]
    lines += control(name, probes, runs) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    found = {}
    for index, trim in enumerate(trims):
        try:
            found[trim] = start_times(read(Path(env["dir"]) / f"{name}{index}.dat"), vdd)
        except (KeyError, ValueError) as error:
            fail(f"{name if len(trims) == 1 else f'{name} at trim {trim}'}: {error}")
    return found


def start_times(data, vdd):
    """Pump B's start-up from dual's rise, the slower of up and down, with each side's own time."""
    time = data["time"]
    rises = measure.crossings(time, data["v(dual)"], vdd / 2, "rise")
    if rises.size != 1:
        raise ValueError(f"dual rises {rises.size} times")
    # the ammeter runs from vout into the pump, so current the pump sources reads negative
    up = measure.start_time(time, -data["i(vb_u)"], rises[0], START_SETTLE)
    down = measure.start_time(time, data["i(vb_d)"], rises[0], START_SETTLE)
    return {"start_s": max(up, down), "up_s": up, "dn_s": down}


# one detector and pump into the filter, fb moved by a set offset at each reference edge
EDGE_OFFSETS = (0.0, 60e-12, -60e-12, 0.0, 120e-12, -120e-12)
EDGE_SKIP = 1
EDGE_SLEW = 50e-12
EDGE_STEP = 5e-12
EDGE_FINE = (-0.2e-9, 1.0e-9)
EDGE_COARSE = 100e-12


def edge_source(name, offsets, start, vdd):
    """Inverted PWL edges a reference period apart, each moved by its offset, into a kit inverter."""
    points = [(0.0, vdd)]
    for index, offset in enumerate(offsets):
        edge = start + index / F_REF + offset
        points += [(edge, vdd), (edge + EDGE_SLEW, 0.0), (edge + 0.5 / F_REF, 0.0),
                   (edge + 0.5 / F_REF + EDGE_SLEW, vdd)]
    wave = " ".join(f"{time:.6e} {level}" for time, level in points)
    return [f"V{name} {name}_src 0 pwl({wave})",
            f"R{name} {name}_src {name}_drive 100",
            f"XM{name}_n {name} {name}_drive 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XM{name}_p {name} {name}_drive vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"Cw_{name} {name} 0 8f"]


def fine_windows(name, centres, window, step):
    """A source with a breakpoint every step inside the window around each centre and none between.

    It is a PWL triangle wave, because a pulse of zero width sets breakpoints at its first corners
    only and then leaves the step to the maximum.
    """
    points = []
    for centre in sorted(centres):
        first = centre + window[0]
        count = int(round((window[1] - window[0]) / step))
        points += [(first + index * step, index % 2) for index in range(count + 1)]
    if not points or points[0][0] <= 0 or np.any(np.diff([when for when, _ in points]) <= 0):
        fail(f"the fine windows around {list(centres)} overlap or start before zero")
    items = [f"{when:.6e} {level}" for when, level in [(0.0, 0)] + points]
    lines = [f"V{name} {name} 0 pwl("]
    for start in range(0, len(items), 8):
        lines.append("+ " + " ".join(items[start:start + 8]))
    lines[-1] += ")"
    return lines + [f"R{name} {name} 0 1k"]


def pump_edge_gain(env, cells, trim, load_f=0.0, name=None):
    """Net charge per second of phase error that pump A puts into the filter, in dual mode at this trim.

    The pump's switched tails share each edge's charge with va and return part of it to dump,
    so the filter and the ring's input (load_f on va) are the load and not a held voltage.
    """
    vdd = env["vdd"]
    name = name or f"pump_edge_t{trim}"
    start = 0.25 / F_REF
    stop = start + len(EDGE_OFFSETS) / F_REF
    lines = [f"pump charge per edge, trim {trim}", f".include {env['header']}", f".include {cells}",
             f"Vdd vdd 0 {vdd}"]
    lines += edge_source("ref", [0.0] * len(EDGE_OFFSETS), start, vdd)
    lines += edge_source("fb", EDGE_OFFSETS, start, vdd)
    lines += [
        f"Ven en_src 0 {vdd}", "Ren en_src en 1k",
        "Vhold hold_src 0 0", "Rhold hold_src hold 1k",
        "Vpreset preset_src 0 0", "Rpreset preset_src preset 1k",
        "Xbias vdd 0 vdd 0 0 0 pfix nfix icp_ref vpre bias", "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cw_icp icp_ref 0 20f",
        "Xpfd vdd 0 ref fb en hold up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb en en t5 t4 t3 t2 t1 t0 icp_ref out cp",
        "Vcharge out va 0",
        "Xlf vdd 0 va vb vi preset vpre lf",
        f".ic v(va)={vdd / 2} v(vb)={vdd / 2} v(vi)={vdd / 2}",
        ".options method=trap klu",
    ]
    if load_f > 0:
        lines += [f"Cload_a va 0 {load_f:.4e}", f"Cload_b vb 0 {load_f:.4e}"]
    lines += sources("t", 6, trim, vdd)

    # fine steps only while the detector and pump switch. between edges the filter and the pump's
    # inner nodes relax over nanoseconds, and the coarse step follows them
    edges = start + np.arange(len(EDGE_OFFSETS)) / F_REF
    lines += fine_windows("fine", edges, EDGE_FINE, EDGE_STEP)
    lines += control(name, ["i(vcharge)"], [([], f"tran {EDGE_STEP:.4e} {stop:.6e} 0 {EDGE_COARSE:.4e}")])
    lines.append(".end")
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    data = read(Path(env["dir"]) / f"{name}0.dat")
    try:
        centres = start + np.arange(EDGE_SKIP, len(EDGE_OFFSETS)) / F_REF
        charges = measure.window_charges(data["time"], data["i(vcharge)"], centres, 0.5 / F_REF)
        gain = measure.edge_gain(EDGE_OFFSETS[EDGE_SKIP:], charges)
    except (KeyError, ValueError) as error:
        fail(f"{name}: {error}")
    if not gain > 0:
        fail(f"{name}: the net charge falls as fb lags more ({gain:.4g} A)")
    return {"gain_a": gain, "charges": charges}


def edge_share(gain, volts, curve, at):
    """Edge gain as a share of the pump's mean DC up and down current at voltage at."""
    current = 0.5 * float(np.interp(at, volts, curve["up"]) + np.interp(at, volts, curve["dn"]))
    if not current > 0:
        fail(f"the pump carries no DC current at {at} V")
    return gain / current


# preset through the tap sequence of the gain measure: bias, filter and both pumps with their
# detectors held in reset, as in the loop top
def preset_sequence(env, cells, trim, wait_cycles, after_cycles=0, name="preset_sequence", step=20e-9, taps=None):
    """vi, va and vb through mid, low, high and back to mid; the state at release after wait_cycles.

    With taps (the unloaded tap voltages) the result also holds the gain measure's count shortfall.

    The ring is parked (en low), because a running ring needs picosecond steps over tens of
    microseconds; its control inputs still load va and vb.
    """
    vdd = env["vdd"]
    period = 1 / F_REF
    hold = (calibration.SKIP_CYCLES + calibration.GAIN_CYCLES) * period
    to_low, to_high, to_mid = period, period + hold, period + 2 * hold
    release = to_mid + wait_cycles * period
    stop = release + after_cycles * period + period
    lines = [
        "preset tap sequence",
        f".include {env['header']}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 en 0 tap1 tap0 pfix nfix icp_ref vpre bias",
        "Xpfd_a vdd 0 ref fb en preset up_a upb_a dn_a dnb_a pfd",
        "Xcp_a vdd 0 up_a upb_a dn_a dnb_a en dual trim5 trim4 trim3 trim2 trim1 trim0 icp_ref va cp",
        "Xpfd_b vdd 0 ref_b fb_b dual preset up_b upb_b dn_b dnb_b pfd",
        "Xcp_b vdd 0 up_b upb_b dn_b dnb_b dual vdd trim5 trim4 trim3 trim2 trim1 trim0 icp_ref vb cp",
        "Xlf vdd 0 va vb vi preset vpre lf",
        "Xvco vdd 0 va vb band4 band3 band2 band1 band0 pfix nfix park ck_out ck_div vco",
        "Cw_va va 0 10f", "Cw_vb vb 0 10f", "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cw_icp icp_ref 0 20f",
        "Cw_ck_out ck_out 0 5f", "Cw_ck_div ck_div 0 5f",
    ]
    for node in ("ref", "ref_b", "fb", "fb_b"):
        lines += [f"V{node} {node}_src 0 0", f"R{node} {node}_src {node} 1k"]
    for pin, level in (("en", vdd), ("dual", 0.0), ("preset", vdd), ("park", 0.0)):
        lines += [f"V{pin} {pin}_src 0 {level}", f"R{pin} {pin}_src {pin} 1k"]
    lines += sources("trim", 6, trim, vdd)
    lines += sources("band", 5, 0, vdd)

    # tap pins: mid, then low and high for the gain measure's skip and count, then mid
    edge = 100e-12
    for bit in (1, 0):
        levels = [(TAPS[tap] >> bit) & 1 for tap in ("mid", "low", "high", "mid")]
        points = [(0.0, levels[0])]
        for when, level, before in zip((to_low, to_high, to_mid), levels[1:], levels):
            points += [(when, before), (when + edge, level)]
        text = " ".join(f"{when:.6e} {vdd * level}" for when, level in points)
        lines += [f"Vtap{bit} tap{bit}_src 0 pwl({text})", f"Rtap{bit} tap{bit}_src tap{bit} 1k"]

    lines.append(".options method=trap klu")
    probes = ["v(vi)", "v(va)", "v(vb)", "v(vpre)"]
    lines += control(name, probes, [([], f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")]) + [".end"]
    deck = Path(env["dir"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    data = read(Path(env["dir"]) / f"{name}0.dat")
    changes = {"low": to_low, "high": to_high, "mid": to_mid}
    try:
        result = settling(data, changes, period)
        if taps is not None:
            result["count_shortfall"] = count_shortfall(data, changes, taps, period)
    except ValueError as error:
        fail(f"{name}: {error}")
    return result


def settling(data, changes, period):
    """Errors of vi, va and vb from their settled mid-tap values, after each tap change.

    The run starts at its operating point on the mid tap, so the first sample is the settled state.
    """
    time = data["time"]
    if time[0] != 0.0 or time[-1] <= changes["mid"]:
        raise ValueError("the run does not cover the return to the mid tap")
    settled = {node: float(data[f"v({node})"][0]) for node in ("vi", "va", "vb")}
    result = {"settled": settled, "time": time - changes["mid"]}
    for node in ("vi", "va", "vb"):
        result[node] = data[f"v({node})"] - settled[node]
    # end of each hold, as a check that the low and high taps were reached
    for tap in ("low", "high"):
        end = changes["high"] if tap == "low" else changes["mid"]
        result[f"vi_{tap}"] = float(np.interp(end - period, time, data["v(vi)"]))
    return result


def count_shortfall(data, changes, taps, period):
    """Share of the tap step by which the gain measure's D reads short.

    The ring follows the mean of va and vb, so each count window reads that mean's lag behind its
    tap. The low tap is reached from above and the high tap from below, so a positive lag at
    either shortens D.
    """
    time = data["time"]
    control = 0.5 * (data["v(va)"] + data["v(vb)"])
    step = taps["high"] - taps["low"]
    if not step > 0:
        raise ValueError(f"the high tap ({taps['high']:.4f} V) is not above the low tap ({taps['low']:.4f} V)")
    lag = {}
    for tap, sign in (("low", 1), ("high", -1)):
        start = changes[tap] + calibration.SKIP_CYCLES * period
        stop = start + calibration.GAIN_CYCLES * period
        if time[0] > start or time[-1] < stop:
            raise ValueError(f"the run does not cover the count window at the {tap} tap")
        lag[tap] = sign * (measure.window_mean(time, control, start, stop) - taps[tap])
    return (lag["low"] + lag["high"]) / step


def error_at(result, cycles, node="vi"):
    """Error of node at release, cycles reference periods after the return to the mid tap."""
    when = cycles / F_REF
    if not result["time"][0] <= when <= result["time"][-1]:
        fail(f"release at {cycles} cycles is outside the run")
    return float(np.interp(when, result["time"], result[node]))
