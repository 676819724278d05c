from pathlib import Path

import numpy as np
import pytest

import duty

VDD = 1.8


def band_frequencies(codes, fastest=1.8e9, step=0.08):
    # 1/f linear in the code, as a binary bank gives
    return [fastest / (1 + step * code) for code in codes]


# band search

def test_band_guess_lands_on_the_nearest_code():
    fit = duty.band_fit([4, 12], band_frequencies([4, 12]))
    # 1.8 GHz / (1 + 0.08 n) is 1.0 GHz at n = 10
    assert duty.band_guess(fit, 1e9) == 10
    assert duty.band_guess(fit, 1.8e9 / (1 + 0.08 * 6.4)) == 6


def test_band_guess_stays_in_the_bank():
    fit = duty.band_fit([4, 12], band_frequencies([4, 12]))
    assert duty.band_guess(fit, 3e9) == 0
    assert duty.band_guess(fit, 0.1e9) == 31


def test_band_fit_refuses_a_ring_that_speeds_up_with_the_code():
    with pytest.raises(ValueError):
        duty.band_fit([4, 12], band_frequencies([12, 4]))


def test_nearest_asks_for_the_neighbour_toward_the_target():
    # band 9 is above the target, so only band 10 can be nearer
    found = {4: 1.3e9, 9: 1.012e9, 12: 0.9e9}
    assert duty.nearest(found, 1e9) == (9, 10)
    found[10] = 0.974e9
    assert duty.nearest(found, 1e9) == (9, None)
    # below the target it is the faster neighbour, one code lower
    assert duty.nearest({4: 1.3e9, 10: 0.99e9, 12: 0.9e9}, 1e9) == (10, 9)


def test_nearest_picks_the_smaller_error_either_side():
    assert duty.nearest({9: 1.03e9, 10: 0.99e9}, 1e9) == (10, None)
    assert duty.nearest({9: 1.01e9, 10: 0.97e9}, 1e9) == (9, None)


def test_nearest_at_the_ends_of_the_bank():
    assert duty.nearest({0: 0.95e9, 4: 0.8e9}, 1e9) == (0, None)
    assert duty.nearest({31: 1.05e9, 20: 1.2e9}, 1e9) == (31, None)


def model_ring(fastest=1.8e9, step=0.08, gain=0.3, mid=0.9):
    """Probe stand-in: 1/f linear in the band code, frequency rising 30% a volt on the controls."""
    runs = []

    def probe(env, cells, settings, name, measure_time, state=None):
        runs.append(list(settings))
        return [fastest / (1 + step * band) * (1 + gain * (va - mid)) for band, va, vb in settings], {"va": mid}
    return probe, runs


@pytest.mark.parametrize("fastest, band", [(1.8e9, 10), (1.5e9, 6), (2.2e9, 15)])
def test_search_finds_the_band_and_the_control(monkeypatch, fastest, band):
    probe, runs = model_ring(fastest)
    monkeypatch.setattr(duty, "ring_probe", probe)
    probes = duty.Probes({}, None)
    found, volts = duty.search(probes, 0.9)
    assert found == band
    assert probes.state == {"va": 0.9}
    # the model is linear in the controls, so the secant lands on the target
    assert fastest / (1 + 0.08 * band) * (1 + 0.3 * (volts - 0.9)) == pytest.approx(1e9, rel=1e-4)
    assert len(runs) <= 3


def test_search_takes_the_neighbour_when_the_guess_misses(monkeypatch):
    # bands 4 and 12 fit a line that puts the target on band 8, but band 9 is nearer
    frequencies = {4: 1.3e9, 7: 1.1e9, 8: 1.05e9, 9: 1.005e9, 10: 0.97e9, 12: 0.84e9}
    runs = []

    def probe(env, cells, settings, name, measure_time, state=None):
        runs.append(list(settings))
        return [frequencies[band] * (1 + 0.3 * (va - 0.9)) for band, va, vb in settings], {}
    monkeypatch.setattr(duty, "ring_probe", probe)
    found, volts = duty.search(duty.Probes({}, None), 0.9)
    assert found == 9
    # band 9 borrows band 8's relative gain, the same in this model
    assert 1.005e9 * (1 + 0.3 * (volts - 0.9)) == pytest.approx(1e9, rel=1e-4)

    # both neighbours of the guess, then its second control, which steps the controls once
    assert [(band, va) for band, va, _ in runs[1][:3]] == [(8, 0.9), (7, 0.9), (9, 0.9)]
    assert runs[1][3][0] == 8 and runs[1][3][1] != 0.9
    assert [band for band, _, _ in runs[2]] == [10]
    assert len(runs) == 3


