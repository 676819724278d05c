import numpy as np
import pytest

import blocks

VDD = 1.8
SEGMENT = blocks.PROBE_SETTLE + blocks.PROBE_MEASURE


def square(frequencies, segment=SEGMENT, step=5e-12):
    """Ring output stepping through one frequency a segment, phase kept across the steps."""
    time = np.arange(0.0, len(frequencies) * segment, step)
    rate = np.array([frequencies[min(int(t // segment), len(frequencies) - 1)] for t in time])
    phase = np.cumsum(rate) * step
    return {"time": time, "v(ck_out)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}


def test_probe_frequencies_known_answer():
    found = blocks.probe_frequencies(square([1.2e9, 0.8e9, 1.0e9]), VDD, 3, SEGMENT, blocks.PROBE_MEASURE)
    assert found == pytest.approx([1.2e9, 0.8e9, 1.0e9], rel=2e-3)


def test_probe_frequencies_keeps_the_order():
    found = blocks.probe_frequencies(square([0.8e9, 1.2e9]), VDD, 2, SEGMENT, blocks.PROBE_MEASURE)
    assert found[0] == pytest.approx(0.8e9, rel=2e-3)
    assert found[1] == pytest.approx(1.2e9, rel=2e-3)


def test_probe_too_slow_is_none():
    # 0.35 GHz leaves three or four edges in the 10 ns window, under the five needed
    found = blocks.probe_frequencies(square([1.0e9, 0.35e9]), VDD, 2, SEGMENT, blocks.PROBE_MEASURE)
    assert found[0] == pytest.approx(1.0e9, rel=2e-3)
    assert found[1] is None


def test_probe_still_settling_is_none():
    # the second segment steps by 1% halfway through its window
    step_at = 2 * SEGMENT - blocks.PROBE_MEASURE / 2
    time = np.arange(0.0, 2 * SEGMENT, 5e-12)
    phase = np.cumsum(np.where(time < step_at, 1.0e9, 1.01e9)) * 5e-12
    data = {"time": time, "v(ck_out)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
    found = blocks.probe_frequencies(data, VDD, 2, SEGMENT, blocks.PROBE_MEASURE)
    assert found[0] == pytest.approx(1.0e9, rel=2e-3)
    assert found[1] is None


def test_probe_without_output_fails():
    data = square([1.0e9])
    with pytest.raises(KeyError):
        blocks.probe_frequencies({"time": data["time"]}, VDD, 1, SEGMENT, blocks.PROBE_MEASURE)
