#!/usr/bin/env python3
"""Injection pulling of the closed loop"""

import argparse
import math
import re
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import veera_measure as measure  # noqa: E402

import veera_bench as loop_bench  # noqa: E402
import coupling  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from budget import loop as loop_model  # noqa: E402
from budget import pulling as pulling_budget  # noqa: E402

TARGET_HZ = loop_bench.TARGET_HZ
OFFSETS_HZ = (5e6, 20e6, 50e6)

# Start in lock, settle, then record whole beat periods: two at 5 MHz, six
# at 20 MHz and ten at 50 MHz.
SETTLE = 0.2e-6
RECORD = {5e6: 0.45e-6, 20e6: 0.3e-6, 50e6: 0.2e-6}

# The CI bench covers 50 MHz alone, whose period is short, and records five
# beat periods after a short settle. The fit takes the loop's slow recovery
# from its start out as drift. Records of two periods read up to 6 dB off,
# and of three up to 2 dB, because twice the beat falls on the reference's
# own ripple within the fit's resolution.
BENCH_OFFSET = 50e6
BENCH_SETTLE = 20e-9
BENCH_RECORD = 100e-9
START_PHASE = 0.2e-9
STEP = 20e-12

# largest PFD phase error over a record that still counts as in lock (the sampler's inner window)
LOCK_PHASE_MAX = 0.2e-9

# shortest possible reference to refd delay (buffer and DTC at code 0 take about 2.3 ns at tt)
PROBE_DELAY_MIN = 1e-9

# ring tuning: secant steps on the control voltage, and how near the target they must land
TUNE_STEPS = 4
TUNE_TOLERANCE_HZ = 0.3e6

VECTORS = ["v(xveera.refd)", "v(fb)", "v(xveera.ckv)", "v(clk_out)", "v(ckv_copy)", "v(vctrl)", "v(lock)"]
EDGE_VECTORS = ["v(xveera.refd)", "v(fb)", "v(xveera.ckv)", "v(clk_out)", "v(ckv_copy)"]

COPY_BLOCK = """\
* neighbouring tile: a free-running copy of the ring with its own supply and bias
vdd_copy vdd_copy 0 {{vdd}}
ven_copy en_copy_source 0 {{vdd}}
ren_copy en_copy_source en_copy 1k
vvctrl_copy vctrl_copy_source 0 {vctrl}
rvctrl_copy vctrl_copy_source vctrl_copy 1k
xc_vctrl_copy vctrl_copy 0 cap_cmim w=80u l=80u
{band_sources}
xbias_copy vdd_copy 0 en_copy copy_cp copy_vco copy_dtc copy_buf copy_vmid bias
xcopy vdd_copy 0 en_copy vctrl_copy copy_band4 copy_band3 copy_band2 copy_band1 copy_band0 copy_vco ckv_copy vco

* copy's ckv load and bias consumers, as in the oscillator tuning bench
xload_copy_div1 copy_div1 ckv_copy vdd_copy 0 sg13g2_inv_2
xload_copy_div2 copy_div2 ckv_copy vdd_copy 0 sg13g2_inv_2
xload_copy_buf copy_load_buf ckv_copy vdd_copy 0 sg13g2_inv_2
xw_copy ckv_copy 0 cparasitic c=20f
xmp_copy_cp copy_cp copy_cp vdd_copy vdd_copy sg13_lv_pmos w=4u l=1u ng=2
xmp_copy_dtc copy_dtc copy_dtc vdd_copy vdd_copy sg13_lv_pmos w=4u l=1u ng=2
xmp_copy_buf copy_buf copy_buf vdd_copy vdd_copy sg13_lv_pmos w=4u l=1u ng=2
xw_copy_vmid copy_vmid 0 cparasitic c=1p

* coupling between the first stages of the two rings, as in the coupled-ring bench
* The rings have no port on that node, so the resistor reaches it by its flattened name.
xr_couple xveera.xvco.ring1 xcopy.ring1 0 rhigh w={width}u l={length}u

* start the copy from a held node
.ic v(xcopy.ring1)={{vdd}}
"""


