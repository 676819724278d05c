import math
import os
from pathlib import Path

import numpy as np
import pytest

import noise as bench
import stage_ratio
from daltwin import measure, noise, spice
from daltwin.model import load_params
from daltwin.model import noise as transfer

CASES = Path(__file__).parent / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
BOLTZMANN = 1.380649e-23
F0 = 1e9
BAND = (1e4, 25e6)


# transfer and integration against closed forms
def first_order(corner, pumps=2, icp=20e-6, kv=200e6, n=20):
    grid = noise.band_grid()
    return grid, {"loop": corner / (1j * grid), "icp": icp, "pumps": pumps, "kv": kv, "n": n}


def arctan_span(corner):
    return math.atan(BAND[1] / corner) - math.atan(BAND[0] / corner)


def test_white_pump_current_through_a_first_order_loop():
    corner, current = 2e6, 1e-22
    grid, gains = first_order(corner)
    found = noise.integrated_jitter(grid, current * transfer.pump_transfer(gains), F0)
    # |N L / (1 + L)|^2 = N^2 fc^2 / (f^2 + fc^2), and the two pumps' 2 I stand for one phase
    scale = current * (gains["n"] * 2 * math.pi / (2 * gains["icp"])) ** 2
    expected = math.sqrt(scale * corner * arctan_span(corner)) / (2 * math.pi * F0)
    assert found == pytest.approx(expected, rel=0.01)
    # one pump's current in place of two reads twice the power
    gains["pumps"] = 1
    single = noise.integrated_jitter(grid, current * transfer.pump_transfer(gains), F0)
    assert single == pytest.approx(2 * expected, rel=0.01)


def test_white_stage_current_through_a_first_order_loop():
    corner, current, h = 2e6, 4e-24, 3e12
    grid, gains = first_order(corner)
    instants = 16
    free = noise.stage_phase_noise(np.full(instants, h), np.full((instants, grid.size), current),
                                   np.full(instants, current), grid)
    found = noise.integrated_jitter(grid, free * transfer.ring_transfer(gains), F0)
    # three stages of (h^2 S) / (2 pi f)^2, high-passed by f^2 / (f^2 + fc^2)
    expected = math.sqrt(3 * h ** 2 * current / (4 * math.pi ** 2) * arctan_span(corner) / corner) / (2 * math.pi * F0)
    assert found == pytest.approx(expected, rel=0.01)


def test_white_control_voltage_through_a_first_order_loop():
    corner, volts = 2e6, (30e-9) ** 2
    grid, gains = first_order(corner)
    found = noise.integrated_jitter(grid, volts * transfer.control_transfer(gains, grid), F0)
    expected = math.sqrt(gains["kv"] ** 2 * volts * arctan_span(corner) / corner) / (2 * math.pi * F0)
    assert found == pytest.approx(expected, rel=0.01)


def test_the_loop_sign_gives_the_ring_its_peaking():
    # the model's nominal loop has about 65 degrees of margin, so 1 / (1 + L) peaks a little above 1
    # past crossover; with the sign turned, 1 / (1 - L) would stay under 1 there
    params = load_params(CASES / "model_nominal.toml")
    grid = np.geomspace(1e3, 20e6, 400)
    gains = transfer.loop_gains(params, "dual", grid)
    ring = transfer.ring_transfer(gains)
    assert 1.0 < ring.max() < 1.5
    assert ring[0] < 1e-3
    assert transfer.reference_transfer(gains)[0] == pytest.approx(params.n ** 2, rel=1e-3)
    assert np.max(1 / np.abs(1 - gains["loop"]) ** 2) < 1.0


def test_loop_gains_refuse_frequencies_past_nyquist():
    params = load_params(CASES / "model_nominal.toml")
    with pytest.raises(Exception, match="Nyquist"):
        transfer.loop_gains(params, "dual", [1e6, 60e6])
    with pytest.raises(Exception):
        transfer.loop_gains(params, "dual", [1e6, float("nan")])


def test_integrated_jitter_known_answer_and_garbles():
    grid = noise.band_grid()
    # a flat -100 dBc/Hz over the band
    power = np.full(grid.size, 2e-10)
    expected = math.sqrt(2e-10 * (BAND[1] - BAND[0])) / (2 * math.pi * F0)
    assert noise.integrated_jitter(grid, power, F0) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(grid[grid < 1e7], power[grid < 1e7], F0)
    bad = power.copy()
    bad[10] = math.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter(grid, bad, F0)
    with pytest.raises(ValueError):
        noise.integrated_jitter(grid, -power, F0)


