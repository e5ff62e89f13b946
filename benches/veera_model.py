#!/usr/bin/env python3
"""VEERA model bench"""

import argparse
import hashlib
import inspect
import itertools
import math
import numbers
import re
import resource
import shutil
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# let the noise estimate, imported later, share this module
if __name__ == "__main__":
    sys.modules["veera_model"] = sys.modules["__main__"]

import veera_measure as measure  # noqa: E402
from veera_bench import (BenchError, Corner, figure, idle_cores, log, run_spice, say, side_by_side,  # noqa: E402
                         tool_start, with_priority)

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 100e6
PIVOT_V = 0.57
VCTRL_POINTS = (0.30, 0.57, 0.84)
BAND_BITS = (1, 2, 4, 8, 16)
# The model's DTC curve: every tap, and the four fine bits on taps 0, 8 and 15.
# Each code is held for DTC_HOLD_CYCLES reference cycles and read on the last,
# so that the edge read follows a cycle at its own code; the history bench
# judges what the codes before leave. Read after two cycles, the 28 delays lie
# within 0.12 ps of those read after three, but for a deck's first code, which
# the start moves by up to 0.56 ps at slow: it gets one cycle more. The codes
# run in DTC_FIT_RUNS decks side by side, four codes a deck.
DTC_TAPS = tuple(range(16))
DTC_FINE_TAPS = (0, 8, 15)
FINE_BITS = (1, 2, 4, 8)
DTC_CODES = tuple(16 * tap for tap in DTC_TAPS) + tuple(16 * tap + bit for tap in DTC_FINE_TAPS for bit in FINE_BITS)
DTC_HOLD_CYCLES = 2
DTC_FIT_RUNS = 7

# The converter's own steady curve: every tap, and the first and last fine
# codes of taps 0, 8 and 15, each held DTC_HOLD_CYCLES and read on the last,
# in CURVE_RUNS decks side by side, four or five codes a deck.
CURVE_FINE_TAPS = (0, 8, 15)
CURVE_CODES = tuple(16 * tap for tap in range(16)) + tuple(16 * tap + fine for tap in CURVE_FINE_TAPS for fine in (1, 15))
CURVE_RUNS = 5
PFD_ERRORS_NS = (0.05, -0.05, 0.02, -0.02, 0.3, -0.3, 0.35, -0.35, 0.4, -0.4, 0.45, -0.45, 0.5, -0.5, 0.6, -0.6,
                 0.8, -0.8)
PFD_PERIOD = 5e-9
PFD_START = 3e-9
MODEL_SOURCES = ["veera_model_params.sv", "veera_bias_model.sv", "veera_refbuf_model.sv", "veera_dtc_model.sv",
                 "veera_pfd_model.sv", "veera_bbpd_model.sv", "veera_cp_model.sv", "veera_lf_model.sv",
                 "veera_vco_model.sv", "veera_mmd_model.sv", "veera_obuf_model.sv", "veera_model.sv"]
LOGIC_SOURCES = ["veera_accumulator.sv", "veera_dtc_code.sv", "veera_lms.sv", "veera_offset_loop.sv",
                 "veera_lock_detect.sv", "veera_tap_table.sv", "veera_fine_gain.sv", "veera_loop_logic.sv"]
LMS_CHANNELS_HZ = (437.0e6, 450.0e6, 597.3e6, 797.3e6)
LMS_CYCLES = 30000
LMS_START_ERRORS = (0.30, -0.30)
LMS_TAIL = 1000
TRIM_OFFSET = 8
SPUR_OFFSETS_HZ = (0.1e6, 0.3e6, 1.0e6)
SPUR_SETTLE_CYCLES = 6000
SPUR_RECORD_CYCLES = 10000
STEP_TARGET_HZ = 797.3e6
PRESET_KEYS = ("band", "vctrl", "gain", "trim")
# fine-span gain of the DTC code in 1/256, its reset value in the logic and its clamp
FINE_UNITY = 256
FINE_PRESET = 200
FINE_GAIN_RANGE = (128, 256)
# stored operating points, switched between in every pair; the first two
# are the standby bench's
SWITCH_POINTS_HZ = (797.3e6, 437.0e6, 450.0e6, 597.3e6)
SETTLE_WINDOW = 64
SETTLE_PPM = 100.0
SETTLE_AFTER = 200
STANDBY_CYCLES = 100000
BIAS_START_S = 150e-9
RELEASE_S = 160e-9
FIXED = {
    "lf_vmid_tau_s": 50e-9,
    "bias_start_s": BIAS_START_S,
    "vco_injection_ratio": 0.0,
    "vco_injection_hz": 0.0,
    "vco_injection_pm_rad": 0.0,
    "vco_injection_pm_hz": 0.0,
    "lf_droop_v_per_s": 0.0,
    "obuf_delay_s": 0.2e-9,
}


class FitError(BenchError):
    """Block data that can't be fitted"""


class NotSettledError(FitError):
    """A record that ends before the loop settles"""


# Fits
def quadratic(points, pivot):
    """Center, slope and curvature at pivot of the parabola through three (x, y) points."""
    if len(points) != 3:
        raise FitError(f"quadratic: {len(points)} points, need three")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    if not x0 < x1 < x2:
        raise FitError("quadratic: points share an abscissa")
    first = (y1 - y0) / (x1 - x0)
    second = (y2 - y1) / (x2 - x1)
    curve = (second - first) / (x2 - x0)
    slope_at_x1 = first + curve * (x1 - x0)
    center = y1 + slope_at_x1 * (pivot - x1) + curve * (pivot - x1) ** 2
    slope = slope_at_x1 + 2 * curve * (pivot - x1)
    return center, slope, curve


def vco_table(points):
    """Every band's parabola from the bands with one bit set, composed by period.

    points maps (band, volts) to Hz for band 0 and each single-bit band.
    The bank is binary, so each set bit adds its own period step.
    """
    table = {}
    for volts in VCTRL_POINTS:
        for band in (0,) + BAND_BITS:
            value = points.get((band, volts))
            if value is None or not value > 0:
                raise FitError(f"oscillator: no frequency for band {band} at {volts} V")
    for band in range(32):
        curve_points = []
        for volts in VCTRL_POINTS:
            base = 1 / points[(0, volts)]
            period = base + sum(1 / points[(bit, volts)] - base for bit in BAND_BITS if band & bit)
            curve_points.append((volts, 1 / period))
        table[band] = quadratic(curve_points, PIVOT_V)
    return table


def band_frequency(table, band, volts):
    center, slope, curve = table[band]
    return center + slope * (volts - PIVOT_V) + curve * (volts - PIVOT_V) ** 2


