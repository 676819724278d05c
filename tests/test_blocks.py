import math
import re
from pathlib import Path

import numpy as np
import pytest

import blocks
import test_card_resistors
from daltwin import calibration, spice

VDD = 1.8
TAPS = {"mid": 0.9, "low": 0.72, "high": 1.08}


def test_count_known_answer():
    # 1.0 GHz at N 20 is exactly the reference, so 128 cycles count 128
    assert blocks.count(1.0e9, 20, 128) == 128
    assert blocks.count(0.999e9, 20, 128) == 127
    assert blocks.count(1.0e9, 16, 1024) == 1280
    assert blocks.count(0.9e9, 18, 1024) == 1024


def test_gain_from_frequencies():
    # 84 counts apart at N 20 gives round(1472 / 84) - 1 = 17
    found = blocks.gain_from_frequencies(0.953e9, 1.035e9, 20)
    assert found["count_low"] == 975
    assert found["count_high"] == 1059
    assert found["difference"] == 84
    assert found["trim"] == calibration.trim_from_count(84) == 17


def test_gain_with_swapped_taps_is_cal_fail():
    found = blocks.gain_from_frequencies(1.035e9, 0.953e9, 20)
    assert found["difference"] < 0
    assert found["trim"] is None


class FakeTable(blocks.RingTable):
    """Ring with bands 3% apart and a fine range of -4% and +3% at the low and high taps."""

    def __init__(self, top=1.3e9):
        self.taps, self.found, self.batches, self.top = dict(TAPS), {}, 0, top

    def frequency(self, band, volts):
        share = {TAPS["low"]: -0.04, TAPS["mid"]: 0.0, TAPS["high"]: 0.03}[volts]
        return self.top / (1 + 0.03 * band) * (1 + share)

    def fetch(self, wanted, ratio=20):
        missing = self.missing(wanted)
        if missing:
            self.batches += 1
            self.found.update({key: self.frequency(key[0], key[1]) for key in missing})


def expected_band(table, ratio):
    def count_mid(band):
        return blocks.count(table.frequency(band, TAPS["mid"]), ratio, calibration.SEARCH_CYCLES)

    def count_tap(band, tap):
        volts = TAPS["low"] if tap == calibration.TAP_LOW else TAPS["high"]
        return blocks.count(table.frequency(band, volts), ratio, calibration.SEARCH_CYCLES)

    return calibration.choose_band(count_mid, count_tap)[0]


def test_band_searches_follow_the_logic():
    table = FakeTable()
    found = blocks.band_searches(None, None, [16, 18, 20], table)
    for ratio in (16, 18, 20):
        assert found[ratio]["band"] == expected_band(FakeTable(), ratio)
        assert not found[ratio]["failed"]
    # a slower channel needs more bank, so a higher code
    assert found[16]["band"] > found[18]["band"] > found[20]["band"]
    # five rounds of the binary search and one of taps
    assert table.batches == 6
    band = found[20]["band"]
    assert found[20]["counts"]["mid"][band] == blocks.count(table.frequency(band, 0.9), 20, 128)


def test_band_search_past_the_last_band_fails():
    # every band far above the target, so the search ends at the last band and cannot reach it
    with pytest.raises(SystemExit):
        blocks.band_searches(None, None, [20], FakeTable(top=4e9))


def test_gain_measure_reads_the_taps():
    table = FakeTable()
    found = blocks.gain_measure(None, None, 10, 20, table)
    assert found["count_low"] == blocks.count(table.frequency(10, 0.72), 20, 1024)
    assert found["difference"] == found["count_high"] - found["count_low"] > 0


TAP_LOG = "tap_mid = 0.900268\ntap_low = 0.720214\ntap_high = 1.08032\n"


def test_parse_taps():
    assert blocks.parse_taps(TAP_LOG, VDD) == {"mid": 0.900268, "low": 0.720214, "high": 1.08032}


@pytest.mark.parametrize("log", [
    TAP_LOG.replace("tap_high", "tap_hi"),
    TAP_LOG.replace("0.720214", "0.72x"),
    TAP_LOG + "tap_mid = 0.9\n",
    TAP_LOG.replace("tap_low = 0.720214", "tap_low = 1.08032").replace("tap_high = 1.08032", "tap_high = 0.720214"),
], ids=["missing", "garbled", "repeated", "swapped"])
def test_parse_bad_taps(log):
    with pytest.raises(SystemExit):
        blocks.parse_taps(log, VDD)


