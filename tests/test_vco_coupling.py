"""Tests of the coupled-ring measurements"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import coupling  # noqa: E402
import veera_measure as measure  # noqa: E402


def adler_edges(f_victim, offset, lock_range, stop, steps=200000, second=0.0):
    """Edges of a victim at f_victim and a copy pulled by Adler's equation.

    The phase difference p of the copy against the victim, in radians,
    follows dp/dt = 2 pi (offset - lock_range (sin p + second sin 2p)).
    """
    step = stop / steps
    victim = [count / f_victim for count in range(1, int(stop * f_victim) + 1)]
    copy = []
    phase = 0.0
    cycles_before = 0.0
    for index in range(steps):
        time = index * step
        phase += 2 * math.pi * (offset - lock_range * (math.sin(phase) + second * math.sin(2 * phase))) * step
        cycles = (time + step) * f_victim + phase / (2 * math.pi)
        if math.floor(cycles) > math.floor(cycles_before):
            share = (math.floor(cycles) - cycles_before) / (cycles - cycles_before)
            copy.append(time + share * step)
        cycles_before = cycles
    return victim, copy


def test_beat_of_free_trains_is_their_difference():
    print("two free-running trains 5 MHz apart")
    victim = [count / 800e6 for count in range(1, 801)]
    copy = [count / 805e6 for count in range(1, 806)]
    beat = coupling.beat_frequency(victim, copy, 0.0, 1e-6)
    assert beat == pytest.approx(5e6, rel=1e-3)


def test_beat_follows_adler():
    print("Adler pulling at 5 MHz offset and 2 MHz lock range")
    victim, copy = adler_edges(800e6, 5e6, 2e6, 1.2e-6)
    beat = coupling.beat_frequency(victim, copy, 0.1e-6, 1.2e-6)
    assert beat == pytest.approx(math.sqrt(5**2 - 2**2) * 1e6, rel=0.01)
    assert coupling.adler_lock_range(5e6, beat) == pytest.approx(2e6, rel=0.03)


def test_beat_sign_of_offset_does_not_matter():
    print("copy slower than the victim")
    victim, copy = adler_edges(800e6, -5e6, 2e6, 1.2e-6)
    beat = coupling.beat_frequency(victim, copy, 0.1e-6, 1.2e-6)
    assert beat == pytest.approx(math.sqrt(5**2 - 2**2) * 1e6, rel=0.01)


def test_locked_trains_have_no_beat():
    print("offset inside the lock range")
    victim, copy = adler_edges(800e6, 1.5e6, 2e6, 1.0e-6)
    assert coupling.beat_frequency(victim, copy, 0.2e-6, 1.0e-6) == 0.0


def test_beat_needs_edges():
    print("missing and garbled edges")
    with pytest.raises(measure.MeasureError):
        coupling.beat_frequency([], [1e-9, 2e-9, 3e-9], 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        coupling.beat_frequency([1e-9, 2e-9, 3e-9, 4e-9], [3e-9, 2e-9, 1e-9], 0.0, 1e-6)


def test_adler_known_answer():
    print("3-4-5 triangle")
    assert coupling.adler_lock_range(5e6, 4e6) == pytest.approx(3e6, rel=1e-12)
    assert coupling.adler_lock_range(5e6, 3e6) == pytest.approx(4e6, rel=1e-12)


def test_adler_rejects_impossible_input():
    print("beat above the offset, zero and not a number")
    for offset, beat in [(4e6, 5e6), (5e6, 0.0), (0.0, 1e6), (float("nan"), 1e6)]:
        with pytest.raises(measure.MeasureError):
            coupling.adler_lock_range(offset, beat)


def test_fit_finds_offset_and_lock_range():
    print("fit at 5 MHz offset and 2 MHz lock range, both signs")
    for offset in (5e6, -5e6):
        victim, copy = adler_edges(800e6, offset, 2e6, 1.2e-6)
        fitted_offset, lock_range = coupling.adler_fit(victim, copy, 0.1e-6, 1.2e-6)
        assert fitted_offset == pytest.approx(offset, rel=0.01)
        assert lock_range == pytest.approx(2e6, rel=0.02)


def test_fit_takes_peak_of_harmonic_coupling():
    print("coupling with a second harmonic")
    victim, copy = adler_edges(800e6, 6e6, 2e6, 1.2e-6, second=0.3)
    _, lock_range = coupling.adler_fit(victim, copy, 0.1e-6, 1.2e-6)
    peak = max(math.sin(x) + 0.3 * math.sin(2 * x) for x in (2 * math.pi * k / 3600 for k in range(3600)))
    assert peak > 1.1
    assert lock_range == pytest.approx(2e6 * peak, rel=0.03)


def test_fit_rejects_locked_rings():
    print("locked rings give no fit")
    victim, copy = adler_edges(800e6, 1.5e6, 2e6, 1.0e-6)
    with pytest.raises(measure.MeasureError):
        coupling.adler_fit(victim, copy, 0.2e-6, 1.0e-6)


def test_fit_rejects_garbled_edges():
    print("empty and reversed edge lists")
    with pytest.raises(measure.MeasureError):
        coupling.adler_fit([], [], 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        coupling.adler_fit([4e-9, 3e-9, 2e-9, 1e-9], [1e-9, 2e-9, 3e-9, 4e-9], 0.0, 1e-6)


def test_interpolate_known_line_both_orders():
    print("offset 300 MHz/V above 0.700 V: 1.8 MHz at 0.706 V")
    points = [(0.704, 1.2e6), (0.710, 3.0e6)]
    assert coupling.interpolate_vctrl(points, 1.8e6) == pytest.approx(0.706, abs=1e-9)
    assert coupling.interpolate_vctrl(list(reversed(points)), 1.8e6) == pytest.approx(0.706, abs=1e-9)


def test_interpolate_takes_the_bracketing_pair():
    print("a bend: the pair around the target sets the answer")
    points = [(0.710, 3.0e6), (0.700, 0.0), (0.704, 1.0e6)]
    assert coupling.interpolate_vctrl(points, 2.0e6) == pytest.approx(0.707, abs=1e-9)
    assert coupling.interpolate_vctrl(points, 0.5e6) == pytest.approx(0.702, abs=1e-9)


def test_interpolate_extrapolates_one_spacing_at_most():
    print("below the points by half a spacing, and by far too much")
    points = [(0.704, 2.0e6), (0.710, 4.0e6)]
    assert coupling.interpolate_vctrl(points, 1.0e6) == pytest.approx(0.701, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        coupling.interpolate_vctrl(points, -10.0e6)


def test_interpolate_rejects_bad_points():
    print("one point, a falling offset, a repeated voltage and not a number")
    for points in ([(0.704, 1e6)], [(0.704, 2e6), (0.710, 1e6)], [(0.704, 1e6), (0.704, 2e6)],
                   [(0.704, float("nan")), (0.710, 2e6)]):
        with pytest.raises(measure.MeasureError):
            coupling.interpolate_vctrl(points, 1.8e6)


def test_slips_of_a_beating_pair():
    print("5 MHz offset, 2 MHz lock range: a beat of 4.58 MHz slips 4 whole cycles in 1 us, either sign")
    for offset in (5e6, -5e6):
        victim, copy = adler_edges(800e6, offset, 2e6, 1.2e-6)
        slips, span = coupling.slipped_cycles(victim, copy, 0.1e-6, 1.1e-6)
        assert span == pytest.approx(math.sqrt(21) * 1e6 * 1e-6, abs=0.35)
        assert slips == 4


def test_locked_pair_slips_nothing():
    print("1.8 MHz offset inside a 2 MHz lock range")
    victim, copy = adler_edges(800e6, 1.8e6, 2e6, 2.0e-6)
    slips, span = coupling.slipped_cycles(victim, copy, 0.5e-6, 2.0e-6)
    assert slips == 0
    assert span < 0.1


def test_slips_need_edges():
    print("no edges in the window")
    with pytest.raises(measure.MeasureError):
        coupling.slipped_cycles([1e-9, 2e-9], [1e-9, 2e-9, 3e-9], 0.0, 1e-6)


def fake_rings(lock_range, curvature, runs):
    """A stand-in for run_rings: rings on a bent tuning line, coupled pairs by Adler's equation."""
    def frequency(vctrl):
        return 797e6 + 250e6 * (vctrl - 0.625) + curvature * (vctrl - 0.625) ** 2

    def run(label, stop, environment, rings=None, coupled=True, minutes=None):
        runs.append((label, coupled, [vctrl for _, vctrl, _ in rings]))
        if coupled:
            (_, victim_v, _), (_, copy_v, _) = rings
            offset = frequency(copy_v) - frequency(victim_v)
            victim, copy = adler_edges(frequency(victim_v), offset, lock_range, stop, steps=100000)
            return {"victim": victim, "copy": copy}
        (name, vctrl, enable), = rings
        step = 1 / frequency(vctrl)
        return {name: [enable + count * step for count in range(1, int((stop - enable) / step))]}
    return run


