"""Tones and fractional spurs"""

import math

import numpy as np

from . import loop as loop_model

# Zero-padding of the coarse search, points of the fine one
PADDING = 8
REFINE_POINTS = 129


def _sequence(samples, name):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of numbers") from None
    if values.ndim != 1 or values.size < 16:
        raise ValueError(f"{name}: need at least 16 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return values


def _rate(name, value):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return number


def tone_amplitude(samples, sample_hz, frequency_hz):
    """Amplitude of the sinusoid at frequency_hz, from the Hann-windowed transform there."""
    values = _sequence(samples, "samples")
    sample_hz = _rate("sample_hz", sample_hz)
    window = np.hanning(values.size)
    times = np.arange(values.size) / sample_hz
    frequencies = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    phasors = np.exp(-2j * math.pi * np.outer(frequencies, times))
    amplitude = 2 * np.abs(phasors @ (window * (values - values.mean()))) / window.sum()
    return amplitude if np.ndim(frequency_hz) else float(amplitude[0])


def find_tone(samples, sample_hz, low_hz, high_hz, weight=None):
    """Largest tone between low_hz and high_hz, as (frequency, amplitude).

    The Hann-windowed sequence is transformed with 8x zero-padding, the largest
    bin (after weight(frequency), if given) is taken, and its frequency is refined
    on a grid of 129 points over one unpadded bin either side by the unweighted
    amplitude, so that a steep weight does not pull the tone off its peak.
    """
    values = _sequence(samples, "samples")
    sample_hz = _rate("sample_hz", sample_hz)
    if not 0 <= low_hz < high_hz <= sample_hz / 2:
        raise ValueError(f"tone search band {low_hz} to {high_hz} Hz lies outside 0 to {sample_hz / 2} Hz")
    window = np.hanning(values.size)
    size = PADDING * values.size
    spectrum = np.abs(np.fft.rfft(window * (values - values.mean()), size)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(size, 1 / sample_hz)
    weights = np.ones_like(frequencies) if weight is None else np.abs(weight(np.maximum(frequencies, 1e-30)))
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    if not np.any(inside):
        raise ValueError("tone search band holds no bin")
    scored = np.where(inside, spectrum * weights, -1.0)
    peak = int(np.argmax(scored))

    # refine within one unpadded bin either side of the peak
    step = sample_hz / values.size
    grid = np.clip(frequencies[peak] + np.linspace(-step, step, REFINE_POINTS), max(low_hz, 1e-30), high_hz)
    fine = tone_amplitude(values, sample_hz, grid)
    best = int(np.argmax(fine))
    return float(grid[best]), float(fine[best])


def sideband_dbc(samples, sample_hz, offset_hz, span_hz=None):
    """Larger of the two sidebands at offset_hz from the carrier, in dBc.

    The carrier is the largest tone of the waveform. Each sideband is the largest
    tone within span_hz (default a tenth of the offset) of its expected place.
    """
    values = _sequence(samples, "samples")
    sample_hz = _rate("sample_hz", sample_hz)
    offset_hz = _rate("offset_hz", offset_hz)
    span = offset_hz / 10 if span_hz is None else _rate("span_hz", span_hz)
    carrier_hz, carrier = find_tone(values, sample_hz, 0, sample_hz / 2)
    if carrier <= 0:
        raise ValueError("waveform has no carrier")
    levels = []
    for side in (-1, 1):
        centre = carrier_hz + side * offset_hz
        low, high = max(centre - span, 0.0), min(centre + span, sample_hz / 2)
        if low >= high:
            raise ValueError(f"sideband at {centre} Hz lies outside the spectrum")
        _, amplitude = find_tone(values, sample_hz, low, high)
        levels.append(20 * math.log10(max(amplitude, 1e-300) / carrier))
    return max(levels)


def spur_dbc(phase_errors_s, reference_hz, output_hz, loop=None, measured_in_loop=True):
    """Largest fractional spur at the output, in dBc.

    phase_errors_s holds one PFD phase error a reference cycle, in seconds. Its
    mean and linear drift, a frequency error rather than a spur, are removed
    first. Where measured_in_loop is true the sequence is the loop's own PFD
    error (fb against refd), as the real-number model records it. The output
    then moves by G times that error, which is the error injected at the PFD
    shaped by the closed loop's G/(1+G). Where it is false the sequence is the
    injected error itself (the plan's budget counts its terms so), and each
    tone passes G/(1+G). G is the plan's loop where loop is None.

    The spectrum is taken with a Hann window and 8x zero-padding, the largest
    bin after that weighting from two bins above DC up to half the reference
    rate is refined as in find_tone, and the tone's time amplitude a at the
    output is a phase of beta = 2 pi output_hz a, which is the reference phase
    times output/reference. The spur is 20 log10(beta/2).
    """
    errors = _sequence(phase_errors_s, "phase_errors_s")
    reference_hz = _rate("reference_hz", reference_hz)
    output_hz = _rate("output_hz", output_hz)
    parameters = loop_model.check_loop(loop_model.DESIGN_LOOP if loop is None else loop)

    # remove the mean and linear drift
    cycles = np.arange(errors.size)
    residue = errors - np.polyval(np.polyfit(cycles, errors, 1), cycles)
    if np.ptp(residue) <= 1e-9 * max(np.ptp(errors), 1e-30):
        raise ValueError("phase_errors_s: no tone beyond a constant or a linear drift")

    def shaping(frequency):
        gain = loop_model.open_loop_gain(frequency, **parameters)
        return gain if measured_in_loop else gain / (1 + gain)

    lowest = 2 * reference_hz / errors.size
    frequency, amplitude = find_tone(residue, reference_hz, lowest, reference_hz / 2, shaping)
    beta = 2 * math.pi * output_hz * amplitude * abs(shaping(frequency)[0])
    return 20 * math.log10(beta / 2)
