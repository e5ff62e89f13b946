#!/usr/bin/env python3
"""VEERA system bench"""

import argparse
import contextlib
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import veera_measure as measure  # noqa: E402

# let the model bench, imported later, share this module's classes
if __name__ == "__main__":
    sys.modules["veera_bench"] = sys.modules["__main__"]

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 797.3e6
REFERENCE_HZ = 100e6
N_INT = 7
FRACTION = round(0.973 * 65536)
BAND_VMID = 0.57
VCTRL_RANGE = (0.30, 0.84)
EDGE_VECTORS = ["v(ref)", "v(xveera.refd)", "v(fb)", "v(clk_out)", "v(xveera.ckv)"]
PHASE_STANDIN = ("vco_mmd", "vco_mmd_standin")
PHASE_VECTOR = "v(xveera.xvco_mmd.phase)"
SETTLE_VECTORS = ["v(xveera.refd)", "v(fb)", PHASE_VECTOR, "v(vctrl)", "v(lock)"]
PHASE_NODES = ["xveera.xvco_mmd.phase", "xveera.xvco_mmd.threshold", "xveera.xvco_mmd.next"]
FULL_VECTORS = ["v(xveera.refd)", "v(fb)", "v(clk_out)", "v(vctrl)", "v(lock)"]
CYCLES_VECTORS = ["v(xveera.refd)", "v(fb)", "v(xveera.ckv)", "v(vctrl)", "v(xveera.xlf.zero)", "v(mod3)",
                  "v(mod2)", "v(mod1)", "v(mod0)"]
POWER_CURRENT = "i(vdd_ip)"
POWER_VECTORS = ["v(ref)", "v(fb)", "v(clk_out)", POWER_CURRENT]
CYCLES_SKIP = 3
CYCLES_COUNT = 10
CYCLES_PHASE = 0.2e-9
STEP_CYCLES = 80
CYCLES_STOP = 150e-9
MODULUS_SAMPLE = 1.5e-9
FILTER_NODES = ["xveera.xlf.zero"]
# The average starts at the second reference edge. The first reference cycle
# after the aligned start already draws within the spread of the later ones (tt).
POWER_SETTLE = 5e-9
POWER_CYCLES = 4
POWER_STOP = 52e-9
PROBE_TREF0 = 0.5e-9
PROBE_STOP = 16e-9
PROBE_MARGIN = 4e-9
PROBE_VECTORS = ["v(xveera.refd)", "v(fb)"]
PROBE_HELD = 1e-6
PROBE_EARLIEST = PROBE_TREF0
COSIM_LIBRARY = "veera_cosim.so"


SETTLE_STEP_SCALES = (1.0, 0.8, 0.6)

# Preset searches. The bisection that the VCTRL search replaces ended within
# 2.1 mV, 0.07% of 797.3 MHz at 250 MHz/V.
SEED_REACH = 2
VCTRL_TOLERANCE = 5e-4
VCTRL_STEPS = 8

# The loop's bandwidth scales with the oscillator gain, so the settling run
# is stretched where the preset band is slower than this.
SETTLE_KVCO = 250e6


class BenchError(Exception):
    """A bench step that failed"""


_printing = threading.Lock()


def say(line):
    """Print one whole line, so that a figure and the log lines of runs side by side never run into each other."""
    with _printing:
        sys.stdout.write(f"{line}\n")
        sys.stdout.flush()


def log(message):
    say(f"veera_bench: {message}")


class Corner:
    """The corner that the sign-off run gives through its environment."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        except (KeyError, ValueError) as error:
            raise BenchError(f"sign-off environment incomplete: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.done = {}
        self.lock = threading.Lock()

    def next_folder(self, label):
        with self.lock:
            self.runs += 1
            return self.folder / f"{self.runs:03d}_{label}"


def write_spiceinit(folder):
    """Load the kit's OSDI models, as its own .spiceinit does."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"{source}: missing")
    text = source.read_text().replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent))
    (folder / ".spiceinit").write_text(text)


def set_params(text, params):
    """Fill a deck body: '.param NAME=VALUE' lines by lower-case names, @NAME@ tokens by upper-case ones."""
    for name, value in params.items():
        if name.isupper():
            token = f"@{name}@"
            if token not in text:
                raise BenchError(f"deck has no token {token}")
            text = text.replace(token, str(value))
            continue
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(f".param {name}={value}", text)
        if count != 1:
            raise BenchError(f"deck has {count} lines '.param {name}=', expected one")
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"deck tokens left unset: {sorted(set(left))}")
    return text