class PullingError(Exception):
    """A pulling step that failed"""


def log(message):
    print(f"pulling: {message}", flush=True)


# Sideband measurement
def phase_tone(edges, offset_hz, start, stop):
    """Peak phase swing, in rad, of the tone at offset_hz on a train of rising edges.

    The edges inside [start, stop] are cut to whole periods of the offset.
    Edge k is fitted by weighted least squares as a + b k + c k^2 plus a
    sinusoid in time at the offset, so the carrier, its phase and a slow
    drift of the loop come out with the tone. The swing is the sinusoid's
    amplitude in carrier periods b, times 2 pi.
    """
    try:
        offset = float(offset_hz)
        times = np.asarray([edge for edge in edges if start <= edge <= stop], dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"tone: garbled input ({error})") from None
    if not math.isfinite(offset) or offset <= 0:
        raise measure.MeasureError(f"tone: offset {offset_hz!r} is not a positive frequency")
    if times.size < 16 or not np.all(np.isfinite(times)):
        raise measure.MeasureError(f"tone: {times.size} usable edges between {start:.4g} and {stop:.4g} s")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("tone: edges out of order")

    # cut to whole offset periods
    periods = math.floor((times[-1] - times[0]) * offset + 1e-9)
    if periods < 1:
        raise measure.MeasureError(f"tone: the window holds no whole period of {offset / 1e6:.3f} MHz")
    times = times[times <= times[0] + periods / offset + 1e-15]
    carrier = (times[-1] - times[0]) / (times.size - 1)
    if offset >= 0.5 / carrier:
        raise measure.MeasureError(f"tone: {offset / 1e6:.3f} MHz is above half the edge rate")

    # carrier, drift and tone together
    # Each edge is weighted by a Hann window over the span, because a tone of
    # the fractional divider or the reference that is not a whole number of
    # cycles in the span otherwise leaks a few percent of itself into the fit.
    index = np.arange(times.size, dtype=float)
    angle = 2 * math.pi * offset * (times - times[0])
    basis = np.column_stack([np.ones_like(index), index, (index / index[-1]) ** 2, np.cos(angle), np.sin(angle)])
    weight = np.sin(math.pi * (times - times[0]) / (times[-1] - times[0]))
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], (times - times[0]) * weight, rcond=None)
    period = coefficients[1]
    if not period > 0:
        raise measure.MeasureError("tone: no carrier period in the fit")
    return 2 * math.pi * math.hypot(coefficients[3], coefficients[4]) / period


def sideband_dbc(swing_rad):
    """Each sideband of a small phase modulation of peak swing_rad, in dBc."""
    swing = float(swing_rad)
    if not math.isfinite(swing) or swing <= 0:
        raise measure.MeasureError(f"sideband: swing {swing_rad!r} rad")
    return 20 * math.log10(swing / 2)


def largest_difference_db(pairs):
    """Largest absolute difference of (transistor, model) sidebands, in dB."""
    pairs = list(pairs)
    if not pairs:
        raise measure.MeasureError("difference: no offsets")
    values = [float(value) for pair in pairs for value in pair]
    if len(values) != 2 * len(pairs) or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"difference: garbled pairs {pairs!r}")
    return max(abs(transistor - model) for transistor, model in pairs)


# Model of the pulled loop
def victim_lock_range(pair_lock_hz):
    """The loop ring's own share of the coupled pair's one-sided lock range.

    Both rings carry the same current through the coupling resistor and are
    alike, so each is pulled by half of what their phase difference sees.
    """
    lock = float(pair_lock_hz)
    if not math.isfinite(lock) or lock <= 0:
        raise measure.MeasureError(f"model: lock range {pair_lock_hz!r} Hz")
    return lock / 2


