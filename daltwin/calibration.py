"""Calibration arithmetic and lock rule of the control logic, as the RTL computes them."""

import math
import numbers

F_REF_HZ = 50e6
RATIOS = {16: 0b00, 18: 0b01, 20: 0b10}

# sequencer timing, in reference cycles
POWER_UP_CYCLES = 1024
SKIP_CYCLES = 8
SEARCH_CYCLES = 128
GAIN_CYCLES = 1024
# C1 settles through the ladder tap and the vi preset gate, slowest at ss and -40 C, where 64 cycles
# leave vi 0.51% of frequency off at release and 96 leave 0.13%
ACQUIRE_WAIT_CYCLES = 96
ACQUIRE_TIMEOUT_CYCLES = 1024
GOOD_TO_DUAL = 16
# 64, not 32: a loop railed 0.24% off keeps the reference edge inside win for up to 52 cycles
# of each slip at 0.8 GHz, and must not be declared locked
GOOD_TO_LOCK = 64
BAD_TO_LOSS = 4
SLIP_TO_LOSS = 2

# preset taps
TAP_MID = 0b00
TAP_LOW = 0b01
TAP_HIGH = 0b10

BAND_BITS = 5
BAND_LAST = (1 << BAND_BITS) - 1
TRIM_LAST = 63

# fb_clk counter, and so the largest count or count difference the logic can hold
COUNT_BITS = 12
COUNT_LAST = (1 << COUNT_BITS) - 1

# pump trim, 1 + trim = k / D
# The loop gain is Icp Kv / N, where Icp is the charge per second of phase error that one pump
# puts into the filter, EDGE_SHARE x PUMP_UNIT_A x (1 + trim). The gain measure reads
# D = GAIN_CYCLES x Kv_chord x TAP_SPAN_V / (N x F_REF_HZ), and Kv at lock is KV_LOCK_SHARE of
# that chord, so
#   Icp Kv / N = EDGE_SHARE x PUMP_UNIT_A x KV_LOCK_SHARE x k x F_REF_HZ / (GAIN_CYCLES x TAP_SPAN_V)
# whatever the ratio and the ring, and k follows from the loop gain that the bandwidth needs.
BW_TARGET_HZ = 2.8e6
# Icp Kv / N at which the sampled loop on the filter at tt (59.7 kOhm, 12.04 pF, 0.332 pF with
# the ring's input) reaches 2.76 MHz in dual and 2.84 MHz in fallback, BW_TARGET_HZ between them
# on a log scale
LOOP_GAIN_A_HZ_PER_V = 202.65
# pump_edge_gain of the model bench, 77.4, 82.7 and 74.2% at tt, ss and ff
EDGE_SHARE = 0.781
# the unit is 0.2 vdd over the filter's own resistor type, so unit times R holds over process
PUMP_UNIT_A = 1.30e-6
# model bench at tt on the rebuilt control path: 1.006, 1.021 and 0.993 at N 16, 18 and 20
KV_LOCK_SHARE = 1.00
TAP_SPAN_V = 0.36
TRIM_K = round(LOOP_GAIN_A_HZ_PER_V * GAIN_CYCLES * TAP_SPAN_V
               / (EDGE_SHARE * PUMP_UNIT_A * KV_LOCK_SHARE * F_REF_HZ))


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer count, not {value!r}")
    return int(value)


def edge_count(frequency, ratio, cycles):
    """fb_clk rising edges of a ring at frequency over cycles reference periods; the counter's
    start phase can add one."""
    if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) or not math.isfinite(frequency):
        raise ValueError(f"frequency must be a finite number, not {frequency!r}")
    if frequency < 0:
        raise ValueError(f"negative frequency {frequency}")
    ratio = _count(ratio, "ratio")
    cycles = _count(cycles, "cycles")
    if ratio <= 0 or cycles <= 0:
        raise ValueError(f"ratio {ratio} and cycles {cycles} must be positive")
    return math.floor(cycles * frequency / (ratio * F_REF_HZ))


def _band(value):
    band = _count(value, "band")
    if not 0 <= band <= BAND_LAST:
        raise ValueError(f"band {band} is outside 0 to {BAND_LAST}")
    return band