def ramp_data(samples, up_a, dn_a, up_b, dn_b):
    # output ramped 0.35 to 1.35 V and back, currents as functions of the output voltage
    settle, ramp, hold = blocks.PUMP_RAMP
    time = np.linspace(0, 2 * ramp + settle + hold, 441)
    vout = np.interp(time, [0, settle, settle + ramp, settle + ramp + hold, 2 * ramp + settle + hold],
                     [0.35, 0.35, 1.35, 1.35, 0.35])
    up = time < settle + ramp + hold / 2
    data = {"time": time, "v(vout)": vout}
    for index in range(samples):
        data[f"i(va_s{index})"] = np.where(up, -up_a(vout, index), dn_a(vout, index))
        data[f"i(vb_s{index})"] = np.where(up, -up_b(vout, index), dn_b(vout, index))
    return data, (settle, settle + ramp), (settle + ramp + hold, 2 * ramp + settle + hold)


def test_pump_tables_and_mismatch_known_answer():
    icp = 17e-6
    data, up_span, down_span = ramp_data(
        3,
        lambda v, k: icp * (1 + 0.01 * k) * (1 + 0.02 * (v - 0.9)),
        lambda v, k: icp * np.ones_like(v),
        lambda v, k: icp * np.ones_like(v),
        lambda v, k: icp * (1 + 0.005 * k) * np.ones_like(v))
    volts, curves = blocks.pump_tables(data, 3, up_span, down_span)
    assert volts[0] == pytest.approx(0.35) and volts[-1] == pytest.approx(1.35)
    assert curves[1]["a"]["up"][np.argmin(abs(volts - 1.35))] == pytest.approx(icp * 1.01 * 1.009, rel=1e-6)
    assert curves[2]["b"]["dn"][0] == pytest.approx(icp * 1.01)
    shares = blocks.net_mismatch(volts, curves, 0.9)
    # net a - net b = (0.01 k + 0.005 k) icp, over the mean of the four currents
    means = [icp * (4 + 0.015 * k) / 4 for k in range(3)]
    assert shares == pytest.approx([0.015 * k * icp / mean for k, mean in enumerate(means)])


def test_mismatch_sign_follows_pump_order():
    icp = 17e-6
    same = lambda v, k: icp * np.ones_like(v)  # noqa: E731
    strong = lambda v, k: 1.02 * icp * np.ones_like(v)  # noqa: E731
    data, up_span, down_span = ramp_data(1, strong, same, same, same)
    share = 0.02 / 1.005
    assert blocks.net_mismatch(*blocks.pump_tables(data, 1, up_span, down_span), 0.9) == pytest.approx([share])
    data, up_span, down_span = ramp_data(1, same, same, strong, same)
    assert blocks.net_mismatch(*blocks.pump_tables(data, 1, up_span, down_span), 0.9) == pytest.approx([-share])


def test_pump_tables_short_ramp_fails():
    data, up_span, down_span = ramp_data(1, *[lambda v, k: 1e-5 * np.ones_like(v)] * 4)
    with pytest.raises(ValueError):
        blocks.pump_tables(data, 1, (up_span[0], up_span[0] + 0.5 * (up_span[1] - up_span[0])), down_span)
    del data["i(vb_s0)"]
    with pytest.raises(ValueError):
        blocks.pump_tables(data, 1, up_span, down_span)


def test_three_sigma():
    values = [0.01, -0.01, 0.03, -0.03]
    expected = 3 * np.std(values, ddof=1)
    assert blocks.three_sigma(values) == pytest.approx(expected)
    assert blocks.three_sigma([value + 0.02 for value in values]) == pytest.approx(expected + 0.02)
    assert blocks.three_sigma([value - 0.02 for value in values]) == pytest.approx(expected + 0.02)
    with pytest.raises(SystemExit):
        blocks.three_sigma([0.01])
    with pytest.raises(SystemExit):
        blocks.three_sigma([0.01, float("nan")])


def test_environment_needs_every_variable(monkeypatch, tmp_path):
    values = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    models = tmp_path / "kit/combined/continuous/models_resistors.spice"
    models.parent.mkdir(parents=True)
    models.write_text(test_card_resistors.MODELS)
    (tmp_path / "h.spice").write_text(f"* ss\n.include {models}\n.temp 125\n")
    env = blocks.environment()
    assert env["vdd"] == 1.71 and env["corner"] == "ss" and env["dir"] == tmp_path
    # the header comes back with the card's resistor models
    assert env["header"] == tmp_path / "h_card.spice" and spice.CARD_NAME in env["header"].read_text()
    (tmp_path / "h.spice").write_text("* ss\n.temp 125\n")
    with pytest.raises(SystemExit):
        blocks.environment()
    (tmp_path / "h.spice").write_text(f"* ss\n.include {models}\n.temp 125\n")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(SystemExit):
        blocks.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit):
        blocks.environment()


