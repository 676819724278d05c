import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from daltwin import calibration as cal
from daltwin.model import (
    FigureError,
    ParameterError,
    enable_sweep,
    figures,
    load_params,
    lock_time,
    mode_switch,
    settled,
    simulate,
    small_signal,
    trimmed,
)
from daltwin.model.__main__ import main
from daltwin.model.analysis import classify, enable_states, lock_run
from daltwin.model.loop import Network
from daltwin.model.params import Curve, params_from
from daltwin.model.plant import Plant, ring_bands
from daltwin.model.simulate import set_mode, started
from daltwin.model.sequence import Sequencer

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "model_nominal.toml"
CURVES = CASES / "model_curves.toml"
DUAL_200UA = CASES / "model_dual_200ua.toml"
R, C1, C2 = 60e3, 12e-12, 0.2e-12


@pytest.fixture(scope="module")
def nominal():
    return load_params(NOMINAL)


def fallback_of(params):
    return dataclasses.replace(params, mode="fallback", icp_a=2 * params.icp_a)


# parameter files

def test_nominal_file_reads(nominal):
    assert nominal.mode == "dual"
    assert nominal.n == 20
    assert nominal.icp_a == pytest.approx(17e-6)
    assert nominal.target == pytest.approx(1e9)
    assert nominal.ref_duty == 0.5


def test_curves_file_follows_its_formulas():
    curved = load_params(CURVES)
    for v, f in zip(curved.ring_v, curved.ring_hz):
        assert f == pytest.approx(1.02e9 * (1 + 0.25 * (v - 0.9) - 0.14 * (v - 0.9) ** 2), abs=1e3)
    for key, current in (("a", 17.425e-6), ("b", 16.575e-6)):
        for v, up, dn in zip(curved.pump_v, getattr(curved, f"pump_up_{key}"), getattr(curved, f"pump_dn_{key}")):
            assert up == pytest.approx(current * min(1, (1.8 - v) / 0.3), abs=1e-9)
            assert dn == pytest.approx(current * min(1, v / 0.3), abs=1e-9)


def test_curve_reads_an_array_as_single_points():
    curved = load_params(CURVES)
    curve = Curve(curved.ring_v, curved.ring_hz)
    points = np.array([0.1, 0.3, 0.35, 0.9, 1.04, 1.5, 1.7])
    values, slopes = curve.lanes(points)
    assert curve.lanes(points, slope=False).tolist() == values.tolist()
    assert values.tolist() == pytest.approx([curve.value_slope(v)[0] for v in points.tolist()], rel=1e-15)
    assert slopes.tolist() == pytest.approx([curve.value_slope(v)[1] for v in points.tolist()], rel=1e-14)
    assert values[[0, 1, 3, 5, 6]].tolist() == [curved.ring_hz[0], curved.ring_hz[0], 1.02e9, curved.ring_hz[-1],
                                                curved.ring_hz[-1]]
    assert slopes[[0, 1, 5, 6]].tolist() == [0.0] * 4
    assert slopes[3] == pytest.approx(1.02e9 * 0.25, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such file"):
        load_params(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text + "n = [\n", "not TOML"),
        (lambda text: text.replace("r_ohm = 60e3\n", ""), "r_ohm"),
        (lambda text: text + "r_preset = 1\n", "unknown key"),
        (lambda text: text.replace("mode = \"dual\"", "mode = \"triple\""), "mode"),
        (lambda text: text.replace("n = 20", "n = 19"), "even integer"),
        (lambda text: text.replace("n = 20", "n = \"20\""), "even integer"),
        (lambda text: text.replace("c1_f = 12e-12", "c1_f = -12e-12"), "positive"),
        (lambda text: text.replace("c2_f = 0.2e-12", "c2_f = nan"), "finite"),
        (lambda text: text + "ring_v = [0.5, 0.9, 1.3]\n", "ring_hz"),
        (lambda text: text + "ring_v = [0.5, 1.3, 0.9]\nring_hz = [0.9e9, 1.1e9, 1.0e9]\n", "increasing"),
        (lambda text: text + "ring_v = [0.5, 0.9, 1.3]\nring_hz = [0.9e9, 1.0e9]\n", "points"),
        (lambda text: text + "f_target_hz = 0.9e9\n", "f_target_hz"),
        (lambda text: text + "ref_duty = 0.9\n", "ref_duty"),
    ],
)
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "bad.toml"
    path.write_text(change(NOMINAL.read_text()))
    with pytest.raises(ParameterError, match=message):
        load_params(path)