def test_crystal_reads_its_two_points():
    level = 10 * np.log10(noise.crystal_phase_noise(np.array([1e4, 1e7])) / 2)
    assert level[0] == pytest.approx(-140.0, abs=0.15)
    assert level[1] == pytest.approx(-155.0, abs=0.01)


def test_switched_noise_weights():
    # on for a tenth: flicker by 1/100, white by 1/10, the off state as it is
    found = noise.switched_noise([5.0], [2.0], [0.5], 0.1)
    assert found[0] == pytest.approx(0.01 * 2.0 + 0.1 * 3.0 + 0.5)
    with pytest.raises(ValueError):
        noise.switched_noise([5.0], [2.0], [0.5], 0.0)


def test_edge_timing_known_answer():
    # 1e-22 A^2/Hz for half the swing at 10 V/ns, 100 uA: S t / 2 / I^2
    variance, flicker = noise.edge_timing(1e-22, np.array([1e-20]), 100e-6, 10e9, 1.8)
    window = 0.9 / 10e9
    assert variance == pytest.approx(1e-22 * window / 2 / 1e-8)
    assert flicker[0] == pytest.approx(1e-20 * (window / 100e-6) ** 2)
    with pytest.raises(ValueError):
        noise.edge_timing(1e-22, [1e-20], 0.0, 10e9, 1.8)
    with pytest.raises(ValueError):
        noise.edge_timing(math.nan, [1e-20], 1e-4, 10e9, 1.8)


# impulse sensitivity
PERIOD = 1e-9
CHARGE = 2e-15


def kicked_ring(mean, swing, phases, tail=0.2, rho=0.5, start=10e-9, spacing=7):
    """Edges of a ring whose ISF is mean + swing cos(2 pi tau), kicked once at each phase."""
    kicks = start + np.arange(len(phases)) * spacing * PERIOD + np.asarray(phases) * PERIOD
    h = mean + swing * np.cos(2 * math.pi * np.asarray(phases))
    delays = -h * CHARGE * PERIOD / (2 * math.pi)
    count = int((kicks[-1] + (spacing + 1) * PERIOD) / PERIOD)
    index = np.arange(count)
    node = index * PERIOD
    rises = node + 0.2 * PERIOD
    falls = node + 0.7 * PERIOD
    for kick, delay in zip(kicks, delays):
        after = index[rises > kick]
        # the settled delay, and a tail that dies out, as the bias relaxes after a kick
        shift = delay * (1 + tail * rho ** (after - after[0]))
        rises[after] += shift
        falls[falls > kick] += delay * (1 + tail * rho ** (index[falls > kick] - index[falls > kick][0]))
    return rises, falls, node, kicks


@pytest.mark.parametrize("mean, swing", [(0.3e12, 5e12), (-1e12, 2e12)])
def test_sinusoidal_isf_mean_and_rms(mean, swing):
    phases = (np.arange(24) + 0.3) / 24
    rises, falls, node, kicks = kicked_ring(mean, swing, phases)
    fit = noise.kick_shifts(rises, falls, kicks)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-6)
    found = noise.kick_phases(node, kicks, fit["period"])
    assert found == pytest.approx(phases, abs=1e-6)
    h = noise.isf_samples(fit["delays"], np.full(kicks.size, CHARGE), fit["period"])
    assert h == pytest.approx(mean + swing * np.cos(2 * math.pi * phases), abs=1e-3 * swing)
    average, rms = noise.isf_moments(found, h)
    assert average == pytest.approx(mean, abs=2e-3 * swing)
    assert rms == pytest.approx(math.sqrt(mean ** 2 + swing ** 2 / 2), rel=0.01)


def test_isf_sign_follows_the_shift():
    # a kick that makes the edges come later is a phase lag, so a negative ISF
    h = noise.isf_samples(np.array([1e-12, -1e-12]), np.array([1e-15, 1e-15]), PERIOD)
    assert h[0] < 0 < h[1]
    assert h[1] == pytest.approx(2 * math.pi * 1e-3 / 1e-15)


