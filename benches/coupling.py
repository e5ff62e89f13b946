#!/usr/bin/env python3
"""Coupled-ring bench"""

import math
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import veera_measure as measure  # noqa: E402
from veera_bench import side_by_side  # noqa: E402

# victim near 800 MHz, copy about 6 MHz above it
BAND = 2
VCTRL_VICTIM = 0.625
VCTRL_COPY = 0.650

# about 0.87 MOhm of rhigh, sized for a 2 MHz lock range at 800 MHz
COUPLING_WIDTH_UM = 0.5
COUPLING_LENGTH_UM = 320.0

# Every ring is enabled by a step, as a tile starts, the second ring 0.37 ns
# (about a third of a cycle) after the first, so that both start alike and
# not in phase.
ENABLE_AT = 1e-9
ENABLE_APART = 0.37e-9

# about three beats after the rings' start has settled
STOP = 700e-9
SETTLE = 200e-9
HARMONICS = 3
STEPS_PER_CYCLE = 50
F_STEP_GUESS = 850e6
MINUTES = 8

# A pair whose free-running offset is 1.8 MHz, the least lock range that the
# specification allows, must stay locked over 1.5 us after settling. Its
# offset is measured on free rings with the same start. The free offset
# holds within 2 kHz from 0.3 us on, so the free runs stop at 0.8 us.
PAIR_OFFSET_HZ = 1.8e6
PAIR_SETTLE = 0.3e-6
PAIR_WINDOW = 1.5e-6
FREE_STOP = 0.8e-6
PAIR_TOLERANCE_HZ = 0.02e6
PAIR_TRIES = 3
PAIR_MINUTES = 20

DECK = """\
* {title}
.include {header}
.include {netlist}
{kit_cells}

{rings}

* coupling on the first stage of each ring
* The rings have no port on that node, so the resistor reaches it by its
* flattened name.
vfar far 0 {half_vdd}
{coupling}

.options method=trap
.control
set num_threads=1
option noinit
tran {tmax} {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {waveforms} {vectors}
rusage
.endc
.end
"""

# One tile's ring: its own supply, enable, control voltage, band code and
# bias, and the top level's loads on ckv.
RING = """\
* ring {name}
vdd_{name} vdd_{name} 0 {vdd}

* enable step through its source impedance
ven_{name} en_{name}_source 0 pwl(0 0 {enable:.4g} 0 {enable_end:.4g} {vdd})
ren_{name} en_{name}_source en_{name} 1k

* control voltage, held like the loop filter node
* A 100 kOhm source let the ring's own kick move VCTRL over the whole run,
* which shifts the offset that the fit needs to hold still.
vvctrl_{name} vctrl_{name}_source 0 {vctrl}
rvctrl_{name} vctrl_{name}_source vctrl_{name} 1k
xc_vctrl_{name} vctrl_{name} 0 cap_cmim w=80u l=80u

* band code through its source impedance, one set of sources a ring as each
* tile has its own band code
{band_sources}

xbias_{name} vdd_{name} 0 en_{name} {name}_cp {name}_vco {name}_dtc {name}_buf {name}_vmid bias
x{name} vdd_{name} 0 en_{name} vctrl_{name} {band_nodes} {name}_vco ckv_{name} vco

* ckv loads: divider input buffer, output buffer skew stage, wire
xmn_{name}_div_in {name}_div_b ckv_{name} 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp_{name}_div_in {name}_div_b ckv_{name} vdd_{name} vdd_{name} sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_{name}_div_clock {name}_div {name}_div_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmp_{name}_div_clock {name}_div {name}_div_b vdd_{name} vdd_{name} sg13_lv_pmos w=3u l=0.13u ng=2
xw_{name}_div {name}_div 0 cparasitic c=15f
xmp_{name}_buf_fixed {name}_skew_p {name}_buf vdd_{name} vdd_{name} sg13_lv_pmos w=2u l=1u ng=1
xmp_{name}_buf_bias {name}_buf {name}_buf vdd_{name} vdd_{name} sg13_lv_pmos w=2u l=1u ng=1
xmp_{name}_buf_in {name}_skew ckv_{name} {name}_skew_p vdd_{name} sg13_lv_pmos w=2u l=0.13u ng=1
xmn_{name}_buf_in {name}_skew ckv_{name} {name}_skew_n 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmn_{name}_buf_fixed {name}_skew_n vdd_{name} 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc_{name}_skew {name}_skew 0 cap_cmim w=2.6u l=2.6u
xw_{name} ckv_{name} 0 cparasitic c=20f

* other bias consumers
xmp_{name}_cp {name}_cp {name}_cp vdd_{name} vdd_{name} sg13_lv_pmos w=4u l=1u ng=2
xmp_{name}_dtc {name}_dtc {name}_dtc vdd_{name} vdd_{name} sg13_lv_pmos w=4u l=1u ng=2
"""


