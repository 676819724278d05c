import numpy as np
import pytest

import blocks

VDD = 1.8
SEGMENT = blocks.PROBE_SETTLE + blocks.PROBE_MEASURE


def square(frequencies, segment=SEGMENT, step=5e-12, ends=None):
    """Ring output stepping through one frequency a segment, phase kept across the steps."""
    ends = np.arange(1, len(frequencies) + 1) * segment if ends is None else np.asarray(ends)
    time = np.arange(0.0, ends[-1], step)
    rate = np.asarray(frequencies)[np.minimum(np.searchsorted(ends, time, side="right"), len(frequencies) - 1)]
    phase = np.cumsum(rate) * step
    return {"time": time, "v(ck_out)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}


def ends(count, segment=SEGMENT):
    return np.arange(1, count + 1) * segment


def test_probe_frequencies_known_answer():
    found = blocks.probe_frequencies(square([1.2e9, 0.8e9, 1.0e9]), VDD, ends(3), blocks.PROBE_MEASURE)
    assert found == pytest.approx([1.2e9, 0.8e9, 1.0e9], rel=2e-3)


def test_probe_frequencies_keeps_the_order():
    found = blocks.probe_frequencies(square([0.8e9, 1.2e9]), VDD, ends(2), blocks.PROBE_MEASURE)
    assert found[0] == pytest.approx(0.8e9, rel=2e-3)
    assert found[1] == pytest.approx(1.2e9, rel=2e-3)


def test_probe_too_slow_is_none():
    # 0.35 GHz leaves three or four edges in the 10 ns window, under the five needed
    found = blocks.probe_frequencies(square([1.0e9, 0.35e9]), VDD, ends(2), blocks.PROBE_MEASURE)
    assert found[0] == pytest.approx(1.0e9, rel=2e-3)
    assert found[1] is None


def test_probe_still_settling_is_none():
    # the second segment steps by 1% halfway through its window
    step_at = 2 * SEGMENT - blocks.PROBE_MEASURE / 2
    time = np.arange(0.0, 2 * SEGMENT, 5e-12)
    phase = np.cumsum(np.where(time < step_at, 1.0e9, 1.01e9)) * 5e-12
    data = {"time": time, "v(ck_out)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
    found = blocks.probe_frequencies(data, VDD, ends(2), blocks.PROBE_MEASURE)
    assert found[0] == pytest.approx(1.0e9, rel=2e-3)
    assert found[1] is None


def test_probe_without_output_fails():
    data = square([1.0e9])
    with pytest.raises(KeyError):
        blocks.probe_frequencies({"time": data["time"]}, VDD, ends(1), blocks.PROBE_MEASURE)


def test_probe_segments_shorten_a_step_of_band_alone():
    full = blocks.PROBE_SETTLE + blocks.PROBE_MEASURE
    band = blocks.BAND_SETTLE + blocks.PROBE_MEASURE
    settings = [(10, 0.9, 0.9), (11, 0.9, 0.9), (11, 0.7, 0.7), (12, 0.7, 0.7), (12, 0.7, 0.8)]
    assert blocks.probe_segments(settings, blocks.PROBE_MEASURE) == pytest.approx([full, band, full, band, full])
    assert blocks.BAND_SETTLE < blocks.PROBE_SETTLE


def test_probe_frequencies_on_unequal_segments():
    lengths = blocks.probe_segments([(10, 0.9, 0.9), (11, 0.9, 0.9), (11, 0.7, 0.7)], blocks.PROBE_MEASURE)
    stops = np.cumsum(lengths)
    data = square([1.2e9, 0.8e9, 1.0e9], ends=stops)
    found = blocks.probe_frequencies(data, VDD, stops, blocks.PROBE_MEASURE)
    assert found == pytest.approx([1.2e9, 0.8e9, 1.0e9], rel=2e-3)
    # read on equal segments, the second window would straddle the step into the third
    assert blocks.probe_frequencies(data, VDD, ends(2), blocks.PROBE_MEASURE)[1] is None