def test_command_line_prints_figures():
    done = subprocess.run([sys.executable, "-m", "daltwin.model", str(NOMINAL)],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1], check=False)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["bw_mhz"]) == pytest.approx(2.79, abs=0.05)
    assert float(lines["pm_deg"]) == pytest.approx(68.8, abs=0.5)
    assert float(lines["lock_dual_us"]) < 3


def test_command_line_fails_on_bad_files(tmp_path, capsys):
    assert main([str(tmp_path / "absent.toml")]) != 0
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("mode = dual\n")
    assert main([str(garbled)]) != 0
    missing = tmp_path / "missing.toml"
    missing.write_text(NOMINAL.read_text().replace("kv_hz_per_v = 250e6\n", ""))
    assert main([str(missing)]) != 0
    assert "kv_hz_per_v" in capsys.readouterr().err


def test_command_line_names_a_figure_it_cannot_compute(capsys):
    assert main([str(DUAL_200UA)]) == 0
    out = capsys.readouterr().out
    assert "bw_mhz_fallback: not computed (no -3 dB point below Nyquist)" in out
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(lines["bw_mhz_dual"]) == pytest.approx(30.4, abs=0.5)
    assert float(lines["bw_mhz"]) == float(lines["bw_mhz_dual"])
    assert float(lines["lock_dual_us"]) < 3
    assert "lock_fallback_us" in lines


def test_command_line_fails_when_the_file_mode_has_no_figure(tmp_path, capsys):
    # the same loop asked for in fallback
    path = tmp_path / "fallback_400ua.toml"
    path.write_text(DUAL_200UA.read_text().replace('mode = "dual"', 'mode = "fallback"')
                    .replace("icp_a = 200e-6", "icp_a = 400e-6"))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "bw_mhz: not computed" in captured.out
    assert "bw_mhz_dual = " in captured.out
    assert "bw_mhz_fallback" in captured.err


def test_small_signal_raises_on_a_missing_figure():
    params = load_params(DUAL_200UA)
    with pytest.raises(FigureError, match="no -3 dB point"):
        small_signal(params, "fallback")
    partial = small_signal(params, "fallback", partial=True)
    assert isinstance(partial["bw_mhz"], FigureError)
    assert partial["icp_ua"] == pytest.approx(400)


# filter

def test_filter_differential_mode_is_one_rc():
    # va and vb opposite about vi = 0 decay through R into C2, vi untouched
    network = Network(R, C1, C2, 23e3)
    h = 7e-9
    (va, vb, vi), _, _ = network.step((0.3, -0.3, 0.0), 0.0, 0.0, False, 0.0, h)
    assert va == pytest.approx(0.3 * math.exp(-h / (R * C2)), rel=1e-9)
    assert vb == pytest.approx(-va, rel=1e-9)
    assert vi == pytest.approx(0.0, abs=1e-12)


def test_filter_current_step_into_va():
    # with a huge C1, vi holds and va charges as a plain RC step
    network = Network(R, 1.0, C2, 23e3)
    current, h = 17e-6, 20e-9
    tau = R * C2
    (va, vb, vi), area_a, _ = network.step((0.0, 0.0, 0.0), current, 0.0, False, 0.0, h)
    assert va == pytest.approx(current * R * (1 - math.exp(-h / tau)), rel=1e-6)
    assert area_a == pytest.approx(current * R * (h - tau * (1 - math.exp(-h / tau))), rel=1e-6)
    assert abs(vb) < 1e-9 and abs(vi) < 1e-9


def test_filter_conserves_charge():
    network = Network(R, C1, C2, 23e3)
    x0 = (0.95, 0.87, 0.9)
    x1, _, _ = network.step(x0, 17e-6, -5e-6, False, 0.0, 3e-9)
    charge = lambda x: C2 * x[0] + C2 * x[1] + C1 * x[2]
    assert charge(x1) - charge(x0) == pytest.approx(12e-6 * 3e-9, rel=1e-9)