# controls

def test_second_control_steps_toward_the_target():
    assert duty.second_control(0.9, 0.97e9, 1e9) == pytest.approx(0.9 + 0.03e9 / duty.KV_GUESS)
    assert duty.second_control(0.9, 1.03e9, 1e9) == pytest.approx(0.9 - 0.03e9 / duty.KV_GUESS)


def test_second_control_keeps_its_bounds():
    smallest, largest = duty.SECOND_STEP
    assert duty.second_control(0.9, 1.001e9, 1e9) == pytest.approx(0.9 - smallest)
    assert duty.second_control(0.9, 0.999e9, 1e9) == pytest.approx(0.9 + smallest)
    assert duty.second_control(0.9, 0.5e9, 1e9) == pytest.approx(0.9 + largest)


def test_secant_known_answer_in_both_orders():
    # 300 MHz/V through 0.99 GHz at 0.9 V, so 1.0 GHz at 0.93333 V
    points = [(0.9, 0.99e9), (0.85, 0.975e9)]
    assert duty.secant(*points, target=1e9) == pytest.approx(0.93333, abs=1e-5)
    assert duty.secant(*points[::-1], target=1e9) == pytest.approx(0.93333, abs=1e-5)


def test_secant_refuses_a_falling_or_flat_ring():
    with pytest.raises(ValueError):
        duty.secant((0.9, 0.99e9), (0.85, 1.0e9), target=1e9)
    with pytest.raises(ValueError):
        duty.secant((0.9, 0.99e9), (0.9, 1.0e9), target=1e9)


def test_secant_outside_the_control_range():
    with pytest.raises(ValueError):
        duty.secant((0.9, 0.7e9), (0.95, 0.71e9), target=1e9)


# duty run

def clock(t, period, high, delay, edge=30e-12):
    """Trapezoid clock of the given high time, mid-rail crossings at delay + k period and high later."""
    phase = (t - delay) % period
    # distance to the nearer edge, positive while high
    inside = np.minimum(phase, high - phase)
    outside = np.maximum(high - phase, phase - period)
    level = np.clip(0.5 + np.where(phase < high, inside, outside) / edge, 0.0, 1.0)
    return VDD * level


def run_data(period=1e-9, buffer_high=0.48, tap_high=0.51, delay=0.35e-9, cycles=None, step=None):
    cycles = cycles or duty.SETTLE_CYCLES + duty.MEASURE_CYCLES + 2.5
    step = step or period / 210
    time = np.arange(0.0, cycles * period, step)
    return {"time": time,
            "v(ck_out)": clock(time, period, tap_high * period, 0.2e-9),
            "v(clk_out)": clock(time, period, buffer_high * period, 0.2e-9 + delay)}


@pytest.mark.parametrize("buffer_high, tap_high", [(0.48, 0.51), (0.52, 0.47)])
def test_analyse_known_answer(buffer_high, tap_high):
    result = duty.analyse(run_data(buffer_high=buffer_high, tap_high=tap_high), VDD)
    assert len(result["duty"]) == duty.MEASURE_CYCLES
    assert np.mean(result["duty"]) == pytest.approx(buffer_high, abs=1e-3)
    assert np.mean(result["tap_duty"]) == pytest.approx(tap_high, abs=1e-3)
    assert result["frequency"] == pytest.approx(1e9, rel=1e-4)


def test_analyse_reads_the_frequency():
    result = duty.analyse(run_data(period=1.25e-9), VDD)
    assert result["frequency"] == pytest.approx(0.8e9, rel=1e-4)
    assert np.mean(result["duty"]) == pytest.approx(0.48, abs=1e-3)


def test_analyse_refuses_a_coarse_step():
    with pytest.raises(ValueError):
        duty.analyse(run_data(step=1e-9 / 150), VDD)


def test_analyse_refuses_a_short_run():
    with pytest.raises(ValueError):
        duty.analyse(run_data(cycles=duty.SETTLE_CYCLES + duty.MEASURE_CYCLES - 1), VDD)


def test_analyse_refuses_a_stopped_clock():
    data = run_data()
    data["v(clk_out)"] = np.where(data["time"] > 3e-9, VDD, data["v(clk_out)"])
    with pytest.raises(ValueError):
        duty.analyse(data, VDD)


