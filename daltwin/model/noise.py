import math

import numpy as np

from .analysis import open_loop
from .params import ParameterError


def loop_gains(params, mode, frequencies):
    """The sampled loop gain L at each frequency, with the loop's pump current and Kv.

    L comes from analysis.open_loop, so it is the model's own exact discrete-time loop gain, and
    icp is one pump's charge per second of phase error as the loop sees it (edge share included).
    Frequencies past the loop's Nyquist rate raise ParameterError, since L folds there; in
    fallback the jitter band ends on it.
    """
    gain_at, sample, icp, kv, _ = open_loop(params, mode)
    frequencies = np.asarray(frequencies, dtype=float)
    nyquist = 0.5 / sample
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ParameterError("the noise frequencies must be finite and positive")
    if np.any(frequencies > nyquist * (1 + 1e-9)):
        raise ParameterError(f"{mode}: {frequencies.max():.4g} Hz is past the loop's Nyquist rate, "
                             f"{nyquist:.4g} Hz")
    loop = np.array([gain_at(f) for f in frequencies])
    pumps = 2 if mode == "dual" else 1
    return {"loop": loop, "icp": icp, "pumps": pumps, "kv": kv, "sample": sample, "n": params.n}


def reference_transfer(gains):
    """|N L / (1 + L)|^2, from the reference's phase (rad at the reference) to the output's phase.

    The reference, the receiver, the detectors and the divider all enter here, as phase at the
    detector's inputs.
    """
    loop = gains["loop"]
    return np.abs(gains["n"] * loop / (1 + loop)) ** 2


def pump_transfer(gains):
    """From the pumps' noise current (A^2/Hz, every acting pump together) to the output's phase.

    The current is taken to the detector's input as an equivalent phase 2 pi i / I, where I is the
    current of the pumps that act in the mode (both in dual-edge mode, pump A alone in fallback),
    and then goes through N L / (1 + L).
    """
    current = gains["icp"] * gains["pumps"]
    return (2 * math.pi / current) ** 2 * reference_transfer(gains)


def control_transfer(gains, frequencies):
    """|(2 pi Kv / s) / (1 + L)|^2, from a noise voltage at the controls (V^2/Hz) to the output's phase.

    The filter's resistors and the ring's control and bias network enter here. Kv is the gain of
    both controls together, in Hz/V.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    return (gains["kv"] / frequencies) ** 2 / np.abs(1 + gains["loop"]) ** 2


def ring_transfer(gains):
    """|1 / (1 + L)|^2, from the free ring's own phase noise to the output's phase."""
    return 1 / np.abs(1 + gains["loop"]) ** 2