def test_cell_library_swaps_and_checks(tmp_path):
    cells = "".join(f".subckt {cell} a b\nR1 a b 1k\n.ends\n" for cell in blocks.CELLS)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    stand_ins = tmp_path / "stand_ins"
    stand_ins.mkdir()
    (stand_ins / "vco.spice").write_text(".subckt vco a b\nR9 a b 9k\n.ends\n")
    text = blocks.cell_library(netlist, {"vco": stand_ins}, tmp_path, "swapped").read_text()
    assert "R9 a b 9k" in text and text.count(".subckt vco") == 1
    netlist.write_text(cells.replace(".subckt div", ".subckt divider"))
    with pytest.raises(SystemExit):
        blocks.cell_library(netlist, {}, tmp_path)


def stepped_ring(frequencies, segment, settle_tau=0.0):
    # a ring that moves to each segment's frequency with time constant settle_tau
    time = np.arange(0, len(frequencies) * segment, 2e-12)
    target = np.repeat(frequencies, int(round(segment / 2e-12)))[:time.size]
    rate = target.copy()
    if settle_tau:
        for index in range(1, rate.size):
            rate[index] = rate[index - 1] + (target[index] - rate[index - 1]) * 2e-12 / settle_tau
    phase = np.cumsum(rate) * 2e-12
    return {"time": time, "v(ck_out)": VDD * (np.sin(2 * np.pi * phase) > 0)}


def test_segment_frequencies_known_answer():
    segment = blocks.CURVE_SETTLE + blocks.CURVE_MEASURE
    wanted = [1.0e9, 0.95e9, 0.88e9, 1.04e9]
    found = blocks.segment_frequencies(stepped_ring(wanted, segment), VDD, len(wanted), segment)
    assert found == pytest.approx(wanted, rel=1e-3)


def test_segment_still_settling_fails():
    segment = blocks.CURVE_SETTLE + blocks.CURVE_MEASURE
    data = stepped_ring([1.0e9, 0.9e9], segment, settle_tau=blocks.CURVE_SETTLE / 2)
    with pytest.raises(ValueError):
        blocks.segment_frequencies(data, VDD, 2, segment)


def test_segment_too_slow_fails():
    segment = blocks.CURVE_SETTLE + blocks.CURVE_MEASURE
    with pytest.raises(ValueError):
        blocks.segment_frequencies(stepped_ring([1.0e9, 0.3e9], segment), VDD, 2, segment)


def preset_wave(tau=0.5e-6, stop_cycles=200):
    period = 1 / blocks.F_REF
    hold = 1032 * period
    changes = {"low": period, "high": period + hold, "mid": period + 2 * hold}
    time = np.arange(0, changes["mid"] + stop_cycles * period, 5e-9)
    target = np.select([time < changes["low"], time < changes["high"], time < changes["mid"]], [0.9, 0.72, 1.08], 0.9)
    vi = target.copy()
    after = time >= changes["mid"]
    vi[after] = 0.9 + 0.18 * np.exp(-(time[after] - changes["mid"]) / tau)
    data = {"time": time, "v(vi)": vi, "v(va)": vi - 0.001, "v(vb)": vi + 0.001, "v(vpre)": target}
    return data, changes, period


def test_preset_settling_known_answer():
    data, changes, period = preset_wave()
    result = blocks.settling(data, changes, period)
    assert result["settled"]["vi"] == pytest.approx(0.9)
    assert result["vi_low"] == pytest.approx(0.72) and result["vi_high"] == pytest.approx(1.08)
    # 64 cycles is 1.28 us, 2.56 time constants
    assert blocks.error_at(result, 64) == pytest.approx(0.18 * np.exp(-2.56), rel=1e-3)
    assert blocks.error_at(result, 0) == pytest.approx(0.18, rel=1e-3)
    # va sits 1 mV below vi throughout, so its error from its own settled value is the same
    assert blocks.error_at(result, 64, "va") == pytest.approx(blocks.error_at(result, 64), abs=1e-9)


