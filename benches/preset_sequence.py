import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from daltwin import calibration  # noqa: E402

RATIO = 20
WAITS = (16, 32, 48, 64, 80, 96, 112, 128, 160, 192, 256)
LIMIT = 0.0025


def main():
    env = blocks.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    cells = blocks.cell_library(env["netlist"], {}, env["dir"])
    taps = blocks.tap_voltages(env, cells)
    table = blocks.RingTable(env, cells, taps)

    # band and trim of the 1.0 GHz channel, as the logic finds them
    band = blocks.band_search(env, cells, RATIO, table)["band"]
    gain = blocks.gain_measure(env, cells, band, RATIO, table)
    if gain["trim"] is None:
        blocks.fail(f"the gain measure reads D = {gain['difference']}, which is cal_fail")
    print(f"band = {band}")
    print(f"trim = {gain['trim']}")

    # vi returns to mid from the high tap, so its error sits above mid, on the upper half of the curve
    target = RATIO * calibration.F_REF_HZ
    kv = (table.tap(band, "high") - table.tap(band, "mid")) / (taps["high"] - taps["mid"])
    print(f"kv_upper_mhz_per_v = {1e-6 * kv:.2f}")

    result = blocks.preset_sequence(env, cells, gain["trim"], 0, after_cycles=max(WAITS), taps=taps)
    print(f"vi_low_tap_v = {result['vi_low']:.5f}")
    print(f"vi_high_tap_v = {result['vi_high']:.5f}")

    # the count as the controls' lag through the skip leaves it
    shortfall = result["count_shortfall"]
    difference = round(gain["difference"] * (1 - shortfall))
    print(f"count_d = {gain['difference']}")
    print(f"count_shortfall_pct = {100 * shortfall:.3f}")
    print(f"count_d_lagged = {difference}")
    lagged = calibration.trim_from_count(difference)
    if lagged is None:
        print("cal_fail_lagged = 1")
    else:
        print(f"trim_lagged = {lagged}")

    needed = None
    for wait in WAITS:
        error = blocks.error_at(result, wait)
        share = kv * abs(error) / target
        print(f"vi_error_{wait}_mv = {1e3 * error:.3f}")
        print(f"freq_error_{wait}_pct = {100 * share:.4f}")
        if needed is None and share <= LIMIT:
            needed = wait
    if needed is None:
        blocks.fail(f"vi is not within {100 * LIMIT}% of frequency {max(WAITS)} cycles after the return to mid")
    print(f"wait_needed_cycles = {needed}")

    wait = calibration.ACQUIRE_WAIT_CYCLES
    error = blocks.error_at(result, wait)
    print(f"acquire_wait_cycles = {wait}")
    print(f"release_vi_error_mv = {1e3 * error:.3f}")
    print(f"release_freq_error_pct = {100 * kv * abs(error) / target:.4f}")


if __name__ == "__main__":
    main()
