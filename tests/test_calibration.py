import pytest

from daltwin import calibration
from daltwin.calibration import (
    BAND_LAST,
    GOOD_TO_DUAL,
    GOOD_TO_LOCK,
    TAP_HIGH,
    TAP_LOW,
    LockDetector,
    band_step_toward,
    binary_search,
    choose_band,
    edge_count,
    reach_margin,
    trim_from_count,
)


# trim arithmetic

def test_trim_known_answers():
    # D 92 is the loop budget's ring (k / D = 16.0), and half the count doubles the current
    assert trim_from_count(92) == 15
    assert trim_from_count(46) == 31
    assert trim_from_count(184) == 7


def test_trim_range_ends():
    # k / D = 64.0 at D 23 and 66.9 at D 22; 0.5 at D 2944 rounds up
    assert trim_from_count(23) == 63
    assert trim_from_count(22) is None
    assert trim_from_count(2944) == 0
    assert trim_from_count(2945) is None


def test_trim_constant_from_the_loop_equations():
    k = (calibration.LOOP_GAIN_A_HZ_PER_V * calibration.GAIN_CYCLES * calibration.TAP_SPAN_V
         / (calibration.EDGE_SHARE * calibration.PUMP_UNIT_A * calibration.KV_LOCK_SHARE * calibration.F_REF_HZ))
    assert calibration.TRIM_K == round(k) == 1472


def test_trim_rounds_half_up():
    # k / D = 2.5 exactly: truncation and round-half-even both give 1
    assert trim_from_count(4, k=10) == 2
    assert trim_from_count(5, k=12) == 1


@pytest.mark.parametrize("difference", [0, -1, -92])
def test_trim_refuses_no_gain(difference):
    assert trim_from_count(difference) is None


@pytest.mark.parametrize("difference", ["92", 92.0, None, True])
def test_trim_garbled_count(difference):
    with pytest.raises(TypeError):
        trim_from_count(difference)


# edge count

def test_edge_count_known_answers():
    # each channel's own frequency counts exactly the target over the search window
    assert edge_count(1.0e9, 20, 128) == 128
    assert edge_count(0.8e9, 16, 128) == 128
    assert edge_count(0.9e9, 18, 128) == 128
    assert edge_count(2.0e9, 20, 128) == 256
    assert edge_count(1.0e9, 20, 1024) == 1024


def test_edge_count_rounds_down():
    # 126.72 and 128.99 edges
    assert edge_count(0.99e9, 20, 128) == 126
    assert edge_count(1.0077e9, 20, 128) == 128
    assert edge_count(0.0, 20, 128) == 0


@pytest.mark.parametrize("frequency", [float("nan"), float("inf"), -1e9, "1e9", None, True])
def test_edge_count_garbled_frequency(frequency):
    with pytest.raises(ValueError):
        edge_count(frequency, 20, 128)


@pytest.mark.parametrize("ratio, cycles", [(0, 128), (20, 0), (-16, 128), (20.0, 128), (20, "128")])
def test_edge_count_garbled_ratio_or_cycles(ratio, cycles):
    with pytest.raises((TypeError, ValueError)):
        edge_count(1e9, ratio, cycles)


# band search

def ring_counts(mid, spread_low, spread_high):
    # counts at the mid, low and high taps from a table of mid-tap counts
    def count_mid(band):
        return mid[band]

    def count_tap(band, tap):
        if tap == TAP_LOW:
            return mid[band] - spread_low[band]
        if tap == TAP_HIGH:
            return mid[band] + spread_high[band]
        raise AssertionError(f"tap {tap}")

    return count_mid, count_tap


def pair_counts(final, taps):
    # the search ends on final, and taps gives (low, high) for final and its neighbour
    def count_mid(band):
        return 128 + final - band

    def count_tap(band, tap):
        return taps[band][0 if tap == TAP_LOW else 1]

    return count_mid, count_tap


def falling_counts(crossing, step=6):
    # the count falls by step a band and reaches 128 at the crossing band
    return [128 + step * (crossing - band) for band in range(BAND_LAST + 1)]


def test_binary_search_known_answer():
    mid = falling_counts(12)
    assert binary_search(lambda band: mid[band]) == 12
    mid = [count - 1 for count in falling_counts(12)]
    assert binary_search(lambda band: mid[band]) == 11


def test_margin_is_short_side():
    assert reach_margin(120, 131, 128) == 3
    assert reach_margin(126, 140, 128) == 2
    assert reach_margin(130, 140, 128) == -2


def test_choose_band_both_orders():
    # short sides 1 and 4
    reach_up_short = (110, 129)
    centred = (124, 140)
    assert choose_band(*pair_counts(12, {12: reach_up_short, 13: centred})) == (13, False)
    assert choose_band(*pair_counts(12, {12: centred, 13: reach_up_short})) == (12, False)