def merge_oscillator_divider(text, source):
    """Put the phase-domain stand-in in place of the oscillator and the divider."""
    lines = {}
    for block in ("vco", "mmd"):
        found = re.findall(rf"^x{block}\s.*\s{block}\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"no single instance of {block} in {source}")
        lines[block] = found[0]
    oscillator = lines["vco"].split()[1:-1]
    divider = lines["mmd"].split()[1:-1]

    # the divider's supplies and clock must be the oscillator's
    if divider[:3] != [oscillator[0], oscillator[1], oscillator[-1]]:
        raise BenchError(f"{source}: divider pins {divider[:3]} are not the oscillator's supplies and ckv")
    merged = " ".join(["x" + PHASE_STANDIN[0]] + oscillator + divider[3:] + [PHASE_STANDIN[1]])
    text = text.replace(lines["vco"], merged).replace(lines["mmd"] + "\n", "")
    return text


def wiring(folder, standins, standin_params):
    """The top wiring, with the named blocks swapped for their behavioural stand-ins."""
    source = ROOT / "circuits" / "veera.spice"
    if not standins:
        return [f".include {source}"]
    text = source.read_text()
    if "vco" in standins and "mmd" in standins:
        text = merge_oscillator_divider(text, source)
        standins = [block for block in standins if block not in ("vco", "mmd")]
    for block in standins:
        text, count = re.subn(rf"^(x{block}\s.*\s){block}\s*$", rf"\g<1>{block}_standin", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"no single instance of {block} in {source}")
    (folder / "veera_standins.spice").write_text(text)
    models = set_params((ROOT / "model" / "spice" / "standins.spice").read_text(), standin_params)
    (folder / "standins.spice").write_text(models)
    return [".include standins.spice", ".include veera_standins.spice"]


def kit_cells(folder, body, netlist):
    """Copy the kit standard cells that a bench body uses and the netlist lacks."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / \
        "spice" / "sg13g2_stdcell.spice"
    if not library.is_file():
        raise BenchError(f"{library}: missing")
    text = netlist.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    lines = [line.split(";")[0] for line in (body + "\n" + text).splitlines()]
    wanted = {found.group(1) for line in lines
              if (found := re.search(r"\s(sg13g2_[a-z0-9_]+)\s*$", line))} - defined
    cells = {}
    current = None
    for line in library.read_text().splitlines():
        found = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if found:
            current = found.group(1) if found.group(1) in wanted else None
            if current:
                cells[current] = []
        if current:
            cells[current].append(line)
            if re.match(r"^\.ends", line, re.IGNORECASE):
                current = None
    missing = wanted - set(cells)
    if missing:
        raise BenchError(f"kit cells not found: {sorted(missing)}")
    (folder / "kit_cells.spice").write_text("\n".join(line for name in sorted(cells) for line in cells[name]) + "\n")
    return [".include kit_cells.spice"]


def run_spice(corner, body_file, params, label, minutes, standins=(), libraries=(), standin_params=None,
              progress=None):
    """Run one deck body with the corner's header, netlist and the top wiring.

    With progress (the run's stop time in seconds), ngspice runs without -b,
    so that it prints its simulated time, and the log tells it every 5%.
    """
    folder = corner.next_folder(label)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    for library in libraries:
        if not Path(library).is_file():
            raise BenchError(f"{library}: missing")
        (folder / Path(library).name).symlink_to(library)
    body = set_params(Path(body_file).read_text(), params)
    deck = "\n".join([
        f"* {label} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *kit_cells(folder, body, corner.netlist),
        *wiring(folder, standins, standin_params or {}),
        body,
        ".end",
        "",
    ])
    (folder / "run.sp").write_text(deck)
    log(f"run {folder.name}")
    command = ["ngspice", "-b", "run.sp"] if progress is None else ["ngspice", "run.sp"]
    returncode, output = ngspice(command, folder, minutes, label, progress)
    (folder / "run.log").write_text(output)
    if returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{label}: ngspice used more than {minutes} minutes of CPU, see {folder / 'run.log'}")
    stopped = " (Timestep too small)" if "Timestep too small" in output else ""
    if returncode != 0 or stopped or "simulation(s) aborted" in output:
        raise BenchError(f"{label}: ngspice exit {returncode}{stopped}, see {folder / 'run.log'}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{label}: {line.strip()} (see {folder / 'run.log'})")
    figures = {}
    for line in output.splitlines():
        found = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return folder, figures


PROGRESS_STEPS = 20
REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def ngspice(command, folder, minutes, label, progress):
    """Run ngspice in folder and return its exit code and output, without its progress lines.

    The run is stopped after minutes of its own CPU time, not of the clock,
    so that a loaded machine never stops a run that an idle one finishes.
    """
    if progress is None:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, preexec_fn=spice_start(minutes))
        return result.returncode, result.stdout + result.stderr

    # Interactive ngspice writes "Reference value : T" lines ended by a
    # carriage return while the transient runs.
    asked = getattr(_priority, "nice", 0)
    process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, preexec_fn=spice_start(minutes))
    if asked < 0:
        try:
            got = os.getpriority(os.PRIO_PROCESS, process.pid) - os.getpriority(os.PRIO_PROCESS, 0)
        except OSError:
            got = None
        log(f"{label}: at a niceness of {got} against this bench's own" if got == asked else
            f"{label}: the system refused a niceness of {asked}, so it runs at this bench's own")
    kept, pending, told = [], "", 0
    try:
        for chunk in iter(lambda: os.read(process.stdout.fileno(), 4096), b""):
            pending += chunk.decode(errors="replace")
            pieces = re.split(r"(\r|\n)", pending)
            pending = pieces.pop()
            for piece in pieces:
                found = REFERENCE_VALUE.search(piece)
                if found is None:
                    kept.append(piece)
                    continue
                share = float(found.group(1)) / progress
                if share >= (told + 1) / PROGRESS_STEPS:
                    told = min(PROGRESS_STEPS, int(share * PROGRESS_STEPS))
                    log(f"{label}: {told * 100 // PROGRESS_STEPS}% of {progress * 1e6:.2f} us simulated")
        kept.append(pending)
        process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    output = "".join(kept).replace("\r", "\n")
    return process.returncode, re.sub(r"\n{3,}", "\n\n", output)


def figure(figures, name, label):
    if name not in figures:
        raise BenchError(f"{label}: the deck printed no {name}")
    return figures[name]


def block_run(corner, body_file, params, label, minutes):
    """run_spice for a block deck, simulated once in this bench's process where a search asks for a point twice."""
    key = (str(body_file), tuple(sorted((name, str(value)) for name, value in params.items())))
    return remembered(corner, key, lambda: run_spice(corner, body_file, params, label, minutes))


# Preset: band and control voltage
def oscillator_frequency(corner, band, vctrl):
    label = f"vco_b{band}_v{vctrl:.3f}"
    _, figures = block_run(corner, ROOT / "benches" / "vco_tune.sp", {"band": band, "vctrl": f"{vctrl:.4f}"},
                           label, 5)
    return figure(figures, "f_mhz", label) * 1e6


def nearer_band(at_vmid, target, low):
    """The nearer to target at VMID of the last band at or above it and the next, slower one."""
    candidates = [band for band in (low, low + 1) if band <= 31]
    return min(candidates, key=lambda band: abs(at_vmid(band) - target))


def search_band(at_vmid, target):
    """Binary search over the band by its frequency at VMID, then the nearer of the last two bands."""
    low, high = 0, 31

    # higher band codes run slower
    while low < high:
        middle = (low + high + 1) // 2
        if at_vmid(middle) >= target:
            low = middle
        else:
            high = middle - 1
    return nearer_band(at_vmid, target, low)


def seeded_band(at_vmid, target, predicted, reach=SEED_REACH):
    """The band search started from the fitted frequencies at VMID, or None where it strays past reach bands."""
    seed = max((band for band in range(32) if predicted[band] >= target), default=0)
    low = seed
    while low > 0 and at_vmid(low) < target:
        low -= 1
        if seed - low > reach:
            return None
    while low < 31 and at_vmid(low + 1) >= target:
        low += 1
        if low - seed > reach:
            return None
    return nearer_band(at_vmid, target, low)


def find_band(corner, target, predicted=None):
    """The band nearest target at VMID, on the oscillator bench.

    predicted maps each band to its fitted frequency at VMID. The search starts
    there and falls back to the binary search where the fit is too far off.
    """
    measured = {}

    def at_vmid(band):
        if band not in measured:
            measured[band] = oscillator_frequency(corner, band, BAND_VMID)
            log(f"band {band} at {BAND_VMID} V: {measured[band] / 1e6:.1f} MHz")
        return measured[band]

    if predicted is not None:
        # the seed and the next band are nearly always both needed, so measure them side by side
        seed = max((band for band in range(32) if predicted[band] >= target), default=0)
        side_by_side(at_vmid, [band for band in (seed, seed + 1) if band <= 31])
        band = seeded_band(at_vmid, target, predicted)
        if band is not None:
            return band
        log("band search: the oscillator fit is off by more than "
            f"{SEED_REACH} bands, so the binary search runs")
    return search_band(at_vmid, target)


def fitted_frequencies(corner):
    """Every band's frequency at VMID from the oscillator fit, the model's first block run."""
    import veera_model
    table = veera_model.measure_vco(corner, block_run)
    return {band: veera_model.band_frequency(table, band, BAND_VMID) for band in range(32)}


def find_vctrl(corner, band, target):
    """The control voltage of one band for the target, by false position from the two ends of its range."""
    low, high = VCTRL_RANGE
    f_low, f_high = side_by_side(lambda volts: oscillator_frequency(corner, band, volts), (low, high))
    if not f_low <= target <= f_high:
        raise BenchError(f"band {band} spans {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz, not {target / 1e6:.1f}")

    # The Illinois step halves the end that stays, so a curved band converges from both sides.
    moved = None
    for _ in range(VCTRL_STEPS):
        vctrl = low + (target - f_low) * (high - low) / (f_high - f_low)
        f_vctrl = oscillator_frequency(corner, band, vctrl)
        if abs(f_vctrl / target - 1) <= VCTRL_TOLERANCE:
            break
        if f_vctrl < target:
            low, f_low = vctrl, f_vctrl
            if moved == "low":
                f_high = target + (f_high - target) / 2
            moved = "low"
        else:
            high, f_high = vctrl, f_vctrl
            if moved == "high":
                f_low = target + (f_low - target) / 2
            moved = "high"
    else:
        raise BenchError(f"band {band}: {f_vctrl / 1e6:.2f} MHz at {vctrl:.4f} V after {VCTRL_STEPS} steps")

    # take the slope over +-30 mV for the behavioural oscillator
    step = 0.03
    above, below = side_by_side(lambda volts: oscillator_frequency(corner, band, volts), (vctrl + step, vctrl - step))
    slope = (above - below) / (2 * step)
    log(f"band {band}: {vctrl:.4f} V gives {f_vctrl / 1e6:.2f} MHz, KVCO {slope / 1e6:.0f} MHz/V")
    return vctrl, f_vctrl, slope


def preset_vctrl(measured):
    """Step from the last bisection point to the target along the measured slope."""
    return measured["vctrl_point"] + (TARGET_HZ - measured["f_point"]) / measured["kvco"]


# Preset: DTC gain
def dtc_gain(corner, period):
    """DTC gain (codes a period x 64), delay at code 0, LSB and fine-span gain, from codes 0, 240 and 255."""
    def delay(code):
        label = f"dtc_code{code}"
        _, figures = block_run(corner, ROOT / "benches" / "dtc_sweep.sp", {"code": code}, label, 5)
        return figure(figures, "delay_ns", label) * 1e-9

    codes = (0, 240, 255)
    return dtc_preset(dict(zip(codes, side_by_side(delay, codes))), period)


def dtc_preset(delays, period):
    """Gain, delay at code 0, LSB and fine-span gain from the delays of codes 0, 240 and 255.

    The LSB is a sixteenth of the mean coarse step (codes 0 to 240), and the
    fine-span gain (1/256) makes sixteen fine codes of tap 15 one such step,
    as the logic scales them.
    """
    import veera_model

    if any(code not in delays for code in (0, 240, 255)):
        raise BenchError(f"DTC preset needs the delays of codes 0, 240 and 255: {delays}")
    lsb = (delays[240] - delays[0]) / 240
    fine = delays[255] - delays[240]
    if lsb <= 0 or fine <= 0:
        raise BenchError(f"DTC delay does not rise with code: {delays}")
    span = fine * 16 / 15 / (16 * lsb)
    low, high = veera_model.FINE_GAIN_RANGE
    fine_gain = min(high, max(low, round(veera_model.FINE_UNITY / span)))
    gain = round(period / lsb * 64)
    log(f"DTC: {delays[0] * 1e9:.3f} ns at code 0, LSB {lsb * 1e12:.2f} ps, gain {gain / 64:.2f} codes a period, "
        f"sixteen fine codes {span:.3f} of a tap, fine gain {fine_gain}")
    return gain, delays[0], lsb, fine_gain


# Preset: charge-pump balance
def cp_trim(corner, vctrl):
    """The pump trim with the smallest up/down mismatch at vctrl, bisected inside the trim deck."""
    label = "cp_trim"
    _, figures = block_run(corner, ROOT / "benches" / "cp_trim.sp", {"search": 1, "vout": f"{vctrl:.4f}"},
                           label, 5)
    trim = figure(figures, "trim", label)
    if trim != int(trim) or not 0 <= trim <= 31:
        raise BenchError(f"{label}: trim {trim} is not a code from 0 to 31")
    log(f"CP trim {int(trim)} at {vctrl:.3f} V, mismatch {figure(figures, 'mismatch_pct', label):.3f}%")
    return int(trim)


def build_cosim(corner):
    """The logic's d_cosim library, built from rtl/ in this bench's own run folder."""
    folder = corner.folder / "cosim"
    log(f"stage: the logic's co-simulation library, built in {folder}")
    result = subprocess.run(["make", "-C", str(ROOT / "cosim"), f"BUILD={folder}"], capture_output=True, text=True)
    (corner.folder / "cosim_build.log").write_text(result.stdout + result.stderr)
    library = folder / COSIM_LIBRARY
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"co-simulation library build failed, see {corner.folder / 'cosim_build.log'}")
    return library


def loop_run(corner, arguments, preset, tref0, stop, label, standins, vectors, step=20e-12, remember=False):
    """One run of the loop deck, and the rising edges of its clocks.

    With remember, a run asked for again with the same deck in this bench's
    process waits for the first one and takes its results.
    """
    # Hold the stand-in's integrators in the operating point. Left free, they
    # make it singular, and the gmin-stepped solution (the pump's up source at
    # 1.19 V, not 0.80 V) drove the first phase errors at tt up to 1.26 ns.
    initial = [f"v({node})={preset['vctrl']:.4f}" for node in FILTER_NODES]
    if "vco" in standins and "mmd" in standins:
        initial += [f"v({node})=0" for node in PHASE_NODES]
    params = {
        "VCTRL0": f"{preset['vctrl']:.4f}",
        "TREF0": f"{tref0 * 1e9:.4f}n",
        "TSTOP": f"{stop * 1e9:.1f}n",
        "TMAX": f"{step * 1e12:.0f}p",
        "VDD": f"{corner.vdd}",
        "VDD_HALF": f"{corner.vdd / 2}",
        "IC_LINES": " ".join(initial),
        "SIM_ARGS": " ".join(f'"+{name}={value}"' for name, value in [
            ("band", preset["band"]), ("n_int", N_INT), ("frac", FRACTION), ("gain", preset["gain"]),
            ("trim", preset["trim"]), ("fine", preset["fine"]), ("lms_enable", 1), ("offset_enable", 1)]),
        "VECTORS": " ".join(vectors),
    }
    standin_params = {
        "standin_fvco": f"{preset['f_point']:.6e}",
        "standin_vvco": f"{preset['vctrl_point']:.5f}",
        "standin_kvco": f"{preset['kvco']:.6e}",
    }

    def simulate():
        folder, _ = run_spice(corner, ROOT / "benches" / "veera_loop.sp", params, label, arguments.minutes,
                              standins, [preset["cosim"]], standin_params, progress=stop)
        data = measure.read_wrdata(folder / "loop.txt", vectors)
        half, hysteresis = corner.vdd / 2, 0.1 * corner.vdd
        edges = {name: measure.rising_edges(data["time"], data[name], half, hysteresis)
                 for name in vectors if name in EDGE_VECTORS}
        return data, edges

    if not remember:
        return simulate()
    key = ("veera_loop.sp", tuple(standins), tuple(sorted(params.items())), tuple(sorted(standin_params.items())))
    return remembered(corner, key, simulate)


def remembered(corner, key, make):
    """make(), once for each key in this bench's process; a second caller waits for the first one's result."""
    with corner.lock:
        entry = corner.done.setdefault(key, {"lock": threading.Lock()})
    with entry["lock"]:
        if "result" not in entry:
            entry["result"] = make()
        return entry["result"]


LEAF_WORKERS = max(1, len(os.sched_getaffinity(0)))
_leaves = ThreadPoolExecutor(max_workers=LEAF_WORKERS, thread_name_prefix="leaf")
_in_leaf = threading.local()


_priority = threading.local()


# The settling run sets the rows' wall time in sign-off, where the benches of
# other rows fill every core. Where the system allows it, its simulator, its
# probes and the preset before it run at this niceness, so that they keep
# their cores on a full machine. The transistor cycles and the model fit run
# at the bench's own: at the settling run's, the three corners' fits took
# every core of a five-core machine from the other benches.
SETTLE_NICE = -10


def with_priority(function):
    """function, made to run in another thread at this thread's niceness."""
    nice = getattr(_priority, "nice", 0)

    def run(*arguments):
        _priority.nice = nice
        try:
            return function(*arguments)
        finally:
            _priority.nice = 0

    return run


@contextlib.contextmanager
def niceness(nice):
    """Every tool started in this thread, and its leaves, at nice while the block runs."""
    saved, _priority.nice = getattr(_priority, "nice", 0), nice
    try:
        yield
    finally:
        _priority.nice = saved


def take_niceness(nice):
    """In a child before its exec: add nice to its niceness. A raised priority that the
    system refuses leaves it at its own; a lowered one that fails is an error."""
    if not nice:
        return
    try:
        os.nice(nice)
    except PermissionError:
        if nice > 0:
            raise


def tool_start():
    """The preexec_fn for a tool started from this thread: its niceness, or None."""
    nice = getattr(_priority, "nice", 0)
    return (lambda: take_niceness(nice)) if nice else None


def spice_start(minutes):
    """The preexec_fn for a simulator run: this thread's niceness, and a limit of minutes of CPU time.

    The kernel stops the run with SIGXCPU at the limit, and kills it a
    second later if it goes on. A raised priority (a negative niceness)
    that the system refuses leaves the run at its own; ngspice() reads the
    niceness that the run got and logs it.
    """
    nice = getattr(_priority, "nice", 0)
    seconds = int(minutes * 60)
    if seconds <= 0:
        raise BenchError(f"CPU limit of {minutes} minutes")

    def start():
        take_niceness(nice)
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 1))
    return start