def solve_vctrl(table, band, target):
    """Control voltage inside the tuning range that gives target in one band, or None."""
    low, high = VCTRL_POINTS[0], VCTRL_POINTS[-1]
    f_low, f_high = band_frequency(table, band, low), band_frequency(table, band, high)
    if not f_low <= target <= f_high:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if band_frequency(table, band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def choose_band(table, target):
    """Band that reaches target nearest the middle of the tuning range."""
    choices = [(abs(volts - PIVOT_V), band, volts) for band in range(32)
               if (volts := solve_vctrl(table, band, target)) is not None]
    if not choices:
        raise FitError(f"no band reaches {target / 1e6:.2f} MHz")
    _, band, volts = min(choices)
    return band, volts


def serving_points(table, low_hz=400e6, high_hz=800e6):
    """(band, volts, Hz) at each end of the part of 400 to 800 MHz that each band covers."""
    result = []
    for band in range(32):
        f_low = band_frequency(table, band, VCTRL_POINTS[0])
        f_high = band_frequency(table, band, VCTRL_POINTS[-1])
        start, stop = max(f_low, low_hz), min(f_high, high_hz)
        if start >= stop:
            continue
        for target in (start, stop):
            result.append((band, solve_vctrl(table, band, target), target))
    if not result:
        raise FitError("no band covers any of 400 to 800 MHz")
    return result


def paired_delays(starts, stops):
    """Delay from each start edge to the first stop edge after it."""
    if not starts or not stops:
        raise FitError("delays: no edges")
    delays = []
    index = 0
    for start in starts:
        while index < len(stops) and stops[index] <= start:
            index += 1
        if index == len(stops):
            raise FitError(f"delays: no stop edge after {start:.4g} s")
        delays.append(stops[index] - start)
    return delays


def fine_tap(tap):
    """The measured tap whose fine bits a tap's codes take: the nearest, the lower one on a tie."""
    return min(DTC_FINE_TAPS, key=lambda measured: (abs(measured - tap), measured))


def dtc_curve(delays):
    """256 delays from the held codes: each tap measured, fine bits taken from the nearest measured tap.

    Nothing is interpolated. A code's delay is its tap's delay plus the
    weights of its fine bits, measured one bit at a time on taps 0, 8 and 15.
    """
    for code in DTC_CODES:
        if code not in delays:
            raise FitError(f"DTC: no delay at code {code}")
    coarse = [delays[16 * tap] for tap in DTC_TAPS]
    weights = {tap: [delays[16 * tap + bit] - delays[16 * tap] for bit in FINE_BITS] for tap in DTC_FINE_TAPS}
    if any(later <= earlier for earlier, later in zip(coarse, coarse[1:])):
        raise FitError("DTC: a coarse step does not add delay")
    for tap, bits in weights.items():
        if min(bits) <= 0:
            raise FitError(f"DTC: a fine bit on tap {tap} does not add delay")

    # A fine range longer than a coarse step is kept: it is the converter's own DNL.
    curve = []
    for code in range(256):
        bits = weights[fine_tap(code // 16)]
        curve.append(coarse[code // 16] + sum(weight for weight, bit in zip(bits, FINE_BITS) if code % 16 & bit))
    return curve


def dtc_slope(curve, period):
    """Least-squares delay per code over the codes that one VCO period spans."""
    first = (curve[-1] - curve[0]) / 255
    count = min(255, max(2, int(round(period / first)) + 1))
    codes = list(range(count + 1))
    mean_code = sum(codes) / len(codes)
    mean_delay = sum(curve[code] for code in codes) / len(codes)
    numerator = sum((code - mean_code) * (curve[code] - mean_delay) for code in codes)
    denominator = sum((code - mean_code) ** 2 for code in codes)
    return numerator / denominator


def residues(frac, count=2048):
    """The residues (0 to 1) that the logic's accumulator hands the DTC on a channel."""
    if not 0 <= frac < 65536:
        raise FitError(f"residues: fraction {frac} out of range")
    values = []
    accumulator = 0
    for _ in range(count):
        accumulator = (accumulator + frac) % 65536
        values.append((65535 - accumulator) / 65536)
    return values


def fine_span(curve):
    """Sixteen fine codes over the mean coarse step of the curve."""
    fine = curve[15] - curve[0] + curve[1] - curve[0]
    step = (curve[240] - curve[0]) / 15
    if fine <= 0 or step <= 0:
        raise FitError("DTC: no fine span or coarse step")
    return fine / step


def ideal_fine_gain(curve):
    """Fine-span gain (1/256) that makes sixteen fine codes one mean coarse step."""
    return min(FINE_GAIN_RANGE[1], max(FINE_GAIN_RANGE[0], int(round(FINE_UNITY / fine_span(curve)))))


def physical_codes(values, fine_gain):
    """DTC codes that the logic sends for codes in LSBs, as veera_dtc_code forms them with an empty table."""
    import numpy

    eighths = numpy.floor(numpy.asarray(values, dtype=float) * 8 + 4).astype(int)
    high = numpy.clip(eighths, 0, None) >> 7
    fine = ((numpy.clip(eighths, 0, None) & 127) * fine_gain) >> 11
    codes = numpy.where(eighths < 0, 0, high * 16 + fine)
    return numpy.where(eighths >= 2048, 255, codes)


def reference_gain(curve, frac, period, fine_gain=FINE_UNITY):
    """Codes a period that best cancel the residue with this curve, over the channel's own residues.

    The intercept is free, because the loop takes up a constant delay. On a
    channel with few residues (450.0 MHz has two) the best gain is the
    curve's chord between them, not its slope over a whole period. The codes
    pass through the logic's fine-span gain.
    """
    import numpy

    delays = numpy.array(curve)
    visited = numpy.unique(numpy.array(residues(frac)))
    logical = delays[physical_codes(numpy.arange(256), fine_gain)]
    start = period / dtc_slope(list(logical), period)
    best, best_cost = [], None

    # Code pairs whose fine bits differ by the same composed step cost exactly
    # the same. Take ties at 1e-6, so that a curve read back from a params
    # file keeps them: its ten digits break a tighter test.
    for gain in numpy.arange(0.9 * start, 1.1 * start, 1 / 64):
        codes = physical_codes(visited * gain, fine_gain)
        misses = delays[codes] - visited * period
        cost = float(numpy.sum((misses - misses.mean()) ** 2))
        if best_cost is None or cost < best_cost * (1 - 1e-6):
            best, best_cost = [gain], cost
        elif cost <= best_cost * (1 + 1e-6):
            best.append(gain)
    return float(sum(best) / len(best))


def filter_fit(points):
    """R, C1 and C2 of the filter from its transimpedance (Hz, complex ohms), by Gauss-Newton."""
    import numpy

    if len(points) < 4:
        raise FitError(f"filter: {len(points)} points, need four")
    omegas = numpy.array([2 * math.pi * frequency for frequency, _ in points])
    admittances = numpy.array([1 / impedance for _, impedance in points])
    if not numpy.all(numpy.isfinite(admittances)) or numpy.any(omegas <= 0):
        raise FitError("filter: unusable points")

    # start from the high-frequency conductance, the top capacitance and the low-frequency one
    top, bottom = numpy.argmax(omegas), numpy.argmin(omegas)
    c2 = admittances[top].imag / omegas[top]
    c1 = admittances[bottom].imag / omegas[bottom] - c2
    resistance = 1 / admittances[top].real
    if not (c1 > 0 and c2 > 0 and resistance > 0):
        raise FitError("filter: response is not a series RC beside a capacitor")

    def model(values):
        r, first, second = numpy.exp(values)
        s = 1j * omegas
        return s * second + s * first / (1 + s * r * first)

    values = numpy.log([resistance, c1, c2])
    for _ in range(30):
        residual = (model(values) - admittances) / numpy.abs(admittances)
        jacobian = []
        for index in range(3):
            moved = values.copy()
            moved[index] += 1e-6
            jacobian.append(((model(moved) - admittances) / numpy.abs(admittances) - residual) / 1e-6)
        jacobian = numpy.array(jacobian).T
        stacked = numpy.concatenate([jacobian.real, jacobian.imag])
        target = numpy.concatenate([residual.real, residual.imag])
        step, *_ = numpy.linalg.lstsq(stacked, -target, rcond=None)
        values = values + step
        if numpy.max(numpy.abs(step)) < 1e-9:
            break
    resistance, c1, c2 = (float(value) for value in numpy.exp(values))
    worst = float(numpy.max(numpy.abs((model(values) - admittances) / admittances)))
    if worst > 0.05:
        raise FitError(f"filter: the RC fit misses a point by {worst * 100:.1f}%")
    return resistance, c1, c2


def window_edges(samples):
    """Lead and lag half-widths of the window from (error_s, window) samples, midway between in and out."""
    edges = []
    for side in (1, -1):
        inside = [abs(error) for error, flag in samples if error * side > 0 and flag]
        outside = [abs(error) for error, flag in samples if error * side > 0 and not flag]
        if not inside or not outside:
            raise FitError("window: no sample on one side of an edge")
        last_in, first_out = max(inside), min(outside)
        if last_in > first_out:
            raise FitError(f"window: in at {last_in:.3g} s but out at {first_out:.3g} s")
        edges.append((last_in + first_out) / 2)
    return edges[0], edges[1]


def sign_offset(samples):
    """Sampler offset: 0 when every sign is right, else midway across the wrong ones."""
    wrong = [error for error, flag in samples if (error > 0) != bool(flag)]
    if not wrong:
        return 0.0
    return (max(wrong) + min(wrong)) / 2


def gain_error_pct(gains, reference):
    """DTC gain error of the mean of gains against reference, in percent."""
    if not gains or reference <= 0:
        raise FitError("gain error: no gains or no reference")
    return (sum(gains) / len(gains) / reference - 1) * 100


def least_squares_slope(xs, ys):
    """Slope of the least-squares line through (x, y), its intercept free."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError(f"slope: {len(xs)} x and {len(ys)} y values, need two or more pairs")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise FitError("slope: every x is the same")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def realised_gain_error_pct(codes, residues, curve, period):
    """The DTC's realised gain less one, in percent.

    That gain is the least-squares slope of the delay applied (curve at each
    code) against the residue it came from times the VCO period, intercept
    free, so the delay at code 0 drops out. residues are the accumulator's
    16-bit residues, each registered with its code.
    """
    if period <= 0:
        raise FitError(f"realised gain: VCO period {period}")
    if any(not 0 <= code < len(curve) for code in codes):
        raise FitError(f"realised gain: a code outside 0 to {len(curve) - 1}")
    if any(not 0 <= residue < 65536 for residue in residues):
        raise FitError("realised gain: a residue outside 0 to 65535")
    slope = least_squares_slope([residue / 65536 * period for residue in residues], [curve[code] for code in codes])
    return (slope - 1) * 100


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise FitError("worst: no values")
    return max(values, key=abs)


def synthesised_hz(target):
    """The frequency that the divider's integer and 16-bit fraction for target give."""
    ratio = target / REFERENCE_HZ
    n_int = math.floor(ratio)
    return REFERENCE_HZ * (n_int + round((ratio - n_int) * 65536) / 65536)


def output_ppm(compares, target):
    """The output's frequency error against target in ppm, from the least-squares slope of its own time error.

    compares holds (time_s, phase_error_s, lock, fb_s, output_cycles) of each
    comparison: fb_s is the last fb edge and output_cycles the output's count
    up to it, so fb_s less output_cycles periods of target is the output's time
    error, which falls as the output runs fast.
    """
    if target <= 0:
        raise FitError(f"output frequency: target {target}")
    times = [compare[3] for compare in compares]
    errors = [compare[3] - compare[4] / target for compare in compares]
    return -least_squares_slope(times, errors) * 1e6


def settle_time(start, compares, target, window=SETTLE_WINDOW, limit_ppm=SETTLE_PPM, after=SETTLE_AFTER):
    """Time from start until the output's frequency stays within limit_ppm of target with the lock flag set.

    compares holds (time_s, phase_error_s, lock, fb_s, output_cycles) of each
    comparison. The frequency is that of output_ppm over the last window
    comparisons: the PFD error carries the converter's pattern, which is no
    frequency, and the output's own edges do not.
    """
    if len(compares) < window + after:
        raise FitError(f"settling: {len(compares)} comparisons, need {window + after}")
    if any(later[0] <= earlier[0] for earlier, later in zip(compares, compares[1:])):
        raise FitError("settling: comparison times do not rise")
    good = []
    for index in range(window, len(compares)):
        ppm = output_ppm(compares[index - window:index + 1], target)
        good.append(abs(ppm) < limit_ppm and compares[index][2] == 1)
    settled = len(good)
    while settled > 0 and good[settled - 1]:
        settled -= 1
    if len(good) - settled < after:
        raise NotSettledError(f"settling: not settled for {after} comparisons by the end of the record")
    return compares[settled + window][0] - start


def output_spur_dbc(output_errors_s, reference_hz, output_hz, find_tone):
    """Largest spur of the output, from its time error at each fb edge, in dBc.

    The mean and the linear drift are a phase and a frequency, not a spur, and
    are removed first. A tone of amplitude a in the time error is a phase
    modulation of beta = 2 pi output_hz a, whose sidebands lie at 20 log10(beta/2).
    """
    import numpy

    errors = numpy.asarray(output_errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not numpy.all(numpy.isfinite(errors)):
        raise FitError("output spur: need at least 64 finite time errors")
    cycles = numpy.arange(errors.size)
    residue = errors - numpy.polyval(numpy.polyfit(cycles, errors, 1), cycles)
    _, amplitude = find_tone(residue, reference_hz, 2 * reference_hz / errors.size, reference_hz / 2)
    return 20 * math.log10(max(math.pi * output_hz * amplitude, 1e-300))


def log_values(path, tag, columns):
    """Rows of a bench log whose first field is tag, as floats."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != columns + 1:
                raise FitError(f"{path}: garbled line: {line}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise FitError(f"{path}: garbled line: {line}") from None
    if not rows:
        raise FitError(f"{path}: no {tag} lines")
    return rows


# Block measurements
def measure_vco(corner, spice=run_spice):
    folder, _ = spice(corner, ROOT / "benches" / "fit_vco.sp",
                      {"POINTS": " ".join(f"{volts}" for volts in VCTRL_POINTS),
                       "BANDS": " ".join(str(band) for band in (0,) + BAND_BITS)}, "fit_vco", 10)
    points = {(int(band), round(volts, 3)): frequency
              for band, volts, frequency in log_values(folder / "run.log", "vco_point", 3)}
    return vco_table(points)


def dtc_schedule(codes, hold, vdd):
    """PWL sources for the code bits and the reference cycle read for each code.

    Each code is held for hold cycles, changing 2 ns before a reference edge,
    and read on its last cycle. One cycle comes first: at code 0 when a code
    is held for a single cycle, so that the first read follows a known code,
    and else at the first code, so that its read, like every later one,
    follows a cycle at its own code after the one that the start moved.
    """
    if hold < 1 or not codes:
        raise FitError(f"DTC schedule: {len(codes)} codes held {hold} cycles")
    if any(not 0 <= code <= 255 for code in codes):
        raise FitError(f"DTC schedule: a code out of 0 to 255 in {codes}")
    first = 1
    entries = [(0, 0 if hold == 1 else codes[0])]
    entries += [(first + hold * index, code) for index, code in enumerate(codes)]
    cycles = first + hold * len(codes)
    params = {"TSTOP": f"{cycles * 10}n"}
    for bit in range(8):
        points = [f"0 {vdd * ((entries[0][1] >> bit) & 1)}"]
        for (_, before), (cycle, code) in zip(entries, entries[1:]):
            change = cycle * 10 - 2.0
            points.append(f"{change:.2f}n {vdd * ((before >> bit) & 1)}")
            points.append(f"{change + 0.05:.2f}n {vdd * ((code >> bit) & 1)}")
        params[f"PWL{bit}"] = " ".join(points)
    reads = [first + hold * index + hold - 1 for index in range(len(codes))]
    return params, cycles, reads


def dtc_delays(corner, codes, spice=run_spice, label="fit_dtc", hold=1):
    """Delay from ref_buf to refd at each code, each held for hold reference cycles and read on the last."""
    params, cycles, reads = dtc_schedule(tuple(codes), hold, corner.vdd)
    folder, _ = spice(corner, ROOT / "benches" / "fit_dtc.sp", params, label, 10)
    data = measure.read_wrdata(folder / "dtc.txt", ["v(ref)", "v(ref_buf)", "v(refd)"])
    half, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    edges = {name: measure.rising_edges(data["time"], data[name], half, hysteresis)
             for name in ("v(ref)", "v(ref_buf)", "v(refd)")}
    if len(edges["v(ref_buf)"]) < cycles:
        raise FitError(f"DTC: {len(edges['v(ref_buf)'])} ref_buf edges for {cycles} cycles")
    starts = edges["v(ref_buf)"][:cycles]
    for cycle, start in enumerate(starts):
        if not 0 <= start - cycle * 10e-9 < 5e-9:
            raise FitError(f"DTC: ref_buf edge at {start * 1e9:.3f} ns is not in cycle {cycle}")
    delays = paired_delays(starts, edges["v(refd)"])
    refbuf_delay = sum(paired_delays(edges["v(ref)"][1:cycles], edges["v(ref_buf)"])) / (cycles - 1)
    return {code: delays[read] for code, read in zip(codes, reads)}, refbuf_delay


def dtc_fit_runs():
    """The held codes split into DTC_FIT_RUNS decks, every DTC_FIT_RUNS-th code in each."""
    return [DTC_CODES[index::DTC_FIT_RUNS] for index in range(DTC_FIT_RUNS)]


def measure_dtc_part(corner, index, spice=run_spice):
    """One deck of the held-code fit: its delays and its mean reference buffer delay."""
    return dtc_delays(corner, dtc_fit_runs()[index], spice, f"fit_dtc_{index}", DTC_HOLD_CYCLES)


def dtc_from_parts(parts):
    """The composed curve and the reference buffer delay from the decks of the held-code fit."""
    measured = {}
    for delays, _ in parts:
        measured.update(delays)
    refbuf_delay = sum(delay for _, delay in parts) / len(parts)
    curve = dtc_curve(measured)
    log(f"DTC: {curve[0] * 1e9:.3f} ns at code 0, {curve[255] * 1e9:.3f} ns at 255, "
        f"composed 255 off the measured 240 by {(curve[255] - measured[240]) * 1e12:.1f} ps")
    for code in sorted(measured):
        log(f"dtc_held_delay {code} {measured[code]:.9e}")
    return curve, refbuf_delay


def measure_dtc(corner, spice=run_spice):
    return dtc_from_parts([measure_dtc_part(corner, index, spice) for index in range(DTC_FIT_RUNS)])


def curve_steps(delays):
    """Coarse steps from tap 0 to 15, and the fine span of each of CURVE_FINE_TAPS over its coarse step.

    A span is sixteen fine codes (the last fine code's delay over the tap's,
    plus one fine code) over the step into the next tap, or from the tap
    before for tap 15. Delays and steps in seconds.
    """
    missing = [code for code in CURVE_CODES if code not in delays]
    if missing:
        raise FitError(f"DTC curve: no delay at code {missing[0]}")
    coarse = [delays[16 * tap] for tap in range(16)]
    steps = [later - earlier for earlier, later in zip(coarse, coarse[1:])]
    if min(steps) <= 0:
        raise FitError(f"DTC curve: tap {steps.index(min(steps)) + 1} does not come after the tap before")
    spans = {}
    for tap in CURVE_FINE_TAPS:
        fine = delays[16 * tap + 15] - coarse[tap] + delays[16 * tap + 1] - coarse[tap]
        spans[tap] = fine / steps[min(tap, 14)]
    return steps, spans


def curve_bench(corner):
    """The steady curve's coarse steps, their ratio and the fine spans, for the rows on the converter."""
    runs = [CURVE_CODES[index::CURVE_RUNS] for index in range(CURVE_RUNS)]
    parts = side_by_side(lambda index: dtc_delays(corner, runs[index], label=f"dtc_curve_{index}", hold=DTC_HOLD_CYCLES),
                         range(CURVE_RUNS))
    delays = {}
    for part, _ in parts:
        delays.update(part)
    steps, spans = curve_steps(delays)
    log("DTC coarse steps from tap 0 to 15 (ps): " + " ".join(f"{value * 1e12:.0f}" for value in steps))
    for code in CURVE_CODES:
        log(f"dtc_delay {code} {delays[code]:.6e}")
    say(f"coarse_step_min_ps = {min(steps) * 1e12:.1f}")
    say(f"coarse_step_max_ps = {max(steps) * 1e12:.1f}")
    say(f"step_ratio = {max(steps) / min(steps):.4f}")
    for tap in CURVE_FINE_TAPS:
        log(f"DTC sixteen fine codes of tap {tap}: {spans[tap]:.4f} of its coarse step")
        say(f"fine_span_ratio = {spans[tap]:.4f}")


def measure_cp(corner, volts=PIVOT_V, spice=run_spice):
    folder, figures = spice(corner, ROOT / "benches" / "fit_cp.sp", {"VOUT": f"{volts:.4f}"}, "fit_cp", 5)
    up = figure(figures, "cp_up_a", "fit_cp")
    rows = log_values(folder / "run.log", "cp_down", 2)
    down = {int(code): current for code, current in rows}
    if sorted(down) != list(range(32)) or up <= 0:
        raise FitError("charge pump: incomplete trim sweep")
    return up, [down[code] for code in range(32)]


def measure_filter(corner, spice=run_spice):
    folder, _ = spice(corner, ROOT / "benches" / "fit_lf.sp", {}, "fit_lf", 5)
    rows = log_values(folder / "run.log", "lf_point", 3)
    return filter_fit([(frequency, complex(real, imaginary)) for frequency, real, imaginary in rows])


def measure_pfd(corner, spice=run_spice):
    edge = 80e-12
    refd_points, fb_points = ["0 0"], ["0 0"]
    for index, error_ns in enumerate(PFD_ERRORS_NS):
        refd_start = PFD_START + index * PFD_PERIOD
        fb_start = refd_start + error_ns * 1e-9
        for points, start, width in ((refd_points, refd_start, 1.5e-9), (fb_points, fb_start, 2e-9)):
            points += [f"{start * 1e9:.4f}n 0", f"{(start + edge) * 1e9:.4f}n {corner.vdd}",
                       f"{(start + width) * 1e9:.4f}n {corner.vdd}", f"{(start + width + edge) * 1e9:.4f}n 0"]
    stop = PFD_START + len(PFD_ERRORS_NS) * PFD_PERIOD
    folder, _ = spice(corner, ROOT / "benches" / "fit_pfd.sp",
                      {"REFD_PWL": " ".join(refd_points), "FB_PWL": " ".join(fb_points),
                       "TSTOP": f"{stop * 1e9:.1f}n"}, "fit_pfd", 5)
    names = ["v(refd)", "v(fb)", "v(up)", "v(dn)", "v(sign)", "v(window)"]
    data = measure.read_wrdata(folder / "pfd.txt", names)
    times = data["time"]
    half, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    rise = {name: measure.rising_edges(times, data[name], half, hysteresis) for name in names[:4]}
    fall = {name: measure.rising_edges(times, [corner.vdd - value for value in data[name]], half, hysteresis)
            for name in ("v(up)", "v(dn)")}

    # read each cycle's decision before the next cycle's earliest edge
    signs, windows, overlaps = [], [], []
    for index, error_ns in enumerate(PFD_ERRORS_NS):
        read = PFD_START + (index + 1) * PFD_PERIOD - 0.7e-9
        if read > times[-1]:
            read = times[-1]
        error = error_ns * 1e-9
        signs.append((error, measure.value_at(times, data["v(sign)"], read) > half))
        windows.append((error, measure.value_at(times, data["v(window)"], read) > half))
        if abs(error_ns) <= 0.05:
            start = PFD_START + index * PFD_PERIOD - 0.5e-9
            up_rise = min(edge for edge in rise["v(up)"] if edge > start)
            dn_rise = min(edge for edge in rise["v(dn)"] if edge > start)
            up_fall = min(edge for edge in fall["v(up)"] if edge > up_rise)
            dn_fall = min(edge for edge in fall["v(dn)"] if edge > dn_rise)
            overlaps.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))

    # time the sign's changes from the later edge of their cycle
    sign_edges = measure.rising_edges(times, data["v(sign)"], half, hysteresis) + \
        measure.rising_edges(times, [corner.vdd - value for value in data["v(sign)"]], half, hysteresis)
    resolves = []
    for index in range(1, len(PFD_ERRORS_NS)):
        start = PFD_START + index * PFD_PERIOD
        later = start + max(0.0, PFD_ERRORS_NS[index] * 1e-9)
        inside = [edge - later for edge in sign_edges if later < edge < start + PFD_PERIOD - 0.7e-9]
        if inside:
            resolves.append(min(inside))
    if not resolves:
        raise FitError("sampler: sign never changed")
    resolve = sum(resolves) / len(resolves)

    # skip the first cycle, which starts from the operating point
    offset = sign_offset(signs[1:])
    lead, lag = window_edges(windows[1:])
    overlap = sum(overlaps[1:]) / len(overlaps[1:])
    if not 0 < overlap < 2e-9:
        raise FitError(f"PFD: overlap {overlap * 1e9:.3f} ns")
    log(f"PFD: overlap {overlap * 1e9:.3f} ns; sampler offset {offset * 1e12:.1f} ps, "
        f"window {lead * 1e9:.3f} ns leading and {lag * 1e9:.3f} ns lagging, sign {resolve * 1e9:.3f} ns "
        f"after the later edge")
    return overlap, offset, lead, lag, resolve


def edge_delay(starts, stops):
    """Delay from each stop edge back to the last start edge before it, averaged."""
    delays = []
    for stop in stops:
        earlier = [start for start in starts if start < stop]
        if not earlier:
            raise FitError(f"edge delay: no start edge before {stop:.4g} s")
        delays.append(stop - earlier[-1])
    if not delays:
        raise FitError("edge delay: no stop edges")
    return sum(delays) / len(delays)


def measure_mmd(corner, spice=run_spice):
    """Delay from the last ckv edge of a period to fb, and the fb pulse width, at 600 MHz and modulus 4."""
    period = 1 / 600e6
    folder, _ = spice(corner, ROOT / "benches" / "fit_mmd.sp",
                      {"PERIOD": f"{period:.6e}", "TSTOP": f"{(6e-9 + 3 * 4 * period) * 1e9:.3f}n",
                       "TMAX": f"{period / 50 * 1e12:.2f}p"}, "fit_mmd", 5)
    data = measure.read_wrdata(folder / "mmd.txt", ["v(ckv)", "v(fb)"])
    times = data["time"]
    half, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
    ckv = measure.rising_edges(times, data["v(ckv)"], half, hysteresis)
    fb = [edge for edge in measure.rising_edges(times, data["v(fb)"], half, hysteresis) if edge > 6e-9]
    fb_fall = measure.rising_edges(times, [corner.vdd - value for value in data["v(fb)"]], half, hysteresis)
    if len(fb) < 3:
        raise FitError(f"divider: {len(fb)} fb edges")
    delay = edge_delay(ckv, fb)
    width = sum(paired_delays(fb[:-1], fb_fall)) / (len(fb) - 1)
    if not 0 < width < 4 * period:
        raise FitError(f"divider: fb high for {width * 1e9:.3f} ns")
    log(f"divider: fb {delay * 1e9:.3f} ns after the last ckv edge, high for {width * 1e9:.3f} ns")
    return delay, width


def fit_blocks(corner, spice=run_spice):
    """Measure every block at the corner and return the model's parameters."""
    params = dict(FIXED)
    # the DTC's decks are the longest runs, so they start first
    dtc_parts = [lambda corner, spice, index=index: measure_dtc_part(corner, index, spice)
                 for index in range(DTC_FIT_RUNS)]
    measures = dtc_parts + [measure_vco, measure_cp, measure_filter, measure_pfd, measure_mmd]
    results = side_by_side(lambda measure_block: measure_block(corner, spice=spice), measures)
    curve, refbuf_delay = dtc_from_parts(results[:DTC_FIT_RUNS])
    table, (up, down), (resistance, c1, c2), (overlap, offset, lead, lag, resolve), \
        (mmd_delay, mmd_width) = results[DTC_FIT_RUNS:]
    log(f"filter: R {resistance / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    log(f"charge pump: up {up * 1e6:.2f} uA, down {down[0] * 1e6:.2f} to {down[31] * 1e6:.2f} uA")
    params.update({
        "refbuf_delay_s": refbuf_delay,
        "refbuf_width_s": 1.5e-9,
        "dtc_width_s": 1.5e-9,
        "pfd_overlap_s": overlap,
        "bbpd_offset_s": offset,
        "bbpd_window_lead_s": lead,
        "bbpd_window_lag_s": lag,
        "bbpd_resolve_s": resolve,
        "mmd_delay_s": mmd_delay,
        "mmd_width_s": mmd_width,
        "cp_up_a": up,
        "lf_r_ohm": resistance,
        "lf_c1_f": c1,
        "lf_c2_f": c2,
        "lf_start_v": PIVOT_V,
        "vco_pivot_v": PIVOT_V,
        "vco_low_v": VCTRL_POINTS[0],
        "vco_high_v": VCTRL_POINTS[-1],
        "bias_vmid_v": 8 / 19 * corner.vdd,
    })
    for code, delay in enumerate(curve):
        params[f"dtc_delay_s_{code}"] = delay
    for code, current in enumerate(down):
        params[f"cp_down_a_{code}"] = current
    params.update(vco_params(table))
    return params


def vco_params(table):
    """The model's oscillator parameters from the fitted table of every band."""
    params = {}
    for band, (center, slope, curvature) in table.items():
        params[f"vco_center_hz_{band}"] = center
        params[f"vco_slope_hz_per_v_{band}"] = slope
        params[f"vco_curve_hz_per_v2_{band}"] = curvature
    return params


def fit_margin_blocks(corner, spice=run_spice):
    """The pump, filter and oscillator parameters that the phase margin reads."""
    table, (up, _), (resistance, c1, c2) = side_by_side(lambda measure_block: measure_block(corner, spice=spice),
                                                         [measure_vco, measure_cp, measure_filter])
    log(f"filter: R {resistance / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; pump up {up * 1e6:.2f} uA")
    params = {"cp_up_a": up, "lf_r_ohm": resistance, "lf_c1_f": c1, "lf_c2_f": c2}
    params.update(vco_params(table))
    return params


# what the block fits rest on, besides the kit
FIT_FILES = ("circuits/*.spice", "layout/dtc.py", "benches/fit_*.sp")


def fit_digest():
    """Hash of the circuits, the drawn converter's generator, the fit decks and the fit code."""
    code = (fit_blocks, vco_params, measure_vco, vco_table, quadratic, measure_dtc, measure_dtc_part, dtc_from_parts,
            dtc_fit_runs, dtc_schedule, dtc_delays, dtc_curve, fine_tap, paired_delays,
            measure_cp, measure_filter, filter_fit, measure_pfd, sign_offset, window_edges, measure_mmd,
            edge_delay, log_values)
    hashed = hashlib.sha256()
    files = sorted(path for pattern in FIT_FILES for path in ROOT.glob(pattern))
    if not files:
        raise FitError(f"none of {FIT_FILES} found under {ROOT}")
    for path in files:
        hashed.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    for function in code:
        hashed.update(inspect.getsource(function).encode() + b"\0")
    constants = (FIXED, VCTRL_POINTS, BAND_BITS, DTC_CODES, DTC_HOLD_CYCLES, DTC_FIT_RUNS, PFD_ERRORS_NS, PFD_PERIOD,
                 PFD_START, PIVOT_V)
    hashed.update(repr(constants).encode())
    return hashed.hexdigest()[:16]


def params_digest(path):
    """The fit digest that a parameter file was written with, or None."""
    for line in Path(path).read_text().splitlines()[:3]:
        found = re.match(r"^# fits of the tree ([0-9a-f]{16})$", line)
        if found:
            return found.group(1)
    return None


def write_params(path, params, corner_name):
    lines = [f"# VEERA model parameters at {corner_name}, written by benches/veera_model.py from the block fits",
             f"# fits of the tree {fit_digest()}"]
    lines += [f"{name} {value:.9e}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: {fields[1]} is not a number") from None
    return params


def params_table(params):
    try:
        return {band: (params[f"vco_center_hz_{band}"], params[f"vco_slope_hz_per_v_{band}"],
                       params[f"vco_curve_hz_per_v2_{band}"]) for band in range(32)}
    except KeyError as error:
        raise FitError(f"oscillator: no parameter {error}") from None


# Model runs
def top_sources(top):
    _, testbench, logic_sources = top
    return [str(ROOT / "model" / name) for name in MODEL_SOURCES + [testbench]] + \
        [str(ROOT / "rtl" / name) for name in logic_sources]


def verilate(folder, tops):
    """Build each (top, testbench, logic sources) of tops in one object folder, and return the binaries in folder.

    Every top is generated before any is compiled, so the Verilator runtime is
    compiled once: make rebuilds it for any generated makefile newer than it.
    """
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found")
    objects = folder / "obj"
    for top, testbench, logic_sources in tops:
        sources = top_sources((top, testbench, logic_sources))
        missing = [source for source in sources if not Path(source).is_file()]
        if missing:
            raise BenchError(f"model sources missing: {missing}")
        command = ["verilator", "--cc", "--exe", "--main", "--timing", "-O3", "-Wno-fatal", "-Wno-lint",
                   "-Wno-style", "--top-module", top, "-Mdir", str(objects), "-o", top] + sources
        log(f"generating {top}")
        result = subprocess.run(command, capture_output=True, text=True, preexec_fn=tool_start())
        (folder / f"build_{top}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{top} build failed, see {folder / f'build_{top}.log'}")
    binaries = []
    for top, _, _ in tops:
        log(f"compiling {top}")
        result = subprocess.run(["make", "-C", str(objects), "-j", str(idle_cores()), "-f", f"V{top}.mk",
                                 "OPT_FAST=-O2", "OPT_GLOBAL=-O2"],
                                capture_output=True, text=True, preexec_fn=tool_start())
        with open(folder / f"build_{top}.log", "a") as build_log:
            build_log.write(result.stdout + result.stderr)
        binary = objects / top
        if result.returncode != 0 or not binary.is_file():
            raise BenchError(f"{top} build failed, see {folder / f'build_{top}.log'}")
        binaries.append(binary)

    # keep the binaries and drop the objects, about 300 MB a build
    kept = []
    for binary in binaries:
        kept.append(folder / binary.name)
        shutil.move(binary, kept[-1])
    shutil.rmtree(objects)
    return kept


MODEL_TOP = ("veera_model_tb", "veera_model_tb.sv", LOGIC_SOURCES)


def system_top():
    logic = sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))
    if "veera_logic.sv" not in logic:
        raise BenchError("rtl/veera_logic.sv is missing")
    return ("veera_system_tb", "veera_system_tb.sv", logic)


def build_model(folder):
    """Build the model with the loop logic once for all runs."""
    return verilate(folder, [MODEL_TOP])[0]


class Channel:
    """The logic's settings for one output frequency."""

    def __init__(self, target, params, preset=None):
        self.target = target
        ratio = target / REFERENCE_HZ
        self.n_int = int(math.floor(ratio))
        self.frac = int(round((ratio - self.n_int) * 65536))
        if self.frac == 65536:
            self.n_int, self.frac = self.n_int + 1, 0
        if preset is not None:
            self.band, self.vctrl, self.gain, self.trim = (preset[name] for name in PRESET_KEYS)
            self.fine = preset.get("fine", FINE_PRESET)
            return
        self.band, self.vctrl = choose_band(params_table(params), target)
        curve = [params[f"dtc_delay_s_{code}"] for code in range(256)]
        self.fine = ideal_fine_gain(curve)
        self.gain = 64 * reference_gain(curve, self.frac, 1 / target, self.fine)
        down = [params[f"cp_down_a_{code}"] for code in range(32)]
        self.trim = min(range(32), key=lambda code: abs(down[code] - params["cp_up_a"]))


def start_times(params, channel, gain_preset, phase_s):
    """Reference start that puts its first refd edge phase_s ahead of the first fb edge."""
    frequency = band_frequency(params_table(params), channel.band, channel.vctrl)
    start = params["bias_start_s"]
    first = math.floor((RELEASE_S - start) * frequency + 0.5) + 1
    while start + (first - 0.5) / frequency <= RELEASE_S:
        first += 1
    modulus = channel.n_int + (1 if channel.frac >= 32768 else 0)
    fb_time = start + (first + modulus - 1 - 0.5) / frequency + params["mmd_delay_s"]
    code = min(255, (gain_preset + 32) >> 6)
    reference = fb_time - phase_s - params["refbuf_delay_s"] - params[f"dtc_delay_s_{code}"]
    if reference <= RELEASE_S:
        raise BenchError(f"start: reference edge at {reference * 1e9:.2f} ns comes before the release")
    return reference


def run_model(binary, folder, params_file, params, channel, label, cycles, gain_preset, trim_preset,
              phase_s=0.0, lms=True, offset=True, fine_preset=FINE_PRESET):
    """Run the model with the loop logic and return the per-cycle records."""
    record = folder / f"{label}.txt"
    start = start_times(params, channel, gain_preset, phase_s)
    arguments = [str(binary), f"+params={params_file}", f"+band={channel.band}", f"+n_int={channel.n_int}",
                 f"+frac={channel.frac}", f"+gain={gain_preset}", f"+trim={trim_preset}",
                 f"+fine={fine_preset}", f"+lms_enable={int(lms)}", f"+offset_enable={int(offset)}", f"+cycles={cycles}",
                 f"+vctrl0={channel.vctrl:.6f}", f"+start_ns={start * 1e9:.6f}",
                 f"+release_ns={RELEASE_S * 1e9:.6f}", f"+record={record}"]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise BenchError(f"{label}: model run failed, see {folder / (label + '.log')}")
    rows = []
    for line in record.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 13:
            raise BenchError(f"{label}: garbled record line: {line}")
        rows.append({"time": float(fields[0]), "error": float(fields[1]), "gain": int(fields[2]),
                     "trim": int(fields[3]), "lock": int(fields[4]), "freq_lock": int(fields[5]),
                     "vctrl": float(fields[6]), "frequency": float(fields[7]), "code": int(fields[8]),
                     "output": float(fields[10]) * 1e-9 - int(fields[11]) / channel.target,
                     "residue": int(fields[12])})
    if len(rows) < cycles // 2:
        raise BenchError(f"{label}: {len(rows)} comparisons in {cycles} reference cycles")
    return rows


def lms_error(binary, folder, params_file, params):
    """Worst realised DTC gain error after the LMS run, and worst error of the gain register, in percent.

    Each is over channels, starts and mismatch signs. The realised gain is the
    one that the spur sees: the slope of the delay applied against the residue
    over the last 1000 cycles. The register is compared with the reference gain
    among those that tie on the best code pair, which is not observable within
    about one code where only two residues occur.
    """
    curve = [params[f"dtc_delay_s_{code}"] for code in range(256)]
    runs = [(target, start_error, trim_step) for target in LMS_CHANNELS_HZ for start_error in LMS_START_ERRORS
            for trim_step in (TRIM_OFFSET, -TRIM_OFFSET)]

    def one(run):
        target, start_error, trim_step = run
        channel = Channel(target, params)
        trim = max(0, min(31, channel.trim + trim_step))
        gain = int(round(channel.gain * (1 + start_error)))
        label = f"lms_{target / 1e6:.1f}_{start_error:+.2f}_{trim_step:+d}"
        rows = run_model(binary, folder, params_file, params, channel, label, LMS_CYCLES, gain, trim)
        tail = rows[-LMS_TAIL:]
        realised = realised_gain_error_pct([row["code"] for row in tail], [row["residue"] for row in tail],
                                           curve, 1 / target)
        register = gain_error_pct([row["gain"] / 64 for row in tail], channel.gain / 64)
        log(f"{label}: band {channel.band}, gain {gain / 64:.1f} to "
            f"{sum(row['gain'] for row in tail) / len(tail) / 64:.2f} codes against {channel.gain / 64:.2f}, "
            f"realised gain {realised:+.3f}%, register {register:+.3f}%, trim {rows[-1]['trim']}, "
            f"lock {rows[-1]['lock']}")
        return realised, register

    results = side_by_side(one, runs)
    return worst_magnitude([realised for realised, _ in results]), worst_magnitude([register for _, register in results])


def run_system(binary, folder, params_file, params, mode, label, extra=(), points=SWITCH_POINTS_HZ[:2]):
    """Run the model under the logic top and return each watched transition's start and comparisons."""
    record = folder / f"{label}.txt"
    channels = [Channel(target, params) for target in points]
    arguments = [str(binary), f"+params={params_file}", f"+mode={mode}", f"+record={record}"]
    for suffix, channel in zip("ab", channels):
        arguments += [f"+n_int_{suffix}={channel.n_int}", f"+frac_{suffix}={channel.frac}",
                      f"+gain_{suffix}={int(round(channel.gain))}"]
    arguments += list(extra)
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("veera_system_tb:"):
            log(line.split(":", 1)[1].strip())
    if result.returncode != 0 or "$finish" not in output:
        raise BenchError(f"{label}: model run failed, see {folder / (label + '.log')}")
    sections = {}
    for line in record.read_text().splitlines():
        fields = line.split()
        try:
            if fields[0] == "start" and len(fields) == 3:
                sections[int(fields[1])] = (float(fields[2]) * 1e-9, [])
            elif fields[0] == "compare" and len(fields) == 7:
                sections[int(fields[1])][1].append((float(fields[2]) * 1e-9, float(fields[3]), int(fields[4]),
                                                    float(fields[5]) * 1e-9, int(fields[6])))
            else:
                raise ValueError
        except (ValueError, KeyError, IndexError):
            raise BenchError(f"{label}: garbled record line: {line}") from None
    if not sections:
        raise BenchError(f"{label}: no transition recorded")
    return sections


def switch_time(binary, folder, params_file, params):
    """Worst settling time over a switch each way between every pair of stored points."""
    def one(pair):
        first, second = pair
        label = f"switch_{first / 1e6:.1f}_{second / 1e6:.1f}"
        sections = run_system(binary, folder, params_file, params, "switch", label, points=(first, second))
        if len(sections) != 2:
            raise BenchError(f"{label}: {len(sections)} transitions recorded, expected two")
        times = []
        for position, (_, (start, compares)) in enumerate(sorted(sections.items())):
            source, target = (first, second) if position == 0 else (second, first)
            times.append(settle_time(start, compares, synthesised_hz(target)))
            log(f"switch {source / 1e6:.1f} to {target / 1e6:.1f} MHz: within {SETTLE_PPM:.0f} ppm with lock "
                f"after {times[-1] * 1e6:.3f} us")
        return max(times)

    return max(side_by_side(one, itertools.combinations(SWITCH_POINTS_HZ, 2)))


def spur_channels():
    channels = []
    for multiple in range(4, 9):
        for offset in SPUR_OFFSETS_HZ:
            for side in (-1, 1):
                target = multiple * REFERENCE_HZ + side * offset
                if 400e6 <= target <= 800e6:
                    channels.append(target)
    return channels


def spur(binary, folder, params_file, params, find_tone):
    """Largest output spur after LMS over the near-integer channels."""
    def one(target):
        channel = Channel(target, params)
        label = f"spur_{target / 1e6:.1f}"
        rows = run_model(binary, folder, params_file, params, channel, label,
                         SPUR_SETTLE_CYCLES + SPUR_RECORD_CYCLES, int(round(channel.gain)), channel.trim,
                         fine_preset=channel.fine)
        errors = [row["output"] for row in rows[-SPUR_RECORD_CYCLES:]]
        value = output_spur_dbc(errors, REFERENCE_HZ, target, find_tone)
        log(f"{label}: band {channel.band}, spur {value:.2f} dBc, gain {rows[-1]['gain'] / 64:.2f} codes "
            f"against {channel.gain / 64:.2f}, lock {rows[-1]['lock']}")
        return value

    return max(side_by_side(one, spur_channels()))


def phase_margin(params, margin_function):
    """Smallest phase margin over the bands that serve 400 to 800 MHz, at both ends of each."""
    table = params_table(params)
    worst = None
    for band, volts, frequency in serving_points(table):
        center, slope, curvature = table[band]
        kvco = slope + 2 * curvature * (volts - PIVOT_V)
        margin, crossover = margin_function(params["cp_up_a"], params["lf_r_ohm"], params["lf_c1_f"],
                                            params["lf_c2_f"], kvco, frequency / REFERENCE_HZ)
        log(f"band {band} at {frequency / 1e6:.1f} MHz: KVCO {kvco / 1e6:.0f} MHz/V, margin {margin:.1f} deg, "
            f"crossover {crossover / 1e6:.2f} MHz")
        worst = margin if worst is None else min(worst, margin)
    return worst


def jitter(corner, params):
    """Integrated jitter estimate at 797.3 MHz with the fitted loop, from the ring's sensitivity and .noise."""
    import veera_noise

    channel = Channel(STEP_TARGET_HZ, params)
    center, slope, curvature = params_table(params)[channel.band]
    loop = {"icp_a": params["cp_up_a"], "r_ohm": params["lf_r_ohm"], "c1_f": params["lf_c1_f"],
            "c2_f": params["lf_c2_f"], "kvco_hz_per_v": slope + 2 * curvature * (channel.vctrl - PIVOT_V),
            "n": STEP_TARGET_HZ / REFERENCE_HZ, "band": channel.band, "vctrl": channel.vctrl,
            "pfd_overlap_s": params["pfd_overlap_s"]}
    try:
        total, breakdown = veera_noise.measure_jitter(corner, loop)
    except ValueError as error:
        raise BenchError(f"jitter: {error}") from None
    log("jitter by source: " + ", ".join(f"{name} {value:.2f} ps" for name, value in breakdown.items()))
    return total


def budget_function(module, name):
    """A budget function, or None while the budget package lacks it."""
    sys.path.insert(0, str(ROOT))
    try:
        imported = __import__(f"budget.{module}", fromlist=[name])
    except ImportError as error:
        log(f"budget.{module} is not there yet ({error}), so its figure is left out")
        return None
    function = getattr(imported, name, None)
    if function is None:
        log(f"budget.{module}.{name} is not there yet, so its figure is left out")
    return function


# Benches
def fit_and_build(corner, tops):
    """The block fits at the corner, and the model's binaries for tops, built while the blocks are measured."""
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as builder:
        building = builder.submit(with_priority(verilate), folder, tops)
        params = fit_blocks(corner)
        binaries = building.result()
    return params, folder, binaries


def model_bench(corner):
    params, folder, (binary, system) = fit_and_build(corner, [MODEL_TOP, system_top()])
    params_file = corner.folder / "model.params"
    write_params(params_file, params, corner.name)

    margin_function = budget_function("loop", "phase_margin")
    if margin_function is not None:
        say(f"phase_margin_deg = {phase_margin(params, margin_function):.2f}")

    # The model runs side by side. Each figure is printed in this order once
    # its runs end, and one that fails leaves the others standing.
    # The output's own time error is used for the spur, not the PFD error:
    # pump-side tones (trim and LMS dither) sit in the PFD error but never
    # reach the output.
    tone_function = budget_function("spur", "find_tone")
    with ThreadPoolExecutor(max_workers=4) as pool:
        lms = pool.submit(lms_error, binary, folder, params_file, params)
        figures = [("lms_error_pct", "{:.3f}", lms, lambda found: abs(found[0])),
                   ("lms_register_error_pct", "{:.3f}", lms, lambda found: abs(found[1]))]
        if tone_function is not None:
            figures.append(("spur_dbc", "{:.2f}", pool.submit(spur, binary, folder, params_file, params,
                                                              tone_function), None))
        figures.append(("switch_us", "{:.3f}", pool.submit(switch_time, system, folder, params_file, params),
                        lambda found: found * 1e6))
        if corner.name == "tt":
            figures.append(("jitter_ps", "{:.3f}", pool.submit(jitter, corner, params), None))
        failure = None
        for name, form, future, pick in figures:
            try:
                value = future.result()
                say(f"{name} = {form.format(pick(value) if pick else value)}")
            except NotSettledError as error:
                # a switch that never settles leaves its row without a figure, so the row fails
                log(f"{name}: {error}, so no {name} is printed")
            except (BenchError, measure.MeasureError) as error:
                log(f"{name}: {error}")
                failure = failure or error
    if failure is not None:
        raise failure


def margin_bench(corner):
    """The phase margin alone, from its own fits of pump, filter and oscillator."""
    margin_function = budget_function("loop", "phase_margin")
    if margin_function is None:
        raise BenchError("no phase margin function in the budget, so the margin can't be measured")
    say(f"phase_margin_deg = {phase_margin(fit_margin_blocks(corner), margin_function):.2f}")


def standby_bench(corner):
    deck = ROOT / "benches" / "standby_droop.sp"
    if not deck.is_file():
        raise BenchError(f"{deck}: the droop deck is not there yet, so relock can't be measured")
    params, folder, (binary,) = fit_and_build(corner, [system_top()])
    channel = Channel(SWITCH_POINTS_HZ[0], params)
    _, figures = run_spice(corner, deck, {"vctrl0": f"{channel.vctrl:.4f}"}, "standby_droop", 20)
    droop = figure(figures, "droop_mv", "standby_droop")
    say(f"droop_mv = {droop:.3f}")

    # the deck gives the change over 1 ms, the model takes a rate
    params["lf_droop_v_per_s"] = droop * 1e-3 / 1e-3
    params_file = corner.folder / "model.params"
    write_params(params_file, params, corner.name)
    sections = run_system(binary, folder, params_file, params, "standby", "standby",
                          [f"+standby_cycles={STANDBY_CYCLES}"])
    start, compares = sections[1]
    relock = settle_time(start, compares, synthesised_hz(SWITCH_POINTS_HZ[0]))
    say(f"relock_us = {relock * 1e6:.3f}")


def fitted_band(params, target=STEP_TARGET_HZ):
    """Band that the model picks for target, and the VCTRL at which its fitted curve gives target."""
    return choose_band(params_table(params), target)


def check_preset(preset):
    """The preset as (band, vctrl, gain, trim), or BenchError where a value is missing or out of range."""
    try:
        band, vctrl, gain, trim = (preset[name] for name in PRESET_KEYS)
    except (KeyError, TypeError):
        raise BenchError(f"preset: need {', '.join(PRESET_KEYS)}, got {preset!r}") from None
    for name, value, high in (("band", band, 31), ("gain", gain, 65535), ("trim", trim, 31)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= high:
            raise BenchError(f"preset: {name} {value!r} is not a code from 0 to {high}")
    if gain == 0:
        raise BenchError("preset: gain 0")
    if isinstance(vctrl, bool) or not isinstance(vctrl, numbers.Real) or \
            not VCTRL_POINTS[0] <= vctrl <= VCTRL_POINTS[-1]:
        raise BenchError(f"preset: VCTRL {vctrl!r} outside the fitted {VCTRL_POINTS[0]} to {VCTRL_POINTS[-1]} V")
    return int(band), float(vctrl), int(gain), int(trim)


STEP_FOLDER = "model_step"


def build_step_model(corner):
    """The model binary of the phase-step response, in this corner's own run folder."""
    folder = corner.folder / STEP_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    return build_model(folder)


def phase_step_response(corner, params, preset, phase_s, cycles, binary=None):
    """PFD phase errors, one a reference cycle, at 797.3 MHz from preset, the reference edge phase_s ahead.

    params are those of fit_blocks at the corner. preset holds the band, VCTRL,
    DTC gain (codes a period times 64) and pump trim that the run starts from,
    and each is used as given. binary is the model of build_step_model, else
    built here.
    """
    band, vctrl, gain, trim = check_preset(preset)
    fine = preset.get("fine", FINE_PRESET)
    if isinstance(fine, bool) or not isinstance(fine, numbers.Integral) or \
            not FINE_GAIN_RANGE[0] <= fine <= FINE_GAIN_RANGE[1]:
        raise BenchError(f"step: fine gain {fine!r} is not within {FINE_GAIN_RANGE}")
    if isinstance(phase_s, bool) or not isinstance(phase_s, numbers.Real) or not math.isfinite(phase_s) or \
            abs(phase_s) >= 0.5 / REFERENCE_HZ:
        raise BenchError(f"step: phase {phase_s!r} s is not within half a reference period")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise BenchError(f"step: {cycles!r} cycles")
    folder = corner.folder / STEP_FOLDER
    if binary is None:
        binary = build_step_model(corner)
    params_file = folder / "model.params"
    write_params(params_file, params, corner.name)
    channel = Channel(STEP_TARGET_HZ, params, {"band": band, "vctrl": vctrl, "gain": gain, "trim": trim})
    rows = run_model(binary, folder, params_file, params, channel, "step", int(cycles) + 2, gain, trim,
                     phase_s=float(phase_s), fine_preset=fine)
    if len(rows) < cycles:
        raise BenchError(f"step: {len(rows)} comparisons, need {cycles}")
    return [row["error"] for row in rows[:cycles]]


def main():
    parser = argparse.ArgumentParser(description="VEERA model bench")
    parser.add_argument("mode", choices=["model", "margin", "standby", "curve"])
    arguments = parser.parse_args()
    status = 0
    try:
        corner = Corner()
        if arguments.mode == "model":
            model_bench(corner)
        elif arguments.mode == "margin":
            margin_bench(corner)
        elif arguments.mode == "curve":
            curve_bench(corner)
        else:
            standby_bench(corner)
    except (BenchError, measure.MeasureError) as error:
        print(f"veera_model: error: {error}", file=sys.stderr, flush=True)
        status = 1
    except Exception:
        traceback.print_exc()
        status = 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
