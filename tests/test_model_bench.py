from pathlib import Path

import numpy as np
import pytest

import model
from daltwin.model import ParameterError, load_params

VDD = 1.8


def pulse_wave(time, start, width):
    return VDD * np.clip((time - start) / 10e-12 + 0.5, 0, 1) * np.clip((start + width - time) / 10e-12 + 0.5, 0, 1)


def pfd_data(up_start, up_width, dn_start, dn_width, stop=None):
    period = model.PERIOD
    stop = stop or 3.4 * period
    time = np.arange(0, stop, 2e-12)
    edges = np.arange(0.1 * period, stop, period)
    ref = sum(pulse_wave(time, edge, 0.5 * period) for edge in edges)
    up = sum(pulse_wave(time, edge + up_start, up_width) for edge in edges)
    dn = sum(pulse_wave(time, edge + dn_start, dn_width) for edge in edges)
    # 1 uA of net up current during the up pulse alone
    current = -1e-6 * (up / VDD) * (1 - dn / VDD)
    return {"time": time, "v(ref)": ref, "v(up)": up, "v(dn)": dn, "i(vout)": current}


def test_pfd_timing_known_answer():
    found = model.pfd_timing(pfd_data(50e-12, 300e-12, 80e-12, 270e-12), VDD)
    assert found["up_s"] == pytest.approx(300e-12, abs=1e-12)
    assert found["dn_s"] == pytest.approx(270e-12, abs=1e-12)
    assert found["overlap_s"] == pytest.approx(270e-12, abs=1e-12)
    assert found["charge_c"] == pytest.approx(1e-6 * 30e-12, rel=0.05)


def test_pfd_timing_with_down_first():
    found = model.pfd_timing(pfd_data(80e-12, 270e-12, 50e-12, 300e-12), VDD)
    assert found["up_s"] == pytest.approx(270e-12, abs=1e-12)
    assert found["dn_s"] == pytest.approx(300e-12, abs=1e-12)
    assert found["overlap_s"] == pytest.approx(270e-12, abs=1e-12)