def test_filter_preset_settles_to_tap():
    network = Network(R, C1, C2, 23e3)
    x, _, _ = network.step((0.2, 1.6, 0.5), 0.0, 0.0, True, 0.72, 20e-6)
    assert x == pytest.approx((0.72, 0.72, 0.72), abs=1e-9)


# small-signal figures against the continuous type-II loop

def type_two(icp_common, kv, n, r_common, c1):
    # common mode: one pump of icp_common into r_common and c1
    wn = math.sqrt(icp_common * kv / (n * c1))
    zeta = icp_common * kv * r_common / n / (2 * wn)
    u = 2 * zeta**2 + math.sqrt(4 * zeta**4 + 1)
    bandwidth = wn * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1)) / (2 * math.pi)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(u)))
    return wn, zeta, bandwidth, margin


@pytest.mark.parametrize("mode", ["dual", "fallback"])
def test_sampled_loop_meets_type_two_when_sampled_fast(nominal, mode):
    # 1 GHz reference and a tiny C2 leave the continuous loop of R/2 and C1 driven by 2 Icp
    fast = dataclasses.replace(nominal, f_ref_hz=1e9, c2_f=1e-17, r_ohm=30e3)
    if mode == "fallback":
        fast = fallback_of(fast)
    _, _, bandwidth, margin = type_two(2 * nominal.icp_a, nominal.kv_hz_per_v, 20, 15e3, C1)
    figures = small_signal(fast, mode)
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_nominal_loop_budget(nominal):
    dual = small_signal(nominal, "dual")
    fallback = small_signal(nominal, "fallback")
    assert dual["bw_mhz"] == pytest.approx(2.8, rel=0.03)
    assert fallback["bw_mhz"] == pytest.approx(2.9, rel=0.03)
    assert dual["pm_deg"] > fallback["pm_deg"] > 60
    assert fallback["icp_ua"] == pytest.approx(34)


def test_pump_edge_gain_scales_the_pumps(nominal):
    # half the charge per edge is half the pump current, in both modes and with curves
    halved = dataclasses.replace(nominal, pump_edge_gain=0.5)
    weak = dataclasses.replace(nominal, icp_a=0.5 * nominal.icp_a, icp_b=0.5 * nominal.icp_b)
    for mode in ("dual", "fallback"):
        assert small_signal(halved, mode)["bw_mhz"] == pytest.approx(small_signal(weak, mode)["bw_mhz"], rel=1e-6)
    curved = load_params(CURVES)
    assert small_signal(dataclasses.replace(curved, pump_edge_gain=0.6), "dual")["bw_mhz"] < \
        0.8 * small_signal(curved, "dual")["bw_mhz"]


@pytest.mark.parametrize("gain", [0.0, -0.5, 3.0, "half"])
def test_pump_edge_gain_out_of_range_fails(nominal, gain):
    with pytest.raises(ParameterError):
        dataclasses.replace(nominal, pump_edge_gain=gain)


def test_kv_taken_at_settled_control(nominal):
    curved = load_params(CURVES)
    figures = small_signal(curved, "dual")
    # 1.02 GHz (1 + 0.25 d - 0.14 d^2) = 1 GHz, d = v - 0.9
    d = (0.25 - math.sqrt(0.25**2 - 4 * 0.14 * (1 / 1.02 - 1))) / (2 * 0.14)
    assert figures["v_lock_v"] == pytest.approx(0.9 + d, abs=2e-3)
    kv = 1.02e9 * (0.25 - 2 * 0.14 * d)
    assert figures["kv_mhz_per_v"] == pytest.approx(kv / 1e6, rel=0.01)
    straight = dataclasses.replace(nominal, kv_hz_per_v=kv)
    assert figures["bw_mhz"] == pytest.approx(small_signal(straight, "dual")["bw_mhz"], rel=0.01)


def test_trim_holds_bandwidth_over_ratio(nominal):
    # D = 1024 x 250 MHz/V x 0.36 V / (N x 50 MHz), trim = round(1472 / D) - 1
    widths = {}
    for n, trim in ((16, 12), (18, 13), (20, 15)):
        params, found, _ = trimmed(dataclasses.replace(nominal, n=n))
        assert found == trim
        assert params.icp_a == pytest.approx((1 + trim) * 1e-6)
        widths[n] = small_signal(params, "dual")["bw_mhz"]
    assert max(widths.values()) / min(widths.values()) < 1.1
    with pytest.raises(ParameterError):
        trimmed(load_params(CURVES))