def free_cores(loadavg=Path("/proc/loadavg")):
    """Cores that no process but the reader holds, now and over the last minute; none or fewer on a full machine.

    The load is the larger of the kernel's count of runnable processes at
    this moment, less the reader, and its one-minute load average, so that a
    moment between two short runs of another bench does not count as a free
    core on a crowded machine. Where it can't be read, every core counts as free.
    """
    try:
        fields = loadavg.read_text().split()
        average, running = float(fields[0]), int(fields[3].split("/")[0]) - 1
    except (OSError, ValueError, IndexError):
        return LEAF_WORKERS
    return LEAF_WORKERS - math.ceil(max(running, average))


def idle_cores(loadavg=Path("/proc/loadavg")):
    """Cores that no process holds, now and over the last minute, at least one (the reader's own)."""
    return max(1, min(LEAF_WORKERS, free_cores(loadavg)))


# A bench starts a run beside its others only on an idle core. It looks
# again whenever one of its runs ends and every SIDE_POLL seconds, and gives
# each run it starts SIDE_SHOW seconds to show in the kernel's count first.
SIDE_POLL = 5.0
SIDE_SHOW = 2.0


def side_by_side(function, items):
    """[function(item) for item in items], each started on a core idle when it starts; the first error raises once all end.

    The first item takes the bench's own core. Each later one starts when
    another core is free (the reader, which then waits, counts as none), so that on a full machine the items run one after
    the other and a bench's own runs never take more than its share from the
    runs of other benches (sign-off starts one bench a core), and the bench
    takes cores as the machine frees them. Each call is a leaf: one inside
    another runs its items in turn, so that no leaf waits for a place that
    only it could free.
    """
    items = list(items)
    if len(items) < 2 or getattr(_in_leaf, "inside", False):
        return [function(item) for item in items]
    nice = getattr(_priority, "nice", 0)

    def leaf(item):
        _in_leaf.inside, _priority.nice = True, nice
        try:
            return function(item)
        finally:
            _in_leaf.inside, _priority.nice = False, 0

    futures, running = [], set()
    for item in items:
        if running:
            _, running = wait(running, timeout=SIDE_SHOW, return_when=FIRST_COMPLETED)
        while running and (len(running) >= LEAF_WORKERS or free_cores() < 1):
            _, running = wait(running, timeout=SIDE_POLL, return_when=FIRST_COMPLETED)
        futures.append(_leaves.submit(leaf, item))
        running.add(futures[-1])
    errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def aligned_start(corner, arguments, preset, standins, phase, label):
    """Move the reference so that its first edge leads the first fb edge by phase, on the stand-in.

    The first probe starts the reference early, so its first edge pumps up
    until fb arrives. The second probe starts it where the first one said,
    and its correction is the one kept.
    """
    tref0 = PROBE_TREF0
    stop = tref0 + PROBE_STOP
    for attempt in (1, 2):
        _, edges = loop_run(corner, arguments, preset, tref0, stop, f"{label}{attempt}", standins,
                            PROBE_VECTORS, remember=attempt == 1)
        refd, fb = edges["v(xveera.refd)"], edges["v(fb)"]
        if not refd or not fb:
            raise BenchError(f"{label}{attempt}: {len(refd)} refd and {len(fb)} fb edges")
        pairs = measure.phase_errors(refd, fb, 1 / REFERENCE_HZ)
        if attempt == 1 or not pairs:
            shift = fb[0] - phase - refd[0]
            if shift < 0:
                shift += 1 / REFERENCE_HZ
        else:
            shift = pairs[0][1] - phase
        tref0 += shift

        # the next probe needs only the first fb edge, which barely moves
        stop = fb[0] + PROBE_MARGIN
        log(f"{label}{attempt}: first refd {refd[0] * 1e9:.3f} ns, first fb {fb[0] * 1e9:.3f} ns, "
            f"reference moved by {shift * 1e9:.3f} ns")
    return tref0


