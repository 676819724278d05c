import numpy as np
import pytest

import divider_check
import loop
import osc
from daltwin import spice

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


def test_spiceinit_sets_the_kit_bins(tmp_path):
    spice.prepare(tmp_path)
    spice.prepare(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "ngbehavior=hsa" in text and "num_threads=1" in text
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]