def test_trim_constant_centres_the_bandwidth():
    # the loop gain behind k, on the filter at tt with the ring's input, gives the target between
    # the two modes, and the trim arithmetic turns it into that loop gain at any ratio
    filter_tt = dict(name="tt", mode="dual", f_ref_hz=cal.F_REF_HZ, r_ohm=59.731e3, c1_f=12.0350e-12,
                     c2_f=0.3316e-12, kv_hz_per_v=250e6)
    widths = {}
    for n in (16, 20):
        icp = cal.LOOP_GAIN_A_HZ_PER_V * n / 250e6
        params = params_from(dict(filter_tt, n=n, icp_a=icp, icp_b=icp))
        widths[n] = [small_signal(params, mode)["bw_mhz"] for mode in ("dual", "fallback")]
        assert math.sqrt(widths[n][0] * widths[n][1]) == pytest.approx(cal.BW_TARGET_HZ / 1e6, rel=0.005)
    assert widths[16] == pytest.approx(widths[20], rel=0.005)

    chord = 300e6
    difference = cal.GAIN_CYCLES * chord * cal.TAP_SPAN_V / (20 * cal.F_REF_HZ)
    icp = cal.EDGE_SHARE * cal.PUMP_UNIT_A * cal.TRIM_K / difference
    assert icp * cal.KV_LOCK_SHARE * chord / 20 == pytest.approx(cal.LOOP_GAIN_A_HZ_PER_V, rel=1e-3)


@pytest.mark.parametrize("mode", ["dual", "fallback"])
def test_step_response_matches_discrete_loop(nominal, mode):
    params = nominal if mode == "dual" else fallback_of(nominal)
    trace = simulate(params, 60, {"va": 0.9, "vb": 0.9, "vi": 0.9, "phase_error_s": 50e-12}, record_edges=False)

    # the same loop as a state-space recursion, one charge impulse per detector edge
    network = Network(R, C1, C2, 23e3)
    sample = params.period / (2 if mode == "dual" else 1)
    phi = np.eye(4)
    for column in range(3):
        x = [0.0, 0.0, 0.0]
        x[column] = 1.0
        x1, area_a, area_b = network.step(x, 0.0, 0.0, False, 0.0, sample)
        phi[:3, column] = x1
        phi[3, column] = 0.5 * params.kv_hz_per_v * (area_a + area_b)
    state = np.zeros(4)
    predicted = []
    for k in range(120 if mode == "dual" else 60):
        error = 50e-12 - state[3] / params.target
        predicted.append(error)
        state[0 if mode == "fallback" or k % 2 == 0 else 1] += params.icp_a * error / C2
        state = phi @ state
    predicted = np.array(predicted)[:: 2 if mode == "dual" else 1]
    assert np.max(np.abs(trace.phase_error - predicted)) < 0.2e-12
    assert trace.phase_error.min() < -5e-12


def test_phase_step_decays_as_type_two(nominal):
    # fast sampling and a tiny C2: the continuous type-II phase step response
    params = dataclasses.replace(fallback_of(nominal), f_ref_hz=1e9, c2_f=1e-17, r_ohm=20e3)
    wn, zeta, _, _ = type_two(2 * nominal.icp_a, nominal.kv_hz_per_v, 20, 10e3, C1)
    assert zeta < 1
    trace = simulate(params, 3000, {"va": 0.9, "vb": 0.9, "vi": 0.9, "phase_error_s": 20e-12}, record_edges=False)
    wd = wn * math.sqrt(1 - zeta**2)
    t = trace.times
    expected = 20e-12 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert np.max(np.abs(trace.phase_error - expected)) < 1e-12


def test_phase_error_signs(nominal):
    late = simulate(nominal, 3, {"va": 0.9, "vb": 0.9, "vi": 0.9, "phase_error_s": 2e-9}, record_edges=False)
    assert late.phase_error[0] == pytest.approx(2e-9, rel=0.1)
    assert late.va[1] > 0.9
    fast = simulate(nominal, 4, {"va": 0.9, "vb": 0.9, "vi": 0.9, "phase_error_s": 0.0, "freq_error": 1e-3},
                    record_edges=False)
    assert fast.phase_error[1] == pytest.approx(-1e-3 * 20e-9, rel=0.1)
    assert len(fast.out_edges) == 0
    counted = simulate(nominal, 5, {"va": 0.9, "vb": 0.9, "vi": 0.9})
    assert np.diff(counted.out_edges) == pytest.approx(1e-9, rel=1e-6)


