import random
from dataclasses import dataclass

from .loop import OFF, Loop, Network

BANDS = 32
RATIO_CODES = {0b00: 16, 0b01: 18, 0b10: 20}
TAP_RATIOS = {0b00: 0.5, 0b01: 0.4, 0b10: 0.6}

# fine-range shape f / f_mid = 1 + a (v - v_mid) + b (v - v_mid)^2, per volt and per volt squared
KINDS = {
    # kind: (a, b, f(band 0) / f(band 31), band that holds the target)
    "typical": (0.23, -0.14, 1.75 / 0.52, 10),
    "ss": (0.115, -0.085, 1.298 / 0.352, 3),
    "too_slow": (0.23, -0.14, 1.75 / 0.52, None),
    "narrow": (0.23, -0.14, 1.75 / 0.52, 10),
}
TOO_SLOW_BAND0_HZ = 0.70e9


class RingBands:
    """Mid-tap frequency of every band times one fine-range shape, f = f_mid (s(va) + s(vb)) / 2.

    A binary bank makes the period linear in the code, P(band) = P0 (1 + band step).
    """

    def __init__(self, f_mid, a, b, vdd=1.8):
        self.f_mid = list(f_mid)
        self.a = a
        self.b = b
        self.vdd = vdd
        self.v_mid = 0.5 * vdd
        self.scale = 1.0

        # the shape is held flat past its peak and outside the supply
        self.v_high = min(self.v_mid - a / (2 * b), vdd) if b < 0 else vdd
        self.rings = [BandRing(self, band) for band in range(len(self.f_mid))]

    def shape(self, v):
        if v >= self.v_high:
            v, flat = self.v_high, True
        elif v <= 0.0:
            v, flat = 0.0, True
        else:
            flat = False
        d = v - self.v_mid
        return 1 + self.a * d + self.b * d * d, 0.0 if flat else self.a + 2 * self.b * d

    def frequency(self, band, va, vb):
        return self.rings[band].rate(va, vb)[0]

    def kv(self, band, v):
        """Gain with va and vb moved together, at va = vb = v."""
        return self.scale * self.f_mid[band] * self.shape(v)[1]

    def shift(self, fraction):
        self.scale *= 1 + fraction


class BandRing:
    linear = False

    def __init__(self, bands, band):
        self.bands = bands
        self.band = band

    def rate(self, va, vb):
        bands = self.bands
        sa, ka = bands.shape(va)
        sb, kb = bands.shape(vb)
        half = 0.5 * bands.scale * bands.f_mid[self.band]
        return half * (sa + sb), half * ka, half * kb


