"""Tests of the system bench's own runs: searches, progress and run folders"""

import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_bench as bench  # noqa: E402

TARGET = bench.TARGET_HZ

# A stand-in for ngspice: prints the progress lines of an interactive run,
# then the figure of the deck's '* figure NAME VALUE' line.
FAKE_NGSPICE = """#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
with open("calls.txt", "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\\n")
if "* spin" in deck:
    while True:
        pass
if "* sleep" in deck:
    import time
    time.sleep(2.5)
if "@STOP@" in deck or "stall" in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
if "-b" not in sys.argv:
    for step in range(1, 41):
        sys.stdout.write(f" Reference value :  {step * 2.5e-9:.5e}\\r")
for name, value in re.findall(r"^\\* figure (\\w+) (\\S+)", deck, re.M):
    print(f"{name} = {value}")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    kit = tmp_path / "kit" / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice"
    library.mkdir(parents=True)
    (library / "sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path


def bench_corner(folder, monkeypatch):
    """A corner as sign-off gives it to one bench: header, netlist and run folder of its own."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return bench.Corner()


def figure_deck(folder, name, value, extra=""):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} deck\n* figure {name} {value}\n.param level=1\n{extra}")
    return deck


# Preset searches
def ladder(step, top):
    return {band: top * (1 - step) ** band for band in range(32)}


def counted(frequencies):
    asked = []

    def at_vmid(band):
        asked.append(band)
        return frequencies[band]
    return at_vmid, asked


@pytest.mark.parametrize("error", [1.0, 1.03, 0.97, 1.10])
def test_seeded_band_search_gives_the_binary_search_band(error):
    print(f"a fit off by a factor {error} finds the band of the binary search")
    frequencies = ladder(0.067, 1000e6)
    for scale in (1.004, 0.996, 1.03):
        shifted = {band: value * TARGET / frequencies[5] * scale for band, value in frequencies.items()}
        expected = bench.search_band(lambda band: shifted[band], TARGET)
        predicted = {band: value * error for band, value in shifted.items()}
        at_vmid, asked = counted(shifted)
        assert bench.seeded_band(at_vmid, TARGET, predicted) == expected
        assert len(set(asked)) <= 4


def test_seeded_band_search_gives_up_past_its_reach():
    print("a fit three bands off returns None, and find_band falls back to the binary search")
    frequencies = ladder(0.067, 1000e6)
    predicted = {band: value * 1.25 for band, value in frequencies.items()}
    at_vmid, _ = counted(frequencies)
    assert bench.seeded_band(at_vmid, TARGET, predicted) is None


def test_find_band_falls_back_to_the_binary_search(monkeypatch):
    frequencies = ladder(0.067, 1000e6)
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, band, vctrl: frequencies[band])
    expected = bench.search_band(lambda band: frequencies[band], TARGET)
    assert bench.find_band(None, TARGET, {band: value * 1.25 for band, value in frequencies.items()}) == expected
    assert bench.find_band(None, TARGET, {band: value * 0.8 for band, value in frequencies.items()}) == expected


def test_seeded_band_search_at_the_fast_end():
    print("a target above band 0 keeps band 0, as the binary search does")
    frequencies = ladder(0.067, 700e6)
    at_vmid, _ = counted(frequencies)
    assert bench.seeded_band(at_vmid, TARGET, frequencies) == 0 == bench.search_band(at_vmid, TARGET)


def curved_band(volts, bend=120e6):
    """A band of 250 MHz/V at 0.57 V that bends by bend Hz/V^2."""
    return 760e6 + 250e6 * (volts - 0.57) + bend * (volts - 0.57) ** 2


@pytest.mark.parametrize("curve", [curved_band, lambda volts: curved_band(volts, -120e6)])
def test_vctrl_search_reaches_the_target_within_its_tolerance(monkeypatch, curve):
    print("false position on a curved band ends within 0.05% and takes the slope over +-30 mV")
    asked = []

    def frequency(corner, band, vctrl):
        asked.append(vctrl)
        return curve(vctrl)

    monkeypatch.setattr(bench, "oscillator_frequency", frequency)
    vctrl, found, slope = bench.find_vctrl(None, 4, TARGET)
    assert abs(found / TARGET - 1) <= bench.VCTRL_TOLERANCE
    assert found == pytest.approx(curve(vctrl))
    assert slope == pytest.approx((curve(vctrl + 0.03) - curve(vctrl - 0.03)) / 0.06)
    assert len(asked) <= 8