def test_bad_start_fails(nominal):
    with pytest.raises(ParameterError):
        simulate(nominal, 10, {"va": 0.9, "vb": 0.9})
    with pytest.raises(ParameterError):
        simulate(nominal, 10, {"va": 0.9, "vb": 0.9, "vi": 0.9, "phase": 0.0})
    with pytest.raises(ParameterError):
        simulate(nominal, 10, {"va": 0.9, "vb": 0.9, "vi": 0.9, "phase_error_s": 15e-9})


# spur and static phase error

def duty_spur_dbc(icp, kv, duty):
    # kicks of +q at the rising edge and -q half a period later, on va and on vb
    period = 20e-9
    g = 1 / R
    conductance = np.array([[g, 0, -g], [0, g, -g], [-g, -g, 2 * g]])
    omega = 2 * np.pi / period
    node = np.linalg.solve(1j * omega * np.diag([C2, C2, C1]) + conductance, [1, 0, 0])
    impedance = abs(node[0] + node[1]) / 2
    charge = icp * (duty - 0.5) * period / 2
    beta = kv * impedance * 4 * abs(charge) / period * period
    return 20 * math.log10(beta / 2)


def test_duty_spur_and_static_error(nominal):
    high = settled(dataclasses.replace(nominal, ref_duty=0.505))
    low = settled(dataclasses.replace(nominal, ref_duty=0.495))
    assert high["spur_dbc"] == pytest.approx(duty_spur_dbc(17e-6, 250e6, 0.505), abs=1.0)
    assert low["spur_dbc"] == pytest.approx(high["spur_dbc"], abs=0.1)
    assert high["static_phase_error_ps"] == pytest.approx(50, rel=0.05)
    assert low["static_phase_error_ps"] == pytest.approx(-50, rel=0.05)


def test_fallback_has_no_duty_term(nominal):
    result = settled(dataclasses.replace(fallback_of(nominal), ref_duty=0.505))
    assert abs(result["static_phase_error_ps"]) < 0.1
    assert result["spur_dbc"] < -150


@pytest.mark.parametrize("mismatch", [0.05, -0.05])
def test_up_down_mismatch_offset(nominal, mismatch):
    # UP (1 + m/2) Icp for tr against DN (1 - m/2) Icp for tr + |e|
    params = dataclasses.replace(fallback_of(nominal), reset_width_s=250e-12, up_dn_mismatch=mismatch)
    result = settled(params)
    up, dn = 1 + mismatch / 2, 1 - mismatch / 2
    expected = -250 * (up - dn) / dn if mismatch > 0 else 250 * (dn - up) / up
    assert result["static_phase_error_ps"] == pytest.approx(expected, rel=0.02)
    assert result["spur_dbc"] > -120


def test_pump_mismatch_cancels_in_dual(nominal):
    params = dataclasses.replace(nominal, reset_width_s=250e-12, up_dn_mismatch=0.05)
    assert settled(params)["spur_dbc"] < settled(fallback_of(params))["spur_dbc"] - 20


# lock, false lock and the mode switch

def test_classify_states(nominal):
    assert classify(nominal, [30e-12, -40e-12, 10e-12]) == "locked"
    assert classify(nominal, [9.8e-9, -9.9e-9, 10e-9]) == "half_period"
    assert classify(nominal, [10e-9, 3e-9]) == "unsettled"
    assert classify(nominal, [10e-12, float("nan")]) == "unsettled"
    assert classify(nominal, []) == "unsettled"


def test_enable_sweep_no_false_lock(nominal):
    assert enable_sweep(nominal, "dual", phases=24)["false_locks"] == 0
    assert enable_sweep(nominal, "fallback", phases=12)["false_locks"] == 0


def test_enable_sweep_finds_the_half_period_lock(nominal):
    # detectors enabled at once, without the retime, fall into it for part of the phases
    sweep = enable_sweep(dataclasses.replace(nominal, retime="none"), "dual", phases=24)
    assert 0 < sweep["half_period"] == sweep["false_locks"] < 24


