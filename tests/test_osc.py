import numpy as np
import pytest

import osc

VDD = 1.71


def test_tap_is_read_from_the_log():
    text = "Circuit: osc mid tap\nvpre_v = 0.855282\nNote: done\n"
    assert osc.read_tap(text, VDD) == pytest.approx(0.855282)


def test_tap_missing_fails():
    with pytest.raises(RuntimeError):
        osc.read_tap("Circuit: osc mid tap\nNote: done\n", VDD)


def test_tap_garbled_fails():
    with pytest.raises(RuntimeError):
        osc.read_tap("vpre_v = 0.85.5\n", VDD)


def test_tap_printed_twice_fails():
    with pytest.raises(RuntimeError):
        osc.read_tap("vpre_v = 0.85\nvpre_v = 0.86\n", VDD)


def test_tap_off_the_supply_fails():
    with pytest.raises(RuntimeError):
        osc.read_tap("vpre_v = 1.9\n", VDD)
    with pytest.raises(RuntimeError):
        osc.read_tap("vpre_v = nan\n", VDD)


STATE_LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
ck = 0.000000e+00
fb = 1.711418e+00
fb_b = 9.705060e-04
fb_clk = 1.710111e+00
good = 8.259064e-06
ratio = 1.710000e+00
win = 1.143143e-05
xdiv.c0 = 1.710225e+00
xdiv.c0b = -1.15708e-03
m.xdiv.xm1.msky130_fd_pr__nfet_01v8#body = 5.7e-10
"""


def test_divider_state_is_read():
    state = osc.read_state(STATE_LOG)
    assert state["xdiv.c0"] == pytest.approx(1.710225)
    assert state["xdiv.c0b"] == pytest.approx(-1.15708e-3)
    assert state["fb_b"] == pytest.approx(9.70506e-4)
    assert set(state) == {"fb", "fb_b", "fb_clk", "good", "win", "xdiv.c0", "xdiv.c0b"}


def test_divider_state_without_an_output_fails():
    with pytest.raises(RuntimeError):
        osc.read_state(STATE_LOG.replace("fb_clk = 1.710111e+00\n", ""))


def test_divider_state_without_inner_nodes_fails():
    text = "".join(line + "\n" for line in STATE_LOG.splitlines() if not line.startswith("xdiv."))
    with pytest.raises(RuntimeError):
        osc.read_state(text)


def test_divider_state_garbled_fails():
    with pytest.raises(RuntimeError):
        osc.read_state(STATE_LOG.replace("xdiv.c0 = 1.710225e+00", "xdiv.c0 = 1.71.0225"))
    with pytest.raises(RuntimeError):
        osc.read_state(STATE_LOG.replace("xdiv.c0 = 1.710225e+00", "xdiv.c0 = nan"))


def ring_wave(f, cycles, samples_per_cycle, delay=0.3):
    t = np.linspace(0, cycles / f, int(cycles * samples_per_cycle) + 1)
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * f * (t - delay / f)))


def test_ring_frequency_of_a_known_wave():
    t, v = ring_wave(1.1e9, 7, 60)
    assert osc.ring_frequency(t, v, VDD / 2, (3, 2)) == pytest.approx(1.1e9, rel=1e-4)


def test_ring_frequency_counts_after_the_skipped_cycles():
    t, v = ring_wave(1e9, 8, 100)
    # first two cycles at half the period, the rest at 1 GHz
    t = np.where(t < 2e-9, t * 2, t + 2e-9)
    assert osc.ring_frequency(t, v, VDD / 2, (3, 2)) == pytest.approx(1e9, rel=1e-4)
    assert osc.ring_frequency(t, v, VDD / 2, (0, 2)) < 0.7e9


def test_ring_frequency_short_of_edges_is_none():
    t, v = ring_wave(1e9, 5, 60)
    assert osc.ring_frequency(t, v, VDD / 2, (3, 2)) is None
    assert osc.ring_frequency(t, v, VDD / 2, (1, 1)) is not None


def test_ring_frequency_short_of_samples_is_none():
    t, v = ring_wave(1e9, 7, 45)
    assert osc.ring_frequency(t, v, VDD / 2, (3, 2)) is None


def test_ring_frequency_of_a_flat_line_is_none():
    t = np.linspace(0, 1e-8, 1000)
    assert osc.ring_frequency(t, np.full_like(t, VDD), VDD / 2, (1, 1)) is None


def test_anchor_line_is_linear_in_the_period():
    line = osc.anchor_line({16: 0.5e9, 0: 1.25e9})
    assert line[0] == pytest.approx(1.25e9)
    assert line[16] == pytest.approx(0.5e9)
    assert 1 / line[8] == pytest.approx(0.5 * (1 / 1.25e9 + 1 / 0.5e9))
    assert line[31] < line[16] < line[1] < line[0]


def test_plan_covers_the_counted_cycles():
    band, control, tstop, step = osc.plan(3, 0.9, 0.5e9, 2e9, (3, 2))
    assert (band, control) == (3, 0.9)
    assert tstop == pytest.approx(6 / 0.5e9)
    assert step == pytest.approx(1 / (2e9 * osc.STEPS_PER_CYCLE))
    assert osc.plan(3, 0.9, 0.5e9, 2e9, (1, 1))[2] == pytest.approx(3 / 0.5e9)