def model_sideband(offset_hz, pair_lock_hz, loop):
    """The closed loop's pulling sideband, as (beat in Hz, sideband in dBc).

    The pair's phase difference obeys Adler's equation and turns at the beat.
    The copy pulls the loop ring's frequency by its own lock range times the
    sine of that difference, so a free ring would swing in phase by
    lock / beat. The loop leaves 1/(1+G) of that swing at the beat.
    """
    beat = pulling_budget.adler_beat_hz(offset_hz, pair_lock_hz)
    if beat <= 0:
        raise measure.MeasureError(f"model: {offset_hz / 1e6:.2f} MHz lies inside the lock range")
    free_swing = victim_lock_range(pair_lock_hz) / beat
    error_transfer = abs(loop_model.closed_loop(beat, **loop_model.check_loop(loop))["vco"][0])
    return beat, sideband_dbc(free_swing * error_transfer)


def fit_model(corner):
    """The real-number model's oscillator, pump and filter, fitted to their benches at the corner."""
    import veera_model
    table = veera_model.measure_vco(corner)
    up, down = veera_model.measure_cp(corner)
    resistance, c1, c2 = veera_model.measure_filter(corner)
    return {"table": table, "cp_up_a": up, "cp_down_a": down, "lf": (resistance, c1, c2)}


def fitted_oscillator(fit, target):
    """Band, control voltage and gain in Hz/V at which the fitted oscillator gives target."""
    import veera_model
    band, vctrl = veera_model.choose_band(fit["table"], target)
    _, slope, curvature = fit["table"][band]
    return band, vctrl, slope + 2 * curvature * (vctrl - veera_model.PIVOT_V)


def fitted_loop(fit):
    """Loop values of the fitted model at 797.3 MHz."""
    band, vctrl, kvco = fitted_oscillator(fit, TARGET_HZ)
    resistance, c1, c2 = fit["lf"]
    loop = {"icp_a": fit["cp_up_a"], "r_ohm": resistance, "c1_f": c1, "c2_f": c2, "kvco_hz_per_v": kvco,
            "n": TARGET_HZ / loop_bench.REFERENCE_HZ}
    margin, crossover = loop_model.phase_margin(**loop)
    log(f"model loop: band {band} at {vctrl:.3f} V, KVCO {kvco / 1e6:.0f} MHz/V, Icp {fit['cp_up_a'] * 1e6:.2f} uA, "
        f"R {resistance / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, "
        f"crossover {crossover / 1e6:.2f} MHz, margin {margin:.1f} deg")
    return loop


def pair_lock_range(corner):
    """One-sided lock range of the coupled pair, from the coupled-ring bench at the corner."""
    environment = {"header": corner.header, "netlist": corner.netlist, "folder": corner.folder / "coupling",
                   "vdd": corner.vdd, "corner": corner.name}
    edges = coupling.run_rings("coupled", coupling.STOP, environment)
    _, lock = coupling.adler_fit(edges["victim"], edges["copy"], coupling.SETTLE, coupling.STOP)
    log(f"coupled rings: lock range {lock / 1e6:.4f} MHz")
    return lock


# Rings with the coupling resistor on them
LOADED_BLOCK = """\
* coupling resistor, its far end held where a ring's node averages
* Each end carries about 19 fF of the resistor's own capacitance, which slows
* the ring by about a tenth. With an RC near 40 ns the far end is quiet at
* the ring's frequency, so a fixed level stands in for the other ring.
xr_couple xvco.ring1 far 0 rhigh w={width}u l={length}u
vfar far 0 {{vdd/2}}
"""


def loaded_body(folder):
    """The oscillator tuning bench with the coupling resistor on the ring's first stage."""
    path = folder / "vco_tune_loaded.sp"
    if not path.is_file():
        text = (ROOT / "benches" / "vco_tune.sp").read_text()
        anchor = ".options method=trap"
        if text.count(anchor) != 1:
            raise PullingError(f"tuning bench: expected one '{anchor}' line")
        block = LOADED_BLOCK.format(width=coupling.COUPLING_WIDTH_UM, length=coupling.COUPLING_LENGTH_UM)
        path.write_text(text.replace(anchor, block + "\n" + anchor))
    return path