def test_the_tail_fit_does_not_depend_on_the_order_of_its_grid():
    phases = (np.arange(12) + 0.5) / 12
    rises, falls, _, kicks = kicked_ring(0.0, 4e12, phases, tail=0.3, rho=0.6)
    up = noise.kick_shifts(rises, falls, kicks, rhos=np.linspace(0, 0.9, 10))
    down = noise.kick_shifts(rises, falls, kicks, rhos=np.linspace(0.9, 0, 10))
    assert up["rho"] == pytest.approx(0.6) and down["rho"] == pytest.approx(0.6)
    assert up["delays"] == pytest.approx(down["delays"])


def test_kicks_missing_or_garbled_fail():
    rises, falls, _, kicks = kicked_ring(0.0, 4e12, (np.arange(6) + 0.5) / 6)
    with pytest.raises(ValueError, match="no kicks"):
        noise.kick_shifts(rises, falls, [])
    with pytest.raises(ValueError):
        noise.kick_shifts(rises, falls, kicks[::-1])
    garbled = rises.copy()
    garbled[20] = math.nan
    with pytest.raises(ValueError):
        noise.kick_shifts(garbled, falls, kicks)
    with pytest.raises(ValueError):
        noise.kick_shifts(rises[rises > kicks[0]], falls, kicks)
    with pytest.raises(ValueError):
        noise.isf_samples(np.array([1e-12]), np.array([0.0]), PERIOD)
    with pytest.raises(ValueError):
        noise.periodic_interp([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], [0.5])


def test_stage_noise_baseband_and_harmonic_terms():
    grid = np.array([1e5, 1e6])
    # noise only while h is positive: the baseband term keeps the mean of h over that half, and
    # the harmonic term takes the rest of the white level's power
    h = np.array([2.0, 2.0, -2.0, -2.0])
    power = np.array([1.0, 1.0, 0.0, 0.0])
    found = noise.stage_phase_noise(h, np.tile(power[:, None], (1, 2)), power, grid, stages=1)
    baseband = 1.0
    harmonic = 2.0 - 1.0
    assert found == pytest.approx((baseband + harmonic) / (2 * math.pi * grid) ** 2)
    with pytest.raises(ValueError):
        noise.stage_phase_noise(h, np.tile(power[:, None], (1, 3)), power, grid)
    bad = power.copy()
    bad[1] = math.nan
    with pytest.raises(ValueError):
        noise.stage_phase_noise(h, np.tile(power[:, None], (1, 2)), bad, grid)


# netlists
def ring_cells():
    return noise.parse_cells((CASES / "noise_ring.spice").read_text())


def test_ring_parts_by_nets_alone():
    parts = noise.ring_parts(noise.flatten(ring_cells(), "vco"), ("n1", "n2"), ("sp1", "sp2", "sn1", "sn2"))
    assert parts.plates == {"xs1.plate", "b2_0"}
    assert parts.starving_gates == ("nctl", "nfix", "pctl")
    assert parts.network == {"xmvi", "xrvi", "xmdp", "xmdn", "xrf", "xcf"}
    assert {"xs1.xmsp", "xs1.xmsw", "xmsn2", "xmsw2", "xmtap", "cw_n1"} <= parts.stage
    with pytest.raises(ValueError, match="n3"):
        noise.ring_parts(noise.flatten(ring_cells(), "vco"), ("n1", "n2", "n3"), ("sp1",))


def test_promote_adds_ports_before_the_parameters():
    text = (CASES / "noise_ring.spice").read_text()
    promoted, ports = noise.promote(text, "vco", ("n2", "sp1"))
    assert ports[-2:] == ("n2", "sp1")
    assert ".subckt vco vdd vss va band0 nbias n1 ck_out n2 sp1 wire=1" in promoted
    cells = noise.parse_cells(promoted)
    assert cells["vco"].ports == ports and cells["vco"].params == {"wire": "1"}
    with pytest.raises(ValueError):
        noise.promote(text, "vco", ("n1",))
    with pytest.raises(ValueError):
        noise.promote(text, "nocell", ("n1",))


