"""Tests of the pulling sideband measurement and model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import pulling  # noqa: E402
import veera_measure as measure  # noqa: E402
from budget import loop, pulling as pulling_budget  # noqa: E402

CASES = ROOT / "tests" / "cases"
CARRIER = 797.3e6


def modulated_edges(carrier, stop, tones, drift=0.0, start=0.0):
    """Rising edges of a carrier whose phase carries tones of (frequency, peak rad, phase rad).

    drift adds a slow quadratic wander of the edge times, in seconds at the end.
    """
    edges = []
    count = 0
    while True:
        nominal = start + count / carrier
        if nominal > stop:
            return edges
        phase = sum(swing * math.sin(2 * math.pi * frequency * nominal + angle) for frequency, swing, angle in tones)
        edges.append(nominal - phase / (2 * math.pi * carrier) + drift * ((nominal - start) / (stop - start)) ** 2)
        count += 1


def test_known_phase_modulation_gives_its_sideband():
    for offset, swing in ((5e6, 0.2), (20e6, 0.05), (50e6, 0.02)):
        print(f"{swing} rad at {offset / 1e6:.0f} MHz on the carrier, with a slow drift and a 2.7 MHz tone")
        edges = modulated_edges(CARRIER, 1.5e-6, [(offset, swing, 0.7), (2.73e6, 0.05, 0.2), (100e6, 0.01, 1.0)],
                                drift=30e-12)
        measured = pulling.sideband_dbc(pulling.phase_tone(edges, offset, 0.1e-6, 1.5e-6))
        expected = 20 * math.log10(swing / 2)
        print(f"  measured {measured:.3f} dBc, expected {expected:.3f} dBc")
        assert measured == pytest.approx(expected, abs=0.5)


def test_twice_the_swing_is_six_db_up():
    small = pulling.phase_tone(modulated_edges(CARRIER, 0.5e-6, [(20e6, 0.03, 0.0)]), 20e6, 0.0, 0.5e-6)
    large = pulling.phase_tone(modulated_edges(CARRIER, 0.5e-6, [(20e6, 0.06, 0.0)]), 20e6, 0.0, 0.5e-6)
    print(f"swings {small:.4f} and {large:.4f} rad")
    assert pulling.sideband_dbc(large) - pulling.sideband_dbc(small) == pytest.approx(6.02, abs=0.1)


def test_tone_elsewhere_is_not_read_at_the_offset():
    print("a 0.1 rad tone at 10 MHz beside 0.005 rad at 20 MHz")
    edges = modulated_edges(CARRIER, 1e-6, [(10e6, 0.1, 0.3), (20e6, 0.005, 0.0)])
    assert pulling.phase_tone(edges, 20e6, 0.0, 1e-6) == pytest.approx(0.005, rel=0.05)


def test_window_outside_the_edges_is_ignored():
    print("a large tone before the window must not reach the measurement")
    early = modulated_edges(CARRIER, 0.2e-6, [(20e6, 0.5, 0.0)])
    late = modulated_edges(CARRIER, 1.0e-6, [(20e6, 0.01, 0.0)], start=early[-1] + 1 / CARRIER)
    swing = pulling.phase_tone(early + late, 20e6, 0.25e-6, 1.0e-6)
    assert swing == pytest.approx(0.01, rel=0.05)


def test_largest_difference_in_both_orders():
    pairs = [(-20.0, -21.5), (-32.0, -31.0), (-40.0, -40.2)]
    for order in (pairs, pairs[::-1]):
        print(f"pairs {order}")
        assert pulling.largest_difference_db(order) == pytest.approx(1.5)
    assert pulling.largest_difference_db([(-30.0, -33.0), (-10.0, -9.0)]) == pytest.approx(3.0)
    assert pulling.largest_difference_db([(-33.0, -30.0), (-9.0, -10.0)]) == pytest.approx(3.0)


def test_model_far_from_the_loop_is_the_free_ring():
    print("50 MHz from a 2 MHz loop: the free ring's sideband, half the pair's lock range")
    beat, model = pulling.model_sideband(50e6, 2e6, loop.DESIGN_LOOP)
    assert beat == pytest.approx(math.sqrt(50e6 ** 2 - 2e6 ** 2))
    assert model == pytest.approx(20 * math.log10(1e6 / beat / 2), abs=0.1)


def test_model_follows_adler_and_the_error_transfer():
    for offset in (5e6, 20e6):
        beat, model = pulling.model_sideband(offset, 2e6, loop.DESIGN_LOOP)
        print(f"{offset / 1e6:.0f} MHz: beat {beat / 1e6:.3f} MHz, {model:.2f} dBc")
        assert beat == pytest.approx(pulling_budget.adler_beat_hz(offset, 2e6))
        assert model == pytest.approx(pulling_budget.closed_loop_sideband_dbc(beat, 1e6, loop.DESIGN_LOOP), abs=1e-9)
    assert pulling.model_sideband(5e6, 2e6, loop.DESIGN_LOOP)[1] > pulling.model_sideband(20e6, 2e6, loop.DESIGN_LOOP)[1]


def pwl(edges, vdd, stop, width):
    """A clock waveform that rises through vdd/2 at each edge and falls width later."""
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - 20e-12, edge + 20e-12, edge + width - 20e-12, edge + width + 20e-12]
        values += [0.0, vdd, vdd, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.asarray(times), np.asarray(values)


def write_run(folder, swing, offset, vdd=1.2, stop=0.6e-6, tref0=10e-9, lag=20e-12):
    """A loop run's deck line and waveforms with a known swing on clk_out at the offset."""
    folder.mkdir()
    (folder / "run.sp").write_text(f"* test\n.param tref0={tref0 * 1e9:.4f}n\n")
    output = modulated_edges(CARRIER, stop - 1e-9, [(offset, swing, 0.4)], start=1e-9)
    copy = [count / (CARRIER + offset) for count in range(1, int((stop - 1e-9) * (CARRIER + offset)))]
    reference = [tref0 + count * 10e-9 for count in range(int((stop - tref0) / 10e-9))]
    feedback = [edge + lag for edge in reference]
    waves = {"v(xveera.refd)": pwl(reference, vdd, stop, 1.5e-9), "v(fb)": pwl(feedback, vdd, stop, 2e-9),
             "v(xveera.ckv)": pwl(output, vdd, stop, 0.5e-9), "v(clk_out)": pwl(output, vdd, stop, 0.5e-9),
             "v(ckv_copy)": pwl(copy, vdd, stop, 0.5e-9)}
    grid = np.unique(np.concatenate([times for times, _ in waves.values()]))
    columns = {name: np.interp(grid, times, values) for name, (times, values) in waves.items()}
    columns["v(vctrl)"] = np.full_like(grid, 0.63)
    columns["v(lock)"] = np.where(grid > 50e-9, vdd, 0.0)
    names = pulling.VECTORS
    with (folder / "loop.txt").open("w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row, time in enumerate(grid):
            handle.write(" ".join([f"{time:.9e}"] + [f"{columns[name][row]:.6e}" for name in names]) + "\n")


def test_run_analysis_reads_beat_swing_and_lock(tmp_path):
    print("a written run: 0.03 rad at 20 MHz on clk_out, copy 20 MHz above")
    write_run(tmp_path / "run", 0.03, 20e6)
    result = pulling.analyse(tmp_path / "run", 0.1e-6, 1.2)
    assert result["beat"] == pytest.approx(20e6, rel=0.01)
    assert pulling.sideband_dbc(result["output"]) == pytest.approx(20 * math.log10(0.015), abs=0.5)
    assert result["copy"] < 0.003
    assert result["phase_error"] == pytest.approx(20e-12, abs=1e-12)
    assert result["lock_flag"] == 1


@pytest.mark.parametrize("call", [
    lambda: pulling.phase_tone([], 20e6, 0.0, 1e-6),
    lambda: pulling.phase_tone(modulated_edges(CARRIER, 1e-6, [])[::-1], 20e6, 0.0, 1e-6),
    lambda: pulling.phase_tone([float("nan")] * 40, 20e6, 0.0, 1e-6),
    lambda: pulling.phase_tone(modulated_edges(CARRIER, 1e-6, []), 0.0, 0.0, 1e-6),
    lambda: pulling.phase_tone(modulated_edges(CARRIER, 1e-6, []), float("nan"), 0.0, 1e-6),
    lambda: pulling.phase_tone(modulated_edges(CARRIER, 1e-6, []), 0.5e6, 0.0, 1e-6),
    lambda: pulling.phase_tone(modulated_edges(CARRIER, 1e-6, []), 500e6, 0.0, 1e-6),
    lambda: pulling.phase_tone(["edge"] * 40, 20e6, 0.0, 1e-6),
    lambda: pulling.sideband_dbc(0.0),
    lambda: pulling.sideband_dbc(float("inf")),
    lambda: pulling.largest_difference_db([]),
    lambda: pulling.largest_difference_db([(-20.0, float("nan"))]),
    lambda: pulling.largest_difference_db([(-20.0,)]),
    lambda: pulling.model_sideband(1.5e6, 2e6, loop.DESIGN_LOOP),
    lambda: pulling.model_sideband(20e6, 0.0, loop.DESIGN_LOOP),
    lambda: pulling.model_sideband(20e6, 2e6, {"icp_a": 50e-6}),
    lambda: pulling.analyse(CASES / "pulling_garbled", 0.1e-6, 1.2),
    lambda: pulling.analyse(CASES / "pulling_missing", 0.1e-6, 1.2),
])
def test_missing_or_garbled_input_raises(call):
    with pytest.raises((measure.MeasureError, pulling.PullingError, ValueError, TypeError)):
        call()


def test_run_out_of_lock_raises(tmp_path):
    print("fb 0.5 ns behind refd over the record: not in lock")
    write_run(tmp_path / "run", 0.03, 20e6, lag=0.5e-9)
    with pytest.raises(measure.MeasureError):
        pulling.analyse(tmp_path / "run", 0.1e-6, 1.2)


def test_run_without_its_deck_raises(tmp_path):
    write_run(tmp_path / "run", 0.03, 20e6)
    (tmp_path / "run" / "run.sp").write_text("* no start here\n")
    with pytest.raises(pulling.PullingError):
        pulling.analyse(tmp_path / "run", 0.1e-6, 1.2)
