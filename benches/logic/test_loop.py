import cocotb

from daltwin import calibration as cal
from daltwin.model.plant import Plant, ring_bands
from harness import (
    ACQUIRE,
    BAND_OVERRIDE,
    BAND_SEARCH,
    BYPASS_CYCLES,
    CODES,
    COUNT,
    FAIL,
    GUARD_PS,
    LOCKED,
    POWER_UP,
    REF_PERIOD_PS,
    RESET,
    STATUS,
    TRIM_OVERRIDE,
    LoopBench,
)

SEED = 1

# power-up, band search, gain measure and two Acquire attempts, with room to spare
CALIBRATION_BUDGET = 9_000
HOLD_CYCLES = 200


def plant(kind="typical", **options):
    return Plant(ring_bands(kind, **options), f_ref_hz=cal.F_REF_HZ, seed=SEED)


async def open_loop(dut, name, kind="typical", ratio=20, dual=True, **options):
    bench = await LoopBench.open(dut, plant(kind, **options), name)
    await bench.control(dual=dual, ratio=ratio)
    return bench


async def expect_lock(bench, dual, what="lock", budget=CALIBRATION_BUDGET):
    if not await bench.until(lambda: bench.locked_for(HOLD_CYCLES), budget, what):
        return False
    if bool(bench.output("dual")) != dual:
        bench.error(f"{what}: locked with dual {bench.output('dual')}, requested {int(dual)}")
    if bench.state() != LOCKED:
        bench.error(f"{what}: locked flag in state {bench.state()}")
    return True


async def expect_status(bench, locked, loss, cal_done, cal_fail, state, bypass=False):
    status = await bench.read(STATUS)
    expected = (int(locked) | int(loss) << 1 | int(cal_done) << 2 | int(cal_fail) << 3 | state << 4
                | int(bypass) << 8)
    if status != expected:
        bench.error(f"status register {status:#06x}, expected {expected:#06x}")
    codes = await bench.read(CODES)
    out = bench.outputs[-2]
    expected = (out["band"] | out["trim"] << 5 | out["tap"] << 11 | out["preset"] << 13
                | out["dual"] << 14 | out["en"] << 15)
    if codes != expected:
        bench.error(f"codes register {codes:#06x}, outputs give {expected:#06x}")
    count = await bench.read(COUNT)
    if bench.windows and count != bench.windows[-1][3]:
        bench.error(f"count register {count}, the last count window gave {bench.windows[-1][3]}")


# normal start at every ratio in both modes

async def normal_start(dut, ratio, dual):
    bench = await open_loop(dut, f"start at {ratio}", ratio=ratio, dual=dual)
    if await expect_lock(bench, dual):
        await expect_status(bench, True, False, True, False, LOCKED)
    bench.finish()


@cocotb.test()
async def start_ratio16_dual(dut):
    await normal_start(dut, 16, True)


@cocotb.test()
async def start_ratio16_fallback(dut):
    await normal_start(dut, 16, False)


@cocotb.test()
async def start_ratio18_dual(dut):
    await normal_start(dut, 18, True)


@cocotb.test()
async def start_ratio18_fallback(dut):
    await normal_start(dut, 18, False)


@cocotb.test()
async def start_ratio20_dual(dut):
    await normal_start(dut, 20, True)


@cocotb.test()
async def start_ratio20_fallback(dut):
    await normal_start(dut, 20, False)


# power-up and the ring's filter bypass

def bypass_runs(bench):
    """(first cycle, length) of every run of bypass high."""
    runs = []
    for k, values in enumerate(bench.outputs):
        if not values["bypass"]:
            continue
        if runs and sum(runs[-1]) == k:
            runs[-1] = (runs[-1][0], runs[-1][1] + 1)
        else:
            runs.append((k, 1))
    return runs


def power_up_entries(bench):
    return [k for k in range(1, len(bench.states))
            if bench.states[k] == POWER_UP and bench.states[k - 1] != POWER_UP]