def test_plain_xhigh_rewrites_both_cells_and_keeps_the_rest():
    text = (CASES / "noise_ring.spice").read_text()
    found = {(resistor.cell, resistor.instance): resistor for resistor in noise.xhigh_resistors(ring_cells())}
    assert found[("vco", "xrvi")].width == 0.69 and found[("vco", "xrf")].width == 0.35
    assert found[("vco", "xrf")].length == 200.0
    plain = noise.plain_xhigh(text, {("vco", "xrvi"): 61e3, ("vco", "xrf"): 1.4e6})
    assert "xrvi src vss vss noise_xhigh_po w=0.69 l=30 r=61000 units=1" in plain
    assert "xrf nbias nfix vss noise_xhigh_po w=0.35 l=200 r=1400000 units=1" in plain
    assert "XMdp pctl pctl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1" in plain
    assert "res_xhigh_po" not in plain.split(".subckt noise_xhigh_po")[0]
    with pytest.raises(ValueError, match="xrf"):
        noise.plain_xhigh(text, {("vco", "xrvi"): 61e3})
    with pytest.raises(ValueError):
        noise.plain_xhigh(text, {("vco", "xrvi"): 61e3, ("vco", "xrf"): math.nan})


def test_plain_xhigh_keeps_units_in_parallel():
    # seven units in parallel: the whole instance's value, and the body's capacitance seven times
    text = ".subckt cell a b\nxr a b b sky130_fd_pr__res_xhigh_po w=0.69 l=38 m=7\n.ends\n"
    (resistor,) = noise.xhigh_resistors(noise.parse_cells(text))
    assert resistor.count == 7
    plain = noise.plain_xhigh(text, {("cell", "xr"): 11e3})
    assert "xr a b b noise_xhigh_po w=0.69 l=38 r=11000 units=7" in plain
    for bad in ("m=0.5", "m=0", "mult=2"):
        with pytest.raises(ValueError, match="not handled"):
            noise.xhigh_resistors(noise.parse_cells(text.replace("m=7", bad)))


def chain():
    # an inverter into a nand whose other input is late, into a pass gate and an inverter
    text = """.subckt chain vdd vss a b z
XM1 x a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 x a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM3 y x mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4 mid b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM5 y x vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM6 y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM7 p vdd y vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM8 z p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM9 z p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
"""
    return noise.flatten(noise.parse_cells(text), "chain")


@pytest.mark.parametrize("late", ["x", "b"])
def test_trace_path_takes_the_latest_input(late):
    devices = chain()
    stack = noise.stack_nets(devices, ["x", "y", "mid", "p"])
    assert stack == {"mid"}
    early = "b" if late == "x" else "x"
    crossings = {"a": [1.0e-9], late: [1.2e-9], early: [1.1e-9], "y": [1.3e-9], "p": [1.4e-9], "z": [1.5e-9]}
    path = noise.trace_path(devices, crossings, "z", 1.5e-9, {"a", "b"}, stack)
    names = [net for net, _ in path]
    assert names[:3] == ["z", "p", "y"]
    assert names[3] == late
    with pytest.raises(ValueError):
        noise.trace_path(devices, {"z": [1.5e-9]}, "z", 1.5e-9, {"a"}, stack)


# ngspice's noise output
def two_resistors(folder):
    deck = folder / "two.sp"
    deck.write_text("\n".join([
        "two resistors", "V1 in 0 dc 0 ac 1", "R1 in out 1k", "R2 out 0 3k", ".control", "set filetype=binary",
        "noise v(out) v1 dec 2 1k 100k 1", "setplot noise1", "write two.raw", ".endc", ".end", ""]))
    spice.run(deck)
    return measure.read_raw_tail(folder / "two.raw", 100)


def test_two_resistors_each_read_their_own_noise(tmp_path):
    vectors = two_resistors(tmp_path)
    frequency, elements = noise.element_noise(vectors)
    found = noise.device_noise(elements, ["r1", "r2"])
    four_kt = 4 * BOLTZMANN * 300.15
    parallel = 750.0
    assert found["r1"][0] == pytest.approx(np.full(frequency.size, four_kt / 1e3 * parallel ** 2), rel=1e-4)
    assert found["r2"][0] == pytest.approx(np.full(frequency.size, four_kt / 3e3 * parallel ** 2), rel=1e-4)
    assert np.all(found["r1"][1] == 0)