@pytest.mark.parametrize("case, phases, cycles", [("nominal_no_retime", 8, 200), ("curves", 3, 60)])
def test_enable_sweep_lanes_match_single_loops(nominal, case, phases, cycles):
    # every phase run alone ends as its lane does, in its own place in the sweep
    params = dataclasses.replace(nominal, retime="none") if case == "nominal_no_retime" else load_params(CURVES)
    releases = np.arange(phases) / phases * params.period
    states = enable_states(params, "dual", releases, cycles=cycles)
    assert states == [enable_states(params, "dual", release, cycles=cycles) for release in releases.tolist()]
    if case == "nominal_no_retime":
        assert {"locked", "half_period"} <= set(states)


def test_mode_switch_holds_lock(nominal):
    params = dataclasses.replace(nominal, ref_duty=0.495, reset_width_s=250e-12)
    result = mode_switch(params, phases=6, after_cycles=200)
    assert result["half_period"] == 0
    assert result["not_locked"] == 0
    assert 40 < result["excursion_ps"] < 200


def test_pump_b_starts_when_dual_is_set(nominal):
    params = dataclasses.replace(nominal, pump_b_up_start_s=0.2e-6, pump_b_dn_start_s=0.3e-6)
    start = {"va": 0.9, "vb": 0.9, "vi": 0.9}
    loop = started(params, start, mode="fallback")
    loop.run(1e-6)
    set_mode(loop, params, "dual")
    loop.a.up = loop.a.dn = loop.b.up = loop.b.dn = True
    assert loop.b_started() == (False, False)
    assert loop._currents() == (0.0, 0.0)

    # up runs first, so pump B alone pushes vb up until down starts
    loop.t = 1.25e-6
    assert loop.b_started() == (True, False)
    assert loop._currents() == (0.0, pytest.approx(17e-6))
    loop.t = 1.3e-6
    assert loop.b_started() == (True, True)
    loop.a.dn = loop.b.dn = False
    assert loop._currents() == (pytest.approx(17e-6), pytest.approx(17e-6))

    # a loop that starts in dual, and a loop without start times, have pump B whole at once
    assert started(params, start, mode="dual").b_started() == (True, True)
    loop = started(nominal, start, mode="fallback")
    loop.run(1e-6)
    set_mode(loop, nominal, "dual")
    assert loop.b_started() == (True, True)


def test_pump_b_start_moves_the_mode_switch(nominal):
    params = dataclasses.replace(nominal, ref_duty=0.495, reset_width_s=250e-12)
    whole = mode_switch(params, phases=3, after_cycles=100)
    late = mode_switch(dataclasses.replace(params, pump_b_up_start_s=0.2e-6, pump_b_dn_start_s=0.3e-6),
                       phases=3, after_cycles=100)
    assert late["not_locked"] == 0
    assert late["excursion_ps"] > whole["excursion_ps"] + 10


@pytest.mark.parametrize("start", [-1e-9, 20e-6, "slow"])
@pytest.mark.parametrize("key", ["pump_b_up_start_s", "pump_b_dn_start_s"])
def test_pump_b_start_out_of_range_fails(nominal, key, start):
    with pytest.raises(ParameterError):
        dataclasses.replace(nominal, **{key: start})


def test_mode_switch_finds_the_rising_edge_retime(nominal):
    # a detector armed just after its own rising reference edge sees fb_b first
    params = dataclasses.replace(nominal, ref_duty=0.495, reset_width_s=250e-12, retime="rise",
                                 retime_delay_s=20e-12)
    result = mode_switch(params, phases=6, after_cycles=200)
    assert result["half_period"] == 6


def test_lock_time_nominal(nominal):
    dual = lock_time(nominal, "dual", phases=4)
    fallback = lock_time(nominal, "fallback", phases=4)
    # the dual flag needs GOOD_TO_DUAL and GOOD_TO_LOCK good cycles at least
    assert (cal.GOOD_TO_DUAL + cal.GOOD_TO_LOCK) * 0.02 < dual["lock_us"] < 3
    assert cal.GOOD_TO_LOCK * 0.02 < fallback["lock_us"] < dual["lock_us"]
    assert 0.3 < fallback["settle_us"] < 5



