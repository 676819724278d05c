import math
import tomllib
from bisect import bisect_right
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

MODES = ("dual", "fallback")
RETIMES = ("fall", "rise", "none")
CURVE_KEYS = ("ring_v", "ring_hz")
PUMP_KEYS = ("pump_v", "pump_up_a", "pump_dn_a", "pump_up_b", "pump_dn_b")


class ParameterError(ValueError):
    pass


class FigureError(ParameterError):
    """A figure that this loop does not have, such as a -3 dB point past Nyquist."""


@dataclass(frozen=True)
class LoopParams:
    mode: str
    n: int
    f_ref_hz: float
    icp_a: float
    icp_b: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kv_hz_per_v: float
    name: str = ""
    ring_v: tuple = ()
    ring_hz: tuple = ()
    pump_v: tuple = ()
    pump_up_a: tuple = ()
    pump_dn_a: tuple = ()
    pump_up_b: tuple = ()
    pump_dn_b: tuple = ()
    up_dn_mismatch: float = 0.0
    pump_edge_gain: float = 1.0
    pump_b_up_start_s: float = 0.0
    pump_b_dn_start_s: float = 0.0
    reset_width_s: float = 0.0
    div_delay_s: float = 0.0
    skew_s: float = 0.0
    ref_duty: float = 0.5
    vdd: float = 1.8
    f_target_hz: float = None
    r_preset_ohm: float = 23e3
    r_gate_ohm: float = 3e3
    release_tap: float = 0.5
    release_va: float = None
    release_vb: float = None
    release_vi: float = None
    win_open_periods: float = 1.0
    win_close_periods: float = 1.0
    retime: str = "fall"
    retime_delay_s: float = 100e-12
    max_step_s: float = 1e-9

    def __post_init__(self):
        _check(self)

    @property
    def period(self):
        return 1.0 / self.f_ref_hz

    @property
    def target(self):
        return self.n * self.f_ref_hz

    @property
    def release(self):
        """Node voltages at preset release: the file's release state, else every node at the tap."""
        if self.release_va is not None:
            return {"va": self.release_va, "vb": self.release_vb, "vi": self.release_vi}
        tap = self.release_tap * self.vdd
        return {"va": tap, "vb": tap, "vi": tap}

    @property
    def has_ring_curve(self):
        return bool(self.ring_v)

    @property
    def has_pump_curves(self):
        return bool(self.pump_v)


