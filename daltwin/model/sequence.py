from dataclasses import dataclass, field

from daltwin import calibration as cal

RATIO_CODES = {16: 0b00, 18: 0b01, 20: 0b10}


@dataclass
class Outcome:
    band: int = 0
    trim: int = 0
    cal_fail: bool = False
    locked: bool = False
    lock_cycle: int = None
    release_cycle: int = None
    dual_cycle: int = None
    cycles: int = 0
    counts: dict = field(default_factory=dict)


class Sequencer:
    """The control logic's start-up sequence in Python, built on daltwin.calibration, driving a Plant."""

    def __init__(self, plant, ratio=20, dual=True):
        self.plant = plant
        self.ratio = RATIO_CODES[ratio]
        self.dual_wanted = dual
        self.outputs = dict(en=0, preset=1, tap=cal.TAP_MID, band=0, trim=0, dual=0, ratio=self.ratio)
        self.outcome = Outcome()

    def step(self, **changes):
        self.outputs.update(changes)
        self.outcome.cycles += 1
        return self.plant.cycle(**self.outputs)

    def wait(self, cycles, **changes):
        result = None
        for _ in range(cycles):
            result = self.step(**changes)
        return result

    def count(self, cycles, **changes):
        self.wait(cal.SKIP_CYCLES, **changes)
        return sum(len(self.step().fb_clk_rises) for _ in range(cycles))

    def count_mid(self, band):
        return self.count(cal.SEARCH_CYCLES, band=band, tap=cal.TAP_MID)

    def count_tap(self, band, tap):
        return self.count(cal.SEARCH_CYCLES, band=band, tap=tap)

    def run(self, max_attempts=2):
        outcome = self.outcome
        self.wait(4, en=0, preset=1)
        self.wait(cal.POWER_UP_CYCLES, en=1, preset=1, tap=cal.TAP_MID)

        band, failed = cal.choose_band(self.count_mid, self.count_tap)
        outcome.band = band
        if failed:
            outcome.cal_fail = True
            return outcome

        low = self.count(cal.GAIN_CYCLES, band=band, tap=cal.TAP_LOW)
        high = self.count(cal.GAIN_CYCLES, band=band, tap=cal.TAP_HIGH)
        outcome.counts = {"low": low, "high": high}
        trim = cal.trim_from_count(high - low)
        if trim is None:
            outcome.cal_fail = True
            return outcome
        outcome.trim = trim

        for _ in range(max_attempts):
            slip = self.acquire(band, trim)
            if outcome.locked:
                return outcome
            band = cal.band_step_toward(band, slip)
            outcome.band = band
        outcome.cal_fail = True
        return outcome

    def acquire(self, band, trim):
        outcome = self.outcome
        self.wait(cal.ACQUIRE_WAIT_CYCLES, band=band, trim=trim, tap=cal.TAP_MID, preset=1, dual=0)
        outcome.release_cycle = outcome.cycles
        detector = cal.LockDetector(dual_request=self.dual_wanted)
        slip = 0
        self.outputs["preset"] = 0
        for _ in range(cal.ACQUIRE_TIMEOUT_CYCLES):
            result = self.step(dual=int(detector.dual))
            fb_edges = len(result.fb_clk_rises)
            slip += 1 - fb_edges
            was_dual = detector.dual
            locked = detector.cycle(result.good, fb_edges)
            if detector.dual and not was_dual and outcome.dual_cycle is None:
                outcome.dual_cycle = outcome.cycles
            if locked:
                outcome.locked = True
                outcome.lock_cycle = outcome.cycles
                return slip
        self.outputs["preset"] = 1
        return slip