def test_lock_time_stopped_at_lock_keeps_the_lock_time(nominal):
    full = lock_time(nominal, "dual", phases=2)
    stopped = lock_time(nominal, "dual", phases=2, settling=False)
    assert stopped["lock_us"] == full["lock_us"]
    assert [case["lock_s"] for case in stopped["cases"]] == [case["lock_s"] for case in full["cases"]]
    assert "settle_us" not in stopped and all(case["settle_s"] is None for case in stopped["cases"])
    # each run ends on the cycle that locks
    run = lock_run(nominal, "dual", nominal.release, 0.01, 0.0, 400, stop_at_lock=True)
    assert run["errors"].size == round(run["lock_s"] / nominal.period) < 400

def test_lock_time_takes_the_worst_case(nominal):
    forward = lock_time(nominal, "fallback", freq_errors=(0.01, -0.004), phases=1)
    backward = lock_time(nominal, "fallback", freq_errors=(-0.004, 0.01), phases=1)
    times = sorted(case["lock_s"] for case in forward["cases"])
    assert times[0] < times[1]
    assert forward["lock_us"] == backward["lock_us"] == pytest.approx(1e6 * times[1])


def test_fallback_file_gives_fallback_figures(nominal):
    result = figures(dataclasses.replace(fallback_of(nominal), icp_b=0.0))
    assert result["bw_mhz"] == pytest.approx(small_signal(nominal, "fallback")["bw_mhz"])
    assert "bw_mhz_dual" not in result and "lock_dual_us" not in result
    assert result["lock_fallback_us"] < 5


def test_release_state_slows_lock(nominal):
    # vi 70 mV low at release adds 1.8% of frequency to the 1% step
    start = lock_time(nominal, "fallback", freq_errors=(-0.01,), phases=2)
    low = dataclasses.replace(nominal, release_va=0.83, release_vb=0.83, release_vi=0.83)
    assert lock_time(low, "fallback", freq_errors=(-0.01,), phases=2)["lock_us"] > start["lock_us"]
    with pytest.raises(ParameterError, match="release"):
        dataclasses.replace(nominal, release_vi=0.83)


def test_lock_time_without_lock_is_infinite(nominal):
    # pump current 100 times too small cannot pull 1% in 100 cycles
    weak = dataclasses.replace(nominal, icp_a=0.17e-6, icp_b=0.17e-6)
    result = lock_time(weak, "fallback", phases=1, freq_errors=(0.01,), cycles=100)
    assert math.isinf(result["lock_us"])


# plant for the logic's bench

def test_typical_bands():
    bands = ring_bands("typical")
    mid = 0.9
    assert bands.frequency(0, mid, mid) == pytest.approx(1.75e9, rel=0.03)
    assert bands.frequency(31, mid, mid) == pytest.approx(0.52e9, rel=0.03)
    assert bands.kv(10, mid) == pytest.approx(230e6, rel=0.02)
    periods = [1 / bands.frequency(band, mid, mid) for band in range(32)]
    assert np.ptp(np.diff(periods)) < 1e-6 * periods[0]
    for band in range(31):
        top_slow = bands.frequency(band + 1, 1.35, 1.35)
        bottom_fast = bands.frequency(band, 0.45, 0.45)
        assert top_slow / bottom_fast - 1 >= 0.03


def test_ring_kinds():
    ss = ring_bands("ss")
    band = min(range(32), key=lambda b: abs(ss.frequency(b, 0.9, 0.9) - 1e9))
    reach_up = ss.frequency(band, 1.35, 1.35) - ss.frequency(band, 0.9, 0.9)
    reach_all = ss.frequency(band, 1.35, 1.35) - ss.frequency(band, 0.45, 0.45)
    assert reach_up / reach_all == pytest.approx(1 / 3, abs=0.03)
    assert ss.kv(band, 0.9) == pytest.approx(115e6, rel=0.05)

    slow = ring_bands("too_slow")
    assert max(slow.frequency(0, v / 100, v / 100) for v in range(181)) < 0.8e9

    narrow = ring_bands("narrow")
    step = narrow.frequency(10, 0.9, 0.9) / narrow.frequency(11, 0.9, 0.9) - 1
    fine = (narrow.frequency(10, 1.35, 1.35) - narrow.frequency(10, 0.45, 0.45)) / narrow.frequency(10, 0.9, 0.9)
    assert fine == pytest.approx(step, rel=0.05)


