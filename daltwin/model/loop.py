import math

import numpy as np

SMALL = 1e-5
NONE = math.inf

# event kinds, in the order that breaks a tie between events at one time
RISE, FALL, FB, FBB, RESET_A, ARM_A, RESET_B, ARM_B, STEP, STOP = range(10)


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
        """Node voltages after h, and the integrals of va and vb over it.

        h and each node voltage and current may be one number or an array with one entry a lane.
        """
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
    # exp(rate h), its integral and its double integral, by series near rate h = 0. the mode
    # that does not decay takes the series' values at once
    if rate == 0.0:
        return 1.0, h, h * h * 0.5
    x = rate * h
    if not isinstance(x, np.ndarray):
        if abs(x) < SMALL:
            return _series(x, h)
        e = math.exp(x)
        phi1 = (e - 1) / rate
        return e, phi1, (phi1 - h) / rate

    e = np.exp(x)
    phi1 = (e - 1) / rate
    phi2 = (phi1 - h) / rate
    near = np.abs(x) < SMALL
    if np.count_nonzero(near):
        return tuple(np.where(near, series, exact) for series, exact in zip(_series(x, h), (e, phi1, phi2)))
    return e, phi1, phi2


def _series(x, h):
    return 1 + x + 0.5 * x * x, h * (1 + x / 2 + x * x / 6), h * h * (0.5 + x / 6 + x * x / 24)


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
        if isinstance(va, np.ndarray):
            values, slopes = self.curve.lanes(np.concatenate((va, vb)))
            fa, fb, ka, kb = values[:va.size], values[va.size:], slopes[:va.size], slopes[va.size:]
        else:
            (fa, ka), (fb, kb) = self.curve.value_slope(va), self.curve.value_slope(vb)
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
        if isinstance(v, np.ndarray):
            return self.scale * self.up.lanes(v, slope=False), self.scale * self.dn.lanes(v, slope=False)
        return self.scale * self.up(v), self.scale * self.dn(v)


OFF = Pump(0.0, 0.0)


class Single:
    """Operations on a single loop, whose values are Python numbers.

    A single loop is not held in one-lane arrays, since a NumPy call costs more than most of a
    segment's arithmetic in Python numbers.
    """

    @staticmethod
    def full(value):
        return value

    @staticmethod
    def where(condition, a, b):
        return a if condition else b

    @staticmethod
    def inverse(condition):
        return not condition

    any = all = staticmethod(bool)
    maximum = staticmethod(max)
    minimum = staticmethod(min)
    floor = staticmethod(math.floor)

    @staticmethod
    def records():
        return []

    @staticmethod
    def record(records, lanes, value):
        if lanes:
            records.append(value)

    @staticmethod
    def earliest(times):
        when = min(times)
        return when, times.index(when)

    @staticmethod
    def kinds(kind, active):
        return (kind,) if active else ()


class Lanes:
    """Operations on lanes of loops, whose values are arrays with one entry a lane."""

    where = staticmethod(np.where)
    inverse = staticmethod(np.logical_not)
    maximum = staticmethod(np.maximum)
    minimum = staticmethod(np.minimum)

    def __init__(self, lanes):
        self.lanes = lanes
        self.rows = np.arange(lanes)

    def full(self, value):
        return np.full(self.lanes, value)

    @staticmethod
    def any(condition):
        return np.count_nonzero(condition) > 0

    @staticmethod
    def all(condition):
        return np.count_nonzero(condition) == np.size(condition)

    @staticmethod
    def floor(value):
        return np.floor(value).astype(np.int64)

    def records(self):
        return [[] for _ in range(self.lanes)]

    @staticmethod
    def record(records, lanes, value):
        rows = lanes.nonzero()[0]
        if isinstance(value, tuple):
            for row, entry in zip(rows.tolist(), np.stack(value, axis=1)[rows].tolist()):
                records[row].append(tuple(entry))
        else:
            for row, entry in zip(rows.tolist(), value[rows].tolist()):
                records[row].append(entry)

    def earliest(self, times):
        table = np.stack(times, axis=1)
        kind = table.argmin(axis=1)
        return table[self.rows, kind], kind

    @staticmethod
    def kinds(kind, active):
        return np.bincount(kind[active], minlength=STEP).nonzero()[0].tolist()