def trim_from_count(difference, k=TRIM_K):
    """Pump trim round(k / D) - 1 for a gain-measure count difference D; None is cal_fail."""
    difference = _count(difference, "count difference")
    k = _count(k, "k")
    if difference <= 0:
        return None
    # round half up in integers, as the RTL divides
    trim = (2 * k + difference) // (2 * difference) - 1
    if trim < 0 or trim > TRIM_LAST:
        return None
    return trim


def search_target(cycles=SEARCH_CYCLES):
    # at lock fb_clk runs at the reference, whatever the ratio
    return cycles


def binary_search(count_mid, target=None):
    """Largest band whose count at the mid tap reaches the target; band 0 if none does.

    A higher code adds bank capacitance, so the count falls as the code rises.
    """
    target = search_target() if target is None else _count(target, "target")
    code = 0
    for bit in range(BAND_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if _count(count_mid(trial), "count") >= target:
            code = trial
    return code


def reach_margin(count_low, count_high, target):
    # the short side of the fine range around the target, in counts
    count_low = _count(count_low, "count at the low tap")
    count_high = _count(count_high, "count at the high tap")
    if count_low < 0 or count_high < 0:
        raise ValueError(f"negative count ({count_low}, {count_high})")
    return min(count_high - target, target - count_low)


def choose_band(count_mid, count_tap, target=None):
    """Band search of the sequencer: (band, failed).

    count_mid(band) counts at the mid tap, count_tap(band, tap) at the low or high tap.
    """
    target = search_target() if target is None else _count(target, "target")
    final = binary_search(count_mid, target)
    neighbour = final + 1 if final < BAND_LAST else final - 1
    margins = {}
    for band in (final, neighbour):
        margins[band] = reach_margin(count_tap(band, TAP_LOW), count_tap(band, TAP_HIGH), target)

    # the first-counted band wins a tie
    kept = final if margins[final] >= margins[neighbour] else neighbour
    failed = margins[kept] < 0 and kept in (0, BAND_LAST)
    return kept, failed


def band_step_toward(band, slip):
    """Band after an Acquire timeout: slip > 0 means fewer fb edges than reference edges."""
    band = _band(band)
    slip = _count(slip, "slip")
    if slip > 0:
        return max(band - 1, 0)
    if slip < 0:
        return min(band + 1, BAND_LAST)
    return band


class LockDetector:
    """Lock and loss of lock from the divider's good flag and the edge count, one call a cycle.

    With dual_request set, the detector starts in fallback and sets dual after GOOD_TO_DUAL
    good cycles, then locks after GOOD_TO_LOCK good cycles in dual. It drops back to fallback
    after BAD_TO_LOSS bad cycles in dual before lock. Once locked, dual follows the request.
    """

    def __init__(self, dual_request=False):
        self.dual_request = bool(dual_request)
        self.good_run = 0
        self.bad_run = 0
        self.slip = 0
        self.dual = False
        self.locked = False

    def reset(self):
        self.__init__(self.dual_request)

    def cycle(self, good, fb_edges=1):
        if not isinstance(good, (bool, int)) or good not in (0, 1):
            raise ValueError(f"good must be 0 or 1, not {good!r}")
        fb_edges = _count(fb_edges, "fb_edges")
        if fb_edges < 0:
            raise ValueError(f"negative edge count {fb_edges}")

        slip = self.slip + 1 - fb_edges
        good_run = self.good_run + 1 if good else 0
        bad_run = 0 if good else self.bad_run + 1

        if not self.locked:
            # the slip count only matters once locked
            self.slip = 0
            if self.dual and (not self.dual_request or bad_run >= BAD_TO_LOSS):
                self.dual = False
                self.good_run = self.bad_run = 0
            elif not self.dual and self.dual_request and good_run >= GOOD_TO_DUAL:
                self.dual = True
                self.good_run = self.bad_run = 0
            else:
                self.good_run, self.bad_run = good_run, bad_run
                self.locked = good_run >= GOOD_TO_LOCK
            return self.locked

        self.good_run, self.bad_run, self.slip = good_run, bad_run, slip
        self.dual = self.dual_request
        if bad_run >= BAD_TO_LOSS or abs(slip) >= SLIP_TO_LOSS:
            self.locked = False
            self.dual = False
            self.good_run = self.bad_run = self.slip = 0
        return self.locked
