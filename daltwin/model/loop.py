import math

import numpy as np

SMALL = 1e-5


class Network:
    """Filter of va, vb and vi, solved exactly for piecewise-constant pump currents.

    C x' = -G x + b, with C = diag(C2, C2, C1) and R from va and from vb to vi. While preset,
    each node has its own gate of r_gate onto vpre, which reaches the tap through r_preset.
    In the coordinates z = Q' C^1/2 x the system is diagonal, z' = -mu z + Q' C^-1/2 b, so
    every segment is a sum of exponentials.
    """

    def __init__(self, r, c1, c2, r_preset, r_gate=3e3):
        self.c = (c2, c2, c1)
        self.modes = {False: self._modes(1 / r, 0.0, 0.0), True: self._modes(1 / r, 1 / r_gate, 1 / r_preset)}

    def _modes(self, g, g_gate, g_tap):
        conductance = np.array([[g, 0, -g], [0, g, -g], [-g, -g, 2 * g]])

        # vpre holds no charge, so it is eliminated from the star of three gates and the tap
        if g_gate:
            shared = g_gate * g_gate / (3 * g_gate + g_tap)
            conductance = conductance + g_gate * np.eye(3) - shared * np.ones((3, 3))
            g_preset = g_gate * g_tap / (3 * g_gate + g_tap)
        else:
            g_preset = 0.0
        root = np.sqrt(np.array(self.c))
        symmetric = conductance / np.outer(root, root)
        mu, q = np.linalg.eigh(symmetric)

        # the integrator's mode is exactly zero without preset
        mu[np.abs(mu) < 1e-9 * np.max(np.abs(mu))] = 0.0
        to_modal = (q.T * root).tolist()
        drive = (q.T / root).tolist()
        from_modal = (q / root[:, None]).tolist()
        return [float(-value) for value in mu], to_modal, drive, from_modal, g_preset

    def step(self, x, i_a, i_b, preset, v_tap, h):
        """Node voltages after h, and the integrals of va and vb over it."""
        rates, to_modal, drive, from_modal, g_preset = self.modes[preset]
        b = (i_a + g_preset * v_tap, i_b + g_preset * v_tap, g_preset * v_tap)
        z1 = [0.0, 0.0, 0.0]
        area = [0.0, 0.0, 0.0]
        for k in range(3):
            row = to_modal[k]
            z0 = row[0] * x[0] + row[1] * x[1] + row[2] * x[2]
            row = drive[k]
            beta = row[0] * b[0] + row[1] * b[1] + row[2] * b[2]
            e, phi1, phi2 = _phi(rates[k], h)
            z1[k] = e * z0 + phi1 * beta
            area[k] = phi1 * z0 + phi2 * beta
        m = from_modal
        x1 = (m[0][0] * z1[0] + m[0][1] * z1[1] + m[0][2] * z1[2],
              m[1][0] * z1[0] + m[1][1] * z1[1] + m[1][2] * z1[2],
              m[2][0] * z1[0] + m[2][1] * z1[1] + m[2][2] * z1[2])
        area_a = m[0][0] * area[0] + m[0][1] * area[1] + m[0][2] * area[2]
        area_b = m[1][0] * area[0] + m[1][1] * area[1] + m[1][2] * area[2]
        return x1, area_a, area_b


def _phi(rate, h):
    # exp(rate h), its integral and its double integral, by series near rate h = 0
    x = rate * h
    if abs(x) < SMALL:
        return 1 + x + 0.5 * x * x, h * (1 + x / 2 + x * x / 6), h * h * (0.5 + x / 6 + x * x / 24)
    e = math.exp(x)
    phi1 = (e - 1) / rate
    return e, phi1, (phi1 - h) / rate


class LinearRing:
    """Ring with a constant gain, on frequency f_mid with va and vb at v_mid."""

    linear = True

    def __init__(self, f_mid, kv, v_mid, scale=1.0):
        self.f_mid = f_mid
        self.kv = kv
        self.v_mid = v_mid
        self.scale = scale

    def rate(self, va, vb):
        half = 0.5 * self.kv * self.scale
        return self.scale * self.f_mid + half * (va + vb - 2 * self.v_mid), half, half


class CurveRing:
    """Ring on its measured curve g against va = vb; each control adds half, f = (g(va) + g(vb)) / 2."""

    linear = False

    def __init__(self, curve, scale=1.0):
        self.curve = curve
        self.scale = scale

    def rate(self, va, vb):
        fa, ka = self.curve.value_slope(va)
        fb, kb = self.curve.value_slope(vb)
        half = 0.5 * self.scale
        return half * (fa + fb), half * ka, half * kb


class Pump:
    """Pump with fixed UP and DN currents."""

    constant = True

    def __init__(self, up, dn):
        self.up = up
        self.dn = dn

    def currents(self, v):
        return self.up, self.dn


