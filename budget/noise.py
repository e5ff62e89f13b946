"""Phase noise and jitter budget"""

import math

import numpy as np

from . import loop as loop_model

BOLTZMANN = 1.380649e-23
SETTLE_CYCLES = 1.5


def _array(values, name, size=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not numbers") from None
    if array.size < size:
        raise ValueError(f"{name}: need at least {size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _positive(name, value):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return number


def rising_crossings(times, values, level):
    """Times where values rise through level, interpolated linearly."""
    times = _array(times, "times", 2)
    values = _array(values, "values", 2)
    if times.shape != values.shape:
        raise ValueError("times and values differ in length")
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def periodic_interpolate(phases, values, grid):
    """Linear interpolation of samples over one cycle (phases in rad) onto grid."""
    phases = np.mod(_array(phases, "phases", 2), 2 * math.pi)
    values = _array(values, "values", 2)
    order = np.argsort(phases)
    return np.interp(np.mod(grid, 2 * math.pi), phases[order], values[order], period=2 * math.pi)


def kick_sensitivity(times, node, reference_node, kick_times, kick_charge, start_time, width=0.0):
    """Phase shift per charge of each kick, against an identical unkicked copy of the ring.

    Each rising edge of the kicked node is paired with the same edge of the
    copy. Between kicks (from SETTLE_CYCLES periods after one to the next) the
    delay between the pair is averaged. A kick that moves the delay later by dt
    shifts the phase by -2 pi dt/T. Returns a dict with period, the kicks'
    phases (rad after the node's rising crossing), sensitivity (rad/C), the
    largest spread of the delay within a gap, and the mid level.
    """
    times = _array(times, "times", 100)
    node = _array(node, "node", 100)
    reference_node = _array(reference_node, "reference_node", 100)
    kicks = np.sort(_array(kick_times, "kick_times", 2))
    charge = float(kick_charge)
    if not math.isfinite(charge) or charge == 0:
        raise ValueError(f"kick_charge: must be finite and non-zero, got {kick_charge!r}")
    settled = times >= start_time
    level = (reference_node[settled].max() + reference_node[settled].min()) / 2
    edges = rising_crossings(times, node, level)
    edges = edges[edges >= start_time]
    reference = rising_crossings(times, reference_node, level)
    reference = reference[reference >= start_time]
    if min(edges.size, reference.size) < 10:
        raise ValueError(f"only {min(edges.size, reference.size)} edges after {start_time} s")
    period = float(np.median(np.diff(reference)))

    # pair each kicked edge with the nearest edge of the copy
    index = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    nearer = np.where(edges - reference[index - 1] < reference[index] - edges, index - 1, index)
    delays = edges - reference[nearer]
    if np.max(np.abs(delays)) > period / 4:
        raise ValueError("the kicked ring's edges drifted more than a quarter period from the copy's")

    # mean delay in each gap between kicks
    bounds = np.concatenate(([start_time], kicks + width))
    means, spread = [], 0.0
    for gap in range(kicks.size + 1):
        first = bounds[gap] + (SETTLE_CYCLES * period if gap else 0.0)
        last = kicks[gap] - 0.05 * period if gap < kicks.size else np.inf
        chosen = delays[(edges > first) & (edges < last)]
        if chosen.size < 1:
            raise ValueError(f"gap {gap} holds no settled edge")
        means.append(chosen.mean())
        spread = max(spread, float(np.ptp(chosen)))

    # phase of each kick after the last edge before it
    centres = kicks + width / 2
    phases = np.empty(kicks.size)
    for index, centre in enumerate(centres):
        before = edges[edges <= centre]
        if before.size == 0:
            raise ValueError(f"kick {index} comes before the first edge")
        phases[index] = 2 * math.pi * ((centre - before[-1]) / period % 1.0)
    shifts = -2 * math.pi * np.diff(means) / period
    return {
        "period": period,
        "phases": phases,
        "sensitivity": shifts / charge,
        "spread": spread,
        "level": float(level),
        "reference_edges": reference,
    }


def cycle_levels(times, nodes, reference, period, points):
    """Node voltages at points evenly spread over the cycle that starts at reference."""
    times = _array(times, "times", 2)
    count = int(points)
    if count < 4:
        raise ValueError("need at least 4 bias points")
    phases = 2 * math.pi * np.arange(count) / count
    instants = reference + phases / (2 * math.pi) * period
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise ValueError("the cycle lies outside the waveform")
    return phases, [np.interp(instants, times, _array(node, "node", 2)) for node in nodes]


def oscillator_phase_noise(offsets_hz, isf_phases, sensitivity, bias_phases, noise_frequencies, groups, nodes=3):
    """Single-sideband phase noise L(f) of the ring's own devices, in 1/Hz, as white and device parts.

    This is the impulse sensitivity function method of "A General Theory of
    Phase Noise in Electrical Oscillators" (Hajimiri and Lee) with
    cyclostationary sources. The sensitivity s(x) = Gamma(x)/q_max in rad/C
    comes from charge kicks, and for each offset f

        L(f) = nodes / (8 pi^2 f^2) * (mean(s^2 S_white) + sum over devices of mean(s sqrt(S(f) - S_white))^2)

    groups holds the node's noise current density (A^2/Hz) at each bias point
    and frequency: "pull_up" (the stage's PMOS), "pull_down" (its NMOS) and
    "shared" (every other device, chiefly the tuning mirrors and bias that all
    stages share). The value at the highest frequency is the white level.

    white: the white level of every group, folded by the mean square sensitivity
    device: the low-frequency excess of the stage's own devices. Each device
        injects with one sign, so its excess converts through the cycle mean of
        s sqrt(excess), and the stages add in power.

    The shared group's excess is left out here. It moves every stage at once,
    which is frequency modulation, and tuning_phase_noise takes it through the
    oscillator gain instead.
    """
    offsets = _array(offsets_hz, "offsets_hz")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    frequencies = _array(noise_frequencies, "noise_frequencies", 2)
    expected = (len(bias_phases), frequencies.size)
    densities = {}
    for name in ("pull_up", "pull_down", "shared"):
        if name not in groups:
            raise ValueError(f"noise group {name} missing")
        density = _array(groups[name], name, 4)
        if density.shape != expected:
            raise ValueError(f"{name} has shape {density.shape}, expected {expected}")
        if np.any(density < 0):
            raise ValueError(f"{name}: negative density")
        densities[name] = density
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    isf = periodic_interpolate(isf_phases, sensitivity, grid)

    # white level of all groups
    white_level = sum(density[:, -1] for density in densities.values())
    white_term = np.mean(isf ** 2 * periodic_interpolate(bias_phases, white_level, grid))

    # low-frequency excess of the stage's own devices at each offset
    device_term = np.zeros(offsets.size)
    log_frequencies = np.log(frequencies)
    for index, offset in enumerate(offsets):
        for name in ("pull_up", "pull_down"):
            density = densities[name]
            at_offset = np.array([np.interp(math.log(offset), log_frequencies, row) for row in density])
            excess = np.sqrt(periodic_interpolate(bias_phases, np.maximum(at_offset - density[:, -1], 0.0), grid))
            device_term[index] += np.mean(isf * excess) ** 2
    scale = nodes / (8 * math.pi ** 2 * offsets ** 2)
    return {"white": scale * white_term, "device": scale * device_term}


def tuning_phase_noise(offsets_hz, kvco_hz_per_v, noise_frequencies, control_psd):
    """L(f) in 1/Hz of noise referred to the control voltage (V^2/Hz), Kvco^2 S_v / (2 f^2)."""
    offsets = _array(offsets_hz, "offsets_hz")
    frequencies = _array(noise_frequencies, "noise_frequencies", 2)
    density = _array(control_psd, "control_psd", 2)
    if density.shape != frequencies.shape or np.any(density <= 0) or np.any(offsets <= 0):
        raise ValueError("control_psd must be positive with one value a frequency")
    gain = _positive("kvco_hz_per_v", kvco_hz_per_v)
    at_offset = np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(density)))
    return gain ** 2 * at_offset / (2 * offsets ** 2)