def ring_bands(kind, target_offset_steps=None, pair=None, fine_range_steps=1.0, f_target_hz=1e9, vdd=1.8):
    """The 32 band curves of a ring kind: typical, ss, too_slow or narrow.

    target_offset_steps places f_target_hz that many band steps above (positive) or below
    (negative) the kind's own band, or band 0 or band 31 when pair is "first" or "last".
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind must be one of {', '.join(KINDS)}, not {kind!r}")
    a, b, ratio, anchor = KINDS[kind]
    step = (ratio - 1) / (BANDS - 1)

    if kind == "too_slow":
        if pair is not None or target_offset_steps is not None:
            raise ValueError("too_slow places no target")
        p0 = 1 / TOO_SLOW_BAND0_HZ
        return RingBands([1 / (p0 * (1 + band * step)) for band in range(BANDS)], a, b, vdd)

    if pair == "first":
        anchor, offset = 0, -0.5
    elif pair == "last":
        anchor, offset = BANDS - 1, 0.5
    elif pair is None:
        offset = 0.0
    else:
        raise ValueError(f"pair must be 'first' or 'last', not {pair!r}")
    if target_offset_steps is not None:
        offset = float(target_offset_steps)
    position = anchor - offset
    if not -BANDS / 2 < position < 1.5 * BANDS:
        raise ValueError(f"target at band position {position} is far outside the bank")
    p0 = 1 / (f_target_hz * (1 + position * step))
    f_mid = [1 / (p0 * (1 + band * step)) for band in range(BANDS)]

    if kind == "narrow":
        # the fine range from 0.25 to 0.75 vdd spans fine_range_steps band steps at the target
        span = a * 0.5 * vdd
        band_step = step / (1 + position * step)
        factor = fine_range_steps * band_step / span
        a, b = a * factor, b * factor
    return RingBands(f_mid, a, b, vdd)


class CompliancePump:
    """Pump current that falls linearly to zero within headroom of either rail."""

    constant = False

    def __init__(self, up, dn, vdd, headroom):
        self.up = up
        self.dn = dn
        self.vdd = vdd
        self.headroom = headroom

    def currents(self, v):
        up = self.up * min(1.0, max(0.0, (self.vdd - v) / self.headroom))
        dn = self.dn * min(1.0, max(0.0, v / self.headroom))
        return up, dn


@dataclass
class Cycle:
    fb_clk_rises: list
    good: bool
    phase_error: float
    va: float
    vb: float
    vi: float
    frequency: float


class Plant:
    """The analog loop around the control logic, advanced one reference period a call."""

    def __init__(self, ring, f_ref_hz=50e6, seed=1, r_ohm=60e3, c1_f=12e-12, c2_f=0.2e-12,
                 r_preset_ohm=23e3, r_gate_ohm=3e3, ref_duty=0.5, reset_width_s=250e-12, div_delay_s=0.0,
                 skew_s=0.0, unit_a=1e-6, pump_mismatch=0.0, headroom_v=0.25,
                 win_open_periods=1.0, win_close_periods=1.0, retime="fall", max_step_s=1e-9):
        self.bands = ring
        self.period = 1 / f_ref_hz
        self.r = r_ohm
        self.unit = unit_a
        self.mismatch = pump_mismatch
        self.headroom = headroom_v
        self.win = (win_open_periods, win_close_periods)
        self.loop = Loop(Network(r_ohm, c1_f, c2_f, r_preset_ohm, r_gate_ohm), self.period, ref_duty,
                         reset_width_s, div_delay_s, skew_s, retime, max_step=max_step_s)

        vdd = ring.vdd
        phase = random.Random(seed).uniform(0, RATIO_CODES[0b10])
        self.loop.start(0.0, (0.5 * vdd,) * 3, phase, RATIO_CODES[0b10])
        self.loop.ring = ring.rings[0]
        self.loop.ring_on = False
        self.loop.pump_a = self.loop.pump_b = OFF
        self.loop.v_tap = 0.5 * vdd
        self.loop.run(0.0, inclusive=True)
        self.cycles = 0

    @property
    def time(self):
        return self.loop.t

    def cycle(self, en, preset, tap, band, trim, dual, ratio):
        """Apply the logic's outputs just after this reference rising edge and run to the next."""
        en, preset, dual = bool(en), bool(preset), bool(dual)
        if ratio not in RATIO_CODES:
            raise ValueError(f"ratio code {ratio!r} is not 0b00, 0b01 or 0b10")
        if tap not in TAP_RATIOS:
            raise ValueError(f"tap code {tap!r} is not 0b00, 0b01 or 0b10")
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} is outside 0 to {BANDS - 1}")
        if not 0 <= trim <= 63:
            raise ValueError(f"trim {trim!r} is outside 0 to 63")

        loop = self.loop
        vdd = self.bands.vdd
        loop.ring = self.bands.rings[band]
        loop.ring_on = en
        loop.set_ratio(RATIO_CODES[ratio])
        loop.preset = preset
        loop.v_tap = TAP_RATIOS[tap] * vdd

        unit = (1 + trim) * self.unit
        current_a = unit * (1 if dual else 2) * (1 + self.mismatch / 2)
        current_b = unit * (1 - self.mismatch / 2)
        loop.pump_a = CompliancePump(current_a, current_a, vdd, self.headroom)
        loop.pump_b = CompliancePump(current_b, current_b, vdd, self.headroom) if dual else OFF
        loop.request(loop.a, en and not preset)
        loop.request(loop.b, en and dual and not preset)

        now = loop.t
        loop.run(now + self.period, inclusive=True)
        self.cycles += 1

        rises = [t - now for t in loop.fb_rises if now <= t < now + self.period]
        good, error = self._window(now)
        x = loop.x
        self._forget(now)
        return Cycle(rises, good, error, x[0], x[1], x[2],
                     loop.ring.rate(x[0], x[1])[0] if en else 0.0)

    def _window(self, now):
        open_periods, close_periods = self.win
        good = False
        error = float("nan")
        for t, rate in zip(self.loop.fb_rises, self.loop.fb_rates):
            if abs(t - now) < 0.5 * self.period:
                error = t - now
            if -open_periods / rate <= now - t <= close_periods / rate:
                good = True
        return good, error

    def _forget(self, now):
        loop = self.loop
        keep = [index for index, t in enumerate(loop.fb_rises) if t > now - self.period]
        loop.fb_rises = [loop.fb_rises[index] for index in keep]
        loop.fb_rates = [loop.fb_rates[index] for index in keep]
        loop.fbb_rises = [t for t in loop.fbb_rises if t > now - self.period]
        loop.ref_rises = loop.ref_rises[-2:]
        loop.samples = loop.samples[-2:]

    def force_half_period(self):
        """Half-period false lock: fb half a period late, va high and vb low about vi.

        Detector A has just seen the reference and pulls up until fb rises half a period later,
        and detector B has just seen fb_b and pulls down until ref_b rises, so their charges
        cancel with fb half a period off.
        """
        loop = self.loop
        vdd = self.bands.vdd
        current = loop.pump_b.currents(0.5 * vdd)[0] if loop.pump_b is not OFF else 17 * self.unit
        split = min(0.5 * current * self.r, 0.4 * vdd)
        target = loop.n / self.period

        # vi such that the ring runs on target with va and vb split about it
        low, high = 0.0, vdd
        for _ in range(60):
            vi = 0.5 * (low + high)
            if loop.ring.rate(vi + split, vi - split)[0] < target:
                low = vi
            else:
                high = vi
        loop.x = (vi + split, vi - split, vi)
        loop.place_fb(-0.5 * self.period)
        for detector in (loop.a, loop.b):
            detector.clear()
            detector.armed = True
        loop.a.up = True
        loop.b.dn = True
        loop.fb_rises, loop.fb_rates, loop.fbb_rises = [], [], []

    def shift_ring(self, fraction):
        self.bands.shift(fraction)