class Detector:
    """Tri-state detector; a time of NONE is no pending reset or arming."""

    def __init__(self, name, kit):
        self.name = name
        self.kit = kit
        self.request = kit.full(False)
        self.armed = kit.full(False)
        self.up = kit.full(False)
        self.dn = kit.full(False)
        self.arm_at = kit.full(NONE)
        self.reset_end = kit.full(NONE)

    def clear(self, lanes=True):
        where = self.kit.where
        self.armed = where(lanes, False, self.armed)
        self.arm_at = where(lanes, NONE, self.arm_at)
        self.up = where(lanes, False, self.up)
        self.dn = where(lanes, False, self.dn)
        self.reset_end = where(lanes, NONE, self.reset_end)


class Loop:
    """Event-driven loop: reference, two tri-state detectors and pumps, filter, ring, divider.

    The caller sets the controls (requests, pumps, preset, ring, ratio) between calls of run().
    Reference rising edges fall on whole periods from time 0. With lanes, the loop is that many
    loops of one design that advance together, and every value of a loop's own (its time,
    nodes, ring phase and detector state) holds one entry a lane. Each lane runs the steps it
    would run alone, while the controls are common to every lane.
    """

    def __init__(self, network, period, duty=0.5, reset_width=0.0, div_delay=0.0, skew=0.0,
                 retime="fall", retime_delay=100e-12, max_step=1e-9, record_edges=False, lanes=None):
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
        self.kit = kit = Single() if lanes is None else Lanes(lanes)
        self.lanes = lanes

        self.t = kit.full(0.0)
        self.x = (kit.full(0.0), kit.full(0.0), kit.full(0.0))
        self.ring = None
        self.ring_on = True
        self.n = 20
        self.phase = kit.full(0.0)
        self.half_done = kit.full(False)
        self.next_edge = kit.full(1)
        self.pump_a = None
        self.pump_b = None
        self.b_off = kit.full(False)
        self.b_enabled_at = kit.full(-NONE)
        self.b_start = (0.0, 0.0)
        self.preset = False
        self.v_tap = 0.0
        self.a = Detector("a", kit)
        self.b = Detector("b", kit)
        self.next_rise = kit.full(0)
        self.next_fall = kit.full(0)

        # fb and fb_b in the divider's delay, with the ring's rate at the edge that raised them
        self.fb_at = kit.full(NONE)
        self.fb_rate = kit.full(0.0)
        self.fbb_at = kit.full(NONE)
        self.fbb_rate = kit.full(0.0)

        self.ref_rises = kit.records()
        self.samples = kit.records()
        self.fb_rises = kit.records()
        self.fb_rates = kit.records()
        self.fbb_rises = kit.records()
        self.out_edges = kit.records()

    # controls

    def start(self, t, x, phase, n):
        kit = self.kit
        self.t = kit.full(t)
        self.x = tuple(kit.full(value) for value in x)
        self.n = n
        self.phase = kit.full(phase % n)
        self.half_done = self.phase >= n / 2
        self.next_edge = kit.floor(self.phase) + 1
        self.next_rise = kit.full(math.ceil(t / self.period - 1e-12))
        self.next_fall = kit.full(math.ceil(t / self.period - self.duty - 1e-12))

    def request(self, detector, value, lanes=True):
        changed = lanes & (detector.request != value)
        if not self.kit.any(changed):
            return
        detector.request = self.kit.where(changed, value, detector.request)
        if not value:
            detector.clear(changed)
        elif self.retime == "none":
            detector.armed = detector.armed | changed

    def set_ratio(self, n):
        if n == self.n:
            return
        self.n = n
        self.phase %= n
        self.half_done = self.phase >= n / 2
        self.next_edge = self.kit.floor(self.phase) + 1

    def place_fb(self, error):
        """Set the ring phase so that the next fb rise lands error after the next reference rise."""
        self.phase = self.phase_at_fb(error)
        self.half_done = self.phase >= self.n / 2
        self.next_edge = self.kit.floor(self.phase) + 1
        self.fb_at = self.kit.full(NONE)
        self.fbb_at = self.kit.full(NONE)

    def phase_at_fb(self, error):
        """Ring phase now that puts the next fb rise at error after the next reference rise."""
        f, _, _ = self.ring.rate(self.x[0], self.x[1])
        rise = self.next_rise * self.period
        lead = rise + error - self.div_delay - self.t
        return (self.n - lead * f) % self.n

    # event loop

    def run(self, t_stop, inclusive=False):
        """Advance to t_stop, which may hold one time a lane; events at exactly t_stop are handled only when inclusive.

        Every pass takes each lane one segment on, to its own next event. A lane whose ring
        would pass its next threshold within the segment stays where it is, and its following
        passes each try one step of Newton's method for the crossing instead.
        """
        kit = self.kit
        where, inverse, any_ = kit.where, kit.inverse, kit.any
        running = kit.full(True)
        solving = kit.full(False)
        trial = kit.full(0.0)
        tries = kit.full(0)
        while True:
            searching = any_(solving)
            if searching and kit.all(solving):
                # a lane in its search has not moved, so its segment is the one of the last pass
                step = trial
            else:
                when, kind = self._next_event(t_stop, inclusive)
                h = kit.maximum(when - self.t, 0.0)
                split = h > self.max_step
                if any_(split):
                    split = split & self._split()
                    h = where(split, self.max_step, h)
                    kind = where(split, STEP, kind)
                step = where(solving, trial, h) if searching else h
                i_a, i_b = self._currents()
                if self.ring_on:
                    f0, ka, kb = self.ring.rate(self.x[0], self.x[1])
                else:
                    f0 = ka = kb = 0.0
                threshold = self._threshold()
                target = threshold - self.phase

            va, vb, _ = self.x
            x1, area_a, area_b = self.network.step(self.x, i_a, i_b, self.preset, self.v_tap, step)
            advance = f0 * step + ka * (area_a - va * step) + kb * (area_b - vb * step)
            phase = self.phase + advance

            # newton on the closed-form phase, which rises monotonically. a lane keeps its step
            # once it is within tolerance, so that it takes the steps it would take alone
            landed = False
            if searching:
                rate = f0 + ka * (x1[0] - va) + kb * (x1[1] - vb)
                miss = advance - target
                landed = solving & (abs(miss) < 1e-10 * kit.maximum(target, 1.0))
                solving = solving & inverse(landed)
                trial = where(solving, kit.minimum(kit.maximum(step - miss / rate, 0.0), h), trial)
                tries = where(solving, tries + 1, tries)
                if any_(tries >= 30):
                    raise RuntimeError(f"ring crossing did not converge at t = {self.t}")
            crossing = running & (phase >= threshold) if self.ring_on else False
            if searching:
                crossing = crossing & inverse(solving | landed)
            starting = any_(crossing)
            if starting:
                trial = where(crossing, kit.minimum(kit.maximum(target / f0, 0.0), h), trial)
                tries = where(crossing, 0, tries)
                solving = solving | crossing

            moved = running & inverse(solving | landed) if searching or starting else running
            going = moved | landed
            if kit.all(going):
                self.t = self.t + step
                self.x = x1
                self.phase = where(landed, threshold, phase) if searching else phase
            elif any_(going):
                self.t = where(going, self.t + step, self.t)
                self.x = tuple(where(going, new, old) for new, old in zip(x1, self.x))
                self.phase = where(landed, threshold, where(moved, phase, self.phase))
            else:
                continue
            if searching and any_(landed):
                self._ring_event(landed, threshold, rate)

            handled = moved & (kind < STEP)
            if any_(handled):
                self._handle(kind, handled)
            stopped = moved & (kind == STOP)
            if any_(stopped):
                running = running & inverse(stopped)
                if not any_(running):
                    return

    def _split(self):
        if self.ring is not None and not self.ring.linear:
            return True
        split = False
        if not self.pump_a.constant:
            split = self.a.up | self.a.dn
        if not self.pump_b.constant:
            split = split | self.b.up | self.b.dn
        return split

    def _next_event(self, t_stop, inclusive):
        a, b = self.a, self.b
        when, kind = self.kit.earliest((self.next_rise * self.period, (self.next_fall + self.duty) * self.period,
                                        self.fb_at, self.fbb_at, a.reset_end, a.arm_at, b.reset_end, b.arm_at))
        stop = when > t_stop if inclusive else when >= t_stop
        return self.kit.where(stop, t_stop, when), self.kit.where(stop, STOP, kind)

    def _currents(self):
        kit = self.kit
        i_a = i_b = 0.0
        a, b = self.a, self.b
        if kit.any(a.up | a.dn):
            up, dn = self.pump_a.currents(self.x[0])
            i_a = kit.where(a.up, up, 0.0) - kit.where(a.dn, dn, 0.0)
        if kit.any(b.up | b.dn):
            up, dn = self.pump_b.currents(self.x[1])
            up_on, dn_on = self.b_started()
            i_b = kit.where(b.up & up_on, up, 0.0) - kit.where(b.dn & dn_on, dn, 0.0)
        return i_a, i_b

    def b_started(self):
        """Whether pump B's up and down sides run, b_start after its mirrors were enabled.

        Each side is dead until then and whole after, as its mirrors wait on their cascode bias
        and then rise in tens of nanoseconds. Taken at the segment's start.
        """
        since = self.t - self.b_enabled_at
        return since >= self.b_start[0], since >= self.b_start[1]

    def _threshold(self):
        threshold = self.kit.where(self.half_done, self.n, self.n / 2)
        if self.record_edges:
            threshold = self.kit.where(self.next_edge < threshold, self.next_edge, threshold)
        return threshold

    def _ring_event(self, lanes, threshold, rate):
        kit = self.kit
        if self.record_edges:
            counted = lanes & (threshold == self.next_edge)
            kit.record(self.out_edges, counted, self.t)
            self.next_edge = self.next_edge + counted
        half = lanes & (threshold == self.n / 2) & kit.inverse(self.half_done)
        whole = lanes & (threshold == self.n) & kit.inverse(half)
        if kit.any(half):
            self.half_done = self.half_done | half
            self.fbb_at = self._queue(self.fbb_at, half, self.t + self.div_delay + self.skew)
            self.fbb_rate = kit.where(half, rate, self.fbb_rate)
        if kit.any(whole):
            self.phase = kit.where(whole, 0.0, self.phase)
            self.half_done = kit.where(whole, False, self.half_done)
            self.next_edge = kit.where(whole, 1, self.next_edge)
            self.fb_at = self._queue(self.fb_at, whole, self.t + self.div_delay)
            self.fb_rate = kit.where(whole, rate, self.fb_rate)

    def _queue(self, due, lanes, when):
        # the divider's delay is far shorter than a feedback period, so one edge waits at a time
        if self.kit.any(lanes & (due != NONE)):
            raise RuntimeError("a feedback edge was raised while the one before it waits in the divider's delay")
        return self.kit.where(lanes, when, due)

    def _handle(self, kind, active):
        kit = self.kit
        for code in kit.kinds(kind, active):
            lanes = active & (kind == code)
            t = self.t
            if code == RISE:
                self.next_rise = self.next_rise + lanes
                kit.record(self.ref_rises, lanes, t)
                kit.record(self.samples, lanes, self.x)
                self._edge(self.a, "up", lanes)
                if self.retime == "fall":
                    self._retime(self.b, lanes, t)
                elif self.retime == "rise":
                    self._retime(self.a, lanes, t + self.retime_delay)
            elif code == FALL:
                self.next_fall = self.next_fall + lanes
                self._edge(self.b, "up", lanes)
                if self.retime == "fall":
                    self._retime(self.a, lanes, t)
                elif self.retime == "rise":
                    self._retime(self.b, lanes, t + self.retime_delay)
            elif code == FB:
                self.fb_at = kit.where(lanes, NONE, self.fb_at)
                kit.record(self.fb_rises, lanes, t)
                kit.record(self.fb_rates, lanes, self.fb_rate)
                self._edge(self.a, "dn", lanes)
            elif code == FBB:
                self.fbb_at = kit.where(lanes, NONE, self.fbb_at)
                kit.record(self.fbb_rises, lanes, t)
                self._edge(self.b, "dn", lanes)
            elif code in (RESET_A, RESET_B):
                detector = self.a if code == RESET_A else self.b
                detector.up = kit.where(lanes, False, detector.up)
                detector.dn = kit.where(lanes, False, detector.dn)
                detector.reset_end = kit.where(lanes, NONE, detector.reset_end)
            else:
                detector = self.a if code == ARM_A else self.b
                detector.arm_at = kit.where(lanes, NONE, detector.arm_at)
                detector.armed = kit.where(lanes, detector.request, detector.armed)

    def _retime(self, detector, lanes, when):
        waiting = lanes & detector.request & self.kit.inverse(detector.armed)
        now = waiting & (when <= self.t)
        detector.armed = detector.armed | now
        detector.arm_at = self.kit.where(waiting & self.kit.inverse(now), when, detector.arm_at)

    def _edge(self, detector, side, lanes):
        fired = lanes & detector.armed & (detector.reset_end == NONE)
        setattr(detector, side, getattr(detector, side) | fired)
        both = fired & detector.up & detector.dn
        detector.reset_end = self.kit.where(both, self.t + self.reset_width, detector.reset_end)
