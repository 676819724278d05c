import random

import cocotb
from cocotb.triggers import Timer

from daltwin import calibration as cal

SEED = 1
TRIALS = 2_000


def pair_counts(final, taps):
    # the binary search ends on final, and taps gives (low, high) of final and its neighbour
    def count_mid(band):
        return cal.SEARCH_CYCLES + final - band

    def count_tap(band, tap):
        return taps[band][0 if tap == cal.TAP_LOW else 1]

    return count_mid, count_tap


def cases():
    generator = random.Random(SEED)
    fixed = [
        (12, (110, 129), (124, 140)),
        (12, (124, 140), (110, 129)),
        (12, (125, 140), (110, 131)),
        (0, (60, 90), (55, 80)),
        (31, (150, 170), (160, 190)),
        (31, (110, 129), (124, 140)),
        (5, (135, 150), (100, 120)),
        (0, (0, 0), (0, 0)),
        (31, (cal.COUNT_LAST, cal.COUNT_LAST), (cal.COUNT_LAST, cal.COUNT_LAST)),
    ]
    yield from fixed
    for _ in range(TRIALS):
        final = generator.choice([0, 1, 15, 30, 31, generator.randrange(32)])
        centre = generator.randrange(80, 180)
        pair = []
        for _band in range(2):
            low = max(centre - generator.randrange(0, 40), 0)
            high = low + generator.randrange(0, 60)
            pair.append((low, high))
        yield final, pair[0], pair[1]


@cocotb.test()
async def band_choice_against_twin(dut):
    """kept band and cal_fail of band_choice against choose_band, ties and both orders."""
    wrong = []
    count = 0
    for final, final_taps, neighbour_taps in cases():
        neighbour = final + 1 if final < cal.BAND_LAST else final - 1
        dut.final_band.value = final
        dut.final_low.value, dut.final_high.value = final_taps
        dut.neighbour_low.value, dut.neighbour_high.value = neighbour_taps
        await Timer(1, unit="ns")
        expected = cal.choose_band(*pair_counts(final, {final: final_taps, neighbour: neighbour_taps}))
        got = (int(dut.kept_band.value), bool(int(dut.fail.value)))
        if got != expected or int(dut.neighbour_band.value) != neighbour:
            wrong.append((final, final_taps, neighbour_taps, got, expected))
        count += 1
    assert not wrong, f"{len(wrong)} of {count} choices wrong, first {wrong[:5]}"
