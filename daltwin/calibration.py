"""Calibration arithmetic and lock rule of the control logic, as the RTL computes them."""

F_REF_HZ = 50e6
RATIOS = {16: 0b00, 18: 0b01, 20: 0b10}

# sequencer timing, in reference cycles
POWER_UP_CYCLES = 1024
SKIP_CYCLES = 8
SEARCH_CYCLES = 128
GAIN_CYCLES = 1024
ACQUIRE_WAIT_CYCLES = 64
ACQUIRE_TIMEOUT_CYCLES = 1024
GOOD_TO_DUAL = 16
GOOD_TO_LOCK = 32
BAD_TO_LOSS = 4
SLIP_TO_LOSS = 2

# preset taps
TAP_MID = 0b00
TAP_LOW = 0b01
TAP_HIGH = 0b10

BAND_BITS = 5
BAND_LAST = (1 << BAND_BITS) - 1
TRIM_LAST = 63

# 17 units a pump at Kv 250 MHz/V and N 20, with the taps 0.2 vdd apart at 1.8 V:
# D = 1024 x 250 MHz/V x 0.36 V / (20 x 50 MHz) = 92.16, so k = 17 x 92.16
TRIM_K = 1567


def trim_from_count(difference, k=TRIM_K):
    """Pump trim round(k / D) - 1 for a gain-measure count difference D; None is cal_fail."""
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
    target = search_target() if target is None else target
    code = 0
    for bit in range(BAND_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if count_mid(trial) >= target:
            code = trial
    return code


def reach_margin(count_low, count_high, target):
    # the short side of the fine range around the target, in counts
    return min(count_high - target, target - count_low)


def choose_band(count_mid, count_tap, target=None):
    """Band search of the sequencer: (band, failed).

    count_mid(band) counts at the mid tap, count_tap(band, tap) at the low or high tap.
    """
    target = search_target() if target is None else target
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
    if slip > 0:
        return max(band - 1, 0)
    if slip < 0:
        return min(band + 1, BAND_LAST)
    return band


class LockDetector:
    """Lock and loss of lock from the divider's good flag and the edge count, one call a cycle."""

    def __init__(self):
        self.good_run = 0
        self.bad_run = 0
        self.slip = 0
        self.locked = False

    def reset(self):
        self.__init__()

    def cycle(self, good, fb_edges=1):
        self.slip += 1 - fb_edges
        if good:
            self.good_run += 1
            self.bad_run = 0
        else:
            self.good_run = 0
            self.bad_run += 1
        if not self.locked:
            # the slip count only matters once locked
            self.slip = 0
            if self.good_run >= GOOD_TO_LOCK:
                self.locked = True
            return self.locked
        if self.bad_run >= BAD_TO_LOSS or abs(self.slip) >= SLIP_TO_LOSS:
            self.locked = False
            self.good_run = 0
            self.bad_run = 0
            self.slip = 0
        return self.locked