def loaded_frequency(corner, band, vctrl):
    label = f"loaded_b{band}_v{vctrl:.3f}"
    _, figures = loop_bench.run_spice(corner, loaded_body(corner.folder), {"band": band, "vctrl": f"{vctrl:.4f}"},
                                      label, 5)
    return loop_bench.figure(figures, "f_mhz", label) * 1e6


def tune_ring(corner, target, measured=None):
    """Band, control voltage, frequency and local gain of a coupled ring at target.

    The band is the one nearest target at VMID, by a binary search, and the
    control voltage comes from a secant search, both on the tuning bench with
    the coupling resistor on. measured keeps the frequencies at VMID by band,
    so that the copy's search reuses the loop ring's.
    """
    measured = {} if measured is None else measured

    def at_vmid(band):
        if band not in measured:
            measured[band] = loaded_frequency(corner, band, loop_bench.BAND_VMID)
        return measured[band]

    band = loop_bench.search_band(at_vmid, target)

    # secant on the control voltage from VMID
    v_low, v_high = loop_bench.VCTRL_RANGE
    points = [(loop_bench.BAND_VMID, at_vmid(band))]
    step = 0.05 if target > points[0][1] else -0.05
    points.append((loop_bench.BAND_VMID + step, loaded_frequency(corner, band, loop_bench.BAND_VMID + step)))
    for _ in range(TUNE_STEPS):
        (v_one, f_one), (v_two, f_two) = points[-2:]
        if abs(f_two - target) < TUNE_TOLERANCE_HZ:
            break
        if f_two == f_one:
            raise PullingError(f"tuning: band {band} does not tune between {v_one:.3f} and {v_two:.3f} V")
        volts = min(v_high, max(v_low, v_two + (target - f_two) * (v_two - v_one) / (f_two - f_one)))
        points.append((volts, loaded_frequency(corner, band, volts)))
    points.sort()
    volts, frequency = min(points, key=lambda point: abs(point[1] - target))
    if abs(frequency - target) > 2 * TUNE_TOLERANCE_HZ:
        raise PullingError(f"tuning: band {band} reaches {frequency / 1e6:.2f} MHz at best, not {target / 1e6:.2f}")
    nearest = sorted(points, key=lambda point: abs(point[0] - volts))[:2]
    slope = (nearest[1][1] - nearest[0][1]) / (nearest[1][0] - nearest[0][0])
    log(f"coupled ring: band {band} at {volts:.4f} V runs at {frequency / 1e6:.2f} MHz, {slope / 1e6:.0f} MHz/V")
    return band, volts, frequency, slope


def coupled_preset(corner, vmid_frequencies):
    """Loop preset for the ring with the coupling resistor on it."""
    band, volts, frequency, slope = tune_ring(corner, TARGET_HZ, vmid_frequencies)
    preset = {"band": band, "vctrl_point": volts, "f_point": frequency, "kvco": slope}
    preset["vctrl"] = loop_bench.preset_vctrl(preset)
    preset["gain"], _, _, preset["fine"] = loop_bench.dtc_gain(corner, 1 / TARGET_HZ)
    preset["trim"] = loop_bench.cp_trim(corner, preset["vctrl"])
    log(f"preset: band {band}, vctrl {preset['vctrl']:.4f} V, gain {preset['gain']}, trim {preset['trim']}, "
        f"KVCO {slope / 1e6:.0f} MHz/V")
    return preset


def copy_block(band, vctrl):
    sources = []
    for bit in range(4, -1, -1):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        sources.append(f"vcopy_band{bit} copy_band{bit}_source 0 {level}")
        sources.append(f"rcopy_band{bit} copy_band{bit}_source copy_band{bit} 1k")
    return COPY_BLOCK.format(vctrl=f"{vctrl:.4f}", band_sources="\n".join(sources),
                             width=coupling.COUPLING_WIDTH_UM, length=coupling.COUPLING_LENGTH_UM)