class BenchError(Exception):
    """A bench step that failed"""


def log(message):
    print(f"coupling: {message}", flush=True)


def phase_difference(victim_edges, copy_edges, start, stop):
    """Phase of the copy against the victim, in cycles, at each victim edge inside [start, stop].

    The copy's cycle count is interpolated at every victim edge, so the phase
    rises by one for each beat when the copy runs faster.
    """
    victim = [edge for edge in victim_edges if start <= edge <= stop]
    if len(victim) < 3 or len(copy_edges) < 3:
        raise measure.MeasureError("phase: too few edges in the window")
    if any(later <= earlier for earlier, later in zip(copy_edges, copy_edges[1:])) or \
            any(later <= earlier for earlier, later in zip(victim, victim[1:])):
        raise measure.MeasureError("phase: edges out of order")
    times, phase = [], []
    index = 0
    for count, edge in enumerate(victim):
        if edge < copy_edges[0] or edge > copy_edges[-1]:
            continue
        while copy_edges[index + 1] < edge:
            index += 1
        share = (edge - copy_edges[index]) / (copy_edges[index + 1] - copy_edges[index])
        times.append(edge)
        phase.append(index + share - count)
    if len(times) < 3:
        raise measure.MeasureError("phase: the edge trains do not overlap")
    return times, phase