def test_pair_lands_on_its_offset_and_locks(monkeypatch):
    print("bent tuning line: the first try misses by 0.16 MHz, the second lands within 20 kHz and locks")
    runs = []
    monkeypatch.setattr(coupling, "run_rings", fake_rings(2e6, 3e9, runs))
    f_victim = coupling.free_frequency({}, "pair_free_victim", 0.625, coupling.ENABLE_AT)
    pair = coupling.pair_run({}, 6.25e6, f_victim)
    assert abs(pair["offset"] - 1.8e6) <= coupling.PAIR_TOLERANCE_HZ
    assert pair["slips"] == 0
    assert sorted(label for label, _, _ in runs) == ["pair1", "pair2", "pair_free_copy1", "pair_free_copy2",
                                                     "pair_free_victim"]
    assert pair["vctrl"] == pytest.approx(0.63162, abs=2e-5)


def test_pair_short_of_lock_range_slips(monkeypatch):
    print("a 1.5 MHz lock range lets the 1.8 MHz pair slip")
    runs = []
    monkeypatch.setattr(coupling, "run_rings", fake_rings(1.5e6, 0.0, runs))
    pair = coupling.pair_run({}, 6.25e6, 797e6)
    assert pair["slips"] >= 1
    assert len(runs) == 2


def test_pair_fails_on_a_falling_tuning_line(monkeypatch):
    print("a copy that slows as VCTRL rises can't be interpolated")
    runs = []
    monkeypatch.setattr(coupling, "run_rings", fake_rings(2e6, -6e11, runs))
    with pytest.raises(measure.MeasureError):
        coupling.pair_run({}, 6.25e6, 797e6)