def coupled_body(folder, band, vctrl, label):
    """The loop deck's body with the coupled copy placed ahead of its analysis."""
    text = (ROOT / "benches" / "veera_loop.sp").read_text()
    anchor = ".options method=trap"
    if text.count(anchor) != 1:
        raise PullingError(f"loop deck: expected one '{anchor}' line")
    text = text.replace(anchor, copy_block(band, vctrl) + "\n" + anchor)
    path = folder / f"{label}_body.sp"
    path.write_text(text)
    return path


def coupled_run(corner, arguments, preset, copy, tref0, stop, label):
    """The whole transistor loop with the coupled copy, from the preset."""
    body = coupled_body(corner.folder, copy["band"], copy["vctrl"], label)
    initial = [f"v({node})={preset['vctrl']:.4f}" for node in loop_bench.FILTER_NODES]
    params = {
        "VCTRL0": f"{preset['vctrl']:.4f}",
        "TREF0": f"{tref0 * 1e9:.4f}n",
        "TSTOP": f"{stop * 1e9:.1f}n",
        "TMAX": f"{STEP * 1e12:.0f}p",
        "VDD": f"{corner.vdd}",
        "VDD_HALF": f"{corner.vdd / 2}",
        "IC_LINES": " ".join(initial),
        "SIM_ARGS": " ".join(f'"+{name}={value}"' for name, value in [
            ("band", preset["band"]), ("n_int", loop_bench.N_INT), ("frac", loop_bench.FRACTION),
            ("gain", preset["gain"]), ("trim", preset["trim"]), ("fine", preset["fine"]), ("lms_enable", 1),
            ("offset_enable", 1)]),
        "VECTORS": " ".join(VECTORS),
    }
    folder, _ = loop_bench.run_spice(corner, body, params, label, arguments.minutes, (),
                                     [loop_bench.COSIM_LIBRARY])
    return folder


def coupled_start(corner, arguments, preset, copy, label):
    """Reference start that puts the first refd edge START_PHASE ahead of the first fb edge.

    The probe runs the coupled deck, because the coupling resistor's load
    moves the ring's first cycles and so the first fb edge.
    """
    tref0 = loop_bench.PROBE_TREF0
    folder = coupled_run(corner, arguments, preset, copy, tref0, tref0 + loop_bench.PROBE_STOP, f"{label}_probe")
    data = measure.read_wrdata(folder / "loop.txt", ["v(xveera.refd)", "v(fb)"])
    refd, fb = (measure.rising_edges(data["time"], data[name], corner.vdd / 2, corner.vdd / 10)
                for name in ("v(xveera.refd)", "v(fb)"))

    # skip any refd edge earlier than the reference can make one
    # One probe saw a refd edge 0.5 ns after the reference's first edge, and
    # the start taken from it put fb 1.6 ns ahead and ran the loop to 860 MHz.
    refd = [edge for edge in refd if edge > tref0 + PROBE_DELAY_MIN]
    if not refd or not fb:
        raise PullingError(f"{label}: probe gave {len(refd)} refd and {len(fb)} fb edges")
    shift = fb[0] - START_PHASE - refd[0]
    if shift < 0:
        shift += 1 / loop_bench.REFERENCE_HZ
    log(f"{label}: first refd {refd[0] * 1e9:.3f} ns, first fb {fb[0] * 1e9:.3f} ns, reference moved by "
        f"{shift * 1e9:.3f} ns")
    return tref0 + shift


