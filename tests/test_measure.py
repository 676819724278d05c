import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from daltwin.measure import (
    average_power,
    crossings,
    drift,
    duty_cycles,
    edge_gain,
    edge_phase_errors,
    frequency,
    levels_before,
    phase_errors,
    read_raw_last,
    read_raw_tail,
    read_wrdata,
    response_gap,
    spur_dbc,
    start_time,
    static_phase_error,
    trim_dnl,
    wander,
    window_charges,
    window_mean,
    worst,
    worst_dnl,
)

# rc_step.txt is ngspice wrdata (numdgt=12) of a 0 to 1.8 V pulse with 1 ns delay,
# 100 ps edges and 4 ns period, driven through 1 kOhm into 1 pF
CASES = Path(__file__).parent / "cases"

RC_DECK = """rc raw
V1 in 0 pulse(0 1.8 1n 100p 100p 2n 4n)
R1 in x1 1k
C1 x1 0 1p
.control
set filetype=binary
tran 10p 6n
write rc_step.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    # the same circuit to 6 ns, every vector, binary, written by ngspice itself
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc_step.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def modulated_clock(beta, f_mod, f_carrier=1e9, cycles=201, start=3.7e-9):
    period = 1 / f_carrier
    ideal = start + period * np.arange(cycles)
    return ideal + beta * period / (2 * np.pi) * np.sin(2 * np.pi * f_mod * ideal + 0.6)


# read_wrdata

def test_read_ngspice_file():
    data = read_wrdata(CASES / "rc_step.txt")
    assert list(data) == ["time", "v(x1)", "i(v1)", "v(in)"]
    assert len(data["time"]) == 82
    assert data["time"][0] == 0
    assert data["v(in)"].max() == pytest.approx(1.8)


def test_read_written_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(x1.fb) i(vdd)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n 2e-9 0.3 -3e-3\n")
    data = read_wrdata(path)
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["v(x1.fb)"], [0.1, 0.2, 0.3])
    assert np.allclose(data["i(vdd)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " 0 0.1\n 1e-9 0.2\n",
        " time v(a)\n 0 0.1\n 1e-9 0.2x\n",
        " time v(a)\n 0 0.1\n 1e-9 nan\n",
        " time v(a)\n 0 0.1\n 1e-9 0.2 0.3\n",
        " time v(a)\n 0 0.1\n 1e-9\n",
        " time v(a)\n 1e-9 0.1\n 1e-9 0.2\n",
        " time v(a)\n 2e-9 0.1\n 1e-9 0.2\n",
        " time v(a)\n",
    ],
    ids=["empty", "blank", "no-header", "garbled", "nan", "long-row", "short-row",
         "repeated-time", "time-backwards", "header-only"],
)
def test_read_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


# read_raw_last

def raw_file(path, names, rows, flags="real", points=None, cut=0):
    lines = ["Title: case", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_read_raw_of_ngspice(rc_raw):
    last = read_raw_last(rc_raw)
    assert sorted(last) == ["i(v1)", "time", "v(in)", "v(x1)"]
    assert last["time"] == pytest.approx(6e-9)
    assert last["v(in)"] == pytest.approx(1.8)
    # 0.95 ns into the second high phase, from a numerical solution of the RC
    assert last["v(x1)"] == pytest.approx(1.195, abs=0.002)


def test_read_raw_takes_the_last_point(tmp_path):
    path = raw_file(tmp_path / "case.raw", ["time", "v(xpll.vi)", "v(xpll.va)"],
                    [[0, 0.9, 0.8], [1e-9, 0.91, 0.7], [2e-9, 0.92, 0.6]])
    assert read_raw_last(path) == {"time": 2e-9, "v(xpll.vi)": 0.92, "v(xpll.va)": 0.6}


def test_read_raw_tail(tmp_path, rc_raw):
    rows = [[0, 0.9, 0.8], [1e-9, 0.91, 0.7], [2e-9, 0.92, 0.6]]
    path = raw_file(tmp_path / "case.raw", ["time", "v(xpll.vi)", "v(xpll.va)"], rows)
    tail = read_raw_tail(path, 2)
    assert tail["time"] == pytest.approx([1e-9, 2e-9])
    assert tail["v(xpll.va)"] == pytest.approx([0.7, 0.6])
    assert read_raw_tail(path, 10)["v(xpll.vi)"] == pytest.approx([0.9, 0.91, 0.92])
    with pytest.raises(ValueError):
        read_raw_tail(path, 0)
    rc = read_raw_tail(rc_raw, 10**6)
    assert rc["time"][0] == 0 and rc["v(in)"].max() == pytest.approx(1.8)


def test_read_raw_bad_files(tmp_path):
    names, rows = ["time", "v(a)"], [[0, 0.1], [1e-9, 0.2]]
    with pytest.raises(ValueError):
        read_raw_last(raw_file(tmp_path / "cut.raw", names, rows, cut=3))
    with pytest.raises(ValueError):
        read_raw_last(raw_file(tmp_path / "count.raw", names, rows, points=3))
    with pytest.raises(ValueError):
        read_raw_last(raw_file(tmp_path / "complex.raw", names, rows, flags="complex"))
    with pytest.raises(ValueError):
        read_raw_last(raw_file(tmp_path / "nan.raw", names, [[0, 0.1], [1e-9, float("nan")]]))
    with pytest.raises(ValueError):
        read_raw_last(CASES / "rc_step.txt")
    with pytest.raises(ValueError):
        read_raw_last(tmp_path / "absent.raw")


# crossings and frequency

def test_crossings_of_ngspice_pulse():
    data = read_wrdata(CASES / "rc_step.txt")
    rise = crossings(data["time"], data["v(in)"], 0.9, "rise")
    fall = crossings(data["time"], data["v(in)"], 0.9, "fall")
    assert rise == pytest.approx([1.05e-9, 5.05e-9], abs=1e-15)
    assert fall == pytest.approx([3.15e-9], abs=1e-15)


def test_crossings_of_sine():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rise = crossings(t, v, 0.9 + 0.45, "rise")
    fall = crossings(t, v, 0.9 + 0.45, "fall")
    assert rise == pytest.approx([1e-9 / 12, 13e-9 / 12], abs=0.2e-12)
    assert fall == pytest.approx([5e-9 / 12, 17e-9 / 12], abs=0.2e-12)


def test_crossings_none_and_errors():
    t = np.linspace(0, 1e-9, 11)
    assert crossings(t, np.zeros(11), 0.9).size == 0
    with pytest.raises(ValueError):
        crossings(t, np.zeros(11), 0.9, "rising")
    with pytest.raises(ValueError):
        crossings(t, np.zeros(10), 0.9)


def test_frequency():
    t = np.linspace(0, 20e-9, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 0.9e9 * t)
    assert frequency(crossings(t, v, 0.9, "rise")) == pytest.approx(0.9e9, rel=1e-6)
    with pytest.raises(ValueError):
        frequency([1e-9])


# phase errors

def test_phase_errors_sign():
    ref = 20e-9 * np.arange(12)
    assert phase_errors(ref, ref + 30e-12) == pytest.approx(np.full(12, 30e-12), abs=1e-18)
    assert phase_errors(ref, ref - 30e-12) == pytest.approx(np.full(12, -30e-12), abs=1e-18)


def test_phase_errors_skip_unmatched():
    ref = 20e-9 * np.arange(12)
    fb = ref[4:] + 30e-12
    assert phase_errors(ref, fb) == pytest.approx(np.full(8, 30e-12), abs=1e-18)
    with pytest.raises(ValueError):
        phase_errors(ref, ref[-1:] + 30e-12)


def test_static_phase_error_and_wander():
    errors = [5e-12, 40e-12, 10e-12, 12e-12, 8e-12, 14e-12, 6e-12, 10e-12, 11e-12, 9e-12, 13e-12, 7e-12]
    assert static_phase_error([-30e-12, -10e-12]) == pytest.approx(20e-12)
    assert wander(errors) == pytest.approx(4e-12)
    assert wander(errors, count=12) == pytest.approx(40e-12 - 145e-12 / 12)
    with pytest.raises(ValueError):
        wander(errors[:9])


def test_edge_phase_errors_keep_their_edges():
    ref = 20e-9 * np.arange(12)
    fb = np.concatenate([ref[:3] + 10e-12, ref[6:] - 20e-12])
    edges, errors = edge_phase_errors(ref, fb)
    assert edges == pytest.approx(np.concatenate([ref[:3], ref[6:]]), abs=1e-18)
    assert errors == pytest.approx([10e-12] * 3 + [-20e-12] * 6, abs=1e-18)


# drift

def test_drift_of_the_last_cycles():
    errors = np.concatenate([[90e-12, 60e-12, 40e-12], 30e-12 + 3e-12 * np.arange(5)])
    assert drift(errors) == pytest.approx(3e-12, rel=1e-9)
    assert drift(-errors) == pytest.approx(-3e-12, rel=1e-9)
    assert drift(errors[:4], count=3) == pytest.approx(-15e-12, rel=1e-9)
    assert drift(np.full(10, 7e-12)) == pytest.approx(0.0, abs=1e-24)


def test_drift_needs_enough_errors():
    with pytest.raises(ValueError):
        drift([1e-12, 2e-12, 3e-12, 4e-12])
    with pytest.raises(ValueError):
        drift([1e-12, 2e-12, float("nan"), 4e-12, 5e-12])
    with pytest.raises(ValueError):
        drift([1e-12, 2e-12], count=1)


# sampled levels

def flag(t, falls, rises):
    # high flag that is low from each fall to the following rise, 20 ps ramps
    level = np.ones_like(t)
    for fall, rise in zip(falls, rises):
        level -= np.clip((t - fall) / 20e-12 + 0.5, 0, 1) - np.clip((t - rise) / 20e-12 + 0.5, 0, 1)
    return 1.8 * level


def test_levels_before_each_edge():
    t = np.arange(0, 100e-9, 5e-12)
    edges = 20e-9 * np.arange(1, 5) + 0.3e-9
    # low through the third period only, switching 150 ps after the edges
    good = flag(t, [edges[1] + 150e-12], [edges[2] + 150e-12])
    assert levels_before(t, good, edges, 100e-12) == pytest.approx([1.8, 1.8, 0.0, 1.8], abs=1e-9)
    # sampled after the flag has switched, the low period shows one edge early
    assert levels_before(t, good, edges + 300e-12, 100e-12) == pytest.approx([1.8, 0.0, 1.8, 1.8], abs=1e-9)


def test_levels_before_outside_the_data():
    t = np.arange(0, 100e-9, 5e-12)
    good = np.full_like(t, 1.8)
    with pytest.raises(ValueError):
        levels_before(t, good, [50e-12], 100e-12)
    with pytest.raises(ValueError):
        levels_before(t, good, [120e-9], 100e-12)
    with pytest.raises(ValueError):
        levels_before(t, good, [], 100e-12)
    with pytest.raises(ValueError):
        levels_before(t, good[:-1], [50e-9], 100e-12)
    with pytest.raises(ValueError):
        levels_before(t, good, [50e-9], -100e-12)


# model against transistors

def test_response_gap_known_answer():
    settle = np.array([5e-9, 3e-9, 1e-9, -0.5e-9, 0.1e-9, 0.08e-9])
    model = settle + np.array([0, 0.2e-9, -0.4e-9, 0.1e-9, 0, 0])
    assert response_gap(settle, model) == pytest.approx(0.08)
    assert response_gap(settle, 2 * settle) == pytest.approx(1.0)
    assert response_gap(settle, -settle) == pytest.approx(2.0)
    # the reference's peak is a magnitude, whichever sign it has
    assert response_gap(-settle, -model) == pytest.approx(0.08)
    assert response_gap(model, settle) == pytest.approx(0.4e-9 / 5e-9)


def test_response_gap_aligns_by_index():
    settle = np.array([4e-9, 2e-9, 1e-9, 0.5e-9])
    late = np.concatenate([[4e-9], settle])
    assert response_gap(settle, late) == pytest.approx(0.5)
    assert response_gap(settle, np.concatenate([settle, [9e-9]])) == 0.0


def test_response_gap_bad_input():
    settle = np.array([4e-9, 2e-9, 1e-9, 0.5e-9])
    with pytest.raises(ValueError):
        response_gap(settle, settle[:3])
    with pytest.raises(ValueError):
        response_gap(settle, [])
    with pytest.raises(ValueError):
        response_gap(np.zeros(4), settle)
    with pytest.raises(ValueError):
        response_gap(settle, [4e-9, float("nan"), 1e-9, 0.5e-9])


# spur

def test_spur_of_known_modulation():
    beta = 0.02
    single = spur_dbc(modulated_clock(beta, 50e6), 50e6)
    double = spur_dbc(modulated_clock(2 * beta, 50e6), 50e6)
    assert single == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_spur_without_modulation():
    assert spur_dbc(modulated_clock(0, 50e6), 50e6) < -100
    assert spur_dbc(modulated_clock(0.02, 100e6), 50e6) < -80


def test_spur_short_record():
    with pytest.raises(ValueError):
        spur_dbc(modulated_clock(0.02, 50e6, cycles=19), 50e6)
    with pytest.raises(ValueError):
        spur_dbc(modulated_clock(0.02, 5e6, cycles=150), 5e6)


# power and worst case

def test_average_power_sign():
    t = np.linspace(0, 10e-9, 101)
    i = -2e-3 - 4e-3 * t / 10e-9
    assert average_power(t, i, 1.8, 0, 10e-9) == pytest.approx(1.8 * 4e-3)
    assert average_power(t, i, 1.8, 6.05e-9, 8.95e-9) == pytest.approx(1.8 * 5e-3)
    with pytest.raises(ValueError):
        average_power(t, i, 1.8, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        average_power(t, i, 1.8, 5e-9, 5e-9)


def test_window_mean():
    t = np.linspace(0, 20e-9, 201)
    ramp = 0.9 + 0.1 * t / 20e-9
    assert window_mean(t, ramp, 0, 20e-9) == pytest.approx(0.95)
    assert window_mean(t, ramp, 5.05e-9, 15.05e-9) == pytest.approx(0.95 + 0.1 * 0.05 / 20)
    ripple = 0.9 + 0.02 * np.sin(2 * np.pi * t / 10e-9)
    assert window_mean(t, ripple, 2e-9, 12e-9) == pytest.approx(0.9, abs=1e-5)
    with pytest.raises(ValueError):
        window_mean(t, ramp, 10e-9, 21e-9)
    with pytest.raises(ValueError):
        window_mean(t, ramp, 10e-9, 10e-9)


def test_worst():
    assert worst([1.0, 3.0, 2.0]) == 3.0
    assert worst([3.0, 1.0, 2.0]) == 3.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([3.0, 1.0, 2.0], "min") == 1.0
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])


def pulse_train(widths, period=20e-9, current=10e-6, step=1e-12):
    # one rectangular current pulse a period, starting a quarter period in
    t = np.arange(0.0, len(widths) * period, step)
    i = np.zeros_like(t)
    for index, width in enumerate(widths):
        start = index * period + period / 4
        i[(t >= start) & (t < start + width)] = current
    return t, i


def test_window_charges_of_known_pulses():
    t, i = pulse_train([100e-12, 300e-12, 0.0])
    charges = window_charges(t, i, [10e-9, 30e-9, 50e-9], 10e-9 - 2e-12)
    assert charges == pytest.approx([1e-15, 3e-15, 0.0], abs=2e-17)


def test_window_charges_sign_follows_current():
    t, i = pulse_train([200e-12])
    assert window_charges(t, -i, [10e-9], 9e-9)[0] == pytest.approx(-2e-15, rel=0.02)


def test_window_charges_outside_or_empty():
    t, i = pulse_train([100e-12])
    with pytest.raises(ValueError):
        window_charges(t, i, [15e-9], 10e-9)
    with pytest.raises(ValueError):
        window_charges(t, i, [], 5e-9)
    with pytest.raises(ValueError):
        window_charges(t, i, [10e-9], 0.0)


def test_edge_gain_slope_and_sign():
    offsets = [0.0, 60e-12, -60e-12, 120e-12, -120e-12]
    charges = [0.4e-15 + 12e-6 * offset for offset in offsets]
    assert edge_gain(offsets, charges) == pytest.approx(12e-6, rel=1e-6)
    assert edge_gain(offsets, [-q for q in charges]) == pytest.approx(-12e-6, rel=1e-6)
    # the same pairs in another order give the same slope
    assert edge_gain(offsets[::-1], charges[::-1]) == pytest.approx(12e-6, rel=1e-6)


def test_edge_gain_needs_spread_and_pairs():
    with pytest.raises(ValueError):
        edge_gain([0.0, 0.0, 0.0], [1e-15, 2e-15, 3e-15])
    with pytest.raises(ValueError):
        edge_gain([0.0, 1e-11], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        edge_gain([0.0, 1e-11, 2e-11], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        edge_gain([0.0, 1e-11, float("nan")], [1e-15, 2e-15, 3e-15])


# duty_cycles

def clock_edges(period, duty, cycles=8, start=0.3e-9):
    rises = start + period * np.arange(cycles + 1)
    return rises, rises[:-1] + duty * period


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_known_answer(duty):
    rises, falls = clock_edges(1e-9, duty)
    assert duty_cycles(rises, falls) == pytest.approx([duty] * 8, abs=1e-9)


def test_duty_of_a_sampled_square_wave():
    # 40% high, 200 points a 1 ns cycle, 20 ps edges
    t = np.arange(0.0, 10e-9, 5e-12)
    phase = (t / 1e-9) % 1.0
    v = np.clip((0.2 - np.abs(phase - 0.21)) / 0.02 + 0.5, 0.0, 1.0) * 1.8
    rises, falls = crossings(t, v, 0.9, "rise"), crossings(t, v, 0.9, "fall")
    assert np.mean(duty_cycles(rises, falls)) == pytest.approx(0.4, abs=2e-3)


def test_duty_against_a_factor_of_two():
    # the same high time over twice the period halves the duty
    rises, falls = clock_edges(1e-9, 0.5)
    slow_rises, slow_falls = clock_edges(2e-9, 0.25)
    assert np.mean(duty_cycles(slow_rises, slow_falls)) == pytest.approx(0.25, abs=1e-9)
    assert np.mean(duty_cycles(rises, falls)) == pytest.approx(2 * np.mean(duty_cycles(slow_rises, slow_falls)))


def test_duty_over_unequal_periods():
    # 0.5 ns high in periods of 1 and 1.25 ns, then in the other order
    for periods in ([1e-9, 1.25e-9], [1.25e-9, 1e-9]):
        rises = np.concatenate(([0.0], np.cumsum(periods * 3)))
        falls = rises[:-1] + 0.5e-9
        expected = [0.5e-9 / period for period in periods * 3]
        assert duty_cycles(rises, falls) == pytest.approx(expected, abs=1e-9)


def test_duty_drops_falls_outside_the_cycles():
    rises, falls = clock_edges(1e-9, 0.4, cycles=3)
    falls = np.concatenate(([rises[0] - 0.5e-9], falls, [rises[-1] + 0.4e-9]))
    assert duty_cycles(rises, falls) == pytest.approx([0.4] * 3, abs=1e-9)


def test_duty_swapped_edges_read_the_complement():
    rises, falls = clock_edges(1e-9, 0.4)
    later = np.concatenate((falls, [falls[-1] + 1e-9]))
    assert np.mean(duty_cycles(later, rises[1:])) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize(
    "case",
    ["no-falls", "one-rise", "missing-fall", "extra-fall", "nan", "inf", "backwards", "two-dimensional"],
)
def test_duty_bad_input(case):
    rises, falls = clock_edges(1e-9, 0.5)
    if case == "no-falls":
        falls = np.array([])
    elif case == "one-rise":
        rises = rises[:1]
    elif case == "missing-fall":
        falls = np.delete(falls, 3)
    elif case == "extra-fall":
        falls = np.sort(np.append(falls, rises[2] + 0.7e-9))
    elif case == "nan":
        falls = falls.copy()
        falls[2] = np.nan
    elif case == "inf":
        rises = rises.copy()
        rises[-1] = np.inf
    elif case == "backwards":
        rises = rises[::-1]
    else:
        rises, falls = np.vstack((rises, rises)), np.vstack((falls, falls))
    with pytest.raises(ValueError):
        duty_cycles(rises, falls)


# start-up time

def ramp(stop=3e-6, step=1e-9):
    t = np.arange(0, stop + step / 2, step)
    return t, 20e-6 * np.clip((t - 100e-9) / 400e-9, 0, 1)


def test_start_time_of_a_ramp():
    t, v = ramp()
    # 90% of a 400 ns ramp is 360 ns after it starts
    assert start_time(t, v, 100e-9, 500e-9) == pytest.approx(360e-9, abs=1e-10)
    assert start_time(t, v, 50e-9, 500e-9, share=0.5) == pytest.approx(250e-9, abs=1e-10)


def test_start_time_of_an_exponential():
    t = np.arange(0, 4e-6, 1e-9)
    v = 5e-6 * (1 - np.exp(-np.clip(t - 0.2e-6, 0, None) / 150e-9))
    assert start_time(t, v, 0.2e-6, 0.5e-6) == pytest.approx(150e-9 * math.log(10), rel=1e-3)


def test_start_time_skips_the_enable_spike_and_a_dip():
    t, v = ramp()
    spike = (t > 101e-9) & (t < 103e-9)
    v = np.where(spike, 100e-6, v)
    assert start_time(t, v, 100e-9, 500e-9) == pytest.approx(360e-9, abs=1e-10)
    # a dip under 90% after the first crossing moves the start to the last rise
    dip = (t > 700e-9) & (t < 800e-9)
    assert start_time(t, np.where(dip, 10e-6, v), 100e-9, 500e-9) == pytest.approx(700e-9, abs=1.5e-9)


def test_start_time_never_starts():
    t, v = ramp()
    with pytest.raises(ValueError, match="never starts"):
        start_time(t, 0 * v, 100e-9, 500e-9)
    with pytest.raises(ValueError, match="never starts"):
        start_time(t, -v, 100e-9, 500e-9)


def test_start_time_still_moving_or_already_on():
    t, v = ramp(stop=450e-9)
    with pytest.raises(ValueError, match="still moves"):
        start_time(t, v, 100e-9, 100e-9)
    t, v = ramp()
    with pytest.raises(ValueError, match="does not rise"):
        start_time(t, v, 1e-6, 500e-9)
    # a spike under way at the start is not the start
    spike = (t >= 99e-9) & (t < 102e-9)
    assert start_time(t, np.where(spike, 40e-6, v), 100e-9, 500e-9) == pytest.approx(360e-9, abs=1e-10)


def test_start_time_bad_input():
    t, v = ramp()
    with pytest.raises(ValueError):
        start_time(t, v[:-1], 100e-9, 500e-9)
    with pytest.raises(ValueError):
        start_time(t, v, 2.8e-6, 500e-9)
    with pytest.raises(ValueError):
        start_time(t, v, 100e-9, 0)


def staircase(weights=(1, 2, 4, 8, 16, 32), unit=1e-6, offset=0.0):
    # unit leg always on, one leg of weights[bit] units for each trim bit
    codes = np.arange(64)
    legs = sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))
    return offset + unit * (1 + legs)


def test_dnl_of_a_linear_staircase():
    dnl, lsb = trim_dnl(staircase(offset=5e-6))
    assert lsb == pytest.approx(1e-6, rel=1e-12)
    assert dnl.size == 63
    assert np.max(np.abs(dnl)) < 1e-9


@pytest.mark.parametrize("shift, at_step, elsewhere", [(0.63, 1.63 / 1.01 - 1, 1 / 1.01 - 1),
                                                       (-0.63, 0.37 / 0.99 - 1, 1 / 0.99 - 1)])
def test_dnl_of_a_shifted_top_half(shift, at_step, elsewhere):
    currents = staircase() + shift * 1e-6 * (np.arange(64) >= 32)
    dnl, lsb = trim_dnl(currents)
    assert lsb == pytest.approx((1 + shift / 63) * 1e-6, rel=1e-12)
    assert dnl[31] == pytest.approx(at_step, rel=1e-9)
    assert np.delete(dnl, 31) == pytest.approx(elsewhere, rel=1e-9)
    assert worst_dnl({"up": currents}) == ("up", 31, pytest.approx(at_step, rel=1e-9))


def test_dnl_of_a_doubled_step():
    currents = staircase() + 1e-6 * (np.arange(64) >= 32)
    dnl, lsb = trim_dnl(currents)
    assert lsb == pytest.approx(64 / 63 * 1e-6, rel=1e-12)
    assert dnl[31] == pytest.approx(126 / 64 - 1, rel=1e-9)
    assert dnl[30] == pytest.approx(63 / 64 - 1, rel=1e-9)


def test_dnl_of_bit4_following_bit3():
    codes = np.arange(64)
    bit3 = (codes >> 3) & 1
    currents = 1e-6 * (1 + (codes & 0b101111) + 16 * bit3)
    dnl, lsb = trim_dnl(currents)
    assert lsb == pytest.approx(1e-6, rel=1e-12)
    assert dnl[7] == pytest.approx(16, rel=1e-9)
    assert dnl[15] == pytest.approx(-32, rel=1e-9)
    assert worst_dnl({"dual_a_dn": currents}) == ("dual_a_dn", 15, pytest.approx(-32, rel=1e-9))


def test_dnl_of_a_step_that_falls():
    currents = staircase() - 1.5e-6 * (np.arange(64) >= 20)
    dnl, lsb = trim_dnl(currents)
    assert lsb == pytest.approx(61.5 / 63 * 1e-6, rel=1e-12)
    assert dnl[19] == pytest.approx(-0.5 * 63 / 61.5 - 1, rel=1e-9)
    assert dnl[19] < -1
    assert worst_dnl({"up": currents})[1] == 19


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_dnl_in_both_orders(order):
    small = staircase()
    small[10] += 0.3e-6
    large = staircase()
    large[41] -= 0.6e-6
    curves = {"a": small, "b": large}
    assert worst_dnl({name: curves[name] for name in order}) == ("b", 40, pytest.approx(-0.6, rel=1e-9))


def test_dnl_bad_input():
    good = staircase()
    with pytest.raises(ValueError):
        trim_dnl(good[:63])
    with pytest.raises(ValueError):
        trim_dnl(np.append(good, good[-1] + 1e-6))
    with pytest.raises(ValueError):
        trim_dnl(good[::-1])
    with pytest.raises(ValueError):
        trim_dnl(-good)
    with pytest.raises(ValueError):
        trim_dnl(np.full(64, 1e-6))
    with pytest.raises(ValueError):
        trim_dnl(np.where(np.arange(64) == 9, np.nan, good))
    with pytest.raises(ValueError):
        trim_dnl(np.where(np.arange(64) == 9, np.inf, good))
    with pytest.raises(ValueError):
        trim_dnl(good.reshape(8, 8))
    with pytest.raises(ValueError):
        trim_dnl(["1e-6"] * 63 + ["high"])
    with pytest.raises(ValueError):
        worst_dnl({})
    with pytest.raises(ValueError):
        worst_dnl({"up": good, "dn": good[:-1]})