def reference_delay(corner, arguments, preset):
    """Delay from the first reference edge to refd, from the settling run's first probe.

    That edge comes before the first fb edge, so the logic still holds the DTC
    at its reset code, as it does for the first edge of a transistor run.
    """
    standins = ["mmd", "vco"]
    # the settling run waits for this probe too, so it runs at the settling run's priority whoever asks first
    with niceness(SETTLE_NICE):
        _, edges = loop_run(corner, arguments, preset, PROBE_TREF0, PROBE_TREF0 + PROBE_STOP, "loop_settle_probe1",
                            standins, PROBE_VECTORS, remember=True)
    refd = edges["v(xveera.refd)"]
    if not refd:
        raise BenchError("reference delay: no refd edge in the stand-in's first probe")
    return refd[0] - PROBE_TREF0


def transistor_start(corner, arguments, preset, phase, label):
    """Place the first reference edge phase ahead of the transistor loop's first fb edge.

    One probe with the reference held off gives that fb edge undisturbed by the
    pump, and the stand-in's probe gives the delay from the reference to refd.
    """
    # the two probes need nothing of each other
    delay, (_, edges) = side_by_side(lambda probe: probe(), [
        lambda: reference_delay(corner, arguments, preset),
        lambda: loop_run(corner, arguments, preset, PROBE_HELD, PROBE_STOP, label, [], PROBE_VECTORS)])
    if edges["v(xveera.refd)"]:
        raise BenchError(f"{label}: refd toggled with the reference held off")
    fb = edges["v(fb)"]
    if not fb:
        raise BenchError(f"{label}: no fb edge within {PROBE_STOP * 1e9:.1f} ns")
    tref0 = fb[0] - phase - delay
    if tref0 < PROBE_EARLIEST:
        tref0 += 1 / REFERENCE_HZ
    log(f"{label}: first fb {fb[0] * 1e9:.3f} ns, reference to refd {delay * 1e9:.3f} ns, "
        f"reference from {tref0 * 1e9:.3f} ns")
    return tref0