def isf_figures(isf_phases, sensitivity, q_max):
    """Gamma_rms and Gamma_dc of the normalised function Gamma = s q_max."""
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    gamma = periodic_interpolate(isf_phases, sensitivity, grid) * _positive("q_max", q_max)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def edge_jitter_s(current_a, gm_s, ramp_s, temperature_k, gamma=1.0):
    """Rms jitter of an edge whose ramp is set by a current source with channel noise 4kT gamma gm.

    The charge noise over the ramp is (4kT gamma gm / 2) ramp, so the time error
    is sqrt(2 kT gamma gm ramp) / current.
    """
    for name, value in (("current_a", current_a), ("gm_s", gm_s), ("ramp_s", ramp_s),
                        ("temperature_k", temperature_k), ("gamma", gamma)):
        _positive(name, value)
    return math.sqrt(2 * BOLTZMANN * temperature_k * gamma * gm_s * ramp_s) / current_a


def sampled_jitter_psd(jitter_s, reference_hz):
    """One-sided density (s^2/Hz) of white edge jitter sampled once a reference cycle."""
    return float(jitter_s) ** 2 / (_positive("reference_hz", reference_hz) / 2)


def output_phase_noise(offsets_hz, loop, oscillator_l, pump_psd, resistor_psd, reference_jitter, reference_hz,
                       output_hz):
    """One-sided output phase noise (rad^2/Hz) of each source, shaped by the closed loop.

    oscillator_l: dict of free-running L(f) parts (1/Hz)
    pump_psd: pump output current density (A^2/Hz), time-averaged
    resistor_psd: the filter resistor's noise voltage density (V^2/Hz)
    reference_jitter: dict of white edge jitter (s rms) at the PFD
    """
    offsets = _array(offsets_hz, "offsets_hz")
    parameters = loop_model.check_loop(loop)
    transfer = loop_model.closed_loop(offsets, **parameters)
    vco = np.abs(transfer["vco"]) ** 2
    result = {}
    for name, level in oscillator_l.items():
        result[name] = 2 * _array(level, name) * vco
    result["cp"] = _array(pump_psd, "pump_psd") * np.abs(transfer["cp"]) ** 2
    result["filter"] = _array(resistor_psd, "resistor_psd") * np.abs(transfer["filter"]) ** 2
    tracking = np.abs(transfer["reference"] / parameters["n"]) ** 2
    for name, jitter in reference_jitter.items():
        result[name] = (2 * math.pi * output_hz) ** 2 * sampled_jitter_psd(jitter, reference_hz) * tracking
    return result


