"""Injection pulling"""

import math

import numpy as np

from . import loop as loop_model


def _positive(name, value):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return number


def _finite(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({value!r})")
    return number


def lock_range_hz(f0_hz, q, injection_ratio):
    """One side of the lock range, w0/(2Q) Iinj/Iosc, in Hz.

    From "Behavioral Models of Frequency Pulling in Oscillators" (Heidari and
    Abidi), the derivation of Adler's equation.
    """
    return _positive("f0_hz", f0_hz) / (2 * _positive("q", q)) * _positive("injection_ratio", injection_ratio)


def adler_beat_hz(offset_hz, lock_range_hz):
    """Beat of the pulled oscillator, sqrt(offset^2 - lock_range^2), zero inside the lock range."""
    offset = abs(_finite("offset_hz", offset_hz))
    lock = _positive("lock_range_hz", lock_range_hz)
    if offset <= lock:
        return 0.0
    return math.sqrt(offset * offset - lock * lock)


def adler_rate(theta, offset_hz, lock_range_hz):
    """d(theta)/dt of Adler's equation, with the injection's phase folded into theta.

    This is Eq. 5 of "Mutual Injection Pulling Between Oscillators" (Razavi),
    Section II, for a phase-modulated injection, and Eq. 16 of Section IV for a
    controlled oscillator at a constant control voltage.
    """
    return 2 * math.pi * (offset_hz - lock_range_hz * np.sin(theta))


def adler_simulate(offset_hz, lock_range_hz, beats=20, steps=20000):
    """Beat frequency from a fixed-step RK4 integration of Adler's equation.

    The run lasts beats periods of the free offset and takes steps steps. The
    beat is the count of whole 2 pi slips between the first and the last,
    over the time between them. Inside the lock range no slip repeats and the
    beat is zero.
    """
    offset = _finite("offset_hz", offset_hz)
    lock = _positive("lock_range_hz", lock_range_hz)
    if offset == 0:
        return 0.0
    if int(beats) < 2 or int(steps) < 100 * int(beats):
        raise ValueError("need at least 2 beats and 100 steps a beat")
    step = int(beats) / abs(offset) / int(steps)
    theta = 0.0
    slips = []
    for index in range(int(steps)):
        k1 = adler_rate(theta, offset, lock)
        k2 = adler_rate(theta + step * k1 / 2, offset, lock)
        k3 = adler_rate(theta + step * k2 / 2, offset, lock)
        k4 = adler_rate(theta + step * k3, offset, lock)
        following = theta + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6

        # record where theta passes each multiple of 2 pi
        before, after = math.floor(theta / (2 * math.pi)), math.floor(following / (2 * math.pi))
        if after != before:
            target = 2 * math.pi * max(before, after)
            share = (target - theta) / (following - theta)
            slips.append((index + share) * step)
        theta = following
    if len(slips) < 3:
        return 0.0
    return (len(slips) - 1) / (slips[-1] - slips[0])


def open_loop_sideband_dbc(offset_hz, lock_range_hz):
    """Sideband of a free-running oscillator pulled from well outside its lock range, in dBc.

    Far from lock the phase swings by lock_range/offset at the beat, which
    gives 20 log10(lock_range/(2 offset)).
    """
    offset = abs(_finite("offset_hz", offset_hz))
    lock = _positive("lock_range_hz", lock_range_hz)
    if offset <= lock:
        raise ValueError("offset inside the lock range: the oscillator locks and has no sideband")
    return 20 * math.log10(lock / (2 * offset))


def closed_loop_sideband_dbc(offset_hz, lock_range_hz, loop):
    """Sideband of the locked loop pulled by a tone offset_hz away, in dBc.

    The injection is a frequency disturbance of lock_range at the offset, so a
    phase of lock_range/offset at the oscillator, which the loop suppresses by
    its high-pass 1/(1+G). For a second-order loop this is Eq. 23 of the Razavi
    paper.
    """
    offset = abs(_finite("offset_hz", offset_hz))
    if offset == 0:
        raise ValueError("offset_hz: zero offset has no sideband")
    lock = _positive("lock_range_hz", lock_range_hz)
    parameters = loop_model.check_loop(loop)
    vco = loop_model.closed_loop(offset, **parameters)["vco"][0]
    amplitude = lock / offset * abs(vco)
    return 20 * math.log10(amplitude / 2)