def write_transient(path, data, pairs):
    times = data["time"]
    with path.open("w") as handle:
        handle.write("time_s,phase_error_s,vctrl_v\n")
        index = 0
        for reference, error in pairs:
            while index + 1 < len(times) and times[index + 1] <= reference:
                index += 1
            handle.write(f"{reference:.6e},{error:.6e},{data['v(vctrl)'][index]:.5f}\n")


def settle_length(stop_us, measure_us, kvco):
    """Length of the settling run, stretched as a whole where the preset band is slow.

    Stretching the settling part alone (0.7 us at 250 MHz/V) left the slow
    corner's frequency error at -51.8 ppm against -5.5 ppm over the whole
    stretched run, so the loop's slow tail needs the whole stretch.
    """
    if not 0 < measure_us < stop_us:
        raise BenchError(f"settling run of {stop_us} us can't end in a measured span of {measure_us} us")
    stretch = max(1.0, SETTLE_KVCO / kvco)
    return math.ceil(round(stop_us * 100 * stretch, 6)) * 1e-8


def settle(corner, arguments, preset, standins, label):
    """Lock from the preset with a phase error, and judge the end of the run, at the settling run's priority."""
    with niceness(SETTLE_NICE):
        return settle_run(corner, arguments, preset, standins, label)