def expect_full_wait(bench, start):
    """The wait from start keeps the bypass for its first half and then runs into the band search."""
    end = start + cal.POWER_UP_CYCLES
    bypass = [values["bypass"] for values in bench.outputs[start:end]]
    expected = [1] * BYPASS_CYCLES + [0] * (cal.POWER_UP_CYCLES - BYPASS_CYCLES)
    if bypass != expected:
        bench.error(f"power-up from cycle {start}: bypass high {sum(bypass)} cycles, "
                    f"first low at {bypass.index(0) if 0 in bypass else None}")
    if bench.states[start:end] != [POWER_UP] * cal.POWER_UP_CYCLES or bench.states[end] != BAND_SEARCH:
        bench.error(f"power-up from cycle {start}: states {sorted(set(bench.states[start:end]))}, "
                    f"then {bench.states[end]}")


async def wait_power_up(bench, what):
    await bench.until(lambda: bench.state() == POWER_UP, 4, what)
    return len(bench.states) - 1


@cocotb.test()
async def bypass_first_half_of_power_up(dut):
    bench = await open_loop(dut, "filter bypass in the first half of power-up")
    start = bench.states.index(POWER_UP)
    if not bench.outputs[start]["en"] or bench.outputs[start - 1]["en"]:
        bench.error(f"en {bench.outputs[start - 1]['en']} then {bench.outputs[start]['en']} "
                    "as power-up starts")

    # status inside each half of the wait
    await bench.until(lambda: bench.cycle >= start + BYPASS_CYCLES // 2, BYPASS_CYCLES, "first half")
    await expect_status(bench, False, False, False, False, POWER_UP, bypass=True)
    await bench.until(lambda: bench.cycle >= start + 3 * BYPASS_CYCLES // 2, BYPASS_CYCLES, "second half")
    await expect_status(bench, False, False, False, False, POWER_UP)

    if await expect_lock(bench, True):
        expect_full_wait(bench, start)
        runs = bypass_runs(bench)
        if runs != [(start, BYPASS_CYCLES)]:
            bench.error(f"bypass high over (cycle, length) {runs}, expected {[(start, BYPASS_CYCLES)]}")
    bench.finish()


@cocotb.test()
async def bypass_on_every_power_up(dut):
    bench = await open_loop(dut, "filter bypass on every power-up")
    if not await expect_lock(bench, True, "first lock"):
        bench.finish()
        return
    first = bench.states.index(POWER_UP)

    # a start after lock, and another in the second half of its wait
    await bench.control(start=True)
    second = await wait_power_up(bench, "power-up after start")
    await bench.until(lambda: bench.cycle > second + BYPASS_CYCLES + 200, 2 * BYPASS_CYCLES, "second half")
    await bench.control(start=True)
    await bench.cycles(2)
    restart = bench.restart_cycle
    await bench.until(lambda: bench.state() == BAND_SEARCH, 2 * cal.POWER_UP_CYCLES, "band search")

    # en cleared in the band search, then in the first half of the next wait
    await bench.control(enable=False)
    await bench.cycles(3)
    await bench.control(enable=True)
    fourth = await wait_power_up(bench, "power-up after en")
    await bench.cycles(100)
    await bench.control(enable=False)
    await bench.cycles(3)
    if bench.state() != RESET or bench.output("en") or bench.output("bypass"):
        bench.error(f"state {bench.state()} en {bench.output('en')} bypass {bench.output('bypass')} "
                    "after en was cleared in the first half of power-up")
    dropped = bench.states.index(RESET, fourth)
    await bench.control(enable=True)
    fifth = await wait_power_up(bench, "power-up after en again")
    await expect_lock(bench, True, "last lock")

    entries = power_up_entries(bench)
    if entries != [first, second, fourth, fifth]:
        bench.error(f"power-up entered at cycles {entries}, expected {[first, second, fourth, fifth]}")
    if not second + BYPASS_CYCLES < restart < second + cal.POWER_UP_CYCLES:
        bench.error(f"start at cycle {restart} is not in the second half of the wait from {second}")
    expected = [(first, BYPASS_CYCLES), (second, BYPASS_CYCLES), (restart, BYPASS_CYCLES),
                (fourth, dropped - fourth), (fifth, BYPASS_CYCLES)]
    runs = bypass_runs(bench)
    if runs != expected:
        bench.error(f"bypass high over (cycle, length) {runs}, expected {expected}")
    if not 0 < dropped - fourth < BYPASS_CYCLES or bench.outputs[dropped]["en"]:
        bench.error(f"en cleared {dropped - fourth} cycles into power-up, en {bench.outputs[dropped]['en']}")
    for start in (first, restart, fifth):
        expect_full_wait(bench, start)
    bench.finish()


# band search

@cocotb.test()
async def ring_too_slow(dut):
    bench = await open_loop(dut, "ring too slow", kind="too_slow")
    if await bench.until(lambda: bench.state() == FAIL, CALIBRATION_BUDGET, "cal_fail"):
        await bench.cycles(HOLD_CYCLES)
        if bench.output("band") != 0:
            bench.error(f"failed search held band {bench.output('band')}, expected the first band")
        await expect_status(bench, False, False, False, True, FAIL)
    bench.finish()


@cocotb.test()
async def target_below_band(dut):
    bench = await open_loop(dut, "target 0.95 step below a band", target_offset_steps=-0.95)
    await expect_lock(bench, True)
    bench.finish()


@cocotb.test()
async def target_first_pair(dut):
    bench = await open_loop(dut, "target between the first two bands", pair="first")
    await expect_lock(bench, True)
    bench.finish()


@cocotb.test()
async def target_last_pair(dut):
    bench = await open_loop(dut, "target between the last two bands", pair="last")
    await expect_lock(bench, True)
    bench.finish()


@cocotb.test()
async def narrow_fine_range(dut):
    # either outcome is allowed, a hang is not
    bench = await open_loop(dut, "fine range of one band step", kind="narrow")
    ended = await bench.until(lambda: bench.locked_for(HOLD_CYCLES) or bench.state() == FAIL,
                              CALIBRATION_BUDGET, "lock or cal_fail")
    if ended and bench.state() == FAIL:
        await bench.cycles(HOLD_CYCLES)
    bench.finish()


@cocotb.test()
async def ss_lopsided_reach(dut):
    bench = await open_loop(dut, "ss ring, lopsided fine range", kind="ss")
    await expect_lock(bench, True)
    if not any(step[0] == "choice" for step in bench.steps):
        bench.error("no band choice was checked")
    bench.finish()


# false lock, loss of lock and recovery

@cocotb.test()
async def half_period_after_lock(dut):
    bench = await open_loop(dut, "half-period state after lock")
    if await expect_lock(bench, True):
        bench.plant.force_half_period()
        if await bench.until(lambda: not bench.locked[-1], 2 * cal.BAD_TO_LOSS + 4, "lock dropped"):
            await expect_lock(bench, True, "lock again")
            await expect_status(bench, True, True, True, False, LOCKED)
    bench.finish()


@cocotb.test()
async def half_period_in_acquire(dut):
    bench = await open_loop(dut, "half-period state as dual is set")
    forced = []

    def force_at_dual():
        if not forced and bench.state() == ACQUIRE and bench.output("dual"):
            bench.plant.force_half_period()
            forced.append(bench.cycle)

    bench.hooks.append(force_at_dual)
    await expect_lock(bench, True)
    if not forced:
        bench.error("dual was never set in Acquire")
    bench.finish()


@cocotb.test()
async def loss_of_lock_ring_shift(dut):
    bench = await open_loop(dut, "ring shifted after lock")
    if await expect_lock(bench, True):
        bench.plant.shift_ring(0.08)
        if await bench.until(lambda: not bench.locked[-1], 2_000, "loss of lock"):
            await expect_lock(bench, True, "lock again")
            await expect_status(bench, True, True, True, False, LOCKED)
    bench.finish()


# mode changes

@cocotb.test()
async def dual_set_in_acquire(dut):
    bench = await open_loop(dut, "dual written in Acquire", dual=False)
    released = await bench.until(lambda: bench.state() == ACQUIRE and not bench.output("preset"),
                                 CALIBRATION_BUDGET, "release")
    if released:
        await bench.cycles(5)
        await bench.control(dual=True)
        await expect_lock(bench, True)
    bench.finish()


@cocotb.test()
async def dual_cleared_in_acquire(dut):
    bench = await open_loop(dut, "dual cleared in Acquire")
    set_in_acquire = await bench.until(lambda: bench.state() == ACQUIRE and bench.output("dual"),
                                       CALIBRATION_BUDGET, "dual in Acquire")
    if set_in_acquire:
        await bench.control(dual=False)
        await expect_lock(bench, False)
    bench.finish()


@cocotb.test()
async def dual_written_in_locked(dut):
    bench = await open_loop(dut, "dual written in Locked", dual=False)
    if await expect_lock(bench, False):
        trim = bench.output("trim")
        for dual in (True, False, True):
            await bench.control(dual=dual)
            await bench.cycles(2)
            if bool(bench.output("dual")) != dual:
                bench.error(f"dual output {bench.output('dual')} two cycles after writing {int(dual)}")
            await bench.cycles(500)
            if not bench.locked_for(500):
                bench.error(f"lock dropped after dual was written {int(dual)}")
            if bench.output("trim") != trim:
                bench.error(f"trim moved from {trim} to {bench.output('trim')} with the mode")
    bench.finish()


@cocotb.test()
async def enable_low_after_lock(dut):
    bench = await open_loop(dut, "en cleared after lock")
    if await expect_lock(bench, True):
        await bench.control(enable=False)
        await bench.cycles(2)
        if bench.output("en") or bench.output("dual") or not bench.output("preset"):
            bench.error(f"en {bench.output('en')} dual {bench.output('dual')} "
                        f"preset {bench.output('preset')} after en was cleared")
        await bench.cycles(50)
        await bench.control(enable=True)
        await expect_lock(bench, True, "lock after en is set again")
    bench.finish()


# overrides and the Acquire time-out

@cocotb.test()
async def overrides_to_acquire(dut):
    bench = await open_loop(dut, "band and trim overrides")
    if await expect_lock(bench, True, "first lock"):
        band, trim = bench.output("band"), bench.output("trim")
        await bench.write(BAND_OVERRIDE, band)
        await bench.write(TRIM_OVERRIDE, trim)
        await bench.control(start=True, band_override=True, trim_override=True)
        await bench.cycles(2)
        await expect_lock(bench, True, "lock from the overrides", budget=cal.POWER_UP_CYCLES + 2_500)
        searched = sum(1 for step in bench.steps if step[0] == "choice")
        if searched != 1:
            bench.error(f"{searched} band searches, the overrides should skip the second")
    bench.finish()


async def wrong_band(dut, name, offset):
    bench = await open_loop(dut, name)
    if await expect_lock(bench, True, "first lock"):
        right = bench.output("band")
        await bench.write(BAND_OVERRIDE, min(max(right + offset, 0), cal.BAND_LAST))
        await bench.control(start=True, band_override=True)
        await bench.cycles(2)
        await bench.until(lambda: bench.locked_for(HOLD_CYCLES) or bench.state() == FAIL,
                          CALIBRATION_BUDGET, "lock or cal_fail")
        timeouts = [step for step in bench.steps if step[0] == "timeout"]
        if not timeouts:
            bench.error(f"band {right + offset} never timed out in Acquire")
        elif (timeouts[0][3] - timeouts[0][1]) * offset >= 0:
            bench.error(f"first time-out stepped from band {timeouts[0][1]} to {timeouts[0][3]}, "
                        f"away from band {right}")
    bench.finish()


@cocotb.test()
async def acquire_timeout_slow_band(dut):
    await wrong_band(dut, "Acquire on a band too slow", 3)


@cocotb.test()
async def acquire_timeout_fast_band(dut):
    # the fine range reaches far further down than up, so the fast band is well away
    await wrong_band(dut, "Acquire on a band too fast", -8)


# good beside the sampling edge

@cocotb.test()
async def good_beside_the_sampling_edge(dut):
    # good changes 1 ps after one reference edge and 1 ps before the next, in turn, where the
    # divider moves it half a period from either. This is a zero-delay simulation, so either change
    # is sampled at the next edge: the case shows that the logic takes good one cycle late wherever
    # it changes in the cycle and that its good and bad runs never disagree. It cannot show a hold
    # race, which needs the divider bench's margin and the flow's timing on good.
    bench = await open_loop(dut, "good beside the sampling edge", ratio=16)
    detector = dut.detector
    split = []

    def alternate():
        after = bench.cycle % 2 == 0
        bench.good_delay_ps = GUARD_PS if after else REF_PERIOD_PS - GUARD_PS
        if int(detector.good_run.value) and int(detector.bad_run.value) and not split:
            split.append(bench.cycle)

    bench.hooks.append(alternate)
    await expect_lock(bench, True)
    if split:
        bench.error(f"good and bad runs both counting at cycle {split[0]}")
    bench.finish()


# lock rule against frequency errors

@cocotb.test()
async def small_step_holds_lock(dut):
    bench = await open_loop(dut, "0.5% ring step after lock")
    if await expect_lock(bench, True):
        bench.plant.shift_ring(0.005)
        await bench.cycles(2_000)
        if not bench.locked_for(2_000):
            bench.error("lock dropped after a 0.5% ring step")
    bench.finish()


async def railed_loop(dut, ratio, dual):
    # a band whose fine range tops out 0.24% short of the target must not be declared locked
    band, trim, shortfall = 10, 18, 0.0024
    ring = ring_bands("typical")
    bench = await LoopBench.open(dut, Plant(ring, f_ref_hz=cal.F_REF_HZ, seed=SEED),
                                 f"railed 0.24% short at {ratio}, dual {int(dual)}")
    top = max(ring.frequency(band, 0.01 * step * ring.vdd, 0.01 * step * ring.vdd) for step in range(101))
    bench.plant.shift_ring(ratio * cal.F_REF_HZ / ((1 + shortfall) * top) - 1)
    await bench.write(BAND_OVERRIDE, band)
    await bench.write(TRIM_OVERRIDE, trim)
    await bench.control(dual=dual, ratio=ratio, band_override=True, trim_override=True)

    false_lock = []

    def watch():
        if bench.locked[-1] and bench.output("band") == band and not false_lock:
            false_lock.append(bench.cycle)

    bench.hooks.append(watch)
    await bench.until(lambda: bench.locked_for(HOLD_CYCLES) or bench.state() == FAIL,
                      cal.POWER_UP_CYCLES + 4 * cal.ACQUIRE_TIMEOUT_CYCLES, "lock or cal_fail")
    if false_lock:
        bench.error(f"locked at cycle {false_lock[0]} on band {band}, which cannot reach the target")
    bench.finish()


@cocotb.test()
async def railed_ratio20_dual(dut):
    await railed_loop(dut, 20, True)


@cocotb.test()
async def railed_ratio20_fallback(dut):
    await railed_loop(dut, 20, False)


@cocotb.test()
async def railed_ratio16_dual(dut):
    # win is widest in time at the lowest channel
    await railed_loop(dut, 16, True)