class CurvePump:
    """Pump on its measured UP and DN currents against output voltage, times a scale."""

    constant = False

    def __init__(self, up, dn, scale=1.0):
        self.up = up
        self.dn = dn
        self.scale = scale

    def currents(self, v):
        return self.scale * self.up(v), self.scale * self.dn(v)


OFF = Pump(0.0, 0.0)


class Detector:
    __slots__ = ("name", "request", "armed", "arm_at", "up", "dn", "reset_end")

    def __init__(self, name):
        self.name = name
        self.request = False
        self.clear()

    def clear(self):
        self.armed = False
        self.arm_at = None
        self.up = False
        self.dn = False
        self.reset_end = None


class Loop:
    """Event-driven loop: reference, two tri-state detectors and pumps, filter, ring, divider.

    The caller sets the controls (requests, pumps, preset, ring, ratio) between calls of run().
    Reference rising edges fall on whole periods from time 0.
    """

    def __init__(self, network, period, duty=0.5, reset_width=0.0, div_delay=0.0, skew=0.0,
                 retime="fall", retime_delay=100e-12, max_step=1e-9, record_edges=False):
        self.network = network
        self.period = period
        self.duty = duty
        self.reset_width = reset_width
        self.div_delay = div_delay
        self.skew = skew
        self.retime = retime
        self.retime_delay = retime_delay
        self.max_step = max_step
        self.record_edges = record_edges

        self.t = 0.0
        self.x = (0.0, 0.0, 0.0)
        self.ring = None
        self.ring_on = True
        self.n = 20
        self.phase = 0.0
        self.half_done = False
        self.next_edge = 1
        self.pump_a = None
        self.pump_b = None
        self.b_off = False
        self.b_enabled_at = None
        self.b_start = (0.0, 0.0)
        self.preset = False
        self.v_tap = 0.0
        self.a = Detector("a")
        self.b = Detector("b")
        self.pending = []
        self.next_rise = 0
        self.next_fall = 0

        self.ref_rises = []
        self.samples = []
        self.fb_rises = []
        self.fb_rates = []
        self.fbb_rises = []
        self.out_edges = []

    # controls

    def start(self, t, x, phase, n):
        self.t = t
        self.x = tuple(x)
        self.n = n
        self.phase = phase % n
        self.half_done = self.phase >= n / 2
        self.next_edge = math.floor(self.phase) + 1
        self.next_rise = math.ceil(t / self.period - 1e-12)
        self.next_fall = math.ceil(t / self.period - self.duty - 1e-12)

    def request(self, detector, value):
        if value == detector.request:
            return
        detector.request = value
        if not value:
            detector.clear()
        elif self.retime == "none":
            detector.armed = True

    def set_ratio(self, n):
        if n == self.n:
            return
        self.n = n
        self.phase %= n
        self.half_done = self.phase >= n / 2
        self.next_edge = math.floor(self.phase) + 1

    def place_fb(self, error):
        """Set the ring phase so that the next fb rise lands error after the next reference rise."""
        self.phase = self.phase_at_fb(error)
        self.half_done = self.phase >= self.n / 2
        self.next_edge = math.floor(self.phase) + 1
        self.pending = []

    def phase_at_fb(self, error):
        """Ring phase now that puts the next fb rise at error after the next reference rise."""
        f, _, _ = self.ring.rate(self.x[0], self.x[1])
        rise = self.next_rise * self.period
        lead = rise + error - self.div_delay - self.t
        return (self.n - lead * f) % self.n

    # event loop

    def run(self, t_stop, inclusive=False):
        """Advance to t_stop; events at exactly t_stop are handled only when inclusive."""
        while True:
            when, kind = self._next_event(t_stop, inclusive)
            h = when - self.t
            if h > self.max_step and self._split():
                h = self.max_step
                kind = "step"
            if h < 0:
                h = 0.0

            i_a, i_b = self._currents()
            if self.ring_on:
                f0, ka, kb = self.ring.rate(self.x[0], self.x[1])
            else:
                f0 = ka = kb = 0.0
            x1, area_a, area_b = self.network.step(self.x, i_a, i_b, self.preset, self.v_tap, h)
            advance = f0 * h + ka * (area_a - self.x[0] * h) + kb * (area_b - self.x[1] * h)

            threshold = self._threshold()
            if self.ring_on and self.phase + advance >= threshold:
                h = self._crossing(threshold - self.phase, h, i_a, i_b, f0, ka, kb)
                x1, _, _ = self.network.step(self.x, i_a, i_b, self.preset, self.v_tap, h)
                rate = f0 + ka * (x1[0] - self.x[0]) + kb * (x1[1] - self.x[1])
                self.t += h
                self.x = x1
                self.phase = threshold
                self._ring_event(threshold, rate)
                continue

            self.t += h
            self.x = x1
            self.phase += advance
            if kind == "stop":
                return
            self._handle(kind)

    def _split(self):
        if self.ring is not None and not self.ring.linear:
            return True
        return (not self.pump_a.constant and (self.a.up or self.a.dn)) or (
            not self.pump_b.constant and (self.b.up or self.b.dn))

    def _next_event(self, t_stop, inclusive):
        when, kind = math.inf, "stop"
        rise = self.next_rise * self.period
        if rise < when:
            when, kind = rise, "rise"
        fall = (self.next_fall + self.duty) * self.period
        if fall < when:
            when, kind = fall, "fall"
        if self.pending and self.pending[0][0] < when:
            when, kind = self.pending[0][0], "divider"
        for detector in (self.a, self.b):
            if detector.reset_end is not None and detector.reset_end < when:
                when, kind = detector.reset_end, "reset_" + detector.name
            if detector.arm_at is not None and detector.arm_at < when:
                when, kind = detector.arm_at, "arm_" + detector.name
        if when > t_stop or (when == t_stop and not inclusive):
            return t_stop, "stop"
        return when, kind

    def _currents(self):
        i_a = i_b = 0.0
        a, b = self.a, self.b
        if a.up or a.dn:
            up, dn = self.pump_a.currents(self.x[0])
            i_a = (up if a.up else 0.0) - (dn if a.dn else 0.0)
        if b.up or b.dn:
            up, dn = self.pump_b.currents(self.x[1])
            up_on, dn_on = self.b_started()
            i_b = (up if b.up and up_on else 0.0) - (dn if b.dn and dn_on else 0.0)
        return i_a, i_b

    def b_started(self):
        """Whether pump B's up and down sides run, b_start after its mirrors were enabled.

        Each side is dead until then and whole after, as its mirrors wait on their cascode bias
        and then rise in tens of nanoseconds. Taken at the segment's start.
        """
        if self.b_enabled_at is None:
            return True, True
        since = self.t - self.b_enabled_at
        return since >= self.b_start[0], since >= self.b_start[1]

    def _threshold(self):
        threshold = self.n / 2 if not self.half_done else self.n
        if self.record_edges and self.next_edge < threshold:
            threshold = self.next_edge
        return threshold

    def _crossing(self, target, h_max, i_a, i_b, f0, ka, kb):
        # Newton on the closed-form phase, which rises monotonically
        h = min(max(target / f0, 0.0), h_max)
        for _ in range(30):
            x1, area_a, area_b = self.network.step(self.x, i_a, i_b, self.preset, self.v_tap, h)
            advance = f0 * h + ka * (area_a - self.x[0] * h) + kb * (area_b - self.x[1] * h)
            rate = f0 + ka * (x1[0] - self.x[0]) + kb * (x1[1] - self.x[1])
            miss = advance - target
            if abs(miss) < 1e-10 * max(target, 1.0):
                return h
            h = min(max(h - miss / rate, 0.0), h_max)
        raise RuntimeError(f"ring crossing did not converge at t = {self.t}")

    def _ring_event(self, threshold, rate):
        if self.record_edges and threshold == self.next_edge:
            self.out_edges.append(self.t)
            self.next_edge += 1
        if threshold == self.n / 2 and not self.half_done:
            self.half_done = True
            self._queue(self.t + self.div_delay + self.skew, "fbb", rate)
        elif threshold == self.n:
            self.phase = 0.0
            self.half_done = False
            self.next_edge = 1
            self._queue(self.t + self.div_delay, "fb", rate)

    def _queue(self, when, kind, rate):
        self.pending.append((when, kind, rate))
        self.pending.sort()

    def _handle(self, kind):
        t = self.t
        if kind == "rise":
            self.next_rise += 1
            self.ref_rises.append(t)
            self.samples.append(self.x)
            self._edge(self.a, "up", t)
            if self.retime == "fall":
                self._retime(self.b, t)
            elif self.retime == "rise":
                self._retime(self.a, t + self.retime_delay)
        elif kind == "fall":
            self.next_fall += 1
            self._edge(self.b, "up", t)
            if self.retime == "fall":
                self._retime(self.a, t)
            elif self.retime == "rise":
                self._retime(self.b, t + self.retime_delay)
        elif kind == "divider":
            _, which, rate = self.pending.pop(0)
            if which == "fb":
                self.fb_rises.append(t)
                self.fb_rates.append(rate)
                self._edge(self.a, "dn", t)
            else:
                self.fbb_rises.append(t)
                self._edge(self.b, "dn", t)
        elif kind.startswith("reset_"):
            detector = self.a if kind == "reset_a" else self.b
            detector.up = detector.dn = False
            detector.reset_end = None
        elif kind.startswith("arm_"):
            detector = self.a if kind == "arm_a" else self.b
            detector.arm_at = None
            detector.armed = detector.request

    def _retime(self, detector, when):
        if detector.request and not detector.armed:
            if when <= self.t:
                detector.armed = True
            else:
                detector.arm_at = when

    def _edge(self, detector, side, t):
        if not detector.armed or detector.reset_end is not None:
            return
        setattr(detector, side, True)
        if detector.up and detector.dn:
            detector.reset_end = t + self.reset_width