def test_analyse_missing_node():
    data = run_data()
    del data["v(ck_out)"]
    with pytest.raises(ValueError):
        duty.analyse(data, VDD)


# probe runs

SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.8
xvco.n1                                     0
xvco.pctl                            0.452684
va_src                                    0.9
vdd#branch                           -0.001432


No. of Data Rows : 2354
"""


def test_operating_point_reads_the_table():
    state = duty.operating_point("Circuit: ring probe\n" + SOLUTION)
    assert state == {"vdd": 1.8, "xvco.n1": 0.0, "xvco.pctl": 0.452684, "va_src": 0.9}


def test_operating_point_refuses_a_missing_or_garbled_table():
    with pytest.raises(ValueError):
        duty.operating_point("Circuit: ring probe\nNo. of Data Rows : 2354\n")
    with pytest.raises(ValueError):
        duty.operating_point(SOLUTION.replace("0.452684", "nan?"))
    with pytest.raises(ValueError):
        duty.operating_point("Initial Transient Solution\n----\n\n")


def test_nodeset_leaves_held_nodes_alone():
    state = duty.operating_point(SOLUTION)
    lines = duty.nodeset([".ic v(xvco.n1)=0", "Vva va_src 0 0.9"], state)
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xvco.pctl)=0.452684"]


def test_segments_settle_by_what_changed():
    start, band, control = (duty.SETTLE[kind] + 4e-9 for kind in ("start", "band", "control"))
    settings = [(9, 0.9, 0.9), (10, 0.9, 0.9), (9, 0.95, 0.95), (9, 0.95, 0.95)]
    assert duty.segments(settings, 4e-9) == pytest.approx([start, band, control, band])
    assert duty.SETTLE["control"] > duty.SETTLE["band"]


def test_window_frequency_known_answer():
    edges = np.arange(0.3e-9, 20e-9, 0.8e-9)
    assert duty.window_frequency(edges, 10e-9, 4.5e-9) == pytest.approx(1.25e9, rel=1e-9)
    # only the edges inside the window count
    slower = np.concatenate([np.arange(0.1e-9, 5e-9, 1e-9), 5e-9 + np.arange(0.5e-9, 10e-9, 0.8e-9)])
    assert duty.window_frequency(slower, 15e-9, 4.5e-9) == pytest.approx(1.25e9, rel=1e-9)


def test_window_frequency_refuses_unsettled_or_few_edges():
    # periods shrinking 0.5% a cycle
    edges = np.cumsum(1e-9 * 0.995 ** np.arange(10))
    with pytest.raises(ValueError, match="settling"):
        duty.window_frequency(edges, edges[-1], 4.5e-9)
    with pytest.raises(ValueError, match="edges"):
        duty.window_frequency(np.arange(0.0, 10e-9, 2.4e-9), 10e-9, 4.5e-9)


def test_window_frequency_takes_a_settled_window_that_wobbles():
    # periods alternating 0.3% apart about 0.5 ns, as a fast band at 20 ps steps reads
    periods = 0.5e-9 * (1 + 0.0015 * (-1) ** np.arange(12))
    edges = np.cumsum(periods)
    assert duty.window_frequency(edges, edges[-1], 5e-9) == pytest.approx(2e9, rel=2e-3)


# cells

def test_check_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in duty.CELLS))
    duty.check_cells(netlist)
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in duty.CELLS if cell != "obuf"))
    with pytest.raises(SystemExit, match="obuf"):
        duty.check_cells(netlist)
    with pytest.raises(SystemExit):
        duty.check_cells(tmp_path / "absent.spice")


# planted fault

def test_tap_fault_still_applies():
    root = Path(__file__).resolve().parents[1]
    patch = (root / "tests" / "faults" / "duty_tap_ratio.patch").read_text()
    assert patch.startswith("This patch is a deliberate test bug")
    hunk = patch[patch.index("\n@@"):].split("\n")[2:]
    old = [line[1:] for line in hunk if line[:1] in (" ", "-")]
    new = [line[1:] for line in hunk if line[:1] in (" ", "+")]
    text = (root / "analog" / "vco.spice").read_text()
    assert "\n".join(old) in text
    changed = [line for line in new if line not in old]
    assert len(changed) == 1 and changed[0].startswith("XMtp1 ck_out n1 vdd vdd")
