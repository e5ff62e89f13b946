#!/usr/bin/env python3
"""VEERA jitter estimate"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from veera_bench import BenchError, Corner, figure, find_band, find_vctrl, fitted_frequencies, run_spice, say  # noqa: E402
import veera_measure as measure  # noqa: E402
import veera_model  # noqa: E402
from budget import loop as loop_model  # noqa: E402
from budget import noise  # noqa: E402

TARGET_HZ = 797.3e6
REFERENCE_HZ = 100e6
TUNING_LIMIT = 0.02
ISF_DECK = ROOT / "benches" / "vco_isf.sp"
NOISE_DECK = ROOT / "benches" / "vco_noise.sp"

# Kicks
KICKS = 24
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_GAP_CYCLES = 4
WARM_UP = 15e-9
STEPS_PER_CYCLE = 200
GOLDEN = (math.sqrt(5) - 1) / 2

# Bias points along the cycle and the offsets of the budget
BIAS_POINTS = 24
OFFSETS_HZ = np.logspace(4, math.log10(50e6), 241)

# Edge jitter of the reference path and divider. These are estimates from
# device figures, not simulated: the cell current, a 0.2 V overdrive for gm,
# and the time the edge spends ramping (the DTC's full range at tt).
REFERENCE_PATH = {
    "dtc": {"current_a": 150e-6, "gm_s": 1.5e-3, "ramp_s": 3.32e-9},
    "refbuf": {"current_a": 100e-6, "gm_s": 1.0e-3, "ramp_s": 0.2e-9},
    "divider_pfd": {"current_a": 200e-6, "gm_s": 2.0e-3, "ramp_s": 0.5e-9},
}


def log(message):
    say(f"veera_noise: {message}")


def kick_train(period):
    """PWL points of the kicks, each a triangle of KICK_CHARGE, at golden-ratio steps of phase."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    starts, points = [], ["0 0"]
    for index in range(KICKS):
        start = WARM_UP + (index * KICK_GAP_CYCLES + 2 + (index * GOLDEN) % 1.0) * period
        starts.append(start)
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    stop = WARM_UP + (KICKS * KICK_GAP_CYCLES + 6) * period
    return starts, " ".join(points), stop


def isf_run(corner, band, vctrl, spice=run_spice):
    period = 1 / TARGET_HZ
    starts, points, stop = kick_train(period)
    label = f"isf_b{band}_v{vctrl:.3f}"
    params = {"band": band, "vctrl": f"{vctrl:.4f}", "tstop": f"{stop * 1e9:.2f}n",
              "tmax": f"{period / STEPS_PER_CYCLE * 1e12:.2f}p", "KICKS": points}
    folder, figures = spice(corner, ISF_DECK, params, label, 10)
    figure(figures, "ckv_high", label)
    names = ["v(xvco.ring1)", "v(xvco_ref.ring1)", "v(xvco_ref.ring2)", "v(xvco_ref.ring3)"]
    data = measure.read_wrdata(folder / "isf.txt", names)
    times = np.array(data["time"])
    kicked = np.array(data[names[0]])
    nodes = [np.array(data[name]) for name in names[1:]]
    fit = noise.kick_sensitivity(times, kicked, nodes[0], starts, KICK_CHARGE, WARM_UP / 2, KICK_WIDTH)
    fit["kicked"] = kicked
    return times, nodes, starts, fit


def operating_point(corner):
    """Band, control voltage and oscillator gain of 797.3 MHz, searched as the loop bench's preset is."""
    band = find_band(corner, TARGET_HZ, fitted_frequencies(corner))
    vctrl, _, kvco = find_vctrl(corner, band, TARGET_HZ)
    return band, vctrl, kvco


def oscillator_point(corner, loop_params, spice=run_spice):
    """Band and control voltage of 797.3 MHz, then the kicked run there."""
    if "band" in loop_params and "vctrl" in loop_params:
        band, vctrl = int(loop_params["band"]), float(loop_params["vctrl"])
    else:
        band, vctrl, _ = operating_point(corner)
    kvco = float(loop_params["kvco_hz_per_v"])

    # step the control voltage along the gain until the ring is close enough
    for _ in range(3):
        times, nodes, starts, fit = isf_run(corner, band, vctrl, spice)
        frequency = 1 / fit["period"]
        log(f"band {band} at {vctrl:.4f} V: {frequency / 1e6:.2f} MHz, "
            f"delay spread in a gap {fit['spread'] * 1e15:.1f} fs")
        if abs(frequency / TARGET_HZ - 1) < TUNING_LIMIT:
            return band, vctrl, times, nodes, starts, fit
        vctrl += (TARGET_HZ - frequency) / kvco
    raise BenchError(f"band {band} did not reach {TARGET_HZ / 1e6} MHz within {TUNING_LIMIT:.0%}")