def beat_frequency(victim_edges, copy_edges, start, stop):
    """Mean beat frequency over the whole beats inside [start, stop].

    Zero means that no whole cycle slipped in the window (locked, or beating
    too slowly to tell).
    """
    times, phase = phase_difference(victim_edges, copy_edges, start, stop)
    direction = 1 if phase[-1] >= phase[0] else -1
    crossings = [times[0]]
    level = phase[0] + direction
    for before, after, t_before, t_after in zip(phase, phase[1:], times, times[1:]):
        while (after - level) * direction >= 0 > (before - level) * direction:
            share = (level - before) / (after - before)
            crossings.append(t_before + share * (t_after - t_before))
            level += direction
    if len(crossings) < 2:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def solve(matrix, vector):
    """Solve a small dense linear system by Gauss-Jordan elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12 * max(1.0, max(abs(value) for value in rows[pivot][:size])):
            raise measure.MeasureError("fit: singular system, the phase does not cover a whole cycle")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * pivot_value for value, pivot_value in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def adler_fit(victim_edges, copy_edges, start, stop, harmonics=HARMONICS):
    """Offset and one-sided lock range from the phase trajectory of two beating oscillators.

    Adler's equation gives the rate of the phase difference as a function of
    the phase itself, offset - lock_range x sin(2 pi phase). The rate is
    fitted with a mean and the first harmonics of the phase, so the offset is
    the one that the coupled rings see and the ring's own injection shape is
    kept. The rings lock where the rate can reach zero, so the lock range on
    the side of the offset is the offset less the smallest fitted rate.
    """
    times, phase = phase_difference(victim_edges, copy_edges, start, stop)
    if abs(phase[-1] - phase[0]) < 1:
        raise measure.MeasureError("fit: the phase moved by less than one cycle (locked, or too short a window)")

    # central-difference rate at each inner edge
    rates = [(phase[k + 1] - phase[k - 1]) / (times[k + 1] - times[k - 1]) for k in range(1, len(phase) - 1)]
    angles = [2 * math.pi * value for value in phase[1:-1]]

    # least squares on 1, sin(n x), cos(n x)
    def basis(angle):
        terms = [1.0]
        for order in range(1, harmonics + 1):
            terms += [math.sin(order * angle), math.cos(order * angle)]
        return terms

    rows = [basis(angle) for angle in angles]
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * rate for row, rate in zip(rows, rates)) for i in range(size)]
    scale = max(abs(rate) for rate in rates) or 1.0
    coefficients = solve(normal, [value / scale for value in right])
    coefficients = [value * scale for value in coefficients]

    # slowest fitted rate over one cycle
    offset = coefficients[0]
    fitted = [abs(sum(c * term for c, term in zip(coefficients, basis(2 * math.pi * k / 720)))) for k in range(720)]
    return offset, abs(offset) - min(fitted)


def adler_lock_range(offset, beat):
    """One-sided lock range from the free-running offset and the beat: sqrt(offset^2 - beat^2)."""
    if not (math.isfinite(offset) and math.isfinite(beat)) or offset <= 0 or beat <= 0:
        raise measure.MeasureError(f"adler: offset {offset} and beat {beat} must both be positive")
    if beat >= offset:
        raise measure.MeasureError(f"adler: beat {beat:.6g} is not below the offset {offset:.6g}")
    return math.sqrt(offset * offset - beat * beat)


def interpolate_vctrl(points, target):
    """Control voltage at which the offset reaches target, linear between two measured points.

    points lists (vctrl, offset) in any order. The offset must rise with the
    control voltage. The two points that bracket target are used, or the
    nearest two when none do, and then no further than one of their spacing
    beyond them.
    """
    points = sorted((float(vctrl), float(offset)) for vctrl, offset in points)
    if len(points) < 2 or not all(math.isfinite(value) for point in points for value in point):
        raise measure.MeasureError(f"interpolate: need two finite points, not {points!r}")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise measure.MeasureError(f"interpolate: the offset must rise with the control voltage: {points!r}")
    for low, high in zip(points, points[1:]):
        if low[1] <= target <= high[1]:
            break
    else:
        low, high = (points[0], points[1]) if target < points[0][1] else (points[-2], points[-1])
    vctrl = low[0] + (target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
    spacing = high[0] - low[0]
    if not points[0][0] - spacing <= vctrl <= points[-1][0] + spacing:
        raise measure.MeasureError(f"interpolate: {target:.6g} lies too far outside the points {points!r}")
    return vctrl


def slipped_cycles(victim_edges, copy_edges, start, stop):
    """Whole cycles that the copy slipped against the victim inside [start, stop], and the phase's span.

    The span is the largest less the smallest phase difference, in cycles; a
    locked pair holds it under one cycle.
    """
    _, phase = phase_difference(victim_edges, copy_edges, start, stop)
    span = max(phase) - min(phase)
    return math.floor(span), span


def free_frequency(environment, label, vctrl, enable):
    """Frequency of one free ring, alone in its deck, over PAIR_SETTLE to FREE_STOP.

    Rings at different frequencies in one deck would share every time step.
    """
    edges = run_rings(label, FREE_STOP, environment, [("ring", vctrl, enable)], coupled=False, minutes=PAIR_MINUTES)
    frequency = measure.mean_frequency(edges["ring"], PAIR_SETTLE, FREE_STOP)
    log(f"{label}: {frequency / 1e6:.4f} MHz at {vctrl:.5f} V, free")
    return frequency


def pair_run(environment, fitted_offset, f_victim):
    """The pair whose free-running offset from the victim's f_victim is PAIR_OFFSET_HZ, coupled.

    The copy's control voltage takes the tuning slope of the fit run's offset
    at first, and each free copy then adds a point to interpolate from,
    until one lands within PAIR_TOLERANCE_HZ. The coupled run of each try
    runs beside the free copy that checks its offset, and gives the slipped
    cycles over the window.
    """
    start, stop = PAIR_SETTLE, PAIR_SETTLE + PAIR_WINDOW
    late = ENABLE_AT + ENABLE_APART

    def run(item):
        kind, label, vctrl = item
        if kind == "copy":
            return free_frequency(environment, label, vctrl, late)
        edges = run_rings(label, stop, environment, [("victim", VCTRL_VICTIM, ENABLE_AT), ("copy", vctrl, late)],
                          coupled=True, minutes=PAIR_MINUTES)
        return slipped_cycles(edges["victim"], edges["copy"], start, stop)

    points = [(VCTRL_VICTIM, 0.0), (VCTRL_COPY, fitted_offset)]
    for attempt in range(1, PAIR_TRIES + 1):
        vctrl = interpolate_vctrl(points, PAIR_OFFSET_HZ)
        f_copy, (slips, span) = side_by_side(run, [("copy", f"pair_free_copy{attempt}", vctrl),
                                                   ("pair", f"pair{attempt}", vctrl)])
        offset = f_copy - f_victim
        log(f"pair: free offset {offset / 1e6:.4f} MHz at {vctrl:.5f} V")
        if abs(offset - PAIR_OFFSET_HZ) <= PAIR_TOLERANCE_HZ:
            break
        points = [point for point in points if point[0] != VCTRL_COPY] + [(vctrl, offset)]
    else:
        raise BenchError(f"pair: no control voltage gave {PAIR_OFFSET_HZ / 1e6:.2f} MHz "
                         f"within {PAIR_TOLERANCE_HZ / 1e6:.2f} MHz in {PAIR_TRIES} tries")

    log(f"pair {offset / 1e6:.4f} MHz apart, coupled: phase span {span:.3f} cycles, {slips} slipped "
        f"over {(stop - start) * 1e6:.2f} us")
    return {"vctrl": vctrl, "offset": offset, "span": span, "slips": slips}


def kit_cell_lines(netlist, wanted):
    """The kit standard cells that the deck uses and the netlist lacks."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / \
        "spice" / "sg13g2_stdcell.spice"
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    missing = [name for name in wanted if name not in defined]
    if not missing:
        return ""
    if not library.is_file():
        raise BenchError(f"{library}: missing")
    lines, current = [], None
    for line in library.read_text().splitlines():
        found = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if found:
            current = found.group(1) if found.group(1) in missing else None
        if current:
            lines.append(line)
            if re.match(r"^\.ends", line, re.IGNORECASE):
                missing.remove(current)
                current = None
    if missing:
        raise BenchError(f"kit cells not found: {missing}")
    return "\n".join(lines)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"{source}: missing")
    text = source.read_text().replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent))
    (folder / ".spiceinit").write_text(text)


