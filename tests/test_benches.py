from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import divider_check
import loop
import osc
from daltwin import spice
from daltwin.model import simulate

VDD = 1.8


def square(time, edges_rise, edges_fall):
    # sampled logic waveform from its edge times, with 10 ps ramps
    level = np.zeros_like(time)
    for rise in edges_rise:
        level += np.clip((time - rise) / 10e-12 + 0.5, 0, 1)
    for fall in edges_fall:
        level -= np.clip((time - fall) / 10e-12 + 0.5, 0, 1)
    return VDD * level


def divider_waves(ratio, high, skew):
    period = 1e-9
    time = np.arange(0, (4.5 * ratio) * period, 1e-12)
    ck = square(time, np.arange(0.25, 4.5 * ratio) * period, np.arange(0.75, 4.5 * ratio) * period)
    starts = np.arange(0.3, 4.5 * ratio, ratio) * period
    fb = square(time, starts, starts + high * period)
    fb_b = VDD - square(time, starts + skew, starts + high * period + skew)
    return time, ck, fb, fb_b


def test_divider_counts_and_skew():
    found = divider_check.analyse(*divider_waves(20, 10, 5e-12), VDD, 20)
    assert found["cycles_each"] == [20, 20, 20]
    assert found["high_each"] == [10, 10, 10]
    assert found["skew_ps"] == pytest.approx(5.0, abs=0.5)


def test_divider_skew_sign_and_odd_ratio():
    found = divider_check.analyse(*divider_waves(18, 9, -7e-12), VDD, 18)
    assert found["cycles_each"] == [18, 18, 18]
    assert found["high_each"] == [9, 9, 9]
    assert found["skew_ps"] == pytest.approx(-7.0, abs=0.5)


def test_divider_wrong_high_phase_is_seen():
    found = divider_check.analyse(*divider_waves(20, 8, 0.0), VDD, 20)
    assert found["high_each"] == [8, 8, 8]


def test_divider_without_enough_periods_fails():
    time, ck, fb, fb_b = divider_waves(20, 10, 0.0)
    short = time < 50e-9
    with pytest.raises(RuntimeError):
        divider_check.analyse(time[short], ck[short], fb[short], fb_b[short], VDD, 20)


def test_divider_over_two_periods_sees_a_short_second_period():
    period = 1e-9
    time = np.arange(0, 70e-9, 1e-12)
    ck = square(time, np.arange(0.25, 70) * period, np.arange(0.75, 70) * period)
    starts = np.array([0.3, 20.3, 40.3, 59.3]) * period
    fb = square(time, starts, starts + 10 * period)
    fb_b = VDD - square(time, starts, starts + 10 * period)
    found = divider_check.judge(time, ck, fb, fb_b, VDD, 20, periods=2)
    assert found["wrong"]
    assert found["cycles"] == 19
    assert divider_check.judge(time, ck, fb, fb_b, VDD, 20, periods=1)["cycles"] == 20
    with pytest.raises(RuntimeError):
        divider_check.analyse(time, ck, fb, fb_b, VDD, 20, periods=3)


def test_divider_with_fb_b_stuck_fails():
    time, ck, fb, _ = divider_waves(20, 10, 0.0)
    with pytest.raises(RuntimeError):
        divider_check.analyse(time, ck, fb, np.zeros_like(time), VDD, 20)


def test_ring_counts_per_fb_period():
    time = np.arange(0, 70e-9, 1e-12)
    out = square(time, np.arange(0.2, 70) * 1e-9, np.arange(0.7, 70) * 1e-9)
    fb = square(time, [5.1e-9, 25.1e-9, 45.1e-9, 65.1e-9], [15.1e-9, 35.1e-9, 55.1e-9])
    data = {"time": time, "v(clk_out)": out, "v(xpll.fb)": fb}
    assert loop.ring_counts(data, VDD) == [20, 20, 20]


def bands(order):
    # three bands 10% apart, with 8% of fine range either side of the mid tap
    centres = [0.9e9, 1.0e9, 1.1e9]
    f_mid = {band: centre for band, centre in zip(order, centres)}
    low = {band: 0.92 * f for band, f in f_mid.items()}
    high = {band: 1.08 * f for band, f in f_mid.items()}
    return f_mid, low, high


def test_band_overlap_known_answer():
    overlaps, ratios = osc.band_pairs(*bands([0, 1, 2]))
    assert overlaps[0] == pytest.approx(100 * (1.08 * 0.9 - 0.92 * 1.0) / 0.95)
    assert ratios[0] == pytest.approx(0.16 * 1.0 / 0.1)
    assert overlaps[1] == pytest.approx(100 * (1.08 * 1.0 - 0.92 * 1.1) / 1.05)
    assert min(overlaps) == overlaps[0]


def test_band_overlap_does_not_depend_on_code_order():
    forward_overlaps, forward_ratios = osc.band_pairs(*bands([0, 1, 2]))
    reverse_overlaps, reverse_ratios = osc.band_pairs(*bands([2, 1, 0]))
    assert forward_overlaps == pytest.approx(reverse_overlaps)
    assert forward_ratios == pytest.approx(reverse_ratios)


def test_band_gap_reads_negative():
    f_mid, low, high = bands([0, 1, 2])
    high[0] = 0.91e9
    overlaps, _ = osc.band_pairs(f_mid, low, high)
    assert overlaps[0] < 0