def test_preset_release_outside_the_run_fails():
    data, changes, period = preset_wave(stop_cycles=50)
    result = blocks.settling(data, changes, period)
    with pytest.raises(SystemExit):
        blocks.error_at(result, 64)


def test_preset_run_short_of_the_mid_tap_fails():
    data, changes, period = preset_wave()
    short = data["time"] < changes["mid"] - period
    with pytest.raises(ValueError):
        blocks.settling({key: value[short] for key, value in data.items()}, changes, period)


# filter deck

OMEGA = 2 * math.pi * blocks.FILTER_FREQUENCY


def admittance_log(r=60e3, c1=12e-12, c2=0.2e-12, c2_loaded=0.23e-12, gate=23e3, tap=22e3):
    # sources that drive a node read the negative of the admittance, the held vi reads the gate's current
    lines = {
        "y_va": -complex(1 / r, OMEGA * c2),
        "y_vi": -complex(2 / r, OMEGA * c1),
        "y_gate": complex(1 / gate, 1e-9),
        "y_ring": -complex(1 / r, OMEGA * c2_loaded),
        "z_tap": complex(tap, -5.0),
    }
    return "\n".join(f"{key} = {value.real:.9e} {value.imag:.9e}" for key, value in lines.items()) + "\n"


def test_filter_values_known_answer():
    values = blocks.filter_from_log(admittance_log())
    assert values["r_ohm"] == pytest.approx(60e3)
    assert values["c1_f"] == pytest.approx(12e-12)
    assert values["c2_f"] == pytest.approx(0.2e-12)
    assert values["c2_loaded_f"] == pytest.approx(0.23e-12)
    assert values["r_gate_ohm"] == pytest.approx(23e3)
    assert values["r_preset_ohm"] == pytest.approx(22e3)


@pytest.mark.parametrize("log", [
    admittance_log().replace("y_vi", "y_v"),
    admittance_log().replace("z_tap = ", "z_tap = x"),
    admittance_log() + "y_va = 1 2\n",
    admittance_log().replace("y_va = -", "y_va = "),
], ids=["missing", "garbled", "repeated", "sign"])
def test_filter_values_bad_log(log):
    with pytest.raises(SystemExit):
        blocks.filter_from_log(log)


def test_filter_halves_must_agree():
    log = admittance_log()
    bent = log.replace(f"y_vi = {-2 / 60e3:.9e}", f"y_vi = {-2 / 40e3:.9e}")
    assert bent != log
    with pytest.raises(SystemExit):
        blocks.filter_from_log(bent)


# fine steps around the pump's edges