def ring_block(name, vctrl, enable, vdd):
    """Deck lines of one tile's ring with its bias, sources and loads."""
    bits = [(BAND >> bit) & 1 for bit in range(4, -1, -1)]
    band_sources = "\n".join(
        f"vband_{name}_{4 - position} {name}_band{4 - position}_source 0 {vdd * bit:g}\n"
        f"rband_{name}_{4 - position} {name}_band{4 - position}_source {name}_band{4 - position} 1k"
        for position, bit in enumerate(bits))
    band_nodes = " ".join(f"{name}_band{bit}" for bit in range(4, -1, -1))
    return RING.format(name=name, vdd=vdd, vctrl=f"{vctrl:.6f}", enable=enable, enable_end=enable + 0.01e-9,
                       band_sources=band_sources, band_nodes=band_nodes)


def run_rings(label, stop, environment, rings=None, coupled=True, minutes=MINUTES):
    """Run rings from their enable steps and return their rising edges by name.

    rings lists (name, vctrl, enable time). Coupled, the two rings are tied
    through the coupling resistor between their first stages; free, each
    ring carries its own resistor with the far end held at VDD/2, so that it
    sees the same load without the other ring. By default the victim and the
    copy of the fit run, coupled.
    """
    if rings is None:
        rings = [("victim", VCTRL_VICTIM, ENABLE_AT), ("copy", VCTRL_COPY, ENABLE_AT + ENABLE_APART)]
    names = [name for name, _, _ in rings]
    if len(set(names)) != len(names) or not names:
        raise BenchError(f"{label}: ring names {names} must be distinct")
    if coupled and len(rings) != 2:
        raise BenchError(f"{label}: a coupled run takes two rings, not {len(rings)}")
    folder = environment["folder"] / label
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = environment["vdd"]
    resistor = f"rhigh w={COUPLING_WIDTH_UM}u l={COUPLING_LENGTH_UM}u"
    if coupled:
        coupling = f"xr_couple x{names[0]}.ring1 x{names[1]}.ring1 0 {resistor}"
    else:
        coupling = "\n".join(f"xr_{name} x{name}.ring1 far 0 {resistor}" for name in names)
    blocks = [ring_block(name, vctrl, enable, vdd) for name, vctrl, enable in rings]
    deck = DECK.format(
        title=f"{'Coupled' if coupled else 'Free'} rings, {label}, {environment['corner']}",
        header=environment["header"], netlist=environment["netlist"],
        kit_cells=kit_cell_lines(environment["netlist"], ["sg13g2_inv_1", "sg13g2_inv_4"]),
        rings="\n".join(blocks), half_vdd=f"{vdd / 2:g}", coupling=coupling,
        tmax=f"{1 / (STEPS_PER_CYCLE * F_STEP_GUESS):.4g}", tstop=f"{stop:.4g}", waveforms="rings.txt",
        vectors=" ".join(f"v(ckv_{name})" for name in names))
    (folder / "run.sp").write_text(deck)
    log(f"run {label} to {stop * 1e9:.0f} ns: " +
        ", ".join(f"{name} at {vctrl:.4f} V" for name, vctrl, _ in rings) + (", coupled" if coupled else ", free"))
    # stopped after its minutes of its own CPU time, so that load never stops it
    limit = (minutes * 60, minutes * 60 + 1)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            preexec_fn=lambda: resource.setrlimit(resource.RLIMIT_CPU, limit))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{label}: ngspice used more than {minutes} minutes of CPU, see {folder / 'run.log'}")
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exit {result.returncode}, see {folder / 'run.log'}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{label}: {line.strip()} (see {folder / 'run.log'})")
    waves = measure.read_wrdata(folder / "rings.txt", [f"v(ckv_{name})" for name in names])
    return {name: measure.rising_edges(waves["time"], waves[f"v(ckv_{name})"], vdd / 2, vdd / 10)
            for name in names}