def integrated_jitter_s(offsets_hz, phase_psd, output_hz, low_hz=1e4, high_hz=50e6):
    """Rms jitter (s) of a one-sided phase density integrated from low_hz to high_hz.

    The density is interpolated in log-log and integrated by the trapezoid rule
    on 2000 points a decade.
    """
    offsets = _array(offsets_hz, "offsets_hz", 2)
    density = _array(phase_psd, "phase_psd", 2)
    if offsets.shape != density.shape:
        raise ValueError("offsets and density differ in length")
    if np.any(np.diff(offsets) <= 0) or np.any(density < 0):
        raise ValueError("offsets must rise and the density must not be negative")
    if low_hz < offsets[0] * (1 - 1e-9) or high_hz > offsets[-1] * (1 + 1e-9) or low_hz >= high_hz:
        raise ValueError(f"band {low_hz} to {high_hz} Hz lies outside the offsets given")
    points = int(2000 * math.log10(high_hz / low_hz)) + 1
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(floor)))
    variance = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))
    return math.sqrt(variance) / (2 * math.pi * _positive("output_hz", output_hz))


def node_capacitance(times, node, kick_times, kick_charge, width, period):
    """Node capacitance from the step that kicks at a flat part of the cycle leave on the node.

    Only kicks where the node's slope one period earlier is below a tenth of
    its steepest are used, so that the step is the charge alone.
    """
    times = _array(times, "times", 100)
    node = _array(node, "node", 100)
    kicks = _array(kick_times, "kick_times", 1)
    steepest = np.max(np.abs(np.diff(node) / np.diff(times)))
    delta = period / 200
    values = []
    for kick in kicks:
        before = kick - period
        slope = (np.interp(before + delta, times, node) - np.interp(before - delta, times, node)) / (2 * delta)
        if abs(slope) > 0.1 * steepest:
            continue
        step = np.interp(kick + width, times, node) - np.interp(kick + width - period, times, node)
        if step != 0:
            values.append(kick_charge / step)
    if len(values) < 2:
        raise ValueError(f"{len(values)} kicks fell on a flat part of the cycle, need two")
    return float(np.median(values))