def load_params(path):
    """Read a TOML parameter file into LoopParams; ParameterError on any fault in it."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not TOML: {error}") from None
    try:
        return params_from(table)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def params_from(table):
    known = {item.name for item in fields(LoopParams)}
    unknown = sorted(set(table) - known)
    if unknown:
        raise ParameterError(f"unknown key {unknown[0]!r}")
    values = {key: tuple(value) if isinstance(value, list) else value for key, value in table.items()}
    try:
        return LoopParams(**values)
    except TypeError as error:
        raise ParameterError(str(error)) from None


def _number(params, key, low=None, high=None, positive=False):
    value = getattr(params, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{key} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{key} must be positive, not {value}")
    if low is not None and value < low:
        raise ParameterError(f"{key} = {value} is below {low}")
    if high is not None and value > high:
        raise ParameterError(f"{key} = {value} is above {high}")


def _series(params, key, positive=False):
    values = getattr(params, key)
    if not isinstance(values, tuple):
        raise ParameterError(f"{key} must be a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} holds {value!r}, not a finite number")
        if positive and value <= 0:
            raise ParameterError(f"{key} holds {value}, not a positive number")
    return values


def _check(params):
    for key in CURVE_KEYS + PUMP_KEYS:
        value = getattr(params, key)
        if not isinstance(value, (tuple, str)) and hasattr(value, "__iter__"):
            object.__setattr__(params, key, tuple(float(item) for item in value))
    if params.mode not in MODES:
        raise ParameterError(f"mode must be 'dual' or 'fallback', not {params.mode!r}")
    if params.retime not in RETIMES:
        raise ParameterError(f"retime must be one of {', '.join(RETIMES)}, not {params.retime!r}")
    if not isinstance(params.name, str):
        raise ParameterError("name must be a string")
    if isinstance(params.n, bool) or not isinstance(params.n, int) or params.n < 2 or params.n % 2:
        raise ParameterError(f"n must be an even integer of 2 or more, not {params.n!r}")
    for key in ("f_ref_hz", "r_ohm", "c1_f", "c2_f", "kv_hz_per_v", "vdd", "r_preset_ohm", "r_gate_ohm", "max_step_s"):
        _number(params, key, positive=True)
    _number(params, "icp_a", positive=True)
    _number(params, "icp_b", low=0.0)
    if params.mode == "dual" and params.icp_b <= 0:
        raise ParameterError("icp_b must be positive in dual mode")
    for key in ("reset_width_s", "div_delay_s", "retime_delay_s"):
        _number(params, key, low=0.0, high=0.25 / params.f_ref_hz)
    _number(params, "skew_s", low=-0.1 / params.f_ref_hz, high=0.1 / params.f_ref_hz)
    _number(params, "ref_duty", low=0.4, high=0.6)
    _number(params, "up_dn_mismatch", low=-0.5, high=0.5)
    _number(params, "pump_edge_gain", low=0.1, high=2.0)
    for key in ("pump_b_up_start_s", "pump_b_dn_start_s"):
        _number(params, key, low=0.0, high=10e-6)
    _number(params, "release_tap", low=0.0, high=1.0)
    release = [key for key in ("release_va", "release_vb", "release_vi") if getattr(params, key) is not None]
    if release and len(release) < 3:
        raise ParameterError(f"{release[0]} needs release_va, release_vb and release_vi together")
    for key in release:
        _number(params, key, low=0.0, high=params.vdd)
    _number(params, "win_open_periods", positive=True)
    _number(params, "win_close_periods", positive=True)
    if params.f_target_hz is not None:
        _number(params, "f_target_hz", positive=True)
        if abs(params.f_target_hz - params.target) > 1e-6 * params.target:
            raise ParameterError(f"f_target_hz = {params.f_target_hz} is not n x f_ref_hz = {params.target}")

    _curve_group(params, CURVE_KEYS)
    if params.ring_v:
        _series(params, "ring_hz", positive=True)
    _curve_group(params, PUMP_KEYS)
    if params.pump_v:
        for key in PUMP_KEYS[1:]:
            _series(params, key)
            if min(getattr(params, key)) < 0:
                raise ParameterError(f"{key} must hold currents of 0 or more")
        if params.up_dn_mismatch:
            raise ParameterError("up_dn_mismatch goes with scalar pump currents, not with pump curves")


def _curve_group(params, keys):
    given = [key for key in keys if getattr(params, key)]
    if not given:
        return
    missing = [key for key in keys if not getattr(params, key)]
    if missing:
        raise ParameterError(f"{given[0]} needs {missing[0]} as well")
    axis = _series(params, keys[0])
    if len(axis) < 3:
        raise ParameterError(f"{keys[0]} needs at least 3 points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ParameterError(f"{keys[0]} must be increasing")
    for key in keys[1:]:
        if len(_series(params, key)) != len(axis):
            raise ParameterError(f"{key} has {len(getattr(params, key))} points, {keys[0]} has {len(axis)}")


class Curve:
    """Monotone piecewise cubic through measured points, held flat beyond the last ones."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]
        self.m = _slopes(self.x, self.y)

        # for lanes, each interval's cubic in powers of s, with a flat interval at either end.
        # the first knot is searched just above x_0, so that x_0 itself reads flat
        rows = [(self.x[0], 1.0, self.y[0], 0.0, 0.0, 0.0)]
        for i in range(len(self.x) - 1):
            h = self.x[i + 1] - self.x[i]
            y0, y1, m0, m1 = self.y[i], self.y[i + 1], h * self.m[i], h * self.m[i + 1]
            rows.append((self.x[i], h, y0, m0, 3 * (y1 - y0) - 2 * m0 - m1, 2 * (y0 - y1) + m0 + m1))
        rows.append((self.x[-1], 1.0, self.y[-1], 0.0, 0.0, 0.0))
        self.cubics = np.array(rows).T.copy()
        self.knots = np.array([math.nextafter(self.x[0], math.inf)] + self.x[1:])

    def __call__(self, v):
        return self.value_slope(v)[0]

    def value_slope(self, v):
        x, y, m = self.x, self.y, self.m
        if v <= x[0]:
            return y[0], 0.0
        if v >= x[-1]:
            return y[-1], 0.0
        i = bisect_right(x, v) - 1
        h = x[i + 1] - x[i]
        s = (v - x[i]) / h
        h00 = (1 + 2 * s) * (1 - s) ** 2
        h10 = s * (1 - s) ** 2
        h01 = s * s * (3 - 2 * s)
        h11 = s * s * (s - 1)
        value = h00 * y[i] + h10 * h * m[i] + h01 * y[i + 1] + h11 * h * m[i + 1]
        d00 = 6 * s * s - 6 * s
        d10 = 3 * s * s - 4 * s + 1
        d01 = -d00
        d11 = 3 * s * s - 2 * s
        slope = (d00 * y[i] + d01 * y[i + 1]) / h + d10 * m[i] + d11 * m[i + 1]
        return value, slope

    def lanes(self, v, slope=True):
        """Value and slope at an array of voltages, or the value alone.

        The power form takes far fewer NumPy calls than the Hermite basis, and the two agree to
        rounding.
        """
        start, h, c0, c1, c2, c3 = self.cubics[:, self.knots.searchsorted(v, side="right")]
        s = (v - start) / h
        value = c0 + s * (c1 + s * (c2 + s * c3))
        if not slope:
            return value
        return value, (c1 + s * (2 * c2 + 3 * s * c3)) / h


def _slopes(x, y):
    # Fritsch-Carlson slopes keep the interpolant monotone between points
    count = len(x)
    secants = [(y[i + 1] - y[i]) / (x[i + 1] - x[i]) for i in range(count - 1)]
    m = [secants[0]] + [0.5 * (secants[i - 1] + secants[i]) for i in range(1, count - 1)] + [secants[-1]]
    for i, secant in enumerate(secants):
        if secant == 0:
            m[i] = m[i + 1] = 0.0
            continue
        a, b = m[i] / secant, m[i + 1] / secant
        if a < 0:
            m[i] = 0.0
            a = 0.0
        if b < 0:
            m[i + 1] = 0.0
            b = 0.0
        norm = a * a + b * b
        if norm > 9:
            tau = 3 / math.sqrt(norm)
            m[i] = tau * a * secant
            m[i + 1] = tau * b * secant
    return m