@pytest.mark.parametrize("offset, lower, upper", [(-0.95, 10, 11), (0.3, 9, 10)])
def test_target_offset(offset, lower, upper):
    bands = ring_bands("typical", target_offset_steps=offset)
    periods = [1 / bands.frequency(band, 0.9, 0.9) for band in (lower, upper)]
    position = (1e-9 - periods[0]) / (periods[1] - periods[0])
    assert position == pytest.approx(-offset if offset < 0 else 1 - offset, abs=1e-6)


def test_target_pairs():
    first = ring_bands("typical", pair="first")
    assert first.frequency(0, 0.9, 0.9) > 1e9 > first.frequency(1, 0.9, 0.9)
    last = ring_bands("typical", pair="last")
    assert last.frequency(30, 0.9, 0.9) > 1e9 > last.frequency(31, 0.9, 0.9)
    with pytest.raises(ValueError):
        ring_bands("typical", pair="middle")
    with pytest.raises(ValueError):
        ring_bands("nokit")


def test_plant_counts_the_ring_at_preset():
    bands = ring_bands("typical")
    plant = Plant(bands)
    for _ in range(20):
        plant.cycle(en=1, preset=1, tap=cal.TAP_HIGH, band=12, trim=16, dual=0, ratio=0b00)
    count = sum(len(plant.cycle(1, 1, cal.TAP_HIGH, 12, 16, 0, 0b00).fb_clk_rises) for _ in range(128))
    expected = 128 * bands.frequency(12, 1.08, 1.08) / (16 * 50e6)
    assert abs(count - expected) <= 1
    for _ in range(3):
        stopped = plant.cycle(en=0, preset=1, tap=0, band=12, trim=16, dual=0, ratio=0b00)
    assert stopped.fb_clk_rises == [] and not stopped.good
    result = plant.cycle(1, 1, 0, 12, 16, 0, 0b10)
    assert all(0 <= t < 20e-9 for t in result.fb_clk_rises)


def test_plant_shift_ring():
    bands = ring_bands("typical")
    plant = Plant(bands)
    before = sum(len(plant.cycle(1, 1, 0, 3, 16, 0, 0b10).fb_clk_rises) for _ in range(200))
    plant.shift_ring(0.05)
    for _ in range(10):
        plant.cycle(1, 1, 0, 3, 16, 0, 0b10)
    after = sum(len(plant.cycle(1, 1, 0, 3, 16, 0, 0b10).fb_clk_rises) for _ in range(200))
    assert after / before == pytest.approx(1.05, abs=0.01)


@pytest.mark.parametrize("codes", [dict(tap=3), dict(ratio=3), dict(band=32), dict(trim=64), dict(band=-1)])
def test_plant_rejects_bad_codes(codes):
    plant = Plant(ring_bands("typical"))
    outputs = dict(en=1, preset=1, tap=0, band=10, trim=16, dual=0, ratio=0b10) | codes
    with pytest.raises(ValueError):
        plant.cycle(**outputs)


def test_sequence_locks_a_normal_start():
    outcome = Sequencer(Plant(ring_bands("typical")), ratio=20, dual=True).run()
    assert not outcome.cal_fail and outcome.locked
    assert outcome.band == 10
    assert 10 <= outcome.trim <= 25
    assert outcome.release_cycle < outcome.dual_cycle < outcome.lock_cycle
    assert (outcome.lock_cycle - outcome.release_cycle) * 0.02 < 3


def test_too_slow_ring_never_locks():
    outcome = Sequencer(Plant(ring_bands("too_slow")), ratio=20, dual=True).run()
    assert outcome.cal_fail and not outcome.locked


def test_half_period_state_holds_until_fallback():
    plant = Plant(ring_bands("typical"))
    for _ in range(300):
        plant.cycle(1, 0, 0, 10, 16, 1, 0b10)
    plant.force_half_period()
    held = [plant.cycle(1, 0, 0, 10, 16, 1, 0b10) for _ in range(100)]
    assert not any(result.good for result in held)
    assert held[-1].va - held[-1].vb > 0.3
    assert abs(abs(held[-1].phase_error) - 10e-9) < 1.5e-9
    recovered = [plant.cycle(1, 0, 0, 10, 16, 0, 0b10).good for _ in range(200)]
    assert all(recovered[-50:])