def pwl_points(lines):
    text = " ".join(line.lstrip("+ ") for line in lines if not line.startswith("R"))
    values = [float(item) for item in text.split("pwl(", 1)[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_fine_windows_known_answer():
    lines = blocks.fine_windows("fine", [3e-9, 1e-9], (-0.2e-9, 0.3e-9), 0.1e-9)
    assert lines[0].startswith("Vfine fine 0 pwl(") and lines[-1] == "Rfine fine 0 1k"
    times, levels = pwl_points(lines)
    expected = np.concatenate(([0.0], np.arange(0.8, 1.35, 0.1) * 1e-9, np.arange(2.8, 3.35, 0.1) * 1e-9))
    assert times == pytest.approx(expected, abs=1e-18)
    # a corner at every point inside a window, none between them
    assert list(levels) == [0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("centres", [[1e-9, 1.3e-9], [0.1e-9, 2e-9]], ids=["overlap", "before_zero"])
def test_fine_windows_that_overlap_fail(centres):
    with pytest.raises(SystemExit):
        blocks.fine_windows("fine", centres, (-0.2e-9, 0.3e-9), 0.1e-9)


def lagging_controls(tau, taps=TAPS):
    # controls following each tap change of the gain measure with one time constant
    period = 1 / blocks.F_REF
    hold = (calibration.SKIP_CYCLES + calibration.GAIN_CYCLES) * period
    changes = {"low": period, "high": period + hold, "mid": period + 2 * hold}
    time = np.arange(0, changes["mid"] + 10 * period, 2e-9)
    control = np.full_like(time, taps["mid"])
    for tap, before in (("low", "mid"), ("high", "low")):
        after = time >= changes[tap]
        control[after] = taps[tap] + (taps[before] - taps[tap]) * np.exp(-(time[after] - changes[tap]) / tau)
    return {"time": time, "v(va)": control - 0.002, "v(vb)": control + 0.002}, changes, period


def test_count_shortfall_known_answer():
    tau = 0.5e-6
    data, changes, period = lagging_controls(tau)
    skip = calibration.SKIP_CYCLES * period
    window = calibration.GAIN_CYCLES * period
    # mean lag over each window, 0.18 V into the low tap and 0.36 V into the high tap
    lag = tau / window * np.exp(-skip / tau) * (1 - np.exp(-window / tau))
    expected = (0.18 + 0.36) * lag / 0.36
    assert blocks.count_shortfall(data, changes, TAPS, period) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(0.0266, abs=1e-4)


def test_count_shortfall_of_settled_controls_is_zero():
    data, changes, period = lagging_controls(1e-12)
    assert blocks.count_shortfall(data, changes, TAPS, period) == pytest.approx(0.0, abs=1e-6)


def test_count_shortfall_with_swapped_taps_fails():
    data, changes, period = lagging_controls(0.5e-6)
    swapped = dict(TAPS, low=TAPS["high"], high=TAPS["low"])
    with pytest.raises(ValueError):
        blocks.count_shortfall(data, changes, swapped, period)


def test_controls_that_overshoot_read_negative():
    # controls past each tap read as a long D
    data, changes, period = lagging_controls(0.5e-6, {"mid": 0.9, "low": 0.6, "high": 1.2})
    assert blocks.count_shortfall(data, changes, TAPS, period) < -0.05


def test_count_shortfall_short_run_fails():
    data, changes, period = lagging_controls(0.5e-6)
    short = data["time"] < changes["mid"] - 100 * period
    with pytest.raises(ValueError):
        blocks.count_shortfall({key: value[short] for key, value in data.items()}, changes, TAPS, period)


# pump b start-up

def start_data(up_at=300e-9, dn_at=360e-9, stop=3.1e-6):
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    dual = VDD * np.clip((time - 100e-9) / 2e-9, 0, 1)
    # each side rises over 40 ns to 24.7 uA; sourced current reads negative in the ammeter
    up = 24.7e-6 * np.clip((time - up_at + 40e-9) / 40e-9, 0, 1)
    dn = 24.7e-6 * np.clip((time - dn_at + 40e-9) / 40e-9, 0, 1)
    return {"time": time, "v(dual)": dual, "i(vb_u)": -up, "i(vb_d)": dn}


def test_pump_start_known_answer():
    found = blocks.start_times(start_data(), VDD)
    # 90% of a 40 ns rise falls 4 ns before its end, and dual crosses mid-rail at 101 ns
    assert found["up_s"] == pytest.approx(195e-9, abs=1e-12)
    assert found["dn_s"] == pytest.approx(255e-9, abs=1e-12)
    assert found["start_s"] == found["dn_s"]
    swapped = blocks.start_times(start_data(up_at=360e-9, dn_at=300e-9), VDD)
    assert swapped["start_s"] == swapped["up_s"] == pytest.approx(found["dn_s"])


def test_pump_start_with_the_sign_swapped_fails():
    data = start_data()
    data["i(vb_u)"] = -data["i(vb_u)"]
    with pytest.raises(ValueError, match="never starts"):
        blocks.start_times(data, VDD)


def test_pump_start_that_never_starts_or_lacks_dual_fails():
    data = start_data()
    data["i(vb_d)"] = 0 * data["i(vb_d)"]
    with pytest.raises(ValueError, match="never starts"):
        blocks.start_times(data, VDD)
    data = start_data()
    data["v(dual)"] = 0 * data["v(dual)"]
    with pytest.raises(ValueError, match="dual rises 0 times"):
        blocks.start_times(data, VDD)
    data = start_data()
    del data["i(vb_u)"]
    with pytest.raises(KeyError):
        blocks.start_times(data, VDD)


# runs of one ngspice session

def session(write):
    """A stand-in for ngspice on a deck's control section: the DC pins as altered before each
    analysis go to write(levels, path) for that analysis' data file."""
    def run(deck):
        lines = Path(deck).read_text().splitlines()
        levels = {}
        for line in lines:
            found = re.fullmatch(r"V(\w+) \w+_src 0 ([-0-9.e]+)", line)
            if found:
                levels[found.group(1).lower()] = float(found.group(2))
        for line in lines[lines.index(".control"):]:
            found = re.fullmatch(r"alter v(\w+) dc=([-0-9.e]+)", line)
            if found:
                levels[found.group(1)] = float(found.group(2))
            elif line.startswith("wrdata "):
                write(levels, Path(deck).parent / line.split()[1])
        return ""
    return run


def trim_of(levels):
    return sum(1 << bit for bit in range(6) if levels[f"t{bit}"] > VDD / 2)


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))


def pump_session(levels, path):
    # each pump carries (1 + trim) uA; fallback doubles pump A and turns pump B off
    unit = 1e-6 * (1 + trim_of(levels))
    a = unit * (1 if levels["x2b_a"] > VDD / 2 else 2)
    b = unit if levels["en_b"] > VDD / 2 else 0.0
    data, _, _ = ramp_data(1, lambda v, k: a * np.ones_like(v), lambda v, k: a * np.ones_like(v),
                           lambda v, k: b * np.ones_like(v), lambda v, k: b * np.ones_like(v))
    write_table(path, data)


def test_pump_curve_runs_alter_each_case(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run_ngspice", session(pump_session))
    env = {"vdd": VDD, "dir": tmp_path, "header": tmp_path / "header.spice"}
    cases = [(20, False), (21, True), (5, False)]
    found = blocks.pump_curve_runs(env, tmp_path / "cells.spice", cases, name="pumps")
    for (trim, fallback), (volts, curves) in zip(cases, found):
        pair = curves[0]
        assert volts[0] == pytest.approx(0.35) and volts[-1] == pytest.approx(1.35)
        assert pair["a"]["up"] == pytest.approx((2 if fallback else 1) * 1e-6 * (1 + trim))
        assert pair["b"]["dn"] == pytest.approx(0.0 if fallback else 1e-6 * (1 + trim))
    # a single case is a deck of its own, with no alter
    single = blocks.pump_curves(env, tmp_path / "cells.spice", 20, fallback=True)
    assert single[1][0]["a"]["dn"] == pytest.approx(42e-6)
    assert "\nalter " not in (tmp_path / "pump_fallback_t20.sp").read_text()


def test_pump_curve_runs_missing_or_garbled_run_fails(monkeypatch, tmp_path):
    env = {"vdd": VDD, "dir": tmp_path, "header": tmp_path / "header.spice"}

    def last_missing(levels, path):
        if path.name != "pumps1.dat":
            pump_session(levels, path)

    monkeypatch.setattr(blocks, "run_ngspice", session(last_missing))
    with pytest.raises(SystemExit, match="pumps1.dat: no such file"):
        blocks.pump_curve_runs(env, tmp_path / "cells.spice", [(20, False), (21, True)], name="pumps")

    def garbled(levels, path):
        pump_session(levels, path)
        path.write_text(path.read_text().replace("e-", "x-", 1))

    monkeypatch.setattr(blocks, "run_ngspice", session(garbled))
    env["dir"] = tmp_path / "garbled"
    env["dir"].mkdir()
    with pytest.raises(SystemExit):
        blocks.pump_curve_runs(env, tmp_path / "cells.spice", [(20, False), (21, True)], name="pumps")


def start_session(levels, path):
    # each trim step starts pump B 1 ns later
    trim = trim_of(levels)
    write_table(path, start_data(up_at=300e-9 + 1e-9 * trim, dn_at=360e-9 + 1e-9 * trim, stop=1.1e-6))


def test_pump_start_runs_alter_each_trim(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run_ngspice", session(start_session))
    env = {"vdd": VDD, "dir": tmp_path, "header": tmp_path / "header.spice"}
    found = blocks.pump_start_runs(env, tmp_path / "cells.spice", [20, 3], "starts", run=1.0e-6)
    # as in test_pump_start_known_answer, later by the trim in ns
    for trim in (20, 3):
        assert found[trim]["up_s"] == pytest.approx(195e-9 + 1e-9 * trim, abs=1e-12)
        assert found[trim]["dn_s"] == pytest.approx(255e-9 + 1e-9 * trim, abs=1e-12)
    assert blocks.pump_start(env, tmp_path / "cells.spice", 7, run=1.0e-6)["start_s"] == pytest.approx(262e-9)

    def last_missing(levels, path):
        if path.name != "starts1.dat":
            start_session(levels, path)

    monkeypatch.setattr(blocks, "run_ngspice", session(last_missing))
    env["dir"] = tmp_path / "missing"
    env["dir"].mkdir()
    with pytest.raises(SystemExit, match="starts1.dat: no such file"):
        blocks.pump_start_runs(env, tmp_path / "cells.spice", [20, 3], "starts", run=1.0e-6)


def uneven_ring(frequencies, lengths, settle_tau=0.0):
    # stepped_ring with a length of its own for each segment, and a sample past the last one's end
    step = 2e-12
    counts = [int(round(length / step)) for length in lengths]
    counts[-1] += 1
    target = np.repeat(frequencies, counts)
    rate = target.copy()
    if settle_tau:
        for index in range(1, rate.size):
            rate[index] = rate[index - 1] + (target[index] - rate[index - 1]) * step / settle_tau
    phase = np.cumsum(rate) * step
    return {"time": np.arange(rate.size) * step, "v(ck_out)": VDD * (np.sin(2 * np.pi * phase) > 0)}


CURVE_POINTS = [(0.9, 6e-9, 0.0), (0.72, 18e-9, 10e-9), (0.45, 24e-9, 12e-9), (1.08, 12e-9, 10e-9)]


def test_timed_frequencies_known_answer():
    wanted = [1.0e9, 0.95e9, 0.88e9, 1.04e9]
    data = uneven_ring(wanted, [settle + measure for _, settle, measure in CURVE_POINTS])
    found = blocks.timed_frequencies(data, VDD, CURVE_POINTS)
    assert found[0] is None
    assert found[1:] == pytest.approx(wanted[1:], rel=1e-3)


def test_timed_frequencies_still_settling_fails():
    data = uneven_ring([1.0e9, 0.9e9, 0.88e9, 1.04e9], [6e-9, 28e-9, 36e-9, 22e-9], settle_tau=10e-9)
    with pytest.raises(ValueError, match="settling"):
        blocks.timed_frequencies(data, VDD, CURVE_POINTS)


def test_timed_frequencies_short_run_or_slow_ring_fails():
    data = uneven_ring([1.0e9, 0.95e9, 0.88e9], [6e-9, 28e-9, 36e-9])
    with pytest.raises(ValueError, match="ends before"):
        blocks.timed_frequencies(data, VDD, CURVE_POINTS)
    data = uneven_ring([1.0e9, 0.3e9, 0.88e9, 1.04e9], [6e-9, 28e-9, 36e-9, 22e-9])
    with pytest.raises(ValueError, match="edges"):
        blocks.timed_frequencies(data, VDD, CURVE_POINTS)


def test_band_searches_fetch_extra_settings_with_the_first_round():
    plain, extended = FakeTable(), FakeTable()
    extra = (0, TAPS["high"], TAPS["high"])
    found = blocks.band_searches(None, None, [16, 20], plain)
    with_extra = blocks.band_searches(None, None, [16, 20], extended, extra=[extra])
    assert {ratio: result["band"] for ratio, result in with_extra.items()} == \
        {ratio: result["band"] for ratio, result in found.items()}
    assert extended.batches == plain.batches
    assert extra in extended.found and extra not in plain.found


def test_held_returns_stored_probes_and_runs_none(monkeypatch):
    def no_probe(*args, **kwargs):
        raise AssertionError("held ran a probe")

    monkeypatch.setattr(blocks, "ring_probe", no_probe)
    table = blocks.RingTable(None, None, dict(TAPS))
    table.found[table.key(7, 0.72, 0.72)] = 0.95e9
    table.found[table.key(7, 1.08, 1.08)] = 1.04e9
    held = table.held([(7, 0.7200001, 0.7200001), (7, 0.9, 0.9), (8, 0.72, 0.72), (7, 1.08, 1.08)])
    assert held == {(7, 0.72, 0.72): 0.95e9, (7, 1.08, 1.08): 1.04e9}
    assert table.held([]) == {}
    with pytest.raises(KeyError):
        table(7, 0.9, 0.9)


# ngspice session of the ring probes

def rc_lines(level, ramp="1e-9"):
    return ["rc step", f"Vin in_src 0 pwl(0 0 {ramp} {level})", "R1 in_src out 1k", "C1 out 0 1p"]


def test_ring_session_reads_as_decks_of_their_own(tmp_path):
    session = blocks.RingSession(tmp_path, "rc_session")
    analysis = blocks.transient(10e-12, 10e-9)
    for index, level in enumerate((1.0, 0.5, 1.5)):
        session.run(rc_lines(level), ["v(out)"], analysis, f"session{index}.dat")
        deck = tmp_path / f"alone{index}.sp"
        deck.write_text("\n".join(rc_lines(level) + blocks.control(f"alone{index}_", ["v(out)"], [([], analysis)])
                                  + [".end"]) + "\n")
        spice.run(deck)
    before = blocks.cpu_seconds()
    session.close()
    assert session.process is None and blocks.cpu_seconds() >= before
    for index, level in enumerate((1.0, 0.5, 1.5)):
        alone = (tmp_path / f"alone{index}_0.dat").read_text()
        assert (tmp_path / f"session{index}.dat").read_text() == alone
        # the step has settled through 1 ns of RC by 10 ns
        assert blocks.read(tmp_path / f"session{index}.dat")["v(out)"][-1] == pytest.approx(level, rel=1e-3)


def test_ring_session_refuses_a_deck_beyond_its_pwl_sources(tmp_path):
    session = blocks.RingSession(tmp_path, "rc_session")
    analysis = blocks.transient(10e-12, 2e-9)
    session.run(rc_lines(1.0), ["v(out)"], analysis, "first.dat")
    with pytest.raises(SystemExit, match="more than its PWL sources"):
        session.run([line.replace("1k", "2k") for line in rc_lines(1.0)], ["v(out)"], analysis, "second.dat")
    with pytest.raises(SystemExit, match="does not fit"):
        session.run(rc_lines(1.0) + ["C2 in_src 0 1p"], ["v(out)"], analysis, "second.dat")
    session.close()


def test_ring_session_fails_on_an_ngspice_error(tmp_path):
    session = blocks.RingSession(tmp_path, "rc_session")
    with pytest.raises(SystemExit, match="ngspice failed on run 1"):
        session.run(rc_lines(1.0), ["v(out)"], "tran 10e-12 2e-9 0 no_step", "first.dat")
    session.close()


def test_ring_table_gives_each_worker_and_ratio_its_session(monkeypatch, tmp_path):
    used = []

    def probe(env, cells, settings, name, ratio=20, session=None):
        used.append((name, ratio, session))
        return [1e9] * len(settings)

    monkeypatch.setattr(blocks, "ring_probe", probe)
    closed = []
    monkeypatch.setattr(blocks.RingSession, "close", lambda self: closed.append(self.name))
    table = blocks.RingTable({"dir": tmp_path}, None, dict(TAPS), workers=2, sessions=True)
    table.fetch([(7, 0.9, 0.9)])
    table.fetch([(8, 0.9, 0.9), (9, 0.9, 0.9)])
    table.fetch([(10, 0.72, 0.72)], ratio=16)
    sessions = {name: session for name, _, session in used}
    assert sessions["probe_0"] is sessions["probe_1_0"] is not sessions["probe_1_1"]
    assert sessions["probe_2"] not in (sessions["probe_0"], sessions["probe_1_1"])
    assert [(name, ratio) for name, ratio, _ in used] == [("probe_0", 20), ("probe_1_0", 20), ("probe_1_1", 20),
                                                          ("probe_2", 16)]
    table.close()
    assert sorted(closed) == ["probe_session_n16_0", "probe_session_n20_0", "probe_session_n20_1"]
    # without sessions every probe is a deck of its own
    used.clear()
    blocks.RingTable({"dir": tmp_path}, None, dict(TAPS)).fetch([(7, 0.9, 0.9)])
    assert used[0][2] is None


def test_pump_nodesets_copy_sample_zero_to_every_sample():
    state = {"pfix_s0": 0.61, "xbias_s0.core_n": 0.79, "xcp_a_s0.tail": 0.2, "up": 1.71, "vout": 0.35}
    lines = blocks.pump_nodesets(state, 3)
    assert ".nodeset v(xbias_s2.core_n)=0.79" in lines
    assert ".nodeset v(xcp_a_s1.tail)=0.2" in lines
    assert ".nodeset v(pfix_s0)=0.61" in lines and ".nodeset v(pfix_s2)=0.61" in lines
    assert lines.count(".nodeset v(up)=1.71") == 1
    assert not any("vout" in line for line in lines)
    assert len(lines) == 10


def test_read_pump_state_known_answer_and_failures():
    log = "xbias_s0.core_n = 7.894190e-01\nicp_s0 = 5.718050e-01\nup_src = 1.71\nvout = 0.35\nxcp_a_s0#int = 3\n"
    state = blocks.read_pump_state(log)
    assert state == {"xbias_s0.core_n": pytest.approx(0.789419), "icp_s0": pytest.approx(0.571805)}
    with pytest.raises(ValueError):
        blocks.read_pump_state(log.replace("5.718050e-01", "nan"))
    with pytest.raises(ValueError):
        blocks.read_pump_state(log.replace("7.894190e-01", "7.89x"))
    with pytest.raises(ValueError):
        blocks.read_pump_state("up = 1.71\n")
