import bisect

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, RisingEdge, Timer
from cocotb.utils import get_sim_time

from daltwin import calibration as cal

REF_PERIOD_PS = 20_000
GUARD_PS = 1

# register map
CONTROL = 0
BAND_OVERRIDE = 1
TRIM_OVERRIDE = 2
STATUS = 3
COUNT = 4
CODES = 5

# sequencer states
RESET, POWER_UP, BAND_SEARCH, GAIN_MEASURE, TRIM, ACQUIRE, LOCKED, FAIL = range(8)

# fb_clk edges reach the logic's count this many reference cycles late
COUNT_LATENCY = 3

# a locked loop puts one fb_clk rise this close to the reference edge
LOCK_PHASE_PS = 2_500

# the divider re-latches good on the reference's falling edge
GOOD_DELAY_PS = REF_PERIOD_PS // 2

# the ring's fixed-path filter is bypassed through the first half of the power-up wait
BYPASS_CYCLES = cal.POWER_UP_CYCLES // 2

OUTPUTS = ("en", "bypass", "preset", "tap", "band", "trim", "ratio", "dual")


class LoopBench:
    """ref_clk, fb_clk and good around daltwin_logic, closed through the plant."""

    def __init__(self, dut, plant, name):
        self.dut = dut
        self.plant = plant
        self.name = name
        self.cycle = 0
        self.errors = []

        # per cycle, indexed by the reference edge that starts it
        self.rises = []
        self.outputs = []
        self.states = []
        self.locked = []
        self.phase_bad = []

        self.events = []
        self.last_rise = None
        self.fb_half_ps = REF_PERIOD_PS // 2
        self.good_delay_ps = GOOD_DELAY_PS
        self.writes = []
        self.reads = []
        self.read_pending = None
        self.write_applied = None
        self.ratio_register = cal.RATIOS[20]
        self.dual_request = True
        self.twin = cal.LockDetector(dual_request=True)
        self.twin_expect = None
        self.twin_checks = 0
        self.windows = []
        self.window_open = None
        self.trims = []
        self.steps = []
        self.release_cycle = None
        self.mid_since = 0
        self.bad_phase_run = 0
        self.fail_codes = None
        self.power_up_start = None
        self.restart_cycle = None
        self.hooks = []

    # set-up

    @classmethod
    async def open(cls, dut, plant, name):
        bench = cls(dut, plant, name)
        dut.rst_n.value = 0
        dut.good.value = 0
        dut.fb_clk.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_we.value = 0
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=False)
        cocotb.start_soon(bench.run())
        await bench.cycles(4)
        dut.rst_n.value = 1
        # the reset synchroniser holds the logic two more edges
        await bench.cycles(3)
        return bench

    # bus

    async def write(self, address, data, applied=None):
        done = Event()
        self.writes.append((address, data, done, applied))
        await done.wait()

    async def read(self, address):
        done = Event()
        entry = [address, None, done]
        self.reads.append(entry)
        await done.wait()
        return entry[1]

    async def control(self, enable=True, dual=None, ratio=None, start=False,
                      band_override=False, trim_override=False):
        dual = self.dual_request if dual is None else dual
        ratio = self.ratio_register if ratio is None else cal.RATIOS[ratio]
        value = (int(enable) | int(dual) << 1 | ratio << 2 | int(start) << 4
                 | int(band_override) << 5 | int(trim_override) << 6)

        def applied():
            self.dual_request = dual
            self.ratio_register = ratio
            if start and enable:
                # the sequencer takes start one edge after the register
                self.restart_cycle = self.cycle + 1

        await self.write(CONTROL, value, applied)

    # time

    async def cycles(self, count):
        target = self.cycle + count
        await self.until(lambda: self.cycle >= target, count + 1, "cycle count")

    async def until(self, condition, budget, what):
        """Wait until condition() holds, at most budget reference cycles; False on a time-out."""
        if condition():
            return True
        limit = self.cycle + budget
        done = Event()
        outcome = []

        def hook():
            if condition():
                outcome.append(True)
                done.set()
            elif self.cycle >= limit:
                outcome.append(False)
                done.set()

        self.hooks.append(hook)
        await done.wait()
        self.hooks.remove(hook)
        if not outcome[0]:
            self.error(f"{what}: not reached within {budget} cycles")
        return outcome[0]

    def state(self):
        return self.states[-1] if self.states else RESET

    def output(self, name):
        return self.outputs[-1][name] if self.outputs else None

    def locked_for(self, count):
        return len(self.locked) >= count and all(self.locked[-count:])

    def error(self, text):
        self.errors.append(f"cycle {self.cycle}: {text}")

    def finish(self):
        releases = sum(1 for a, b in zip(self.outputs, self.outputs[1:]) if a["preset"] and not b["preset"])
        self.dut._log.info(
            f"{self.name}: {self.cycle} cycles, {len(self.windows)} count windows, "
            f"{releases} releases, {self.twin_checks} lock-rule cycles, band choices and "
            f"time-outs {self.steps}, trims {self.trims}")
        if self.errors:
            shown = "\n  ".join(self.errors[:20])
            more = f"\n  and {len(self.errors) - 20} more" if len(self.errors) > 20 else ""
            raise AssertionError(f"{self.name}: {len(self.errors)} failed checks\n  {shown}{more}")

    # the loop, one reference cycle a pass

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await Timer(GUARD_PS, unit="ps")
            edge_ps = get_sim_time(unit="ps") - GUARD_PS
            if self.write_applied is not None:
                # the register took the write at the edge just passed
                self.write_applied()
                self.write_applied = None
            self.observe()

            outputs = self.outputs[-1]
            result = self.plant.cycle(outputs["en"], outputs["preset"], outputs["tap"],
                                      outputs["band"], outputs["trim"], outputs["dual"],
                                      outputs["ratio"])
            good = bool(result.good)
            cocotb.start_soon(self.drive_good(int(good), edge_ps + self.good_delay_ps))
            rises = [float(time) for time in result.fb_clk_rises]
            if any(not 0 <= time < REF_PERIOD_PS * 1e-12 for time in rises):
                self.error(f"plant gave fb_clk rises outside the cycle: {rises}")
            self.schedule(edge_ps, rises)
            self.rises.append(len(rises))
            self.phase_bad.append(not (len(rises) == 1 and (rises[0] * 1e12 < LOCK_PHASE_PS or
                                                          rises[0] * 1e12 > REF_PERIOD_PS - LOCK_PHASE_PS)))
            self.twin_step(good)
            self.bus_step()

            self.cycle += 1
            for hook in list(self.hooks):
                hook()
            await self.drive_fb(edge_ps + REF_PERIOD_PS)

    def schedule(self, edge_ps, rises):
        for time in sorted(rises):
            rise_ps = max(edge_ps + round(time * 1e12), edge_ps + 2 * GUARD_PS)
            if self.last_rise is not None:
                self.fb_half_ps = max((rise_ps - self.last_rise) // 2, 1)
                # pull a pending fall in front of this rise
                for index, (when, level) in enumerate(self.events):
                    if level == 0 and when >= rise_ps:
                        self.events[index] = (max((self.last_rise + rise_ps) // 2, edge_ps + GUARD_PS), 0)
                self.events.sort()
            bisect.insort(self.events, (rise_ps, 1))
            bisect.insort(self.events, (rise_ps + self.fb_half_ps, 0))
            self.last_rise = rise_ps

    async def drive_good(self, level, when_ps):
        now = get_sim_time(unit="ps")
        if when_ps > now:
            await Timer(when_ps - now, unit="ps")
        self.dut.good.value = level

    async def drive_fb(self, until_ps):
        while self.events and self.events[0][0] < until_ps + GUARD_PS:
            when, level = self.events.pop(0)
            now = get_sim_time(unit="ps")
            if when > now:
                await Timer(when - now, unit="ps")
            self.dut.fb_clk.value = level
        now = get_sim_time(unit="ps")
        if now < until_ps:
            await Timer(until_ps - now, unit="ps")

    def bus_step(self):
        dut = self.dut
        dut.bus_we.value = 0
        if self.read_pending is not None:
            entry = self.read_pending
            entry[1] = int(dut.bus_rdata.value)
            entry[2].set()
            self.read_pending = None
        if self.writes:
            address, data, done, applied = self.writes.pop(0)
            dut.bus_addr.value = address
            dut.bus_wdata.value = data
            dut.bus_we.value = 1
            self.write_applied = applied
            done.set()
        elif self.reads:
            # read data is registered, so it is taken one edge later
            self.read_pending = self.reads.pop(0)
            dut.bus_addr.value = self.read_pending[0]

    # checks at every cycle

    def observe(self):
        dut = self.dut
        values = {}
        for name in OUTPUTS:
            handle = getattr(dut, name)
            if not handle.value.is_resolvable:
                self.error(f"{name} is {handle.value}")
                values[name] = 0
            else:
                values[name] = int(handle.value)
        state = int(dut.state_code.value)
        locked = bool(int(dut.locked.value))
        previous = self.outputs[-1] if self.outputs else values
        previous_state = self.states[-1] if self.states else RESET
        k = self.cycle
        self.outputs.append(values)
        self.states.append(state)
        self.locked.append(locked)

        # power-up and the filter bypass, checked in reset as well
        if state == POWER_UP and (previous_state != POWER_UP or k == self.restart_cycle):
            self.power_up_start = k
        bypass = state == POWER_UP and k - self.power_up_start < BYPASS_CYCLES
        if values["bypass"] != bypass:
            where = f"cycle {k - self.power_up_start} of power-up" if state == POWER_UP else f"state {state}"
            self.error(f"bypass {values['bypass']} in {where}, expected {int(bypass)}")

        if dut.rst_n.value == 0:
            return

        # dual only with the loop running and released
        if values["dual"] and (not values["en"] or values["preset"]):
            self.error(f"dual high with en {values['en']} and preset {values['preset']}")

        if values["ratio"] != self.ratio_register:
            self.error(f"ratio {values['ratio']} against the register's {self.ratio_register}")

        # preset is released only at the mid tap, after the Acquire wait
        if values["tap"] != cal.TAP_MID or values["band"] != previous["band"]:
            self.mid_since = k
        if previous["preset"] and not values["preset"]:
            if values["tap"] != cal.TAP_MID:
                self.error(f"preset released at tap {values['tap']}")
            elif k - self.mid_since < cal.ACQUIRE_WAIT_CYCLES:
                self.error(f"preset released {k - self.mid_since} cycles after the tap or band moved")
            self.release_cycle = k

        # power-up, from its last start
        if previous_state == POWER_UP and state in (BAND_SEARCH, GAIN_MEASURE, ACQUIRE):
            length = k - self.power_up_start
            if length != cal.POWER_UP_CYCLES:
                self.error(f"power-up lasted {length} cycles")

        self.check_windows(k)
        self.check_band_choice(previous_state, state, values)
        self.check_trim(previous_state, state, values, previous)
        self.check_timeout(previous_state, state, values, previous)

        # codes held in Fail
        if state == FAIL:
            codes = (values["band"], values["trim"], values["tap"], values["preset"], values["dual"])
            if self.fail_codes is None:
                self.fail_codes = codes
            elif codes != self.fail_codes:
                self.error(f"codes moved in Fail: {self.fail_codes} to {codes}")
        else:
            self.fail_codes = None

        # no lock on a loop whose fb_clk is away from the reference edge
        if len(self.phase_bad) >= 1 and self.phase_bad[-1]:
            self.bad_phase_run += 1
        else:
            self.bad_phase_run = 0
        if locked and self.bad_phase_run > cal.BAD_TO_LOSS + COUNT_LATENCY + 1:
            self.error(f"locked with fb_clk off the reference edge for {self.bad_phase_run} cycles")

        # lock rule against its twin
        if self.twin_expect is not None:
            dual_expect, locked_expect = self.twin_expect
            self.twin_checks += 1
            if (bool(values["dual"]), locked) != (dual_expect, locked_expect):
                self.error(f"dual {values['dual']} locked {int(locked)}, "
                           f"the lock rule gives {int(dual_expect)} and {int(locked_expect)}")

    def twin_step(self, good):
        dut = self.dut
        run = bool(int(dut.run.value))
        request = bool(int(dut.dual_request.value))
        k = self.cycle
        if not run or dut.rst_n.value == 0:
            self.twin.reset()
            self.twin_expect = (False, False)
            return
        self.twin.dual_request = request
        edges = self.rises[k - COUNT_LATENCY] if k >= COUNT_LATENCY else 0
        self.twin.cycle(int(good), edges)
        self.twin_expect = (self.twin.dual, self.twin.locked)

    def check_windows(self, k):
        control = self.dut.control
        if self.window_open is not None and int(control.window_done.value):
            start, length, band, tap = self.window_open
            first = start + cal.SKIP_CYCLES
            if k < first + length:
                self.error(f"count window closed early at cycle {k}")
            expected = sum(self.rises[first:first + length])
            count = int(control.window_count.value)
            if count != expected:
                self.error(f"count {count} over {length} cycles, fb_clk gave {expected}")
            self.windows.append((band, tap, length, count))
            self.window_open = None
        if int(control.window_start.value):
            length = cal.GAIN_CYCLES if int(control.window_long.value) else cal.SEARCH_CYCLES
            # the count starts with the edge that follows, where band and tap move
            self.window_open = (k + 1, length, None, None)
        elif self.window_open is not None and self.window_open[2] is None and k >= self.window_open[0]:
            start, length, _, _ = self.window_open
            values = self.outputs[-1]
            self.window_open = (start, length, values["band"], values["tap"])

    def check_band_choice(self, previous_state, state, values):
        if previous_state != BAND_SEARCH or state not in (GAIN_MEASURE, ACQUIRE, FAIL):
            return
        search = [w for w in self.windows if w[2] == cal.SEARCH_CYCLES]
        search = search[-9:]
        mid = {band: count for band, tap, _, count in search[:5] if tap == cal.TAP_MID}
        taps = {(band, tap): count for band, tap, _, count in search[5:]}
        try:
            kept, failed = cal.choose_band(lambda band: mid[band], lambda band, tap: taps[(band, tap)])
        except KeyError as missing:
            self.error(f"band search did not count band and tap {missing}")
            return
        self.steps.append(("choice", kept, failed))
        if values["band"] != kept or (state == FAIL) != failed:
            self.error(f"band search kept {values['band']} (fail {int(state == FAIL)}), "
                       f"choose_band gives {kept} (fail {int(failed)})")

    def check_trim(self, previous_state, state, values, previous):
        if previous_state == TRIM and state in (ACQUIRE, FAIL):
            gain = [w for w in self.windows if w[2] == cal.GAIN_CYCLES][-2:]
            if len(gain) != 2 or gain[0][1] != cal.TAP_LOW or gain[1][1] != cal.TAP_HIGH:
                self.error(f"gain measure counted {gain}")
                return
            difference = gain[1][3] - gain[0][3]
            expected = cal.trim_from_count(difference)
            self.trims.append((difference, expected))
            if expected is None:
                if state != FAIL:
                    self.error(f"count difference {difference} gives no trim, but the state is {state}")
            elif state == FAIL or values["trim"] != expected:
                self.error(f"trim {values['trim']} (state {state}) for count difference "
                           f"{difference}, trim_from_count gives {expected}")
        elif values["trim"] != previous["trim"] and not (
                previous_state in (POWER_UP, BAND_SEARCH, LOCKED) and state == ACQUIRE):
            # only a trim override moves the trim outside Trim
            self.error(f"trim moved from {previous['trim']} to {values['trim']} in state {state}")

    def check_timeout(self, previous_state, state, values, previous):
        # a second preset in Acquire, or Fail after it, ends an Acquire that did not lock
        timed_out = (previous_state == ACQUIRE and not previous["preset"]
                     and (values["preset"] and state in (ACQUIRE, FAIL)))
        if not timed_out or self.release_cycle is None:
            return
        start = self.release_cycle - COUNT_LATENCY
        observed = sum(self.rises[start:start + cal.ACQUIRE_TIMEOUT_CYCLES])
        slip = cal.ACQUIRE_TIMEOUT_CYCLES - observed
        self.steps.append(("timeout", previous["band"], slip, values["band"], state))
        if state == ACQUIRE:
            expected = cal.band_step_toward(previous["band"], slip)
            if values["band"] != expected:
                self.error(f"Acquire timed out at band {previous['band']} with slip {slip}: "
                           f"stepped to {values['band']}, band_step_toward gives {expected}")