def test_noise_output_missing_or_garbled_fails(tmp_path):
    vectors = two_resistors(tmp_path)
    missing = {key: value for key, value in vectors.items() if "_r2" not in key}
    with pytest.raises(ValueError, match="missing"):
        noise.element_noise(missing)
    _, elements = noise.element_noise(vectors)
    with pytest.raises(ValueError, match="r3"):
        noise.device_noise(elements, ["r1", "r2", "r3"])
    garbled = dict(vectors)
    garbled["onoise_r1"] = np.array([math.nan] * len(vectors["onoise_r1"]))
    with pytest.raises(ValueError):
        noise.element_noise(garbled)
    with pytest.raises(ValueError):
        noise.element_noise({key: value for key, value in vectors.items() if key != "onoise_spectrum"})


# xhigh_po's thermal noise, which ngspice's noise analysis leaves out
def card_header(folder):
    if not LIBRARY.is_file():
        pytest.fail(f"the kit's library {LIBRARY} is missing")
    entry = {"name": "typ", "process": "tt", "vdd": 1.8, "temp": 27, "res": "typ", "cap": "typ"}
    header = folder / "header.spice"
    header.write_text("\n".join(stage_ratio.header(entry, LIBRARY)) + "\n")
    return spice.card_header(header, folder)


def divider_noise(folder, name, header, cells, top_ohm):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"xhigh divider {name}", f'.include "{header}"', f'.include "{cells}"', "Vin in 0 dc 0 ac 1",
        f"Rtop in out {top_ohm:.9g}", "Xleg out 0 leg", ".control", "set filetype=binary",
        "noise v(out) vin dec 1 1e3 1e5 1", "setplot noise1", f"write {name}.raw", ".endc", ".end", ""]))
    spice.run(deck)
    return float(np.mean(measure.read_raw_tail(folder / f"{name}.raw", 10)["onoise_spectrum"]))


@pytest.mark.parametrize("leg", ["sky130_fd_pr__res_xhigh_po w=0.69 l=20", "sky130_fd_pr__res_xhigh_po_0p69 l=20"])
def test_xhigh_divider_reads_both_legs_once_substituted(tmp_path, leg):
    header = card_header(tmp_path)
    kit = tmp_path / "leg_kit.spice"
    kit.write_text(f".subckt leg a b\nXr a b b {leg}\n.ends\n")

    # the leg's operating value, V/I at 0.1 V, as the bench takes it
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join([
        "xhigh leg value", f'.include "{header}"', f'.include "{kit}"', "Vin in 0 0.1", "Xleg in 0 leg",
        ".control", "op", "print -0.1/i(vin)", ".endc", ".end", ""]))
    text = spice.run(deck)
    value = float(text.split("-0.1/i(vin) = ")[1].split()[0])
    ohm = noise.operating_resistance(0.1, 0.1 / value)
    assert 50e3 < ohm < 80e3

    four_kt = 4 * BOLTZMANN * 300.15
    silent = divider_noise(tmp_path, "silent", header, kit, ohm)
    plain = tmp_path / "leg_plain.spice"
    plain.write_text(noise.plain_xhigh(kit.read_text(), {("leg", "xr"): ohm}))
    restored = divider_noise(tmp_path, "restored", header, plain, ohm)
    # two equal legs: sqrt(4 k T R / 2); with the kit's body silent, only the top and the heads count
    assert restored == pytest.approx(math.sqrt(four_kt * ohm / 2), rel=0.01)
    assert silent == pytest.approx(math.sqrt(four_kt * ohm / 4), rel=0.02)
    assert restored / silent == pytest.approx(math.sqrt(2), rel=0.02)


def test_operating_resistance_refuses_a_dead_resistor():
    with pytest.raises(ValueError):
        noise.operating_resistance(0.1, 0.0)
    with pytest.raises(ValueError):
        noise.operating_resistance(math.nan, 1e-6)
    with pytest.raises(ValueError):
        noise.operating_resistance(0.1, -1e-6)


# the bench's readings
def test_printed_values_must_appear_once():
    assert bench.printed("a = 1.5\nb = 2\n", ["a", "b"]) == {"a": 1.5, "b": 2.0}
    for log, names in (("a = 1.5\n", ["a", "b"]), ("a = 1\na = 2\n", ["a"]), ("a = nan\n", ["a"]),
                       ("a = x\n", ["a"])):
        with pytest.raises(SystemExit):
            bench.printed(log, names)