def test_band_falling_with_control_fails():
    f_mid, low, high = bands([0, 1, 2])
    low[1], high[1] = high[1], low[1]
    with pytest.raises(RuntimeError):
        osc.band_pairs(f_mid, low, high)


def test_spice_run_fails_on_a_bad_deck(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\nXbad a 0 no_such_cell\n.tran 1n 10n\n.end\n")
    with pytest.raises(RuntimeError):
        spice.run(deck)


def test_spice_run_passes_a_good_deck(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text("good deck\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    spice.run(deck)


def test_lock_controls_reach_the_target():
    fit = {"f0": 1.0005e9, "k1": 227e6, "k2": -40e6, "v_mid": 0.9}
    settled = {"va": 0.9011, "vb": 0.8955, "vi": 0.8982}
    start = loop.lock_controls(settled, fit)
    assert loop.ring_frequency(fit, start["va"], start["vb"]) == pytest.approx(loop.TARGET, rel=1e-9)
    assert start["va"] - start["vb"] == pytest.approx(settled["va"] - settled["vb"])
    assert start["vi"] < settled["vi"]


def test_lock_controls_move_up_for_a_slow_ring():
    fit = {"f0": 0.998e9, "k1": 227e6, "k2": 0.0, "v_mid": 0.9}
    start = loop.lock_controls({"va": 0.9, "vb": 0.9, "vi": 0.9}, fit)
    assert start["va"] == pytest.approx(0.9 + 2e6 / 227e6)


def test_lock_seed_phase_follows_the_duty():
    fit = {"f0": 1.0e9, "k1": 200e6, "k2": 0.0, "v_mid": 0.9}
    volts = np.linspace(0.3, 1.5, 13)
    curve = {"a": {"up": np.full(13, 20e-6), "dn": np.full(13, 22e-6)},
             "b": {"up": 19e-6 + 1e-6 * volts, "dn": np.full(13, 21e-6)}}
    seeds = {duty: loop.lock_seed(fit, volts, curve, duty, 233e-12) for duty in (0.495, 0.5, 0.505)}
    # the falling edge 100 ps late at 50.5% puts fb 50 ps further behind the rising edge
    assert seeds[0.505]["phase"] == pytest.approx(loop.SEED_PHASE + 50e-12, abs=1e-18)
    assert seeds[0.495]["phase"] == pytest.approx(loop.SEED_PHASE - 50e-12, abs=1e-18)
    assert seeds[0.5]["phase"] == loop.SEED_PHASE
    assert seeds[0.505]["controls"]["vi"] == pytest.approx(0.9)
    assert seeds[0.505]["lag"] == 233e-12
    assert seeds[0.505]["icp"] == pytest.approx(0.25 * (20e-6 + 22e-6 + 19.9e-6 + 21e-6), rel=1e-9)


def test_spiceinit_sets_the_kit_bins(tmp_path):
    spice.prepare(tmp_path)
    spice.prepare(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "ngbehavior=hsa" in text and "num_threads=1" in text
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


# loop bench: lock point and continuation

def test_carried_state_keeps_free_nodes():
    last = {"time": 2e-7, "v(xpll.va)": 0.91, "v(xpll.vb)": 0.89, "v(xpll.vi)": 0.9, "v(xpll.fb)": 1.8,
            "v(ref_in)": 0.0, "v(vdd)": 1.8, "v(band0_src)": 0.0, "v(band0)": 0.0, "i(vdd)": -1e-3,
            "v(xpll.xcp_a.xmu0.m1#dbody)": 1.8}
    state = loop.carried_state(last)
    assert state == {"xpll.va": 0.91, "xpll.vb": 0.89, "xpll.vi": 0.9, "xpll.fb": 1.8,
                     "ref_in": 0.0, "band0": 0.0}
    del last["v(xpll.vi)"]
    with pytest.raises(SystemExit):
        loop.carried_state(last)


CAPS = {"c1_f": 12e-12, "c2_f": 0.2e-12}
TIME_STEP = 5e-12


def segment_waves(phase, charge, common):
    """Detector edges every period from 4.8 ns, fb phase[k] late, the pumps' net charge[k] landing
    2 ns after each edge, and the controls moving with common from one fb period to the next."""
    period = loop.PERIOD
    count = len(phase)
    time = np.arange(0, count * period + 15.2e-9, TIME_STEP)
    rises = 4.8e-9 + period * np.arange(count)
    fb_rises = rises + np.asarray(phase)
    vi = 0.9 + np.interp(time, fb_rises, common, left=common[0], right=common[-1])
    total = CAPS["c1_f"] + 2 * CAPS["c2_f"]
    for rise, step in zip(rises, charge):
        vi += step / total * np.clip((time - rise - 2e-9) / 100e-12 + 0.5, 0, 1)
    return {"time": time, "v(xpll.ref)": square(time, rises, rises + 0.5 * period),
            "v(xpll.fb)": square(time, fb_rises, fb_rises + 0.5 * period),
            "v(xpll.va)": vi, "v(xpll.vb)": vi, "v(xpll.vi)": vi}


def test_segment_cycles_charge_and_phase():
    phase = np.array([40e-12, 31e-12, 25e-12, 20e-12, 17e-12])
    charge = 2 * 20e-6 * (phase - 12e-12)
    cycles = loop.segment_cycles(segment_waves(phase, charge, np.zeros(5)), VDD, CAPS)
    # the first edge has no quiet point before it
    assert cycles["phase"] == pytest.approx(phase[1:], abs=0.05e-12)
    assert cycles["charge"] == pytest.approx(charge[1:], rel=1e-6)
    assert cycles["errors"] == pytest.approx(phase, abs=0.05e-12)


def test_segment_cycles_frequency_and_control():
    phase = np.array([20e-12, 24e-12, 30e-12, 38e-12])
    common = np.array([0.0, 1e-3, 2e-3, 3e-3])
    cycles = loop.segment_cycles(segment_waves(phase, np.zeros(4), common), VDD, CAPS)
    assert cycles["frequency"] == pytest.approx(20 / (loop.PERIOD + np.diff(phase)), rel=1e-7)
    # the controls ramp linearly between fb edges, so each period's mean is the midpoint
    assert cycles["common"] == pytest.approx(0.9 + 0.5 * (common[1:] + common[:-1]), abs=1e-7)


def test_equilibrium_known_answer():
    fit = {"f0": 1.0e9, "k1": 200e6, "k2": 0.0, "v_mid": 0.9}
    phase = np.array([50e-12, 40e-12, 33e-12, 27e-12])
    common = np.array([0.9021, 0.9015, 0.9011, 0.9009])
    cycles = {"phase": phase, "charge": 2 * 17e-6 * (phase - 15e-12),
              "common": common, "frequency": 1e9 + 200e6 * (common - 0.9005)}
    phase_lock, control_lock = loop.equilibrium(cycles, fit, 34e-6, 4)
    assert phase_lock == pytest.approx(15e-12, abs=1e-18)
    assert control_lock == pytest.approx(0.9005, abs=1e-12)
    # pumps read twice as strong put the lock point half as far from the phase
    assert loop.equilibrium(cycles, fit, 68e-6, 4)[0] == pytest.approx(np.mean(phase - 0.5 * (phase - 15e-12)))
    # the curve's slope at the control is the gain used
    curved = dict(fit, k2=-100e6)
    assert loop.equilibrium(cycles, curved, 34e-6, 2)[1] == pytest.approx(
        np.mean(common[-2:] - 200e6 * (common[-2:] - 0.9005) / (200e6 - 200e6 * (common[-2:] - 0.9))))


def test_equilibrium_needs_cycles():
    fit = {"f0": 1.0e9, "k1": 200e6, "k2": 0.0, "v_mid": 0.9}
    cycles = {"phase": np.array([30e-12]), "charge": np.array([1e-15]),
              "common": np.array([0.9, 0.9]), "frequency": np.array([1e9, 1e9])}
    with pytest.raises(SystemExit):
        loop.equilibrium(cycles, fit, 34e-6, 4)


def test_charge_gain_from_the_trial():
    phase = np.array([74e-12, 68e-12, 58e-12, 49e-12, 39e-12, 30e-12])
    cycles = {"phase": phase, "charge": 28.8e-6 * (phase - 55e-12)}
    assert loop.charge_gain(cycles) == pytest.approx(28.8e-6)
    assert loop.charge_gain({"phase": phase[:3], "charge": cycles["charge"][:3]}) == pytest.approx(28.8e-6)
    # too little spread of phase, or too few cycles, gives no fit
    near = {"phase": 50e-12 + phase / 20, "charge": 28.8e-6 * (phase / 20 - 5e-12)}
    assert loop.charge_gain(near) is None
    assert loop.charge_gain({"phase": phase[:2], "charge": cycles["charge"][:2]}) is None
    with pytest.raises(SystemExit):
        loop.charge_gain({"phase": phase, "charge": -cycles["charge"]})


def test_receiver_delay_from_the_source():
    source = 4.46e-9
    edges = source + loop.EDGE / 2 + 233e-12 + loop.PERIOD * np.arange(5)
    assert loop.receiver_delay(edges, source) == pytest.approx(233e-12, abs=1e-16)
    assert loop.receiver_delay(edges[2:], source + 2 * loop.PERIOD) == pytest.approx(233e-12, abs=1e-16)
    assert loop.receiver_delay(edges + 10e-12, source) == pytest.approx(243e-12, abs=1e-16)


def receiver_waves(delays):
    time = np.arange(0, loop.RECEIVER_START + 2 * loop.PERIOD, 5e-12)
    rises = loop.RECEIVER_START + loop.EDGE / 2 + loop.PERIOD * np.arange(len(delays)) + np.asarray(delays)
    return {"time": time, "v(ref)": square(time, rises, rises + 0.5 * loop.PERIOD)}


@pytest.mark.parametrize("delays, expected", [((233e-12, 233e-12), 233e-12), ((190e-12, 192e-12), 191e-12)])
def test_receiver_run_reads_the_delay(monkeypatch, tmp_path, delays, expected):
    decks = []
    monkeypatch.setattr(loop.blocks, "run_ngspice", decks.append)
    monkeypatch.setattr(loop.blocks, "read", lambda path: receiver_waves(delays))
    env = {"header": tmp_path / "header.spice", "dir": tmp_path, "vdd": VDD}
    assert loop.receiver_run(env, tmp_path / "cells.spice") == pytest.approx(expected, abs=0.1e-12)
    text = decks[0].read_text()
    assert "Xpfd_a vdd 0 ref " in text and "Xpfd_b vdd 0 ref_b " in text


def test_receiver_run_without_both_edges_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.blocks, "run_ngspice", lambda deck: None)
    monkeypatch.setattr(loop.blocks, "read", lambda path: receiver_waves([233e-12]))
    with pytest.raises(SystemExit):
        loop.receiver_run({"header": tmp_path / "h", "dir": tmp_path, "vdd": VDD}, tmp_path / "c")


def test_continued_moves_controls_and_reference():
    time = np.arange(0, 60e-9, TIME_STEP)
    data = {"time": time, "v(xpll.vi)": np.full_like(time, 0.9), "v(xpll.va)": np.full_like(time, 0.905),
            "v(xpll.vb)": np.full_like(time, 0.899)}
    state = {"xpll.va": 0.91, "xpll.vb": 0.897, "xpll.vi": 0.9001, "xpll.fb": 0.0, "ref_in": 0.0}
    cycles = {"fb": np.array([25e-9, time[-1] - 15e-9]), "frequency": np.array([1.0001e9])}
    initial, delay, rise = loop.continued(state, data, cycles, 0.9004, 20e-12, 227e-12)
    assert initial["xpll.vi"] == pytest.approx(0.9001 + 0.0004)
    assert initial["xpll.va"] == pytest.approx(0.91 + 0.9004 - 0.902)
    assert initial["xpll.vb"] == pytest.approx(0.897 + 0.9004 - 0.902)
    assert initial["ref_in"] == 0.0
    assert rise == pytest.approx((20 - 15e-9 * 1.0001e9) / 1e9 - 20e-12, abs=1e-16)
    assert delay == pytest.approx(rise - 227e-12 - loop.EDGE / 2, abs=1e-16)
    assert state["xpll.vi"] == 0.9001


def good_waves(low_from, low_to):
    time = np.arange(0, 130e-9, TIME_STEP)
    rises = 4.8e-9 + loop.PERIOD * np.arange(7)
    good = VDD * np.ones_like(time)
    good -= VDD * (np.clip((time - low_from) / 20e-12 + 0.5, 0, 1) - np.clip((time - low_to) / 20e-12 + 0.5, 0, 1))
    return {"time": time, "v(xpll.ref)": square(time, rises, rises + 10e-9), "v(good)": good}


def test_good_check_counts_every_edge_after_the_first():
    assert loop.good_check(good_waves(200e-9, 210e-9), VDD) == (6, 0)
    # good captured low at the third edge is seen before the fourth
    assert loop.good_check(good_waves(44.95e-9, 64.95e-9), VDD) == (6, 1)
    # low before the first edge only is not counted
    assert loop.good_check(good_waves(1e-9, 4.9e-9), VDD) == (6, 0)


def test_good_check_without_good_fails():
    data = good_waves(200e-9, 210e-9)
    del data["v(good)"]
    with pytest.raises(SystemExit):
        loop.good_check(data, VDD)


def model_case():
    env = {"duty": 0.505, "vdd": VDD}
    fit = {"f0": 1.0005e9, "k1": 227e6, "k2": -175e6, "v_mid": 0.9}
    volts = np.linspace(0.35, 1.35, 21)
    flat = np.full(volts.size, 17e-6)
    curve = {"a": {"up": flat, "dn": flat}, "b": {"up": flat, "dn": flat}}
    lf = {"r_ohm": 60e3, "c1_f": 12e-12, "c2_f": 0.2e-12}
    return loop.model_params(env, fit, 16, (volts, curve), 0.05, lf, -4.6e-12, 0.7)


def test_model_params_follow_the_measurements():
    params = model_case()
    assert params.pump_up_a[0] == pytest.approx(17e-6 * 1.025)
    assert params.pump_up_b[0] == pytest.approx(17e-6 * 0.975)
    assert params.pump_dn_a[0] == params.pump_dn_b[0] == pytest.approx(17e-6)
    # the fitted ring's quadratic, each control adding half
    assert np.interp(0.9, params.ring_v, params.ring_hz) == pytest.approx(1.0005e9)
    assert np.interp(1.05, params.ring_v, params.ring_hz) == pytest.approx(1.0005e9 + 227e6 * 0.15 - 175e6 * 0.0225)
    assert params.skew_s == -4.6e-12 and params.ref_duty == 0.505
    assert params.pump_edge_gain == 0.7


def test_model_error_against_its_own_response():
    params = model_case()
    start = {"va": 0.8983, "vb": 0.8983, "vi": 0.9002}
    response = simulate(params, 40, start | {"phase_error_s": 4.6e-9}).phase_error
    assert np.max(np.abs(response)) == pytest.approx(4.6e-9, rel=0.05)
    settling = {"response": response.copy(), "start": start}
    assert loop.model_error(params, settling)[0] == pytest.approx(0.0, abs=1e-4)
    # one edge of the transistor response 0.5 ns away from the model
    settling["response"][12] += 0.5e-9
    assert loop.model_error(params, settling)[0] == pytest.approx(0.5e-9 / np.max(np.abs(response)), rel=1e-3)


class FakeTable:
    """Ring probes from a formula: band code slows the ring, the controls speed it up."""

    def __init__(self, gain=227e6, bands=None):
        self.env, self.cells = {"vdd": VDD}, None
        self.taps = {"low": 0.72, "mid": 0.9, "high": 1.08}
        self.gain = gain
        self.bands = bands or (lambda band: 1.8e9 / (1 + 0.08 * band))
        self.found = {}

    @staticmethod
    def key(band, va, vb):
        return (int(band), round(float(va), 6), round(float(vb), 6))

    def frequency(self, band, volts):
        return self.bands(band) + self.gain * (volts - 0.9) - 150e6 * (volts - 0.9) ** 2

    def fetch(self, wanted, ratio=20):
        for band, va, vb in wanted:
            self.found[self.key(band, va, vb)] = self.frequency(band, va)

    def __call__(self, band, va, vb):
        return self.found[self.key(band, va, vb)]


def fake_curve_run(table, skew=-4.6e-12, ratio=20, high=10):
    def run(env, cells, band, volts, name, start, ratio_pins, probes):
        time, ck, fb, fb_b = divider_waves(ratio, high, skew)
        data = dict(zip(probes, (ck, fb, fb_b))) | {"time": time}
        return [table.frequency(band, v) for v in [start] + volts], data
    return run


def test_ring_fit_band_and_curve(monkeypatch):
    table = FakeTable()
    monkeypatch.setattr(loop.blocks, "ring_curve_run", fake_curve_run(table))
    band, fit, skew = loop.ring_fit(table, 0.9)
    # 1.8 GHz / (1 + 0.08 band) is nearest 1.0 GHz at band 10
    assert band == 10
    assert fit["f0"] == pytest.approx(1.8e9 / 1.8)
    assert fit["k1"] == pytest.approx(227e6)
    assert fit["k2"] == pytest.approx(-150e6)
    # the taps come from the same curve, for the gain measure
    assert table(10, 1.08, 1.08) == pytest.approx(table.frequency(10, 1.08))
    assert table(10, 0.72, 0.72) == pytest.approx(table.frequency(10, 0.72))
    # the divider's skew from the same run
    assert skew == pytest.approx(-4.6e-12, abs=0.5e-12)


@pytest.mark.parametrize("skew", [7e-12, -3e-12])
def test_ring_fit_skew_sign(monkeypatch, skew):
    table = FakeTable()
    monkeypatch.setattr(loop.blocks, "ring_curve_run", fake_curve_run(table, skew=skew))
    assert loop.ring_fit(table, 0.9)[2] == pytest.approx(skew, abs=0.5e-12)


def test_ring_fit_with_a_miscounting_divider_fails(monkeypatch):
    table = FakeTable()
    monkeypatch.setattr(loop.blocks, "ring_curve_run", fake_curve_run(table, ratio=18, high=9))
    with pytest.raises(SystemExit):
        loop.ring_fit(table, 0.9)


def test_ring_fit_without_the_divider_probes_fails(monkeypatch):
    table = FakeTable()
    run = fake_curve_run(table)
    monkeypatch.setattr(loop.blocks, "ring_curve_run",
                        lambda *args: (run(*args)[0], {"time": np.arange(0, 1e-7, 1e-12)}))
    with pytest.raises(SystemExit):
        loop.ring_fit(table, 0.9)


@pytest.mark.parametrize("bands, expected", [
    (lambda band: 1.8e9 / (1 + 0.08 * band), 10),
    (lambda band: 0.99e9 / (1 + 0.08 * band), 0),
    (lambda band: 3.5e9 / (1 + 0.08 * band), 31),
    # 1/f bends away from a line, so the guess from two probes misses
    (lambda band: 2.2e9 * np.exp(-0.04 * band), 20),
    (lambda band: 1.25e9 - 2e6 * band - 0.6e6 * band ** 2, 19),
    (lambda band: 1.2e9 * np.exp(-0.0004 * band ** 3), 8),
], ids=["middle", "first", "last", "bent", "guess_high", "guess_low"])
def test_nearest_band_against_every_band(bands, expected):
    table = FakeTable(bands=bands)
    every = min(range(32), key=lambda band: abs(bands(band) - 1e9))
    assert every == expected
    assert loop.nearest_band(table, 0.9) == expected


def test_nearest_band_probes_few_bands():
    table = FakeTable()
    assert loop.nearest_band(table, 0.9) == 10
    assert sorted(band for band, _, _ in table.found) == [4, 9, 10, 11, 16]


def test_nearest_band_out_of_rounds_fails(monkeypatch):
    monkeypatch.setattr(loop, "BAND_ROUNDS", 1)
    with pytest.raises(SystemExit):
        loop.nearest_band(FakeTable(bands=lambda band: 1.25e9 - 2e6 * band - 0.6e6 * band ** 2), 0.9)


def test_ring_fit_with_falling_gain_fails(monkeypatch):
    table = FakeTable(gain=-227e6)
    monkeypatch.setattr(loop.blocks, "ring_curve_run", fake_curve_run(table))
    with pytest.raises(SystemExit):
        loop.ring_fit(table, 0.9)


def test_edge_share_of_the_mean_dc_current():
    volts = np.array([0.4, 0.9, 1.4])
    curve = {"up": np.array([20e-6, 19e-6, 16e-6]), "dn": np.array([18e-6, 21e-6, 22e-6])}
    assert loop.blocks.edge_share(12e-6, volts, curve, 0.9) == pytest.approx(0.6)
    assert loop.blocks.edge_share(12e-6, volts, curve, 1.15) == pytest.approx(12 / 19.5)


def test_edge_share_without_current_fails():
    volts = np.array([0.4, 0.9, 1.4])
    curve = {"up": np.zeros(3), "dn": np.zeros(3)}
    with pytest.raises(SystemExit):
        loop.blocks.edge_share(12e-6, volts, curve, 0.9)


def test_continued_before_the_detectors_arm():
    time = np.arange(0, 50e-9, TIME_STEP)
    flat = np.full_like(time, 0.9)
    data = {"time": time, "v(xpll.vi)": flat, "v(xpll.va)": flat, "v(xpll.vb)": flat}
    state = {"xpll.va": 0.9, "xpll.vb": 0.9, "xpll.vi": 0.9}
    # fb rose 12 ns before the end at the target, so the next one is 8 ns in; the source must fall
    # once before the first detector edge, which therefore comes a period later
    cycles = {"fb": np.array([time[-1] - 32e-9, time[-1] - 12e-9]), "frequency": np.array([1e9])}
    _, source, rise = loop.continued(state, data, cycles, 0.9, 50e-12, 230e-12, ahead=1)
    assert rise == pytest.approx(28e-9 - 50e-12, abs=1e-15)
    assert source == pytest.approx(rise - loop.PERIOD - 230e-12 - loop.EDGE / 2, abs=1e-15)
    # an fb edge right after the end leaves no room for that fall, so one more period is taken
    cycles["fb"] = cycles["fb"] - 7.9e-9
    _, source, rise = loop.continued(state, data, cycles, 0.9, 50e-12, 230e-12, ahead=1)
    assert rise == pytest.approx(40.1e-9 - 50e-12, abs=1e-15)
    assert source == pytest.approx(rise - loop.PERIOD - 230e-12 - loop.EDGE / 2, abs=1e-15)


def test_lifted_raises_ring_nodes_below_ground():
    state = {"xpll.xvco.b2_4": 0.31, "xpll.xvco.b1_4": 0.84, "xpll.xvco.b1_2": 0.006, "xpll.vi": 0.9,
             "xpll.xpfd_a.rb_s0": -0.165, "xpll.xdiv.xp1.b": -0.156}
    lows = {"xpll.xvco.b2_4": -0.52, "xpll.xvco.b1_4": 0.02, "xpll.xvco.b1_2": -0.115, "xpll.vi": 0.899,
            "xpll.xpfd_a.rb_s0": -0.167, "xpll.xdiv.xp1.b": -0.171}
    raised, lifts = loop.lifted(state, lows)
    assert lifts == {"xpll.xvco.b2_4": pytest.approx(0.52)}
    assert raised["xpll.xvco.b2_4"] == pytest.approx(0.83)
    # a plate held by its switch undershoots a little, and the detector and divider nodes stay
    assert raised["xpll.xvco.b1_2"] == 0.006 and raised["xpll.vi"] == 0.9
    assert raised["xpll.xpfd_a.rb_s0"] == -0.165 and raised["xpll.xdiv.xp1.b"] == -0.156


def test_kept_state_lows_over_the_last_look():
    time = np.arange(0, 10e-9, 10e-12)
    swing = 0.3 + 0.8 * np.sin(2 * np.pi * time / 1e-9)
    swing[:200] -= 1.0
    tail = {"time": time, "v(xpll.xvco.b2_4)": swing, "v(xpll.va)": np.full_like(time, 0.9),
            "v(xpll.vb)": np.full_like(time, 0.9), "v(xpll.vi)": np.full_like(time, 0.9),
            "v(xpll.fb)": np.zeros_like(time), "i(vdd)": np.ones_like(time)}
    state, lows = loop.kept_state(tail)
    assert state["xpll.xvco.b2_4"] == pytest.approx(swing[-1])
    # the deeper swing early in the run is outside the look window
    assert lows["xpll.xvco.b2_4"] == pytest.approx(-0.5, abs=1e-3)
    assert "i(vdd)" not in state and "vdd" not in lows


def good_and_clock(changes, duty=0.505, stop=70e-9):
    # ref_clk rising every 20 ns from 5 ns, good toggling at the given times
    time = np.arange(0, stop, 5e-12)
    rises = np.arange(5e-9, stop, 20e-9)
    clock = square(time, rises, rises + duty * 20e-9)
    level = np.zeros_like(time)
    for change in changes:
        level = np.where(time >= change, 1 - level, level)
    return time, VDD * level, clock


def test_good_margin_half_a_period_away():
    time, good, clock = good_and_clock([15.3e-9, 35.3e-9])
    margin, changes = divider_check.good_margin(time, good, clock, VDD)
    assert margin == pytest.approx(9.7e-9, abs=10e-12)
    assert changes == 2


def test_good_margin_takes_the_nearer_edge_either_side():
    # 9.0 ns after an edge and 9.7 ns before one, in both orders
    for first, second in ((14.0e-9, 35.3e-9), (15.3e-9, 34.0e-9)):
        time, good, clock = good_and_clock([first, second])
        margin, _ = divider_check.good_margin(time, good, clock, VDD)
        assert margin == pytest.approx(9.0e-9, abs=10e-12)


def test_good_margin_of_a_launch_on_the_sampling_edge():
    time, good, clock = good_and_clock([5.3e-9, 25.3e-9])
    margin, _ = divider_check.good_margin(time, good, clock, VDD)
    assert margin == pytest.approx(0.3e-9, abs=10e-12)


def test_good_margin_reads_rising_clock_edges_only():
    # the same changes against an inverted clock sit next to its rising edges
    time, good, clock = good_and_clock([15.3e-9, 35.3e-9])
    margin, _ = divider_check.good_margin(time, good, VDD - clock, VDD)
    assert margin == pytest.approx(0.2e-9, abs=10e-12)


def test_good_margin_without_a_change_fails():
    time, good, clock = good_and_clock([])
    with pytest.raises(RuntimeError):
        divider_check.good_margin(time, good, clock, VDD)
    # a change before the first edge has no edge on one side
    time, good, clock = good_and_clock([2e-9])
    with pytest.raises(RuntimeError):
        divider_check.good_margin(time, good, clock, VDD)


def test_good_margin_without_a_clock_fails():
    time, good, _ = good_and_clock([15.3e-9])
    with pytest.raises(RuntimeError):
        divider_check.good_margin(time, good, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        divider_check.good_margin(time, good[:-1], good, VDD)


def test_divider_judge_reports_a_miscount():
    found = divider_check.judge(*divider_waves(16, 8, 0.0), VDD, 18)
    assert found["wrong"] and found["cycles"] == 16 and found["high"] == 8
    assert "ratio 18" in found["reason"]
    assert not divider_check.judge(*divider_waves(18, 9, 0.0), VDD, 18)["wrong"]


def test_divider_judge_reports_a_stopped_divider():
    time, ck, fb, fb_b = divider_waves(20, 10, 0.0)
    found = divider_check.judge(time, ck, np.zeros_like(time), fb_b, VDD, 20)
    assert found["wrong"] and found["cycles"] is None


def test_divider_report_counts_each_ratio_once():
    right = {"wrong": False, "reason": "", "cycles": 20, "high": 10, "skew_ps": -4.6}
    wrong = {"wrong": True, "reason": "ratio 18: low", "cycles": 16, "high": 8, "skew_ps": -4.6}
    result = {"counts": {20: right, 18: wrong}, "fast": {20: right, 18: wrong}, "fast_hz": 2.1e9,
              "good_margin_s": 9.7e-9, "good_changes": 2, "errors": 1}
    lines = divider_check.report(result)
    assert "divider_errors = 1" in lines
    assert "good_margin_ns = 9.700" in lines
    assert "divider_fast_ghz = 2.1000" in lines
    assert "div18_cycles_fast = 16" in lines


def test_held_state_names_the_instance():
    lines = divider_check.held_state({"xdiv.xp1.a": 1.8, "fb": 0.0}, "r16")
    assert lines == [".ic v(fb_r16)=0 v(xdiv_r16.xp1.a)=1.8"]


def test_divider_errors_count_a_ratio_once():
    right, wrong = {"wrong": False}, {"wrong": True}
    assert divider_check.miscounted({16: right, 18: wrong, 20: wrong}, {16: wrong, 18: wrong, 20: right}) == 3
    assert divider_check.miscounted({16: right, 18: wrong, 20: right}, {16: right, 18: wrong, 20: right}) == 1
    assert divider_check.miscounted({16: right, 18: right, 20: right}, {}) == 0


def lock_waves(errors, step_out=1e-9, current=-1.5e-3):
    # ref at 50 MHz, fb lagging by errors, clk_out at 20 edges a fb period
    time = np.arange(0, 10e-9 + loop.PERIOD * len(errors), TIME_STEP)
    rises = 5e-9 + loop.PERIOD * np.arange(len(errors))
    fb = rises + np.asarray(errors)
    out = (fb[:, None] + step_out * np.arange(20)[None, :]).ravel()
    return {"time": time, "v(xpll.ref)": square(time, rises, rises + 10e-9),
            "v(xpll.fb)": square(time, fb, fb + 10e-9), "v(clk_out)": square(time, out, out + 0.5e-9),
            "v(good)": VDD * np.ones_like(time), "i(vdd)": current * np.ones_like(time)}


def test_lock_figures_read_a_settling_phase():
    errors = 30e-12 + 10e-12 * 0.5 ** np.arange(12)
    figures, problems = loop.lock_figures(lock_waves(errors), 14e-9, VDD)
    assert problems == []
    assert float(figures["lock_phase_error_ps"]) == pytest.approx(1e12 * np.mean(errors[-10:]), abs=0.05)
    assert float(figures["wander_ps"]) == pytest.approx(1e12 * np.max(np.abs(errors[-10:] - np.mean(errors[-10:]))), abs=0.05)
    assert float(figures["lock_correction_ps"]) > 0
    assert float(figures["power_mw"]) == pytest.approx(2.7, rel=1e-3)
    assert figures["good_missed"] == "0"


def test_lock_figures_see_a_phase_walking_away():
    errors = 30e-12 - 10e-12 * 0.5 ** np.arange(12)
    figures, problems = loop.lock_figures(lock_waves(errors), 14e-9, VDD)
    assert float(figures["lock_correction_ps"]) < 0
    assert any("did not correct" in problem for problem in problems)


def test_lock_figures_see_a_wrong_ring_count():
    _, problems = loop.lock_figures(lock_waves(np.full(12, 20e-12), step_out=1.1e-9), 14e-9, VDD)
    assert any("ring cycles per fb period" in problem for problem in problems)


def test_lock_figures_without_edges_fail():
    data = lock_waves(np.full(12, 20e-12))
    data["v(xpll.fb)"] = np.zeros_like(data["time"])
    with pytest.raises(SystemExit):
        loop.lock_figures(data, 14e-9, VDD)


def test_thread_cpu_counts_this_thread_only(tmp_path):
    deck = tmp_path / "work.sp"
    deck.write_text("work deck\nV1 a 0 sin(0 1 1e6)\nR1 a b 1k\nC1 b 0 1n\n"
                    ".control\ntran 1n 0.5m\nquit\n.endc\n.end\n")
    before = spice.thread_cpu_seconds()
    with ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(lambda: (spice.run(deck), spice.thread_cpu_seconds())[1]).result()
    assert other > 0.05
    assert spice.thread_cpu_seconds() == before


def test_held_divider_maps_the_divider_into_the_loop_top(monkeypatch):
    state = {"xdiv.q1": 1.71, "fb": 0.0, "win": 0.0, "good": 1.71, "fb_clk": 1.71, "ck_div": 0.0}
    monkeypatch.setattr(loop.blocks, "divider_state", lambda env, cells, ratio: state)
    held = loop.held_divider({}, "cells")
    assert held == {"xpll.xdiv.q1": 1.71, "xpll.fb": 0.0, "xpll.win": 0.0}


def corner_files(tmp_path, duty, temp=27, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f"* tt ref_duty={duty}\n.temp {temp}\n.param vdd=1.8\n.param ref_duty={duty}\n")
    cells = tmp_path / "cells.spice"
    if not cells.exists():
        cells.write_text(".subckt vco a b\n.ends\n")
    return {"header": header, "dir": folder}, cells


def test_corner_key_is_the_same_for_both_duties(tmp_path):
    high, cells = corner_files(tmp_path, 0.505, name="high")
    low, _ = corner_files(tmp_path, 0.495, name="low")
    hot, _ = corner_files(tmp_path, 0.505, temp=125, name="hot")
    assert loop.corner_key(high, cells) == loop.corner_key(low, cells)
    assert loop.corner_key(hot, cells) != loop.corner_key(high, cells)
    before = loop.corner_key(high, cells)
    cells.write_text(".subckt vco a b c\n.ends\n")
    assert loop.corner_key(high, cells) != before


def test_shared_blocks_are_computed_once(tmp_path):
    high, _ = corner_files(tmp_path, 0.505, name="high")
    low, _ = corner_files(tmp_path, 0.495, name="low")
    first = loop.shared(high, "k", "blocks", lambda: {"trim": 14, "volts": np.array([0.4, 0.9])})
    assert first["shared"] is False and first["trim"] == 14

    def again():
        raise AssertionError("computed twice")
    second = loop.shared(low, "k", "blocks", again)
    assert second["shared"] is True and second["trim"] == 14
    assert second["volts"].tolist() == [0.4, 0.9]
    # another key is another corner
    assert loop.shared(low, "other", "blocks", lambda: {"trim": 7})["trim"] == 7
    # a run in a folder of its own still finds the corner's results where corner_dir points
    inner = dict(low, dir=low["dir"] / "lock_20ps", corner_dir=tmp_path)
    assert loop.shared(inner, "k", "blocks", again)["trim"] == 14


def test_shared_blocks_side_by_side_compute_once(tmp_path):
    runs = [corner_files(tmp_path, duty, name=f"d{duty}")[0] for duty in (0.505, 0.495)]
    calls = []

    def compute():
        calls.append(1)
        return {"trim": 26}
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda env: loop.shared(env, "k", "blocks", compute), runs))
    assert len(calls) == 1
    assert sorted(entry["shared"] for entry in found) == [False, True]


def test_shared_blocks_garbled_file_fails(tmp_path):
    high, _ = corner_files(tmp_path, 0.505, name="high")
    folder = tmp_path / "corner_k"
    folder.mkdir()
    (folder / "blocks.pickle").write_bytes(b"not a pickle")
    with pytest.raises(SystemExit):
        loop.shared(high, "k", "blocks", lambda: {"trim": 1})


def test_header_at_sets_the_one_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.spice\n.temp 125\n.param vdd=1.71\n")
    cold = spice.header_at(header, -40, tmp_path).read_text()
    assert ".temp -40\n" in cold and ".temp 125" not in cold
    assert cold.replace(".temp -40", ".temp 125") == header.read_text()


def test_header_at_refuses_a_header_without_one_temperature(tmp_path):
    for text in ("* tt\n.param vdd=1.8\n", ".temp 27\n.temp 125\n"):
        header = tmp_path / "header.spice"
        header.write_text(text)
        with pytest.raises(RuntimeError, match="temp lines"):
            spice.header_at(header, 125, tmp_path)
