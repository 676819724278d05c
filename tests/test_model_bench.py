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


class CurveTable:
    """Probes of the band search, by band at the mid tap only."""

    taps = {"mid": 0.9, "low": 0.72, "high": 1.08}

    def __init__(self, mids):
        self.mids = mids

    def missing(self, wanted):
        return [key for key in wanted if key[0] not in self.mids]

    def tap(self, band, tap):
        assert tap == "mid"
        return self.mids[band]


def ring_with(monkeypatch, table, band):
    # ring at 1.0 GHz plus 100 MHz per volt, read 0.2% low wherever the curve run measures it
    asked = []

    def curve_run(env, cells, band, points, name):
        asked.append(points)
        return [None if measure <= 0 else 0.998e9 * (1 + 0.1 * (volts - 0.9)) for volts, _, measure in points]

    monkeypatch.setattr(model.blocks, "ring_curve_timed", curve_run)
    volts, hz = model.ring_curve({}, None, band, table)
    return volts, hz, asked[0]


def test_ring_curve_takes_the_mid_tap_from_the_search(monkeypatch):
    volts, hz, points = ring_with(monkeypatch, CurveTable({7: 1.0e9}), 7)
    assert points[0][2] == 0 and points[0][1] == model.CURVE_START
    assert list(volts) == [0.45, 0.72, 0.9, 1.08, 1.35]
    assert hz[2] == 1.0e9
    assert hz[0] == pytest.approx(0.998e9 * (1 - 0.045))


def test_ring_curve_measures_the_mid_tap_without_a_probe(monkeypatch):
    volts, hz, points = ring_with(monkeypatch, CurveTable({6: 1.0e9}), 7)
    assert points[0][2] > 0
    assert hz[2] == pytest.approx(0.998e9)
    assert [point[0] for point in points] == [0.9, 0.72, 0.45, 1.08, 1.35]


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