def read_table(path, names):
    """Frequency and the named noise densities of a noise wrdata file."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["frequency"] + list(names):
        raise BenchError(f"{path}: columns {header}, expected frequency and {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: frequencies do not rise")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def noise_run(corner, band, vctrl, levels, spice=run_spice):
    label = f"noise_b{band}"
    params = {"band": band, "vctrl": f"{vctrl:.4f}", "vcp": f"{vctrl:.4f}", "POINTS": len(levels[0])}
    for index, level in enumerate(levels, start=1):
        params[f"LEVELS{index}"] = " ".join(f"{value:.5f}" for value in level)
    folder, figures = spice(corner, NOISE_DECK, params, label, 10)
    if int(figure(figures, "noise_points", label)) != len(levels[0]):
        raise BenchError(f"{label}: the deck ran {figures['noise_points']} points, not {len(levels[0])}")
    frequencies, pump = read_table(folder / "noise_cp.txt", ["total"])
    # The ring follows its tuning node at once, so refer the node's noise to
    # VCTRL by the low-frequency gain, not by the gain that rolls off above
    # the tuning path's pole.
    tuning = {}
    for name, file in (("upper", "noise_tuning.txt"), ("lower", "noise_tuning_ntune.txt")):
        tuning_frequencies, table = read_table(folder / file, ["referred", "node"])
        if not np.allclose(tuning_frequencies, frequencies):
            raise BenchError(f"{label}: {file} has other frequencies")
        gain = table["node"][0] / table["referred"][0]
        tuning[name] = table["node"] / gain
    groups = {"pull_up": [], "pull_down": [], "shared": []}
    for point in range(len(levels[0])):
        ring_frequencies, ring = read_table(folder / f"noise_ring_{point}.txt", ["pull_up", "pull_down", "total"])
        if not np.allclose(ring_frequencies, frequencies):
            raise BenchError(f"{label}: point {point} has other frequencies")
        groups["pull_up"].append(ring["pull_up"])
        groups["pull_down"].append(ring["pull_down"])
        groups["shared"].append(np.maximum(ring["total"] - ring["pull_up"] - ring["pull_down"], 0.0))
    return frequencies, pump["total"], tuning, {name: np.array(rows) for name, rows in groups.items()}


def estimate(corner, loop_params, spice=run_spice):
    """Phase noise by source at the output and the integrated jitter, with the figures behind them."""
    parameters = loop_model.check_loop(loop_params)
    overlap = loop_params.get("pfd_overlap_s")
    if isinstance(overlap, bool) or not isinstance(overlap, (int, float)) or not 0 < overlap < 2e-9:
        raise BenchError(f"PFD overlap {overlap!r} s: the loop parameters need the PFD's fitted overlap")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "25")) + 273.15

    # oscillator sensitivity and its cycle
    band, vctrl, times, nodes, starts, fit = oscillator_point(corner, loop_params, spice)
    frequency = 1 / fit["period"]
    reference = fit["reference_edges"][fit["reference_edges"] < starts[0]][-2]
    bias_phases, levels = noise.cycle_levels(times, nodes, reference, fit["period"], BIAS_POINTS)
    capacitance = noise.node_capacitance(times, fit["kicked"], starts, KICK_CHARGE, KICK_WIDTH, fit["period"])
    swing = float(np.max(nodes[0][times > WARM_UP / 2]) - np.min(nodes[0][times > WARM_UP / 2]))
    gamma_rms, gamma_dc = noise.isf_figures(fit["phases"], fit["sensitivity"], capacitance * swing)
    log(f"node {capacitance * 1e15:.1f} fF, swing {swing:.3f} V, Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:.3f}")

    # device noise at the bias points, and the pump
    frequencies, pump, tuning, ring = noise_run(corner, band, vctrl, levels, spice)
    parts = noise.oscillator_phase_noise(OFFSETS_HZ, fit["phases"], fit["sensitivity"], bias_phases, frequencies,
                                         ring)

    # scale the ring's own noise from its measured frequency to the target
    ratio = (TARGET_HZ / frequency) ** 2
    oscillator = {f"vco_{name}": part * ratio for name, part in parts.items()}
    oscillator["vco_tuning"] = noise.tuning_phase_noise(OFFSETS_HZ, parameters["kvco_hz_per_v"], frequencies,
                                                         tuning["upper"])
    lower = noise.tuning_phase_noise(OFFSETS_HZ, parameters["kvco_hz_per_v"], frequencies, tuning["lower"])
    pump_psd = np.exp(np.interp(np.log(OFFSETS_HZ), np.log(frequencies), np.log(pump))) * overlap * REFERENCE_HZ
    resistor_psd = np.full(OFFSETS_HZ.size, 4 * noise.BOLTZMANN * temperature * parameters["r_ohm"])
    jitter = {name: noise.edge_jitter_s(temperature_k=temperature, **figures)
              for name, figures in REFERENCE_PATH.items()}
    spectra = noise.output_phase_noise(OFFSETS_HZ, parameters, oscillator, pump_psd, resistor_psd, jitter,
                                       REFERENCE_HZ, TARGET_HZ)
    breakdown = {name: noise.integrated_jitter_s(OFFSETS_HZ, density, TARGET_HZ) * 1e12
                 for name, density in spectra.items()}
    total = noise.integrated_jitter_s(OFFSETS_HZ, sum(spectra.values()), TARGET_HZ) * 1e12
    free_running = sum(oscillator.values())
    details = {
        "band": band, "vctrl": vctrl, "frequency": frequency, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
        "capacitance": capacitance, "swing": swing, "offsets": OFFSETS_HZ, "spectra": spectra,
        "free_running_1mhz": float(np.interp(6.0, np.log10(OFFSETS_HZ), free_running)),
        "edge_jitter": jitter, "overlap": overlap,
        "tuning_lower": noise.integrated_jitter_s(
            OFFSETS_HZ, 2 * lower * np.abs(loop_model.closed_loop(OFFSETS_HZ, **parameters)["vco"]) ** 2,
            TARGET_HZ) * 1e12,
    }
    return total, breakdown, details


def measure_jitter(corner, loop_params, spice=run_spice):
    """Integrated jitter (ps rms, 10 kHz to 50 MHz at 797.3 MHz) and its breakdown by source.

    An estimate from the ring's simulated impulse sensitivity and the devices'
    .noise densities, not a random jitter measured in a transient. loop_params
    holds icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n and the PFD's fitted
    up/down overlap pfd_overlap_s, and may hold band and vctrl for 797.3 MHz.
    Without them the oscillator bench's search finds them.
    """
    total, breakdown, _ = estimate(corner, loop_params, spice)
    return total, breakdown


def write_spectra(path, details):
    names = list(details["spectra"])
    with open(path, "w") as handle:
        handle.write("offset_hz," + ",".join(names) + "\n")
        for index, offset in enumerate(details["offsets"]):
            handle.write(f"{offset:.6e}," + ",".join(f"{details['spectra'][name][index]:.6e}" for name in names)
                         + "\n")


def main():
    try:
        corner = Corner()

        # take the plan's loop with the oscillator's own point and gain, and the PFD's own overlap
        band, vctrl, kvco = operating_point(corner)
        log(f"band {band} at {vctrl:.4f} V, KVCO {kvco / 1e6:.0f} MHz/V")
        overlap = veera_model.measure_pfd(corner)[0]
        loop_params = dict(loop_model.DESIGN_LOOP, n=TARGET_HZ / REFERENCE_HZ, kvco_hz_per_v=kvco, band=band,
                           vctrl=vctrl, pfd_overlap_s=overlap)
        total, breakdown, details = estimate(corner, loop_params)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"veera_noise: error: {error}", file=sys.stderr)
        return 1
    write_spectra(corner.folder / "phase_noise.csv", details)
    log(f"spectra in {corner.folder / 'phase_noise.csv'}")
    print(f"f_ring_mhz = {details['frequency'] / 1e6:.3f}")
    print(f"gamma_rms = {details['gamma_rms']:.4f}")
    print(f"gamma_dc = {details['gamma_dc']:.4f}")
    print(f"node_cap_ff = {details['capacitance'] * 1e15:.2f}")
    print(f"vco_pn_1mhz_dbc = {10 * math.log10(details['free_running_1mhz']):.2f}")
    for name, value in breakdown.items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"jitter_vco_tuning_lower_ps = {details['tuning_lower']:.4f}")
    print(f"jitter_ps = {total:.4f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