def test_vctrl_search_refuses_a_band_that_misses_the_target(monkeypatch):
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, band, vctrl: curved_band(vctrl) - 300e6)
    with pytest.raises(bench.BenchError):
        bench.find_vctrl(None, 4, TARGET)


def test_vctrl_search_stops_where_it_never_settles(monkeypatch):
    print("a band whose frequency jumps across the target fails after its steps")
    monkeypatch.setattr(bench, "oscillator_frequency",
                        lambda corner, band, vctrl: 700e6 if vctrl < 0.6 else 900e6)
    with pytest.raises(bench.BenchError):
        bench.find_vctrl(None, 4, TARGET)


def test_settling_run_is_stretched_where_the_band_is_slow():
    print("1.2 us at 250 MHz/V and above, 1.83 us at 164 MHz/V, 2.4 us at 125 MHz/V")
    assert bench.settle_length(1.2, 0.5, 300e6) == pytest.approx(1.2e-6)
    assert bench.settle_length(1.2, 0.5, 250e6) == pytest.approx(1.2e-6)
    assert bench.settle_length(1.2, 0.5, 164e6) == pytest.approx(1.83e-6)
    assert bench.settle_length(1.2, 0.5, 125e6) == pytest.approx(2.4e-6)
    with pytest.raises(bench.BenchError):
        bench.settle_length(0.5, 0.5, 250e6)


# Transistor run start
def test_transistor_start_puts_the_reference_ahead_of_fb(monkeypatch):
    print("first fb at 12.0 ns and 3.1 ns to refd: the reference starts at 8.7 ns for a 0.2 ns lead")
    runs = []

    def fake_run(corner, arguments, preset, tref0, stop, label, standins, vectors, step=20e-12, remember=False):
        runs.append((tref0, standins, remember))
        if standins:
            return None, {"v(xveera.refd)": [tref0 + 3.1e-9], "v(fb)": [11.5e-9]}
        return None, {"v(xveera.refd)": [], "v(fb)": [12.0e-9, 22.0e-9]}

    monkeypatch.setattr(bench, "loop_run", fake_run)
    assert bench.transistor_start(None, None, {}, 0.2e-9, "probe") == pytest.approx(8.7e-9)
    assert [run[1] for run in runs] == [["mmd", "vco"], []]
    assert runs[0][2] and runs[1][0] > bench.PROBE_STOP


@pytest.mark.parametrize("edges", [{"v(xveera.refd)": [5e-9], "v(fb)": [12e-9]},
                                   {"v(xveera.refd)": [], "v(fb)": []}])
def test_transistor_start_refuses_a_bad_probe(monkeypatch, edges):
    print("refd toggling with the reference held off, or no fb edge, fails")

    def fake_run(corner, arguments, preset, tref0, stop, label, standins, vectors, step=20e-12, remember=False):
        if standins:
            return None, {"v(xveera.refd)": [tref0 + 3.1e-9], "v(fb)": [11.5e-9]}
        return None, edges

    monkeypatch.setattr(bench, "loop_run", fake_run)
    with pytest.raises(bench.BenchError):
        bench.transistor_start(None, None, {}, 0.2e-9, "probe")


# Runs of one bench
def test_a_point_asked_twice_runs_once_in_one_bench(fake_ngspice, monkeypatch):
    corner = bench_corner(fake_ngspice / "bench", monkeypatch)
    deck = figure_deck(fake_ngspice, "f_mhz", "800")
    first = bench.block_run(corner, deck, {"level": 2}, "vco", 1)
    again = bench.block_run(corner, deck, {"level": 2}, "vco", 1)
    other = bench.block_run(corner, deck, {"level": 3}, "vco", 1)
    assert first is again and other[0] != first[0]
    assert first[1] == {"f_mhz": 800.0}
    assert corner.runs == 2


