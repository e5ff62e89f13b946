"""Waveform measurements for the VEERA benches"""

import math
from pathlib import Path


class MeasureError(Exception):
    """A waveform that can't be measured"""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty waveform file")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if any(math.isnan(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a number")
            for name, value in zip(header, values):
                columns[name].append(value)

    # match the requested vectors, case-insensitively as ngspice prints them
    lookup = {name.lower(): name for name in header}
    result = {}
    for name in ["time"] + list(names):
        key = lookup.get(name.lower())
        if key is None:
            raise MeasureError(f"{path}: no vector {name}")
        result[name] = columns[key]
    if len(result["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    times = result["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return result


def rising_edges(times, values, threshold, hysteresis):
    """Times where values rise through threshold, after having fallen below threshold - hysteresis."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("edges: time and value vectors differ in length or are too short")
    low = threshold - hysteresis
    armed = values[0] < low
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if after < low:
            armed = True
        if armed and before < threshold <= after:
            # interpolate the crossing linearly
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
            armed = False
    return edges


def edge_delays(ref_edges, refd_edges):
    """Delay from each reference edge to the one refd edge before the next reference edge."""
    if not ref_edges:
        raise MeasureError("no reference edges")
    delays = []
    for index, start in enumerate(ref_edges):
        stop = ref_edges[index + 1] if index + 1 < len(ref_edges) else float("inf")
        inside = [edge for edge in refd_edges if start <= edge < stop]
        if len(inside) != 1:
            raise MeasureError(f"edge {index}: {len(inside)} refd edges in its period")
        delays.append(inside[0] - start)
    return delays


def mean_frequency(edges, start, stop):
    """Mean frequency of the edges that fall in [start, stop], from first to last edge."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 3:
        raise MeasureError(f"frequency: {len(inside)} edges between {start:.4g} s and {stop:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def frequency_error_ppm(edges, target_hz, start, stop):
    """Error of the mean frequency against target_hz, in ppm."""
    return (mean_frequency(edges, start, stop) / target_hz - 1.0) * 1e6


def phase_frequency_error_ppm(times, phase_cycles, target_hz, start, stop):
    """Error in ppm of the mean frequency of an integrated phase, in cycles, over [start, stop]."""
    if len(times) != len(phase_cycles) or len(times) < 2:
        raise MeasureError("phase frequency: time and phase vectors differ in length or are too short")
    if not start < stop:
        raise MeasureError(f"phase frequency: window {start:.4g} s to {stop:.4g} s is empty")
    inside = [phase for time, phase in zip(times, phase_cycles) if start <= time <= stop]
    if any(later < earlier for earlier, later in zip(inside, inside[1:])):
        raise MeasureError("phase frequency: the phase runs backwards")
    cycles = value_at(times, phase_cycles, stop) - value_at(times, phase_cycles, start)
    return (cycles / (stop - start) / target_hz - 1.0) * 1e6


def mean_value(times, values, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("mean: time and value vectors differ in length or are too short")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"mean: window {start:.4g} s to {stop:.4g} s lies outside the run or is empty")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def step_error_pct(model_errors, loop_errors, step, count):
    """Largest difference of two phase-step responses over the first count cycles, in percent of the step."""
    if step <= 0:
        raise MeasureError(f"step response: step of {step:.4g} s")
    if len(model_errors) < count or len(loop_errors) < count:
        raise MeasureError(f"step response: {len(model_errors)} model and {len(loop_errors)} loop cycles, "
                           f"need {count}")
    values = list(model_errors[:count]) + list(loop_errors[:count])
    if any(math.isnan(value) for value in values):
        raise MeasureError("step response: not a number")
    worst = max(abs(model - loop) for model, loop in zip(model_errors[:count], loop_errors[:count]))
    return worst / step * 100


def phase_errors(reference_edges, feedback_edges, period):
    """Pair every reference edge with the nearest feedback edge within half a period.

    The error is feedback minus reference, so a positive error means the
    reference edge came first.
    """
    if not feedback_edges:
        raise MeasureError("phase: no feedback edges")
    pairs = []
    index = 0
    for reference in reference_edges:
        while index + 1 < len(feedback_edges) and \
                abs(feedback_edges[index + 1] - reference) <= abs(feedback_edges[index] - reference):
            index += 1
        error = feedback_edges[index] - reference
        if abs(error) < period / 2:
            pairs.append((reference, error))
    return pairs


def worst_phase_error(pairs, count, reference_edges):
    """Largest absolute phase error over the last count reference edges.

    Every one of those edges must have a feedback partner, otherwise the
    loop slipped a cycle there and no phase error is defined.
    """
    if len(reference_edges) < count:
        raise MeasureError(f"phase: {len(reference_edges)} reference edges, need {count}")
    last = reference_edges[-count:]
    matched = {reference: error for reference, error in pairs}
    missing = [reference for reference in last if reference not in matched]
    if missing:
        raise MeasureError(f"phase: {len(missing)} of the last {count} reference edges have no feedback edge")
    return max(abs(matched[reference]) for reference in last)


def final_level(times, values, threshold, start):
    """1 when values stay above threshold from start to the end, else 0."""
    tail = [value for time, value in zip(times, values) if time >= start]
    if not tail:
        raise MeasureError(f"level: no samples after {start:.4g} s")
    return 1 if min(tail) > threshold else 0


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval (slow_edges[k], slow_edges[k+1]]."""
    if len(slow_edges) < 2:
        raise MeasureError(f"counts: {len(slow_edges)} slow edges, need two")
    counts = []
    index = 0
    for start, stop in zip(slow_edges, slow_edges[1:]):
        while index < len(fast_edges) and fast_edges[index] <= start:
            index += 1
        count = 0
        while index < len(fast_edges) and fast_edges[index] <= stop:
            count += 1
            index += 1
        counts.append(count)
    return counts


def value_at(times, values, time):
    """Value of a waveform at a time, interpolated linearly."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"value: {time:.4g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def bus_value(times, bits, threshold, time):
    """Integer value of a bus at a time, bits listed from the most significant."""
    value = 0
    for waveform in bits:
        value = 2 * value + (1 if value_at(times, waveform, time) > threshold else 0)
    return value