def pwl_area(lines):
    text = " ".join(line.lstrip("+ ") for line in lines)
    values = [float(value) for value in text.split("pwl(", 1)[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    return times, currents


def test_kick_source_carries_its_charge():
    starts = np.array([10e-9, 17e-9, 24e-9])
    charges = np.array([2e-15, 4e-15, 0.0])
    lines = bench.kick_source(starts, charges, "vco_n1")
    assert lines[0].startswith("Ikick 0 vco_n1 pwl(")
    times, currents = pwl_area(lines)
    for start, charge in zip(starts, charges):
        inside = (times >= start) & (times <= start + bench.KICK_EDGES[2])
        assert np.trapezoid(currents[inside], times[inside]) == pytest.approx(charge, rel=1e-6, abs=1e-24)
    # the null kick keeps its breakpoints
    assert np.count_nonzero((times >= starts[2]) & (times <= starts[2] + 5e-12)) == 4


def test_kick_plan_spreads_the_phases_and_ends_with_the_checks():
    starts, charges = bench.kick_plan(1e-9, 2e-15)
    assert len(starts) == bench.KICK_PHASES + bench.KICK_DOUBLE + bench.KICK_NULL
    phases = (np.array(starts[:bench.KICK_PHASES]) / 1e-9) % 1
    assert np.ptp(np.sort(phases)) > 0.9
    assert charges[bench.KICK_PHASES] == 2 * charges[0] and charges[-1] == 0.0
    assert np.min(np.diff(starts)) > bench.KICK_SPACING * 1e-9


def pump_log(up=27e-6, down=26e-6):
    names = {}
    for mode in bench.MODES:
        for tag in ("lock", "mid"):
            for pump in ("a", "b"):
                scale = 2 if mode == "fallback" and pump == "a" else 0 if mode == "fallback" else 1
                names[f"{mode}_{tag}_up_{pump}"] = scale * up
                names[f"{mode}_{tag}_dn_{pump}"] = -scale * down
    return names


def test_pump_currents_take_the_mean_of_up_and_down():
    found = bench.pump_currents(pump_log())
    assert found[("dual", "lock", "a")] == pytest.approx(26.5e-6)
    assert found[("fallback", "lock", "a")] == pytest.approx(53e-6)
    # a held output whose up current reads negative is a swapped source, not a pump
    with pytest.raises(SystemExit):
        bench.pump_currents(pump_log(up=-27e-6))
    with pytest.raises(SystemExit):
        bench.pump_currents(pump_log(down=-26e-6))


def detector_wave(up, dn):
    time_axis = np.linspace(0, 6e-9, 6001)

    def pulse(rise, fall):
        return 1.8 * ((time_axis > rise) & (time_axis < fall)).astype(float)

    return {"time": time_axis, "v(up)": pulse(*up), "v(dn)": pulse(*dn)}


@pytest.mark.parametrize("up, dn, overlap", [((4.0e-9, 4.4e-9), (4.1e-9, 4.4e-9), 0.3e-9),
                                             ((4.1e-9, 4.5e-9), (4.0e-9, 4.5e-9), 0.4e-9)])
def test_detector_pulses_overlap_in_either_order(up, dn, overlap):
    found = bench.detector_pulses(detector_wave(up, dn), 1.8)
    assert found["overlap"] == pytest.approx(overlap, abs=2e-12)
    assert found["up"] == pytest.approx(up[0], abs=2e-12)
    assert found["dn"] == pytest.approx(dn[0], abs=2e-12)


def test_detector_pulses_missing_fail():
    with pytest.raises(SystemExit):
        bench.detector_pulses(detector_wave((4.0e-9, 4.4e-9), (5.0e-9, 5.5e-9)), 1.8)
    with pytest.raises(SystemExit):
        bench.detector_pulses(detector_wave((1.0e-9, 1.4e-9), (4.1e-9, 4.4e-9)), 1.8)


def test_largest_gap_across_the_wrap_and_within():
    assert noise.largest_gap(np.arange(24) / 24) == pytest.approx(1 / 24)
    # a plan on a period 0.1% off covers only 0.84 of the cycle
    drifted = (np.arange(24) * 7.0349) % 1.0
    assert noise.largest_gap(drifted) == pytest.approx(1 - 23 * 0.0349, abs=1e-3)
    assert noise.largest_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert noise.largest_gap([0.1, 0.9]) == pytest.approx(0.8)
    for bad in ([0.5], [0.1, math.nan]):
        with pytest.raises(ValueError):
            noise.largest_gap(bad)
