import pytest

import preset_gates


def gate_log(gates=None, taps=None, leaks=None):
    # admittances in S, tap impedances in Ohm and leakage in A, as the deck echoes them
    gates = gates or {(node, tap): 1e-4 for node in preset_gates.NODES for tap in ("mid", "low", "high")}
    taps = taps or {"mid": 22e3, "low": 20e3, "high": 23e3}
    leaks = leaks or {(node, end): 1e-12 for node in preset_gates.NODES for end in ("low", "high")}
    lines = []
    for tap, volts in (("mid", 0.9), ("low", 0.72), ("high", 1.08)):
        lines.append(f"tap_{tap} = {volts}")
        lines.append(f"z_tap_{tap} = {taps[tap]}")
        lines += [f"y_{node}_{tap} = {gates[(node, tap)]}" for node in preset_gates.NODES]
    lines += [f"leak_{node}_{end} = {leaks[(node, end)]}" for end in ("low", "high") for node in preset_gates.NODES]
    return "\n".join(lines) + "\n"


def test_known_answer():
    gates = {(node, tap): 1e-4 for node in preset_gates.NODES for tap in ("mid", "low", "high")}
    gates[("vi", "high")] = 2.5e-7
    found = preset_gates.figures(gate_log(gates))
    assert found["gate_va_mid_kohm"] == pytest.approx(10.0)
    assert found["gate_vi_high_kohm"] == pytest.approx(4000.0)
    assert found["gate_worst_kohm"] == pytest.approx(4000.0)
    assert found["tap_low_kohm"] == pytest.approx(20.0)
    assert found["tap_high_kohm"] == pytest.approx(23.0)
    assert found["leak_low_pa"] == pytest.approx(3.0)


@pytest.mark.parametrize("slow", [("va", "low"), ("vb", "mid"), ("vi", "high")])
def test_worst_gate_wherever_it_is(slow):
    gates = {(node, tap): 2e-4 for node in preset_gates.NODES for tap in ("mid", "low", "high")}
    gates[slow] = 5e-5
    found = preset_gates.figures(gate_log(gates))
    assert found["gate_worst_kohm"] == pytest.approx(20.0)
    assert found[f"gate_{slow[0]}_{slow[1]}_kohm"] == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [(1e-12, 4e-12), (4e-12, 1e-12)])
def test_worst_leak_in_both_orders(first, second):
    leaks = {(node, "low"): first for node in preset_gates.NODES}
    leaks.update({(node, "high"): second for node in preset_gates.NODES})
    found = preset_gates.figures(gate_log(leaks=leaks))
    assert found["leak_low_pa"] == pytest.approx(3e12 * first)
    assert found["leak_high_pa"] == pytest.approx(3e12 * second)
    assert found["leak_worst_pa"] == pytest.approx(12.0)


def test_leakage_of_opposite_signs_cancels_on_the_shared_filter():
    leaks = {(node, end): 2e-12 for node in preset_gates.NODES for end in ("low", "high")}
    leaks[("va", "high")] = -2e-12
    found = preset_gates.figures(gate_log(leaks=leaks))
    assert found["leak_high_pa"] == pytest.approx(2.0)


@pytest.mark.parametrize("log", [
    gate_log().replace("y_vb_mid = ", "y_vb_mi = "),
    gate_log().replace("z_tap_high = 23000.0", "z_tap_high = nan"),
    gate_log().replace("leak_vi_high = 1e-12", "leak_vi_high = 1e-12x"),
    gate_log() + "y_va_low = 1e-4\n",
    gate_log().replace("y_va_low = 0.0001", "y_va_low = -0.0001"),
    gate_log().replace("z_tap_mid = 22000.0", "z_tap_mid = -22000.0"),
    "",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        preset_gates.figures(log)