def simulate(corner, arguments, preset, offset, settle, record, vmid_frequencies):
    """Tune the copy to the offset, align the start and run the coupled loop."""
    label = f"pulling_{offset / 1e6:.0f}mhz"
    band, vctrl, frequency, _ = tune_ring(corner, TARGET_HZ + offset, dict(vmid_frequencies))
    copy = {"band": band, "vctrl": vctrl, "frequency": frequency}
    tref0 = coupled_start(corner, arguments, preset, copy, label)
    stop = tref0 + settle + record
    log(f"{label}: copy free at {frequency / 1e6:.2f} MHz, run to {stop * 1e9:.0f} ns")
    folder = coupled_run(corner, arguments, preset, copy, tref0, stop, label)
    return folder, copy


def run_start(folder):
    """The reference start that the run's deck was given."""
    found = re.search(r"^\.param\s+tref0\s*=\s*([0-9.eE+-]+)n\s*$", (Path(folder) / "run.sp").read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PullingError(f"{folder}: no tref0 in run.sp")
    return float(found.group(1)) * 1e-9


def analyse(folder, settle, vdd):
    """Beat, sideband and lock of one coupled loop run, measured after settle."""
    data = measure.read_wrdata(Path(folder) / "loop.txt", VECTORS)
    edges = {name: measure.rising_edges(data["time"], data[name], vdd / 2, vdd / 10) for name in EDGE_VECTORS}
    start, stop = run_start(folder) + settle, data["time"][-1]
    output, copy = edges["v(clk_out)"], edges["v(ckv_copy)"]
    beat = measure.mean_frequency(copy, start, stop) - measure.mean_frequency(output, start, stop)
    if beat <= 0:
        raise measure.MeasureError(f"{folder}: the copy runs {-beat / 1e6:.3f} MHz below the loop")
    result = {"beat": beat, "output_hz": measure.mean_frequency(output, start, stop)}
    for name, train in (("output", output), ("ckv", edges["v(xveera.ckv)"]), ("copy", copy)):
        result[name] = phase_tone(train, beat, start, stop)

    # every reference edge of the record must have its fb edge, or the loop slipped
    refd = [edge for edge in edges["v(xveera.refd)"] if start <= edge <= stop - 5e-9]
    pairs = measure.phase_errors(refd, edges["v(fb)"], 1 / loop_bench.REFERENCE_HZ)
    result["phase_error"] = measure.worst_phase_error(pairs, len(refd), refd)
    if result["phase_error"] > LOCK_PHASE_MAX:
        raise measure.MeasureError(f"{Path(folder).name}: PFD phase error up to {result['phase_error'] * 1e12:.0f} ps "
                                   f"over the record, so the loop was not in lock")
    result["lock_flag"] = measure.final_level(data["time"], data["v(lock)"], vdd / 2, stop - 20e-9)
    log(f"{Path(folder).name}: beat {beat / 1e6:.4f} MHz over {start * 1e9:.0f} to {stop * 1e9:.0f} ns, "
        f"clk_out {result['output_hz'] / 1e6:.4f} MHz, swing clk_out {result['output'] * 1e3:.2f} mrad, "
        f"ckv {result['ckv'] * 1e3:.2f} mrad, copy {result['copy'] * 1e3:.2f} mrad, "
        f"largest phase error {result['phase_error'] * 1e12:.1f} ps, lock flag {result['lock_flag']}")
    return result


def compare(offsets, runs, pair_lock, loop):
    """Print each offset's transistor and model sidebands, and the largest difference."""
    pairs = []
    for offset in offsets:
        copy, result = runs[offset]
        beat, model = model_sideband(copy["frequency"] - TARGET_HZ, pair_lock, loop)
        transistor = sideband_dbc(result["output"])
        tag = f"{offset / 1e6:.0f}mhz"
        log(f"{tag}: transistors {transistor:.2f} dBc at {result['beat'] / 1e6:.3f} MHz, "
            f"model {model:.2f} dBc at {beat / 1e6:.3f} MHz")
        print(f"beat_{tag}_mhz = {result['beat'] / 1e6:.4f}")
        print(f"sideband_{tag}_dbc = {transistor:.2f}")
        print(f"model_{tag}_dbc = {model:.2f}")
        print(f"error_{tag}_db = {transistor - model:.2f}")
        print(f"phase_error_{tag}_ps = {result['phase_error'] * 1e12:.2f}")
        print(f"lock_flag_{tag} = {result['lock_flag']}")
        pairs.append((transistor, model))
    print(f"sideband_error_db = {largest_difference_db(pairs):.2f}")
    return [(offset, transistor) for offset, (transistor, _) in zip(offsets, pairs)]


def plot(path, points, pair_lock, loop):
    """The model's sideband against offset, with the transistor runs on it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    offsets = np.geomspace(3e6, 80e6, 200)
    model = [model_sideband(offset, pair_lock, loop)[1] for offset in offsets]
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(offsets / 1e6, model, label="model, fitted at tt")
    axes.semilogx([offset / 1e6 for offset, _ in points], [value for _, value in points], "o",
                  label="whole transistor loop, clk_out")
    axes.set_xlabel("copy's offset from 797.3 MHz (MHz)")
    axes.set_ylabel("pulling sideband (dBc)")
    axes.set_title("VEERA closed-loop pulling sideband, schematic, tt", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    log(f"plot: {path}")


def main():
    parser = argparse.ArgumentParser(description="VEERA pulling bench")
    parser.add_argument("mode", choices=["bench", "runs", "analyse"])
    parser.add_argument("--offset", type=float, action="append", help="offset in MHz, repeatable")
    parser.add_argument("--settle-us", type=float, help="settling before the record")
    parser.add_argument("--record-us", type=float, help="recorded span, else each offset's own")
    parser.add_argument("--minutes", type=float, default=240, help="time-out of each loop run")
    parser.add_argument("--run", action="append", default=[], help="analyse: OFFSET_MHZ:COPY_MHZ:FOLDER")
    parser.add_argument("--plot", type=Path, help="draw the sidebands against offset into this PNG")
    arguments = parser.parse_args()
    if arguments.offset:
        offsets = [value * 1e6 for value in arguments.offset]
    else:
        offsets = [BENCH_OFFSET] if arguments.mode == "bench" else list(OFFSETS_HZ)
    if arguments.settle_us is not None:
        settle = arguments.settle_us * 1e-6
    else:
        settle = BENCH_SETTLE if arguments.mode == "bench" else SETTLE
    status = 0
    try:
        corner = loop_bench.Corner()
        with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
            fit = fit_model(corner)
            runs = {}
            if arguments.mode == "analyse":
                for item in arguments.run:
                    offset, copy_mhz, folder = item.split(":", 2)
                    runs[float(offset) * 1e6] = ({"frequency": float(copy_mhz) * 1e6}, folder)
                offsets = sorted(runs)
            else:
                vmid_frequencies = {}
                preset = coupled_preset(corner, vmid_frequencies)
                jobs = {}
                for offset in offsets:
                    if arguments.record_us is not None:
                        record = arguments.record_us * 1e-6
                    else:
                        record = BENCH_RECORD if arguments.mode == "bench" else RECORD[offset]
                    jobs[offset] = pool.submit(simulate, corner, arguments, preset, offset, settle, record,
                                              vmid_frequencies)
                for offset, job in jobs.items():
                    folder, copy = job.result()
                    runs[offset] = (copy, folder)
        pair_lock = pair_lock_range(corner)
        loop = fitted_loop(fit)
        measured = {offset: (copy, analyse(folder, settle, corner.vdd)) for offset, (copy, folder) in runs.items()}
        points = compare(offsets, measured, pair_lock, loop)
        if arguments.plot is not None:
            plot(arguments.plot, points, pair_lock, loop)
    except (PullingError, loop_bench.BenchError, measure.MeasureError, ValueError) as error:
        print(f"pulling: error: {error}", file=sys.stderr, flush=True)
        status = 1
    except Exception:
        traceback.print_exc()
        status = 1
    print(f"cpu_s = {loop_bench.cpu_seconds():.1f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