def settle_run(corner, arguments, preset, standins, label):
    phase_domain = "vco" in standins and "mmd" in standins
    step = arguments.settle_step_ps * 1e-12 if phase_domain else 20e-12
    tref0 = aligned_start(corner, arguments, preset, standins, arguments.phase_ns * 1e-9, f"{label}_probe")
    length = settle_length(arguments.stop_us, arguments.measure_us, preset["kvco"])
    log(f"{label}: {length * 1e6:.2f} us for KVCO {preset['kvco'] / 1e6:.0f} MHz/V")
    # Retry with a shorter largest step where the solver gives up, because a
    # "Timestep too small" stop depends on the step sequence, not on the loop.
    for attempt, scale in enumerate(SETTLE_STEP_SCALES):
        try:
            data, edges = loop_run(corner, arguments, preset, tref0, length,
                                   label if attempt == 0 else f"{label}_retry{attempt}", standins,
                                   SETTLE_VECTORS if phase_domain else FULL_VECTORS, step * scale)
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or attempt + 1 == len(SETTLE_STEP_SCALES):
                raise
            log(f"{label}: {error}; running again with a largest step of {step * SETTLE_STEP_SCALES[attempt + 1] * 1e12:.0f} ps")
    times = data["time"]
    refd, fb = edges["v(xveera.refd)"], edges["v(fb)"]
    stop = times[-1]
    pairs = measure.phase_errors(refd, fb, 1 / REFERENCE_HZ)
    if pairs:
        log(f"{label}: first phase error {pairs[0][1] * 1e9:.3f} ns at {pairs[0][0] * 1e9:.1f} ns")
    write_transient(corner.folder / f"{label}_transient.csv", data, pairs)

    # take the frequency from the integrated phase where the stand-in has no ckv
    start = stop - arguments.measure_us * 1e-6
    if phase_domain:
        freq_error = measure.phase_frequency_error_ppm(times, data[PHASE_VECTOR], TARGET_HZ, start, stop)
        log(f"{label}: frequency error from the stand-in's integrated phase over {start * 1e6:.2f} to "
            f"{stop * 1e6:.2f} us")
    else:
        freq_error = measure.frequency_error_ppm(edges["v(clk_out)"], TARGET_HZ, start, stop)
        log(f"{label}: frequency error from clk_out edges over {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    phase_error = measure.worst_phase_error(pairs, 10, refd)
    lock_flag = measure.final_level(times, data["v(lock)"], corner.vdd / 2, stop - 20e-9)
    return freq_error, phase_error, lock_flag, pairs


def transistor_run(corner, arguments, preset, label, length, vectors):
    """The whole loop on transistors for length, started in lock with a small phase error."""
    log(f"{label}: transistor run, {length * 1e9:.0f} ns from the first reference edge")
    tref0 = transistor_start(corner, arguments, preset, CYCLES_PHASE, f"{label}_probe")
    data, edges = loop_run(corner, arguments, preset, tref0, tref0 + length, label, [], vectors)
    return tref0, data, edges


def cycles(corner, arguments, preset):
    """Ten reference cycles on transistors alone, started in lock with a small phase error."""
    label = "loop_cycles"
    _, data, edges = transistor_run(corner, arguments, preset, label, CYCLES_STOP, CYCLES_VECTORS)
    refd, fb, ckv = edges["v(xveera.refd)"], edges["v(fb)"], edges["v(xveera.ckv)"]
    times = data["time"]

    # count ckv edges in each fb period against the modulus the logic gave it
    counts = measure.cycle_counts(ckv, fb)
    moduli = [measure.bus_value(times, [data[f"v(mod{bit})"] for bit in (3, 2, 1, 0)], corner.vdd / 2,
                                start + MODULUS_SAMPLE) for start in fb[:-1]]
    count_errors = sum(1 for count, modulus in zip(counts, moduli) if count != modulus)
    log(f"{label}: ckv counts {counts}, moduli {moduli}")

    # the pump's net charge over the cycles must move the filter's integrating
    # node the way that cancels the phase error seen over the same cycles
    pairs = measure.phase_errors(refd, fb, 1 / REFERENCE_HZ)
    if len(pairs) < CYCLES_COUNT + CYCLES_SKIP:
        raise BenchError(f"{label}: {len(pairs)} compared edges, need {CYCLES_COUNT + CYCLES_SKIP}")
    window = pairs[CYCLES_SKIP:CYCLES_SKIP + CYCLES_COUNT]
    error_sum = sum(error for _, error in window)
    integral = data[f"v({FILTER_NODES[0]})"]
    start = measure.value_at(times, integral, window[0][0] - 1e-9)
    end = measure.value_at(times, integral, window[-1][0] + 5e-9)
    correction = 1 if (end - start) * error_sum > 0 else -1
    log(f"{label}: phase errors " + " ".join(f"{error * 1e12:.0f}" for _, error in pairs) + " ps")
    log(f"{label}: sum {error_sum * 1e12:.0f} ps over cycles {CYCLES_SKIP} to {CYCLES_SKIP + CYCLES_COUNT - 1}, "
        f"integrating node {start:.4f} V to {end:.4f} V")
    slips = abs(len(refd) - len(fb))
    return count_errors + slips, correction


def measure_preset(corner, arguments):
    """Band, control voltage, DTC gain and pump trim for the target, from the block benches."""
    log("stage: preset from the block benches")
    preset = {}
    with ThreadPoolExecutor(max_workers=1) as side:
        # the DTC gain needs nothing of the oscillator's search, so it runs beside it
        gain = side.submit(dtc_gain, corner, 1 / TARGET_HZ)
        if arguments.band is None:
            preset["band"] = find_band(corner, TARGET_HZ, fitted_frequencies(corner))
        else:
            preset["band"] = arguments.band
        preset["vctrl_point"], preset["f_point"], preset["kvco"] = find_vctrl(corner, preset["band"], TARGET_HZ)
        preset["vctrl"] = preset_vctrl(preset)
        preset["trim"] = arguments.trim if arguments.trim is not None else cp_trim(corner, preset["vctrl"])
        measured, _, _, preset["fine"] = gain.result()
        preset["gain"] = arguments.gain if arguments.gain is not None else measured
    log(f"preset: band {preset['band']}, vctrl {preset['vctrl']:.4f} V, gain {preset['gain']}, "
        f"fine gain {preset['fine']}, trim {preset['trim']}, KVCO {preset['kvco'] / 1e6:.0f} MHz/V")
    return preset


def preset_and_library(corner, arguments):
    """The preset, and the logic's co-simulation library built beside its searches."""
    with ThreadPoolExecutor(max_workers=1) as builder:
        library = builder.submit(build_cosim, corner)
        preset = measure_preset(corner, arguments)
        preset["cosim"] = library.result()
    return preset


def loop(corner, arguments):
    # the preset and the library come before the settling run, so they take its priority
    with niceness(SETTLE_NICE):
        preset = preset_and_library(corner, arguments)

    # whole transistor loop, or the settling run and the transistor cycles
    if arguments.full:
        log("stage: whole loop on transistors")
        freq_error, phase_error, lock_flag, _ = settle(corner, arguments, preset, [], "loop_full")
        say(f"freq_error_ppm = {freq_error:.2f}")
        say(f"phase_error_ps = {phase_error * 1e12:.2f}")
        say(f"lock_flag = {lock_flag}")
        return
    standins = sorted(set(["vco", "mmd"] + arguments.standin))
    log("stage: settling run, transistor cycles and model fit, side by side")
    with ThreadPoolExecutor(max_workers=3) as pool:
        settling = pool.submit(settle, corner, arguments, preset, standins, "loop_settle")
        counting = None if arguments.no_cycles else pool.submit(cycles, corner, arguments, preset)
        fitting = None if arguments.no_model else pool.submit(model_fit, corner)
        # report each run on its own, so that one failing run does not void the other's rows
        failure = None
        try:
            freq_error, phase_error, lock_flag, pairs = settling.result()
            say(f"freq_error_ppm = {freq_error:.2f}")
            say(f"phase_error_ps = {phase_error * 1e12:.2f}")
            say(f"lock_flag = {lock_flag}")
            if fitting is not None:
                fitted = fitting.result()
                log("stage: model step response")
                say(f"step_error_pct = {step_agreement(corner, preset, fitted, pairs):.2f}")
        except (BenchError, measure.MeasureError) as error:
            failure = error
        if counting is not None:
            count_errors, correction = counting.result()
            say(f"cycles_count_errors = {count_errors}")
            say(f"cycles_correction_sign = {correction}")
        if failure is not None:
            raise failure


def model_fit(corner):
    """The real-number model's parameters, from the block benches at this corner, and its step binary."""
    import veera_model
    log("stage: model fit")
    with ThreadPoolExecutor(max_workers=1) as builder:
        building = builder.submit(with_priority(veera_model.build_step_model), corner)
        params = veera_model.fit_blocks(corner, block_run)
        return params, building.result()


def step_agreement(corner, preset, fitted, pairs):
    """Largest difference of the model's phase-step response from the settling run's, in % of the step."""
    import veera_model
    params, binary = fitted
    if len(pairs) < STEP_CYCLES:
        raise BenchError(f"step: {len(pairs)} compared edges in the settling run, need {STEP_CYCLES}")
    loop_errors = [error for _, error in pairs[:STEP_CYCLES]]
    step = loop_errors[0]

    # start the model at its own 797.3 MHz point in the preset band, as the
    # settling run starts at the transistor oscillator's
    vctrl = veera_model.solve_vctrl(veera_model.params_table(params), preset["band"], TARGET_HZ)
    if vctrl is None:
        raise BenchError(f"step: band {preset['band']} does not reach {TARGET_HZ / 1e6:.1f} MHz in the model")
    start = {"band": preset["band"], "vctrl": vctrl, "gain": preset["gain"], "trim": preset["trim"],
             "fine": preset["fine"]}
    model_errors = veera_model.phase_step_response(corner, params, start, step, STEP_CYCLES, binary)
    log("step: cycle, model and settling run (ps): " + " ".join(
        f"{index}:{model * 1e12:.0f}/{loop * 1e12:.0f}"
        for index, (model, loop) in enumerate(zip(model_errors, loop_errors)) if index % 5 == 0))
    return measure.step_error_pct(model_errors, loop_errors, step, STEP_CYCLES)


def power(corner, arguments):
    """Supply power of the IP in lock, with the rated load on clk_out."""
    preset = preset_and_library(corner, arguments)
    label = "power"
    tref0, data, edges = transistor_run(corner, arguments, preset, label, POWER_STOP, POWER_VECTORS)
    times = data["time"]

    # average over whole reference cycles once the start has settled
    reference = [edge for edge in edges["v(ref)"] if edge >= tref0 + POWER_SETTLE]
    if len(reference) < POWER_CYCLES + 1:
        raise BenchError(f"{label}: {len(reference)} reference edges after settling, need {POWER_CYCLES + 1}")
    start, end = reference[0], reference[POWER_CYCLES]
    current = measure.mean_value(times, data[POWER_CURRENT], start, end)
    fb = [edge for edge in edges["v(fb)"] if start <= edge <= end]
    out = [edge for edge in edges["v(clk_out)"] if start <= edge <= end]
    log(f"{label}: {len(fb)} fb and {len(out)} clk_out edges over {start * 1e9:.2f} to {end * 1e9:.2f} ns, "
        f"IP supply {-current * 1e6:.1f} uA at {corner.vdd} V")

    # the figure holds only with the output toggling into its load
    expected = TARGET_HZ * (end - start)
    if abs(len(out) - expected) > 2:
        raise BenchError(f"{label}: {len(out)} clk_out edges where {expected:.0f} are due")
    say(f"power_mw = {-current * corner.vdd * 1e3:.3f}")


def cpu_seconds():
    """User and system time of this bench and of every simulation it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    parser = argparse.ArgumentParser(description="VEERA system bench")
    parser.add_argument("mode", choices=["loop", "power"])
    parser.add_argument("--stop-us", type=float, default=1.2, help="length of the settling run at a KVCO of 250 MHz/V")
    parser.add_argument("--measure-us", type=float, default=0.5, help="settled span measured at the end")
    parser.add_argument("--phase-ns", type=float, default=0.5, help="starting phase error")
    parser.add_argument("--settle-step-ps", type=float, default=90,
                        help="largest time step of the settling run with the phase-domain stand-in")
    parser.add_argument("--minutes", type=float, default=90, help="time-out of each loop run")
    parser.add_argument("--standin", type=lambda text: [name for name in text.split(",") if name],
                        default=[], help="more blocks to replace by their stand-ins in the settling run")
    parser.add_argument("--no-cycles", action="store_true", help="leave out the ten transistor cycles")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's phase-step response")
    parser.add_argument("--band", type=int, help="preset band, else measured")
    parser.add_argument("--full", action="store_true",
                        help="run the whole loop on transistors instead of the settling run and the cycles")
    parser.add_argument("--gain", type=int, help="preset DTC gain (codes a period x 64), else measured")
    parser.add_argument("--trim", type=int, help="preset CP trim, else measured")
    arguments = parser.parse_args()
    status = 0
    try:
        corner = Corner()
        if arguments.mode == "loop":
            loop(corner, arguments)
        elif arguments.mode == "power":
            power(corner, arguments)
    except (BenchError, measure.MeasureError) as error:
        print(f"veera_bench: error: {error}", file=sys.stderr)
        status = 1
    finally:
        say(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