def test_pfd_timing_missing_pulse_fails():
    data = pfd_data(50e-12, 300e-12, 80e-12, 270e-12)
    data["v(dn)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        model.pfd_timing(data, VDD)


def test_divider_delay_known_answer():
    clock = np.arange(0, 100e-9, 1e-9) + 0.25e-9
    out = np.array([20.55e-9, 40.55e-9, 60.55e-9])
    assert model.delay_from_edges(clock, out) == pytest.approx(0.3e-9)
    with pytest.raises(ValueError):
        model.delay_from_edges(clock, [0.1e-9])


@pytest.mark.parametrize("values, expected", [
    ([2.9, 3.4, 3.1], 3.4),
    ([3.4, 2.9, 3.1], 3.4),
    ([2.2, 3.7, 3.0], 2.2),
    ([3.7, 2.2, 3.0], 2.2),
    ([1.8, 3.95, 3.0], 1.8),
    ([3.95, 4.3, 3.0], 4.3),
])
def test_bw_worst_is_nearest_an_edge(values, expected):
    assert model.bw_worst(values) == pytest.approx(expected)


def test_bw_worst_missing_fails():
    with pytest.raises(SystemExit):
        model.bw_worst([])
    with pytest.raises(SystemExit):
        model.bw_worst([3.0, float("nan")])


def test_deviation_known_answer():
    volts = np.linspace(0.35, 1.35, 21)
    current = 17e-6 * (1 + 0.1 * (volts - 0.85))
    assert model.deviation(volts, current) == pytest.approx(0.05)


def test_curve_steps_go_down_then_up():
    assert model.curve_steps({"low": 0.72, "mid": 0.9, "high": 1.08}) == [0.72, 0.45, 1.08, 1.35]


TAPS = {"mid": 0.900268, "low": 0.720214, "high": 1.08032}


def ring_hz(volts):
    # ring at 1.0 GHz plus 100 MHz per volt
    return 1.0e9 * (1 + 0.1 * (volts - 0.9))


def probed_table(held):
    """A ring table holding probes of band 7 at the named taps, and band 6 at every tap."""
    table = model.blocks.RingTable(None, None, TAPS)
    for band, taps in ((7, held), (6, TAPS)):
        for tap in taps:
            table.found[table.key(band, TAPS[tap], TAPS[tap])] = ring_hz(TAPS[tap]) * (1 + 0.001 * band)
    return table


def ring_with(monkeypatch, table, band, offset=-0.002):
    # the curve run reads the ring 0.2% low, so every value shows whether it was run or held
    asked = []

    def curve_run(env, cells, band, points, name):
        asked.append(points)
        return [None if measure <= 0 else ring_hz(volts) * (1 + offset) for volts, _, measure in points]

    def no_probe(*args, **kwargs):
        raise AssertionError("the curve ran a probe")

    monkeypatch.setattr(model.blocks, "ring_curve_timed", curve_run)
    monkeypatch.setattr(model.blocks, "ring_probe", no_probe)
    volts, hz = model.ring_curve({}, None, band, table)
    return volts, hz, asked[0]


def test_ring_curve_runs_only_the_ends_where_every_tap_is_held(monkeypatch):
    volts, hz, points = ring_with(monkeypatch, probed_table(TAPS), 7)
    assert points == [(TAPS["mid"], model.CURVE_START, 0.0), (0.45, *model.CURVE_TIMES["bottom"]),
                      (1.35, *model.CURVE_TIMES["top"])]
    assert list(volts) == [0.45, TAPS["low"], TAPS["mid"], TAPS["high"], 1.35]
    assert list(hz[1:4]) == [ring_hz(TAPS[tap]) * 1.007 for tap in ("low", "mid", "high")]
    assert hz[0] == pytest.approx(ring_hz(0.45) * 0.998)
    assert hz[4] == pytest.approx(ring_hz(1.35) * 0.998)


def test_ring_curve_runs_every_point_without_probes(monkeypatch):
    volts, hz, points = ring_with(monkeypatch, probed_table({}), 7)
    assert points == [(TAPS["mid"], *model.CURVE_TIMES["mid"]), (TAPS["low"], *model.CURVE_TIMES["low"]),
                      (0.45, *model.CURVE_TIMES["bottom"]), (TAPS["high"], *model.CURVE_TIMES["high"]),
                      (1.35, *model.CURVE_TIMES["top"])]
    assert hz == pytest.approx(ring_hz(volts) * 0.998)


@pytest.mark.parametrize("held, run", [
    ({"mid"}, ["mid", "low", "bottom", "high", "top"]),
    ({"mid", "low"}, ["mid", "bottom", "high", "top"]),
    ({"mid", "high"}, ["mid", "low", "bottom", "top"]),
    ({"low", "high"}, ["mid", "bottom", "top"]),
])
def test_ring_curve_runs_the_taps_it_lacks(monkeypatch, held, run):
    volts, hz, points = ring_with(monkeypatch, probed_table(held), 7)
    volts_of = model.curve_volts(TAPS)
    assert [point[0] for point in points] == [volts_of[name] for name in run]
    # the start is measured only where the mid tap was not probed
    assert (points[0][2] > 0) == ("mid" not in held)
    for name in ("mid", "low", "high"):
        scale = 1.007 if name in held else 0.998
        assert hz[list(volts).index(volts_of[name])] == pytest.approx(ring_hz(volts_of[name]) * scale)


def test_curve_values_missing_a_point_fail():
    held = {"mid": 1.0e9, "low": 0.98e9, "high": 1.02e9}
    points = model.curve_run_points(TAPS, held)
    assert model.curve_values(points, [None, 0.95e9, 1.03e9], held) == [1.0e9, 0.98e9, 0.95e9, 1.02e9, 1.03e9]
    # a run that reads nothing where it measured must stop the bench, not leave a zero
    with pytest.raises(SystemExit, match="bottom"):
        model.curve_values(points, [None, None, 1.03e9], held)
    # a tap left out of the run must be in the table
    with pytest.raises(SystemExit, match="low"):
        model.curve_values(points, [None, 0.95e9, 1.03e9], {"mid": 1.0e9, "high": 1.02e9})


def fake_found():
    return {
        "lf": {"r_ohm": 60e3, "c1_f": 12e-12, "c2_loaded_f": 0.23e-12, "r_gate_ohm": 23e3, "r_preset_ohm": 22e3},
        "pfd": {"up_s": 280e-12, "dn_s": 290e-12},
        "divider": {"delay": {20: 0.42e-9}, "counts": {20: {"skew_ps": -4.6}}},
        "release": {"tap": 0.9, "va": 0.914, "vb": 0.914, "vi": 0.92},
        "edge_gain": 0.69,
        "pump_start": {20: {"up_s": 0.2e-6, "dn_s": 0.3e-6, "start_s": 0.3e-6}},
    }


def fake_pumps(icp=19e-6):
    volts = np.round(np.arange(0.35, 1.3501, 0.05), 6)
    flat = icp * np.ones_like(volts)
    pair = {pump: {"up": flat.copy(), "dn": flat.copy()} for pump in ("a", "b")}
    return volts, [pair]


def test_channel_params_round_trip(tmp_path):
    env = {"vdd": VDD, "duty": 0.505}
    ring = (np.array([0.45, 0.72, 0.9, 1.08, 1.35]), np.array([0.88e9, 0.95e9, 1.0e9, 1.04e9, 1.07e9]))
    table = model.channel_params("tt", 20, "dual", env, ring, fake_pumps(), {"a_b": 0.04, "up_dn": 0.02}, fake_found())
    # pump A up by half the A-against-B mismatch and pump B down by half
    assert table["pump_up_a"][0] == pytest.approx(19e-6 * 1.02)
    assert table["pump_up_b"][0] == pytest.approx(19e-6 * 0.98)
    assert table["pump_dn_a"][0] == pytest.approx(19e-6)
    assert table["reset_width_s"] == pytest.approx(285e-12)
    path = tmp_path / "dual.toml"
    model.write_params(path, table)
    params = load_params(path)
    assert params.n == 20 and params.mode == "dual"
    assert params.release_vi == pytest.approx(0.92)
    assert params.skew_s == pytest.approx(-4.6e-12)
    assert params.pump_edge_gain == pytest.approx(0.69)
    assert params.pump_b_up_start_s == pytest.approx(0.2e-6)
    assert params.pump_b_dn_start_s == pytest.approx(0.3e-6)

    table = model.channel_params("tt", 20, "fallback", env, ring, fake_pumps(38e-6), {"a_b": 0.04, "up_dn": 0.02},
                                 fake_found())
    assert table["pump_up_a"][0] == pytest.approx(38e-6 * 1.02)
    assert table["icp_b"] == 0
    model.write_params(path, table)
    assert load_params(path).mode == "fallback"


def test_updn_three_sigma_known_answer():
    volts = np.linspace(0.35, 1.35, 21)
    shares = [0.02, -0.02, 0.04, -0.04]
    curves = [{"a": {"up": (1 + share / 2) * 17e-6 * np.ones_like(volts),
                     "dn": (1 - share / 2) * 17e-6 * np.ones_like(volts)}} for share in shares]
    assert model.updn_three_sigma(volts, curves, 0.9) == pytest.approx(3 * np.std(shares, ddof=1))


def test_run_model_fails_on_a_missing_figure(tmp_path):
    # fallback at 400 uA has no -3 dB point below Nyquist, and the bench must stop on it
    case = Path(__file__).parent / "cases" / "model_dual_200ua.toml"
    path = tmp_path / "fallback.toml"
    path.write_text(case.read_text().replace('mode = "dual"', 'mode = "fallback"')
                    .replace("icp_a = 200e-6", "icp_a = 400e-6"))
    with pytest.raises(ParameterError, match="no -3 dB point"):
        model.run_model(path, False)


def test_channel_params_without_start_up(tmp_path):
    env = {"vdd": VDD, "duty": 0.505}
    ring = (np.array([0.45, 0.72, 0.9, 1.08, 1.35]), np.array([0.88e9, 0.95e9, 1.0e9, 1.04e9, 1.07e9]))
    found = {key: value for key, value in fake_found().items() if key != "pump_start"}
    table = model.channel_params("tt", 20, "dual", env, ring, fake_pumps(), {"a_b": 0.04, "up_dn": 0.02}, found,
                                 tag="cold_to_hot")
    assert table["name"] == "tt_n20_dual_cold_to_hot"
    assert "pump_b_up_start_s" not in table and "pump_b_dn_start_s" not in table
    path = tmp_path / "swing.toml"
    model.write_params(path, table)
    assert load_params(path).pump_b_up_start_s == 0.0


def calibration_at(bands, trims):
    return {"bands": dict(zip(model.RATIOS, bands)),
            "gains": {ratio: {"trim": trim} for ratio, trim in zip(model.RATIOS, trims)}}


def two_ends():
    return {"cold": calibration_at((16, 13, 10), (11, 12, 12)), "hot": calibration_at((14, 11, 8), (16, 17, 17))}


def test_swing_cases_take_band_and_trim_from_the_calibrated_end():
    cases = model.swing_cases(two_ends())
    assert len(cases) == 12
    assert cases[(20, "dual", "cold", "hot")] == {"band": 10, "trim": 12}
    assert cases[(20, "fallback", "cold", "hot")] == {"band": 10, "trim": 12}
    assert cases[(16, "dual", "hot", "cold")] == {"band": 14, "trim": 16}
    assert cases[(18, "fallback", "hot", "cold")] == {"band": 11, "trim": 17}
    assert {(first, other) for _, _, first, other in cases} == {("cold", "hot"), ("hot", "cold")}


def test_swing_cases_missing_end_or_ratio_fails():
    ends = two_ends()
    del ends["hot"]
    with pytest.raises(SystemExit):
        model.swing_cases(ends)
    ends = two_ends()
    del ends["cold"]["bands"][18]
    with pytest.raises(SystemExit):
        model.swing_cases(ends)
    ends = two_ends()
    ends["hot"]["gains"][16]["trim"] = None
    with pytest.raises(SystemExit):
        model.swing_cases(ends)


def test_case_name():
    assert model.case_name((20, "dual", "cold", "hot")) == "bw_swing_dual_n20_cold_to_hot_mhz"


def swing_values(cases, low_key, low):
    values = {key: 3.0 + 0.05 * index for index, key in enumerate(cases)}
    values[low_key] = low
    return values


def swing_figure(lines):
    found = [line for line in lines if line.startswith("bw_swing_mhz = ")]
    assert len(found) == 1
    return float(found[0].split("=")[1])


@pytest.mark.parametrize("key, value", [
    ((16, "fallback", "cold", "hot"), 2.1),
    ((20, "dual", "hot", "cold"), 2.1),
    ((18, "dual", "cold", "hot"), 4.2),
    ((16, "fallback", "hot", "cold"), 1.7),
])
def test_swing_lines_pick_the_case_nearest_a_bound_either_way(key, value):
    cases = model.swing_cases(two_ends())
    values = swing_values(cases, key, value)
    lines = model.swing_lines(cases, values, {})
    assert len(lines) == 13
    assert f"{model.case_name(key)} = {value:.4f}" in lines
    assert swing_figure(lines) == pytest.approx(value)
    backwards = dict(reversed(list(cases.items())))
    assert swing_figure(model.swing_lines(backwards, dict(reversed(list(values.items()))), {})) == pytest.approx(value)


def test_swing_lines_far_outside_beats_near_a_bound():
    cases = model.swing_cases(two_ends())
    values = swing_values(cases, (16, "dual", "cold", "hot"), 0.77)
    values[(20, "fallback", "hot", "cold")] = 10.7
    assert swing_figure(model.swing_lines(cases, values, {})) == pytest.approx(10.7)
    values[(20, "fallback", "hot", "cold")] = 4.5
    assert swing_figure(model.swing_lines(cases, values, {})) == pytest.approx(0.77)


def test_swing_lines_without_lock_give_no_figure():
    cases = model.swing_cases(two_ends())
    key = (20, "dual", "cold", "hot")
    values = swing_values(cases, key, 2.5)
    del values[key]
    lines = model.swing_lines(cases, values, {key: "the ring curve does not reach 1 GHz"})
    assert not any(line.startswith("bw_swing_mhz =") for line in lines)
    assert "bw_swing_dual_n20_cold_to_hot_mhz has no value: the ring curve does not reach 1 GHz" in lines
    assert not any(line.startswith("bw_swing_dual_n20_cold_to_hot_mhz =") for line in lines)


def test_swing_lines_missing_case_fails():
    cases = model.swing_cases(two_ends())
    values = swing_values(cases, (20, "dual", "cold", "hot"), 2.5)
    del values[(18, "fallback", "hot", "cold")]
    with pytest.raises(SystemExit, match="bw_swing_fallback_n18_hot_to_cold_mhz"):
        model.swing_lines(cases, values, {})
    values = swing_values(cases, (20, "dual", "cold", "hot"), float("nan"))
    with pytest.raises(SystemExit):
        model.swing_lines(cases, values, {})


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    assert model.header_temperature(header) == 125.0
    header.write_text("* ss\n.temp 125\n.temp -40\n")
    with pytest.raises(SystemExit):
        model.header_temperature(header)
    header.write_text("* ss\n.temp hot\n")
    with pytest.raises(SystemExit):
        model.header_temperature(header)
    with pytest.raises(SystemExit):
        model.header_temperature(tmp_path / "none.spice")


def test_end_environment_has_its_own_folder_and_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    env = {"header": header, "dir": tmp_path, "vdd": VDD, "corner": "tt"}
    cold = model.end_environment(env, "cold", -40.0)
    assert cold["dir"] == tmp_path / "cold" and cold["dir"].is_dir()
    assert model.header_temperature(cold["header"]) == -40.0
    assert env["header"] == header and model.header_temperature(header) == 27.0


def test_swing_curves_run_each_band_on_the_other_end():
    ends = two_ends()
    needed = model.swing_curves(model.swing_cases(ends), ends, {"bands": {}}, {9, 12, 15})
    assert needed == {("hot", 16): ends["hot"], ("hot", 13): ends["hot"], ("hot", 10): ends["hot"],
                      ("cold", 14): ends["cold"], ("cold", 11): ends["cold"], ("cold", 8): ends["cold"]}
    assert all(needed[key] is ends[key[0]] for key in needed)


def test_swing_curves_reuse_the_corner_at_its_own_end():
    # the corner at 125 C is the hot end; its own curves are bands 15, 12 and 9
    ends = two_ends()
    ends["hot"]["bands"] = {16: 15, 18: 12, 20: 9}
    corner = ends["hot"]
    needed = model.swing_curves(model.swing_cases(ends), ends, corner, {15, 12, 9})
    assert set(needed) == {("hot", 16), ("hot", 13), ("hot", 10), ("cold", 15), ("cold", 12), ("cold", 9)}
    assert all(needed[("hot", band)] is corner for band in (16, 13, 10))
    assert all(needed[("cold", band)] is ends["cold"] for band in (15, 12, 9))

    # band 12 chosen cold is a corner curve already
    ends["cold"]["bands"][18] = 12
    needed = model.swing_curves(model.swing_cases(ends), ends, corner, {15, 12, 9})
    assert needed[("hot", 12)] is None
    assert needed[("hot", 16)] is corner


def test_pump_curve_set_pairs_each_run_with_its_trim_and_mode(monkeypatch):
    asked = []

    def runs(env, cells, cases, name):
        asked.append((list(cases), name))
        return [f"run {index}" for index in range(len(cases))]

    monkeypatch.setattr(model.blocks, "pump_curve_runs", runs)
    found = model.pump_curve_set({}, None, [20, 17], "pumps")
    assert asked == [([(20, False), (20, True), (17, False), (17, True)], "pumps")]
    assert found == {(20, False): "run 0", (20, True): "run 1", (17, False): "run 2", (17, True): "run 3"}
    # no trim runs nothing
    assert model.pump_curve_set({}, None, [], "pumps") == {} and len(asked) == 1
