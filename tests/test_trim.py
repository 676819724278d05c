import numpy as np
import pytest

import trim

VDD = 1.8
HOLD = 1e-6


def waveform(line):
    # times and levels of a source line that ends in pwl(...)
    values = [float(field) for field in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(line, when):
    times, levels = waveform(line)
    return np.interp(when, times, levels)


def test_pwl_holds_each_level_and_steps_at_the_hold_end():
    line = "V x 0 " + trim.pwl([0.0, VDD, VDD, 0.0], HOLD)
    for index, level in enumerate([0.0, VDD, VDD, 0.0]):
        assert level_at(line, (index + 0.5) * HOLD) == pytest.approx(level)
        assert level_at(line, (index + 1) * HOLD) == pytest.approx(level)
    assert level_at(line, HOLD + trim.EDGE / 2) == pytest.approx(VDD / 2)


def test_deck_steps_every_code_with_up_then_down(tmp_path):
    env = {"header": tmp_path / "header.spice", "vdd": VDD}
    lines = trim.deck(env, tmp_path / "cells.spice", "dual", hold=HOLD)
    source = {line.split()[0]: line for line in lines if line.startswith("V") and "pwl(" in line}
    for code in (0, 1, 16, 31, 32, 63):
        for half, side in ((0, "up"), (1, "dn")):
            when = (2 * code + half + 0.5) * HOLD
            found = sum(1 << bit for bit in range(6) if level_at(source[f"Vt{bit}"], when) > VDD / 2)
            assert found == code
            assert (level_at(source["Vup"], when) > VDD / 2) == (side == "up")
            assert (level_at(source["Vdn"], when) > VDD / 2) == (side == "dn")
            assert level_at(source["Vupb"], when) + level_at(source["Vup"], when) == pytest.approx(VDD)
    assert any(line.startswith("tran") and f"{128 * HOLD:.6e}" in line for line in lines)


@pytest.mark.parametrize("mode, level", [("dual", VDD), ("fallback", 0.0)])
def test_deck_mode_pins(tmp_path, mode, level):
    env = {"header": tmp_path / "header.spice", "vdd": VDD}
    lines = trim.deck(env, tmp_path / "cells.spice", mode, hold=HOLD)
    assert f"Vx2b_a x2b_a_src 0 {level}" in lines
    assert f"Ven_b en_b_src 0 {level}" in lines


def staircase_run(up, down, tau=20e-9, step=5e-9):
    # ammeter currents of a pump that settles exponentially after every switch, up reading negative
    time = np.arange(0, 2 * len(up) * HOLD + step / 2, step)
    targets = np.ravel(np.column_stack([-np.asarray(up), np.asarray(down)]))
    current = np.zeros_like(time)
    for index, target in enumerate(targets):
        start = index * HOLD
        inside = (time >= start) & (time <= start + HOLD)
        previous = targets[index - 1] if index else 0.0
        current[inside] = target + (previous - target) * np.exp(-(time[inside] - start) / tau)
    return {"time": time, "i(va_s0)": current, "i(vb_s0)": 0.5 * current}


def test_readings_of_a_known_staircase():
    up = 1e-6 * (1 + np.arange(64))
    down = 1.02e-6 * (1 + np.arange(64))
    found, moved = trim.readings(staircase_run(up, down), 64, HOLD)
    assert found[("a", "up")] == pytest.approx(up, rel=1e-6)
    assert found[("a", "dn")] == pytest.approx(down, rel=1e-6)
    assert found[("b", "up")] == pytest.approx(0.5 * up, rel=1e-6)
    assert np.max(np.abs(moved[("a", "up")])) < 1e-12


def test_readings_see_slow_settling():
    up = 1e-6 * (1 + np.arange(64))
    _, moved = trim.readings(staircase_run(up, up, tau=300e-9), 64, HOLD)
    assert np.max(np.abs(moved[("a", "up")])) > 0.02e-6


def test_readings_bad_input():
    data = staircase_run(1e-6 * (1 + np.arange(64)), 1e-6 * (1 + np.arange(64)))
    with pytest.raises(ValueError):
        trim.readings({key: value for key, value in data.items() if key != "i(vb_s0)"}, 64, HOLD)
    short = data["time"] < 100 * HOLD
    with pytest.raises(ValueError):
        trim.readings({key: value[short] for key, value in data.items()}, 64, HOLD)
    with pytest.raises(ValueError):
        trim.readings(data, 65, HOLD)