def main():
    try:
        environment = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        }
    except (KeyError, ValueError) as error:
        print(f"coupling: sign-off environment incomplete: {error}", file=sys.stderr)
        return 1
    try:
        for path in (environment["header"], environment["netlist"]):
            if not path.is_file():
                raise BenchError(f"{path}: missing")

        # fit Adler's equation to the coupled rings, beside the free victim
        def first_run(kind):
            if kind == "fit":
                return run_rings("coupled", STOP, environment)
            return free_frequency(environment, "pair_free_victim", VCTRL_VICTIM, ENABLE_AT)

        edges, f_victim_free = side_by_side(first_run, ["fit", "victim"])
        f_victim = measure.mean_frequency(edges["victim"], SETTLE, STOP)
        offset, lock_range = adler_fit(edges["victim"], edges["copy"], SETTLE, STOP)
        log(f"victim {f_victim / 1e6:.3f} MHz, offset {offset / 1e6:.4f} MHz")

        # Adler's closed form on the same record, beside the fit
        beat = beat_frequency(edges["victim"], edges["copy"], SETTLE, STOP)
        lock_range_beat = adler_lock_range(abs(offset), beat)
        log(f"beat {beat / 1e6:.4f} MHz; lock range {lock_range / 1e6:.4f} MHz fitted, "
            f"{lock_range_beat / 1e6:.4f} MHz closed form")

        pair = pair_run(environment, offset, f_victim_free)
    except (BenchError, measure.MeasureError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print(f"f_victim_mhz = {f_victim / 1e6:.4f}")
    print(f"offset_mhz = {offset / 1e6:.4f}")
    print(f"beat_mhz = {beat / 1e6:.4f}")
    print(f"lock_range_beat_mhz = {lock_range_beat / 1e6:.4f}")
    print(f"lock_range_mhz = {lock_range / 1e6:.4f}")
    print(f"fit_over_closed_form_pct = {(lock_range / lock_range_beat - 1) * 100:.2f}")
    print(f"alpha_over_q = {lock_range / (f_victim / 2):.6f}")
    print(f"pair_vctrl_v = {pair['vctrl']:.5f}")
    print(f"pair_offset_mhz = {pair['offset'] / 1e6:.4f}")
    print(f"pair_phase_span_cycles = {pair['span']:.4f}")
    print(f"pair_slipped_cycles = {pair['slips']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
