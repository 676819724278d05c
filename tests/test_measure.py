import math
from pathlib import Path

import numpy as np
import pytest

from daltwin.measure import (
    average_power,
    crossings,
    frequency,
    phase_errors,
    read_wrdata,
    spur_dbc,
    static_phase_error,
    wander,
    worst,
)

# rc_step.txt is ngspice wrdata (numdgt=12) of a 0 to 1.8 V pulse with 1 ns delay,
# 100 ps edges and 4 ns period, driven through 1 kOhm into 1 pF
CASES = Path(__file__).parent / "cases"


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


def test_worst():
    assert worst([1.0, 3.0, 2.0]) == 3.0
    assert worst([3.0, 1.0, 2.0]) == 3.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([3.0, 1.0, 2.0], "min") == 1.0
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])
