import re

import numpy as np
import pytest

import osc
from daltwin import calibration

VDD = 1.71


TAP_LOG = """Circuit: osc taps
tap_mid_v = 0.855282
tap_low_v = 0.684226
tap_high_v = 1.026338
Note: done
"""


def test_taps_are_read_from_the_log():
    taps = osc.read_taps(TAP_LOG, VDD)
    assert taps[calibration.TAP_MID] == pytest.approx(0.855282)
    assert taps[calibration.TAP_LOW] == pytest.approx(0.684226)
    assert taps[calibration.TAP_HIGH] == pytest.approx(1.026338)


def test_tap_deck_sets_the_codes_of_each_tap(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells/netlist.spice")
    text = osc.tap_deck(VDD, "/models/header.spice")
    assert '.include "/models/header.spice"' in text
    settings = re.findall(r"alter vtap1 dc=(\S+)\nalter vtap0 dc=(\S+)\nop\nlet (\w+)_v", text)
    assert settings == [("0", "0", "mid"), ("0", str(VDD), "low"), (str(VDD), "0", "high")]


def test_tap_missing_fails():
    with pytest.raises(RuntimeError):
        osc.read_taps(TAP_LOG.replace("tap_low_v = 0.684226\n", ""), VDD)


def test_tap_garbled_fails():
    with pytest.raises(RuntimeError):
        osc.read_taps(TAP_LOG.replace("0.855282", "0.85.5282"), VDD)


def test_tap_printed_twice_fails():
    with pytest.raises(RuntimeError):
        osc.read_taps(TAP_LOG + "tap_mid_v = 0.86\n", VDD)


def test_tap_off_the_supply_fails():
    with pytest.raises(RuntimeError):
        osc.read_taps(TAP_LOG.replace("1.026338", "1.9"), VDD)
    with pytest.raises(RuntimeError):
        osc.read_taps(TAP_LOG.replace("0.855282", "nan"), VDD)


def test_swapped_taps_fail():
    text = TAP_LOG.replace("tap_low_v", "tap_swap_v").replace("tap_high_v", "tap_low_v").replace("tap_swap_v", "tap_high_v")
    with pytest.raises(RuntimeError):
        osc.read_taps(text, VDD)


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


# reach of a band over the control range

def test_reach_is_the_short_side():
    assert osc.reach_pct(0.95e9, 1.10e9, 1.0e9) == pytest.approx(5.0)
    assert osc.reach_pct(0.90e9, 1.03e9, 1.0e9) == pytest.approx(3.0)
    assert osc.reach_pct(0.72e9, 0.84e9, 0.8e9) == pytest.approx(5.0)


def test_reach_of_a_band_that_misses_is_negative():
    assert osc.reach_pct(1.02e9, 1.20e9, 1.0e9) == pytest.approx(-2.0)
    assert osc.reach_pct(0.80e9, 0.97e9, 1.0e9) == pytest.approx(-3.0)


@pytest.mark.parametrize("values", [
    (float("nan"), 1.1e9, 1e9),
    (0.9e9, float("inf"), 1e9),
    (0.9e9, 1.1e9, 0.0),
    (-0.9e9, 1.1e9, 1e9),
    (None, 1.1e9, 1e9),
    ("0.9e9", 1.1e9, 1e9),
    (1.1e9, 0.9e9, 1e9),
])
def test_reach_garbled_fails(values):
    with pytest.raises(ValueError):
        osc.reach_pct(*values)


def reaches(worst_key, worst=-1.5):
    found = {(ratio, direction): 4.0 + ratio / 10 for ratio in osc.CHANNELS for direction in osc.DIRECTIONS}
    found[worst_key] = worst
    return found


def test_drift_reach_picks_the_worst_direction_either_way():
    assert osc.drift_reach(reaches((18, "cold_to_hot"))) == (-1.5, (18, "cold_to_hot"))
    assert osc.drift_reach(reaches((18, "hot_to_cold"))) == (-1.5, (18, "hot_to_cold"))


def test_drift_reach_picks_the_worst_channel_either_way():
    found = reaches((16, "cold_to_hot"), 2.0)
    found[(20, "hot_to_cold")] = 2.5
    assert osc.drift_reach(found) == (2.0, (16, "cold_to_hot"))
    found[(16, "cold_to_hot")], found[(20, "hot_to_cold")] = 2.5, 2.0
    assert osc.drift_reach(found) == (2.0, (20, "hot_to_cold"))


def test_drift_reach_missing_a_direction_fails():
    found = reaches((16, "cold_to_hot"))
    del found[(20, "hot_to_cold")]
    with pytest.raises(RuntimeError):
        osc.drift_reach(found)


def test_drift_reach_garbled_fails():
    with pytest.raises(RuntimeError):
        osc.drift_reach(reaches((16, "cold_to_hot"), float("nan")))
    with pytest.raises(RuntimeError):
        osc.drift_reach(reaches((16, "cold_to_hot"), None))


# gain band and chord

def test_nearest_band_either_side():
    assert osc.nearest_band({4: 0.97e9, 5: 1.02e9}, 1e9) == 5
    assert osc.nearest_band({4: 0.99e9, 5: 1.02e9}, 1e9) == 4
    with pytest.raises(RuntimeError):
        osc.nearest_band({}, 1e9)


def test_chord_gain_known_answer_and_sign():
    assert osc.chord_gain(0.97e9, 1.03e9, 0.2) == pytest.approx(300e6)
    assert osc.chord_gain(1.03e9, 0.97e9, 0.2) == pytest.approx(-300e6)


# band search on a made-up ring

TAP_VOLTS = {calibration.TAP_LOW: 0.72, calibration.TAP_MID: 0.9, calibration.TAP_HIGH: 1.08}


def made_up_ring(band, control):
    # 1.6 GHz falling to 0.61 GHz over the codes, 12% of fine range either side of the mid tap
    return 1.6e9 / (1 + 0.053 * band) * (1 + 0.12 * (control - 0.9) / 0.18)


def run_search(ratio, ring=made_up_ring):
    found, asked = {}, []
    for _ in range(10):
        try:
            return osc.search_step(found, TAP_VOLTS, ratio), asked
        except osc.Missing as missing:
            asked.append(missing.args[0])
            found.update({key: ring(*key) for key in missing.args[0]})
    raise AssertionError("search did not finish")


@pytest.mark.parametrize("ratio", osc.CHANNELS)
def test_search_matches_the_logic_on_every_count(ratio):
    def count(band, volts):
        return calibration.edge_count(made_up_ring(band, volts), ratio, calibration.SEARCH_CYCLES)

    expected = calibration.choose_band(lambda band: count(band, 0.9),
                                       lambda band, code: count(band, TAP_VOLTS[code]))
    (band, failed, final), asked = run_search(ratio)
    assert (band, failed) == expected
    f_channel = ratio * calibration.F_REF_HZ
    assert made_up_ring(final, 0.9) >= f_channel > made_up_ring(final + 1, 0.9)
    # five rounds of one mid probe, then the final code and its neighbour at both taps
    assert [len(batch) for batch in asked] == [1, 1, 1, 1, 1, 4]
    assert {key[0] for key in asked[-1]} == {final, final + 1}


def test_search_channels_pick_slower_bands_for_lower_channels():
    bands = [run_search(ratio)[0][0] for ratio in osc.CHANNELS]
    assert bands == sorted(bands, reverse=True)
    assert len(set(bands)) == len(bands)


def test_search_on_a_ring_too_slow_fails():
    (band, failed, final), _ = run_search(20, lambda band, control: 0.5 * made_up_ring(band, control))
    assert (band, failed, final) == (0, True, 0)


def test_supply_deck_moves_the_supply_alone(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells/netlist.spice")
    state = {"fb": 0.0, "xdiv.a": 1.71}
    text = osc.supply_deck([(3, 0.855, 5e-9, 1e-11)], VDD, 1.76, tmp_path, "push_high", state, "/models/h.spice")
    assert "Vdd vdd 0 1.76\n" in text and "Vdd vdd 0 {vdd}" not in text
    # the bias enable and the band bits stay at the corner's supply
    assert "Ven en_src 0 {vdd}" in text and "alter vband0 dc=1.71" in text
    assert "alter vva dc=0.855" in text


def test_supply_deck_without_its_supply_line_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells/netlist.spice")
    monkeypatch.setattr(osc, "header_lines", lambda title, header=None: [title, "Vsupply vdd 0 1.71"])
    with pytest.raises(RuntimeError):
        osc.supply_deck([(3, 0.855, 5e-9, 1e-11)], VDD, 1.76, tmp_path, "push_high", {}, "/models/h.spice")


def test_fine_halves_of_a_known_curve():
    kv_lower, kv_upper, reach_up = osc.fine_halves(0.9e9, 1.0e9, 1.05e9, 0.9)
    assert kv_lower == pytest.approx(0.1e9 / 0.45)
    assert kv_upper == pytest.approx(0.05e9 / 0.45)
    assert reach_up == pytest.approx(5.0)


def test_fine_halves_keep_the_halves_apart():
    # a curve that flattens at the top must read a smaller upper half, and the reverse
    flat_top = osc.fine_halves(0.8e9, 1.0e9, 1.02e9, 0.9)
    flat_bottom = osc.fine_halves(0.98e9, 1.0e9, 1.2e9, 0.9)
    assert flat_top[1] < flat_top[0]
    assert flat_bottom[1] > flat_bottom[0]


@pytest.mark.parametrize("values", [(1.0e9, 0.9e9, 1.1e9, 0.9), (0.9e9, 1.0e9, 1.1e9, 1.5),
                                    (0.9e9, float("nan"), 1.1e9, 0.9), (0.9e9, None, 1.1e9, 0.9)])
def test_fine_halves_garbled_fails(values):
    with pytest.raises(ValueError):
        osc.fine_halves(*values)
