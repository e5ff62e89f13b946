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

# victim near 800 MHz, copy about 4 MHz above it
BAND = 2
VCTRL_VICTIM = 0.700
VCTRL_COPY = 0.725

# about 1.2 MOhm of rhigh, sized for a 2 MHz lock range at 800 MHz
COUPLING_WIDTH_UM = 0.5
COUPLING_LENGTH_UM = 400.0

# two whole beats after settling
STOP = 700e-9
SETTLE = 100e-9
HARMONICS = 3
STEPS_PER_CYCLE = 50
F_STEP_GUESS = 850e6
MINUTES = 8

DECK = """\
* Coupled rings at {label}
.include {header}
.include {netlist}
{kit_cells}

* supplies, one for each tile
vdd_victim vdd_victim 0 {vdd}
vdd_copy vdd_copy 0 {vdd}

* enables through their source impedance
ven_victim en_victim_source 0 {vdd}
ren_victim en_victim_source en_victim 1k
ven_copy en_copy_source 0 {vdd}
ren_copy en_copy_source en_copy 1k

* control voltages, held like the loop filter node
* A 100 kOhm source let the ring's own kick move VCTRL over the whole run,
* which shifts the offset that the fit needs to hold still.
vvctrl_victim vctrl_victim_source 0 {vctrl_victim}
rvctrl_victim vctrl_victim_source vctrl_victim 1k
xc_vctrl_victim vctrl_victim 0 cap_cmim w=80u l=80u
vvctrl_copy vctrl_copy_source 0 {vctrl_copy}
rvctrl_copy vctrl_copy_source vctrl_copy 1k
xc_vctrl_copy vctrl_copy 0 cap_cmim w=80u l=80u

* band code through its source impedance
{band_sources}

* two tiles, each with its own bias
xbias_victim vdd_victim 0 en_victim victim_cp victim_vco victim_dtc victim_buf victim_vmid bias
xvictim vdd_victim 0 en_victim vctrl_victim {band_nodes} victim_vco ckv_victim vco
xbias_copy vdd_copy 0 en_copy copy_cp copy_vco copy_dtc copy_buf copy_vmid bias
xcopy vdd_copy 0 en_copy vctrl_copy {band_nodes} copy_vco ckv_copy vco

* ckv loads: divider input buffer, output buffer skew stage, wire
xmn_victim_div_in victim_div_b ckv_victim 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp_victim_div_in victim_div_b ckv_victim vdd_victim vdd_victim sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_victim_div_clock victim_div victim_div_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmp_victim_div_clock victim_div victim_div_b vdd_victim vdd_victim sg13_lv_pmos w=3u l=0.13u ng=2
xw_victim_div victim_div 0 cparasitic c=15f
xmp_victim_buf_fixed victim_skew_p victim_buf vdd_victim vdd_victim sg13_lv_pmos w=2u l=1u ng=1
xmp_victim_buf_bias victim_buf victim_buf vdd_victim vdd_victim sg13_lv_pmos w=2u l=1u ng=1
xmp_victim_buf_in victim_skew ckv_victim victim_skew_p vdd_victim sg13_lv_pmos w=2u l=0.13u ng=1
xmn_victim_buf_in victim_skew ckv_victim victim_skew_n 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmn_victim_buf_fixed victim_skew_n vdd_victim 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc_victim_skew victim_skew 0 cap_cmim w=2.6u l=2.6u
xw_victim ckv_victim 0 cparasitic c=20f
xmn_copy_div_in copy_div_b ckv_copy 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp_copy_div_in copy_div_b ckv_copy vdd_copy vdd_copy sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_copy_div_clock copy_div copy_div_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmp_copy_div_clock copy_div copy_div_b vdd_copy vdd_copy sg13_lv_pmos w=3u l=0.13u ng=2
xw_copy_div copy_div 0 cparasitic c=15f
xmp_copy_buf_fixed copy_skew_p copy_buf vdd_copy vdd_copy sg13_lv_pmos w=2u l=1u ng=1
xmp_copy_buf_bias copy_buf copy_buf vdd_copy vdd_copy sg13_lv_pmos w=2u l=1u ng=1
xmp_copy_buf_in copy_skew ckv_copy copy_skew_p vdd_copy sg13_lv_pmos w=2u l=0.13u ng=1
xmn_copy_buf_in copy_skew ckv_copy copy_skew_n 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmn_copy_buf_fixed copy_skew_n vdd_copy 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc_copy_skew copy_skew 0 cap_cmim w=2.6u l=2.6u
xw_copy ckv_copy 0 cparasitic c=20f

* other bias consumers
xmp_victim_cp victim_cp victim_cp vdd_victim vdd_victim sg13_lv_pmos w=4u l=1u ng=2
xmp_victim_dtc victim_dtc victim_dtc vdd_victim vdd_victim sg13_lv_pmos w=4u l=1u ng=2
xmp_copy_cp copy_cp copy_cp vdd_copy vdd_copy sg13_lv_pmos w=4u l=1u ng=2
xmp_copy_dtc copy_dtc copy_dtc vdd_copy vdd_copy sg13_lv_pmos w=4u l=1u ng=2

* coupling between the first stages of the two rings
* The rings have no port on that node, so the resistor reaches it by its
* flattened name.
{coupling}

* start the rings half a cycle apart from held nodes
.ic v(xvictim.ring1)=0 v(xcopy.ring1)={vdd}

.options method=trap
.control
set num_threads=1
option noinit
tran {tmax} {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {waveforms} v(ckv_victim) v(ckv_copy)
rusage
.endc
.end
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


def run_rings(label, stop, environment):
    """Run both coupled rings and return their rising edges."""
    folder = environment["folder"] / label
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = environment["vdd"]
    bits = [(BAND >> bit) & 1 for bit in range(4, -1, -1)]
    band_sources = "\n".join(
        f"vband{4 - position} band{4 - position}_source 0 {vdd * bit:g}\n"
        f"rband{4 - position} band{4 - position}_source band{4 - position} 1k"
        for position, bit in enumerate(bits))
    coupling = f"xr_couple xvictim.ring1 xcopy.ring1 0 rhigh w={COUPLING_WIDTH_UM}u l={COUPLING_LENGTH_UM}u"
    deck = DECK.format(
        label=f"{label}, {environment['corner']}", header=environment["header"], netlist=environment["netlist"],
        kit_cells=kit_cell_lines(environment["netlist"], ["sg13g2_inv_1", "sg13g2_inv_4"]),
        vdd=vdd, vctrl_victim=VCTRL_VICTIM, vctrl_copy=VCTRL_COPY, band_sources=band_sources,
        band_nodes="band4 band3 band2 band1 band0", coupling=coupling,
        tmax=f"{1 / (STEPS_PER_CYCLE * F_STEP_GUESS):.4g}", tstop=f"{stop:.4g}", waveforms="rings.txt")
    (folder / "run.sp").write_text(deck)
    log(f"run {label} to {stop * 1e9:.0f} ns")
    # stopped after MINUTES of its own CPU time, so that load never stops it
    limit = (MINUTES * 60, MINUTES * 60 + 1)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            preexec_fn=lambda: resource.setrlimit(resource.RLIMIT_CPU, limit))
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{label}: ngspice used more than {MINUTES} minutes of CPU, see {folder / 'run.log'}")
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exit {result.returncode}, see {folder / 'run.log'}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{label}: {line.strip()} (see {folder / 'run.log'})")
    waves = measure.read_wrdata(folder / "rings.txt", ["v(ckv_victim)", "v(ckv_copy)"])
    edges = {}
    for name in ("victim", "copy"):
        edges[name] = measure.rising_edges(waves["time"], waves[f"v(ckv_{name})"], vdd / 2, vdd / 10)
    return edges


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

        # fit Adler's equation to the coupled rings
        edges = run_rings("coupled", STOP, environment)
        f_victim = measure.mean_frequency(edges["victim"], SETTLE, STOP)
        offset, lock_range = adler_fit(edges["victim"], edges["copy"], SETTLE, STOP)
        log(f"victim {f_victim / 1e6:.3f} MHz, offset {offset / 1e6:.4f} MHz, lock range {lock_range / 1e6:.4f} MHz")

        # check the fit against the beat and Adler's closed form
        beat = beat_frequency(edges["victim"], edges["copy"], SETTLE, STOP)
        lock_range_beat = adler_lock_range(abs(offset), beat)
        log(f"beat {beat / 1e6:.4f} MHz, closed-form lock range {lock_range_beat / 1e6:.4f} MHz")
    except (BenchError, measure.MeasureError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print(f"f_victim_mhz = {f_victim / 1e6:.4f}")
    print(f"offset_mhz = {offset / 1e6:.4f}")
    print(f"beat_mhz = {beat / 1e6:.4f}")
    print(f"lock_range_beat_mhz = {lock_range_beat / 1e6:.4f}")
    print(f"lock_range_mhz = {lock_range / 1e6:.4f}")
    print(f"alpha_over_q = {lock_range / (f_victim / 2):.6f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