def test_choose_band_neighbour_of_last_band():
    assert choose_band(*pair_counts(31, {31: (110, 129), 30: (124, 140)})) == (30, False)
    assert choose_band(*pair_counts(31, {31: (124, 140), 30: (110, 129)})) == (31, False)


def test_choose_band_tie_keeps_final():
    assert choose_band(*pair_counts(12, {12: (125, 140), 13: (110, 131)})) == (12, False)


def test_choose_band_ring_too_slow_fails_at_first_band():
    mid = [100 - band for band in range(32)]
    count_mid, count_tap = ring_counts(mid, [5] * 32, [5] * 32)
    assert choose_band(count_mid, count_tap) == (0, True)


def test_choose_band_ring_too_fast_fails_at_last_band():
    mid = [300 - band for band in range(32)]
    count_mid, count_tap = ring_counts(mid, [5] * 32, [5] * 32)
    assert choose_band(count_mid, count_tap) == (BAND_LAST, True)


def test_choose_band_gap_inside_is_no_failure():
    # neither band holds the target, but neither is an end band
    mid = falling_counts(12, step=20)
    count_mid, count_tap = ring_counts(mid, [2] * 32, [2] * 32)
    band, failed = choose_band(count_mid, count_tap)
    assert band in (12, 13)
    assert not failed


def test_choose_band_garbled_counts():
    mid = falling_counts(12)
    with pytest.raises(TypeError):
        choose_band(lambda band: None, lambda band, tap: 128)
    with pytest.raises(TypeError):
        choose_band(lambda band: mid[band], lambda band, tap: 128.5)
    with pytest.raises(ValueError):
        choose_band(lambda band: mid[band], lambda band, tap: -1)


# acquire timeout

def test_band_step_direction():
    # fewer fb edges than reference edges: the ring is slow, so a faster, lower band
    assert band_step_toward(10, 3) == 9
    assert band_step_toward(10, -3) == 11
    assert band_step_toward(10, 0) == 10
    assert band_step_toward(0, 5) == 0
    assert band_step_toward(BAND_LAST, -5) == BAND_LAST


def test_band_step_garbled():
    with pytest.raises(ValueError):
        band_step_toward(32, 1)
    with pytest.raises(TypeError):
        band_step_toward("3", 1)
    with pytest.raises(TypeError):
        band_step_toward(3, 0.5)


# lock rule

def run(detector, goods, fb_edges=1):
    return [detector.cycle(good, fb_edges) for good in goods]


def test_lock_after_consecutive_good():
    detector = LockDetector()
    assert not any(run(detector, [1] * (GOOD_TO_LOCK - 1)))
    assert detector.cycle(1)


def test_bad_cycle_restarts_the_count():
    detector = LockDetector()
    run(detector, [1] * 20 + [0] + [1] * (GOOD_TO_LOCK - 1))
    assert not detector.locked
    assert detector.cycle(1)


def test_loss_after_four_bad():
    detector = LockDetector()
    run(detector, [1] * GOOD_TO_LOCK)
    assert all(run(detector, [0, 0, 0, 1, 0, 0, 0]))
    assert not detector.cycle(0)


def test_loss_on_slip_either_sign():
    for edges in (0, 2):
        detector = LockDetector()
        run(detector, [1] * GOOD_TO_LOCK, fb_edges=0)
        assert detector.cycle(1, edges)
        assert not detector.cycle(1, edges)
    detector = LockDetector()
    run(detector, [1] * GOOD_TO_LOCK)
    assert detector.cycle(1, 0) and detector.cycle(1, 2) and detector.cycle(1, 0)


def test_dual_after_fallback_run():
    detector = LockDetector(dual_request=True)
    run(detector, [1] * (GOOD_TO_DUAL - 1))
    assert not detector.dual
    detector.cycle(1)
    assert detector.dual and not detector.locked
    assert not any(run(detector, [1] * (GOOD_TO_LOCK - 1)))
    assert detector.cycle(1) and detector.dual

    # in lock dual follows the request
    detector.dual_request = False
    assert detector.cycle(1) and not detector.dual


def test_dual_drops_to_fallback_on_bad_run():
    detector = LockDetector(dual_request=True)
    run(detector, [1] * GOOD_TO_DUAL + [0, 0, 0])
    assert detector.dual
    detector.cycle(0)
    assert not detector.dual and not detector.locked


def test_lock_detector_garbled_input():
    detector = LockDetector()
    with pytest.raises(ValueError):
        detector.cycle(2)
    with pytest.raises(ValueError):
        detector.cycle(1, -1)
    with pytest.raises(TypeError):
        detector.cycle(1, 1.5)


def test_constants_match_the_plan():
    assert calibration.search_target() == 128
    assert calibration.RATIOS == {16: 0, 18: 1, 20: 2}
    assert calibration.COUNT_LAST == 4095
