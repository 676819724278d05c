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
