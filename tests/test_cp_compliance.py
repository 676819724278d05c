import numpy as np
import pytest

import cp_compliance

MID = 0.855
VOLTS = np.arange(0.35, 1.3501, 0.025)


def flat_then_falling(top):
    # 20 uA up to 1.2 V, then a straight fall to top at 1.35 V
    return np.where(VOLTS <= 1.2, 20e-6, 20e-6 + (top - 20e-6) * (VOLTS - 1.2) / 0.15)


def test_deviation_known_answer():
    at_mid, found = cp_compliance.deviation(VOLTS, flat_then_falling(16e-6), MID, 0.35, 1.35)
    assert at_mid == pytest.approx(20e-6)
    assert found == pytest.approx(20.0, rel=1e-6)


def test_deviation_sees_a_doubled_current():
    current = np.where(VOLTS < 0.4, 40e-6, 20e-6)
    _, found = cp_compliance.deviation(VOLTS, current, MID, 0.35, 1.35)
    assert found == pytest.approx(100.0)


def ends(low, high):
    # 20 uA inside, low below 0.4 V and high above 1.3 V
    return np.where(VOLTS < 0.4, low, np.where(VOLTS > 1.3, high, 20e-6))


def test_deviation_takes_the_worse_end_in_both_orders():
    _, low_worse = cp_compliance.deviation(VOLTS, ends(17e-6, 19e-6), MID, 0.35, 1.35)
    _, high_worse = cp_compliance.deviation(VOLTS, ends(19e-6, 17e-6), MID, 0.35, 1.35)
    assert low_worse == pytest.approx(15.0)
    assert high_worse == pytest.approx(15.0)
    _, rising = cp_compliance.deviation(VOLTS, ends(19e-6, 23e-6), MID, 0.35, 1.35)
    assert rising == pytest.approx(15.0)


def test_deviation_narrow_range_leaves_the_low_end_out():
    current = np.where(VOLTS < 0.44, 10e-6, 20e-6)
    _, wide = cp_compliance.deviation(VOLTS, current, MID, 0.35, 1.35)
    _, narrow = cp_compliance.deviation(VOLTS, current, MID, 0.45, 1.35)
    assert wide == pytest.approx(50.0)
    assert narrow == pytest.approx(0.0)


def test_deviation_mid_is_interpolated():
    current = 20e-6 * (1 + 0.1 * (VOLTS - 0.85))
    at_mid, _ = cp_compliance.deviation(VOLTS, current, MID, 0.35, 1.35)
    assert at_mid == pytest.approx(20e-6 * (1 + 0.1 * 0.005))


def test_deviation_of_a_reversed_current_fails():
    with pytest.raises(ValueError):
        cp_compliance.deviation(VOLTS, -flat_then_falling(16e-6), MID, 0.35, 1.35)


def test_deviation_short_sweep_fails():
    inside = VOLTS < 1.3
    with pytest.raises(ValueError):
        cp_compliance.deviation(VOLTS[inside], flat_then_falling(16e-6)[inside], MID, 0.35, 1.35)


def test_worst_in_both_orders():
    assert cp_compliance.worst({"up t38x2": 12.0, "dn t38x2": 3.0}) == ("up t38x2", 12.0)
    assert cp_compliance.worst({"dn t38x2": 3.0, "up t38x2": 12.0}) == ("up t38x2", 12.0)
    with pytest.raises(ValueError):
        cp_compliance.worst({})


def write(path, text):
    path.write_text(text)
    return path


def test_sweep_is_read(tmp_path):
    path = write(tmp_path / "up.txt", " v-sweep i(vout)\n 3.5e-01 2.0e-05\n 3.75e-01 2.1e-05\n")
    volts, current = cp_compliance.read_sweep(path)
    assert list(volts) == [0.35, 0.375]
    assert list(current) == [2.0e-5, 2.1e-5]


def test_sweep_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        cp_compliance.read_sweep(tmp_path / "absent.txt")


def test_sweep_garbled_fails(tmp_path):
    for text in [" v-sweep i(vout)\n 0.35 2e-5\n 0.375 x\n",
                 " v-sweep i(vout)\n 0.35 2e-5\n 0.375\n",
                 " v-sweep i(vout)\n 0.375 2e-5\n 0.35 2e-5\n",
                 " v-sweep i(vout) i(vdd)\n 0.35 2e-5 1\n 0.375 2e-5 1\n",
                 " v-sweep i(vout)\n 0.35 2e-5\n 0.375 nan\n",
                 ""]:
        with pytest.raises(ValueError):
            cp_compliance.read_sweep(write(tmp_path / "bad.txt", text))