def test_remembered_makes_each_key_once_across_threads():
    class Holder:
        lock = threading.Lock()
        done = {}

    made = []

    def make():
        made.append(1)
        return len(made)

    threads = [threading.Thread(target=bench.remembered, args=(Holder, "key", make)) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert made == [1] and bench.remembered(Holder, "key", make) == 1


def test_idle_cores_from_the_runnable_count_and_the_load(tmp_path):
    loadavg = tmp_path / "loadavg"
    # three runnable with the reader, and a minute's load of 3.1: four cores held
    loadavg.write_text("3.10 2.00 1.00 3/200 12345\n")
    assert bench.idle_cores(loadavg) == max(1, bench.LEAF_WORKERS - 4)
    # a quiet moment on a crowded machine: the minute's load counts
    loadavg.write_text("11.20 11.00 9.00 2/300 12345\n")
    assert bench.free_cores(loadavg) == bench.LEAF_WORKERS - 12
    assert bench.idle_cores(loadavg) == max(1, min(bench.LEAF_WORKERS, bench.LEAF_WORKERS - 12))
    # many runnable now after a quiet minute: the count now counts
    loadavg.write_text("0.50 0.50 0.50 20/300 12345\n")
    assert bench.free_cores(loadavg) == bench.LEAF_WORKERS - 19
    assert bench.idle_cores(loadavg) == 1
    loadavg.write_text("0.00 0.00 0.00 1/100 12345\n")
    assert bench.idle_cores(loadavg) == bench.LEAF_WORKERS
    assert bench.free_cores(loadavg) == bench.LEAF_WORKERS
    # where the count can't be read, every core counts as idle
    loadavg.write_text("garbled\n")
    assert bench.idle_cores(loadavg) == bench.LEAF_WORKERS
    assert bench.idle_cores(tmp_path / "missing") == bench.LEAF_WORKERS


def quick_side_by_side(monkeypatch, free):
    """side_by_side with short waits, and free_cores() from free(), a function of the time."""
    monkeypatch.setattr(bench, "SIDE_POLL", 0.05)
    monkeypatch.setattr(bench, "SIDE_SHOW", 0.01)
    monkeypatch.setattr(bench, "free_cores", free)


def test_side_by_side_runs_in_turn_on_a_full_machine(monkeypatch):
    quick_side_by_side(monkeypatch, lambda: 0)
    lock, at_once, most = threading.Lock(), [0], [0]

    def where(value):
        with lock:
            at_once[0] += 1
            most[0] = max(most[0], at_once[0])
        time.sleep(0.05)
        with lock:
            at_once[0] -= 1
        return -value

    assert bench.side_by_side(where, [1, 2, 3]) == [-1, -2, -3]
    assert most[0] == 1


def test_side_by_side_takes_cores_as_the_machine_frees_them(monkeypatch):
    print("full for a while, then free: the later items start beside the running one")
    start = time.monotonic()
    quick_side_by_side(monkeypatch, lambda: 0 if time.monotonic() - start < 0.3 else bench.LEAF_WORKERS)
    values = [1, 2, 3][:max(2, min(3, bench.LEAF_WORKERS))]
    started = threading.Barrier(len(values) - 1, timeout=10)
    first_done = threading.Event()

    def work(value):
        if value == 1:
            # the first runs alone through the full spell and then beside the others
            time.sleep(0.6)
            first_done.set()
            return value
        assert not first_done.is_set(), "a later item waited for the first to end"
        started.wait()
        return value * 10

    if bench.LEAF_WORKERS < 3:
        pytest.skip("needs three cores for two items beside the first")
    assert bench.side_by_side(work, values) == [1, 20, 30]


def test_side_by_side_keeps_the_order_and_runs_at_once(monkeypatch):
    quick_side_by_side(monkeypatch, lambda: bench.LEAF_WORKERS)
    values = [3, 1, 2][:min(3, bench.LEAF_WORKERS)]
    started = threading.Barrier(len(values), timeout=10)

    def slow_square(value):
        # all of them must be running together to pass the barrier
        started.wait()
        return value * value

    assert bench.side_by_side(slow_square, values) == [value * value for value in values]


def test_side_by_side_raises_the_first_error_once_all_have_ended(monkeypatch):
    quick_side_by_side(monkeypatch, lambda: bench.LEAF_WORKERS)
    ended = []

    def work(value):
        if value in (2, 4):
            raise ValueError(f"bad {value}")
        ended.append(value)
        return value

    with pytest.raises(ValueError, match="bad 2"):
        bench.side_by_side(work, [1, 2, 3, 4, 5])
    assert sorted(ended) == [1, 3, 5]


def test_side_by_side_inside_a_leaf_runs_in_turn(monkeypatch):
    quick_side_by_side(monkeypatch, lambda: bench.LEAF_WORKERS)
    # more outer items than leaf workers, each asking for inner items: none may wait for a place
    outer = list(range(2 * bench.LEAF_WORKERS + 1))
    results = bench.side_by_side(lambda value: bench.side_by_side(lambda inner: value + inner, [10, 20]), outer)
    assert results == [[value + 10, value + 20] for value in outer]


def niceness_of_a_tool():
    """The niceness that a tool started from this thread gets."""
    import subprocess
    result = subprocess.run([sys.executable, "-c", "import os; print(os.nice(0))"], capture_output=True, text=True,
                            check=True, preexec_fn=bench.tool_start())
    return int(result.stdout)


def test_two_benches_run_in_their_own_folders_and_read_nothing_of_each_other(fake_ngspice, monkeypatch):
    print("two benches of one run simulate the same point each in its own folder")
    deck = figure_deck(fake_ngspice, "f_mhz", "800")
    opened = []

    def audit(event, arguments):
        if event == "open" and isinstance(arguments[0], (str, bytes, os.PathLike)):
            opened.append((str(os.fsdecode(arguments[0])), str(arguments[1])))

    sys.addaudithook(audit)
    seen = {}
    for name in ("loop", "power"):
        corner = bench_corner(fake_ngspice / name, monkeypatch)
        start = len(opened)
        folder, figures = bench.block_run(corner, deck, {"level": 2}, "vco", 1)
        seen[name] = (corner.folder, folder, opened[start:])
        assert figures == {"f_mhz": 800.0}
        assert folder.parent == corner.folder
        assert (folder / "calls.txt").read_text().count("run.sp") == 1
    loop_folder, power_folder = seen["loop"][0], seen["power"][0]
    for mine, other in (("loop", power_folder), ("power", loop_folder)):
        paths = [path for path, _ in seen[mine][2]]
        assert not [path for path in paths if Path(path).resolve().is_relative_to(other.resolve())]
        written = [path for path, mode in seen[mine][2] if any(flag in mode for flag in "wax+")]
        assert written and all(Path(path).resolve().is_relative_to(seen[mine][0].resolve()) for path in written)


# Progress of a long run
def test_progress_is_logged_and_left_out_of_the_run_log(fake_ngspice, monkeypatch, capsys):
    corner = bench_corner(fake_ngspice / "loop", monkeypatch)
    deck = figure_deck(fake_ngspice, "lock_flag", "1")
    folder, figures = bench.run_spice(corner, deck, {}, "loop_settle", 1, progress=100e-9)
    assert figures == {"lock_flag": 1.0}
    printed = capsys.readouterr().out
    steps = [line for line in printed.splitlines() if "simulated" in line]
    assert len(steps) == 20 and "5% of 0.10 us" in steps[0] and "100% of 0.10 us" in steps[-1]
    assert "Reference value" not in (folder / "run.log").read_text()
    assert "-b" not in (folder / "calls.txt").read_text().split()


def test_solver_stop_fails_with_or_without_progress(fake_ngspice, monkeypatch):
    corner = bench_corner(fake_ngspice / "loop", monkeypatch)
    deck = figure_deck(fake_ngspice, "lock_flag", "1", "* stall\n")
    for progress in (None, 100e-9):
        with pytest.raises(bench.BenchError, match="Timestep too small"):
            bench.run_spice(corner, deck, {}, "loop_settle", 1, progress=progress)


def test_pump_trim_reads_the_deck_search(monkeypatch):
    print("the trim deck's own search gives the trim; a trim that is no code fails")
    for printed, expected in (({"trim": 15.0, "mismatch_pct": 0.03}, 15), ({"trim": 0.0, "mismatch_pct": -1.2}, 0)):
        monkeypatch.setattr(bench, "block_run", lambda *arguments, figures=printed: (None, figures))
        assert bench.cp_trim(None, 0.635) == expected
    for printed in ({"trim": 15.5, "mismatch_pct": 0.1}, {"trim": 32.0, "mismatch_pct": 0.1}, {"mismatch_pct": 0.1}):
        monkeypatch.setattr(bench, "block_run", lambda *arguments, figures=printed: (None, figures))
        with pytest.raises(bench.BenchError):
            bench.cp_trim(None, 0.635)


# Jitter estimate
@pytest.mark.parametrize("overlap", [None, 0.0, -0.4e-9, 3e-9, "0.4n", True])
def test_noise_estimate_needs_the_fitted_overlap(overlap):
    print("the jitter estimate refuses a missing or garbled PFD overlap before it simulates")
    import veera_noise
    loop = {"icp_a": 50e-6, "r_ohm": 10e3, "c1_f": 100e-12, "c2_f": 5e-12, "kvco_hz_per_v": 250e6, "n": 7.973}
    if overlap is not None:
        loop["pfd_overlap_s"] = overlap

    def no_run(*arguments):
        raise AssertionError("simulated before the loop parameters were checked")

    with pytest.raises(bench.BenchError, match="overlap"):
        veera_noise.estimate(None, loop, no_run)


def test_model_jitter_takes_the_overlap_of_its_own_fit(monkeypatch):
    print("the model bench hands its fitted overlap, 0.47 ns and then 0.66 ns, to the jitter estimate")
    import veera_model
    import veera_noise
    params = veera_model.read_params(Path(__file__).resolve().parent / "cases" / "model_tt.params")
    handed = []
    monkeypatch.setattr(veera_noise, "measure_jitter",
                        lambda corner, loop: handed.append(loop["pfd_overlap_s"]) or (1.0, {"vco": 1.0}))
    for overlap in (0.47e-9, 0.66e-9):
        veera_model.jitter(None, dict(params, pfd_overlap_s=overlap))
    assert handed == [0.47e-9, 0.66e-9]


@pytest.mark.parametrize("progress", [None, 100e-9])
def test_a_run_stops_on_its_cpu_time_and_not_on_the_clock(fake_ngspice, monkeypatch, progress):
    print("a run that spins past its second of CPU fails and names it; one that waits 2.5 s on the clock does not")
    corner = bench_corner(fake_ngspice / "run", monkeypatch)
    spin = fake_ngspice / "spin.sp"
    spin.write_text("* spin\n")
    with pytest.raises(bench.BenchError, match="more than .* minutes of CPU"):
        bench.run_spice(corner, spin, {}, "spin", 1 / 60, progress=progress)
    wait = fake_ngspice / "wait.sp"
    wait.write_text("* sleep\n* figure done 1\n")
    _, figures = bench.run_spice(corner, wait, {}, "wait", 1 / 60, progress=progress)
    assert figures == {"done": 1.0}


def niceness_of_a_simulator_run(nice):
    """The niceness that a simulator run gets when its thread asks for nice."""
    import subprocess
    bench._priority.nice = nice
    try:
        result = subprocess.run([sys.executable, "-c", "import os; print(os.nice(0))"], capture_output=True,
                                text=True, check=True, preexec_fn=bench.spice_start(2))
    finally:
        bench._priority.nice = 0
    return int(result.stdout)


def test_settling_priority_taken_where_allowed_and_else_left(monkeypatch):
    print("a raised priority is taken where the system allows it, and a refusal leaves the run at its own")
    own = os.nice(0)
    assert bench.SETTLE_NICE < 0
    assert niceness_of_a_simulator_run(3) == own + 3
    import subprocess
    allowed = subprocess.run([sys.executable, "-c", "import os; os.nice(-2)"], capture_output=True).returncode == 0
    if allowed:
        assert niceness_of_a_simulator_run(-2) == own - 2

    real_nice = os.nice

    def refusing(increment):
        if increment < 0:
            raise PermissionError("refused")
        return real_nice(increment)

    monkeypatch.setattr(bench.os, "nice", refusing)
    assert niceness_of_a_simulator_run(-2) == own
    with bench.niceness(-2):
        assert niceness_of_a_tool() == own
    assert bench.tool_start() is None
    # a lower priority that fails is an error, not a silent run at full priority
    monkeypatch.setattr(bench.os, "nice", lambda increment: (_ for _ in ()).throw(PermissionError("refused")))
    with pytest.raises(subprocess.SubprocessError):
        niceness_of_a_simulator_run(3)


def test_cpu_limit_of_a_simulator_run(monkeypatch):
    print("a simulator run gets minutes x 60 s of CPU as its limit; no limit at all is refused")
    import subprocess
    result = subprocess.run([sys.executable, "-c", "import resource; print(resource.getrlimit(resource.RLIMIT_CPU))"],
                            capture_output=True, text=True, check=True, preexec_fn=bench.spice_start(2))
    assert result.stdout.strip() == "(120, 121)"
    with pytest.raises(bench.BenchError):
        bench.spice_start(0)
