"""Tests of the waveform measurements"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_measure as measure  # noqa: E402

VDD = 1.2


def square(times, period, delay, high=0.5):
    """Square wave with 50 ps linear edges."""
    edge = 50e-12
    values = []
    for time in times:
        phase = (time - delay) % period
        if time < delay:
            values.append(0.0)
        elif phase < edge:
            values.append(VDD * phase / edge)
        elif phase < high * period:
            values.append(VDD)
        elif phase < high * period + edge:
            values.append(VDD * (1 - (phase - high * period) / edge))
        else:
            values.append(0.0)
    return values


def write_wrdata(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_edges_of_known_square():
    print("edges of a 797.3 MHz square wave")
    times = [index * 5e-12 for index in range(40000)]
    period = 1 / 797.3e6
    values = square(times, period, 0.3e-9)
    edges = measure.rising_edges(times, values, VDD / 2, 0.1)
    assert edges[0] == pytest.approx(0.3e-9 + 25e-12, abs=1e-13)
    assert edges[1] - edges[0] == pytest.approx(period, rel=1e-6)


def test_frequency_error_catches_factor_of_two():
    print("frequency error of a square wave 200 ppm fast, and of half its frequency")
    times = [index * 5e-12 for index in range(100000)]
    target = 797.3e6
    fast = square(times, 1 / (target * 1.0002), 0.1e-9)
    edges = measure.rising_edges(times, fast, VDD / 2, 0.1)
    assert measure.frequency_error_ppm(edges, target, 0, times[-1]) == pytest.approx(200, abs=2)
    half = square(times, 2 / target, 0.1e-9)
    edges = measure.rising_edges(times, half, VDD / 2, 0.1)
    assert measure.frequency_error_ppm(edges, target, 0, times[-1]) == pytest.approx(-5e5, rel=1e-3)


def test_falling_edges_are_not_taken():
    print("an inverted wave gives its edges half a period later")
    times = [index * 5e-12 for index in range(4000)]
    period = 4e-9
    values = [VDD - value for value in square(times, period, 1e-9)]
    edges = measure.rising_edges(times, values, VDD / 2, 0.1)
    assert edges[0] == pytest.approx(1e-9 + period / 2 + 25e-12, abs=1e-13)


def test_glitch_inside_hysteresis_is_one_edge():
    print("a ripple around the threshold counts once")
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 0.7, 0.58, 0.65, 1.2, 0, 1.2]
    edges = measure.rising_edges(times, values, 0.6, 0.1)
    assert len(edges) == 2


def test_phase_error_sign_and_size():
    print("phase error: feedback 40 ps late is +40 ps, 30 ps early is -30 ps")
    period = 10e-9
    reference = [index * period for index in range(1, 21)]
    late = [edge + 40e-12 for edge in reference]
    pairs = measure.phase_errors(reference, late, period)
    assert all(error == pytest.approx(40e-12) for _, error in pairs)
    early = [edge - 30e-12 for edge in reference]
    pairs = measure.phase_errors(reference, early, period)
    assert all(error == pytest.approx(-30e-12) for _, error in pairs)


def test_worst_phase_error_in_both_orders():
    print("the worst phase error is found whichever side it is on and wherever it stands")
    period = 10e-9
    reference = [index * period for index in range(1, 21)]
    offsets = [5e-12] * 20
    offsets[-3] = -70e-12
    offsets[-7] = 20e-12
    feedback = [edge + offset for edge, offset in zip(reference, offsets)]
    pairs = measure.phase_errors(reference, feedback, period)
    assert measure.worst_phase_error(pairs, 10, reference) == pytest.approx(70e-12)
    offsets[-3], offsets[-7] = offsets[-7], offsets[-3]
    feedback = [edge + offset for edge, offset in zip(reference, offsets)]
    pairs = measure.phase_errors(reference, feedback, period)
    assert measure.worst_phase_error(pairs, 10, reference) == pytest.approx(70e-12)


def test_missing_feedback_edge_fails():
    print("a slipped cycle in the last ten edges fails")
    period = 10e-9
    reference = [index * period for index in range(1, 21)]
    feedback = [edge + 10e-12 for index, edge in enumerate(reference) if index != 15]
    pairs = measure.phase_errors(reference, feedback, period)
    with pytest.raises(measure.MeasureError):
        measure.worst_phase_error(pairs, 10, reference)


def test_final_level():
    print("lock flag read at the end")
    times = [0, 1, 2, 3]
    assert measure.final_level(times, [0, 0, 1.2, 1.2], 0.6, 2) == 1
    assert measure.final_level(times, [0, 1.2, 1.2, 0.1], 0.6, 2) == 0


def test_read_wrdata_round_trip(tmp_path):
    print("waveform file round trip")
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": [0, 1e-9, 2e-9], "v(fb)": [0, 1.2, 0], "v(refd)": [1.2, 0, 1.2]})
    data = measure.read_wrdata(path, ["v(fb)", "v(refd)"])
    assert data["v(fb)"] == [0, 1.2, 0]


def test_missing_waveform_file_fails(tmp_path):
    print("a missing waveform file fails")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(fb)"])


def test_garbled_waveform_file_fails(tmp_path):
    print("a garbled waveform file fails")
    path = tmp_path / "wave.txt"
    path.write_text("time v(fb)\n0 0\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(fb)"])
    path.write_text("time v(fb)\n0 0\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(fb)"])
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(fb)"])


def test_time_running_backwards_fails(tmp_path):
    print("a waveform file whose time runs backwards fails, a repeated time point does not")
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": [0, 2e-9, 2e-9, 3e-9], "v(fb)": [0, 1.2, 1.2, 0]})
    assert len(measure.read_wrdata(path, ["v(fb)"])["time"]) == 4
    write_wrdata(path, {"time": [0, 2e-9, 1e-9], "v(fb)": [0, 1.2, 0]})
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(fb)"])


def test_missing_vector_fails(tmp_path):
    print("a waveform file without the asked vector fails")
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": [0, 1e-9], "v(fb)": [0, 1.2]})
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(refd)"])


def test_too_few_edges_fail():
    print("a frequency from two edges fails")
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1e-9, 2e-9], 0, 1)
    assert not math.isnan(measure.mean_frequency([1e-9, 2e-9, 3e-9], 0, 1))


def test_cycle_counts_of_a_known_pattern():
    print("ckv edges counted in each fb period, 7 then 8 then 8")
    period = 1.254e-9
    pattern = [7, 8, 8]
    fast = [index * period for index in range(1, 40)]
    slow = [0.2e-9]
    position = 0
    for modulus in pattern:
        position += modulus
        slow.append(position * period + 0.2e-9)
    assert measure.cycle_counts(fast, slow) == pattern


def test_cycle_counts_need_two_slow_edges():
    print("a single fb edge gives no count")
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts([1e-9, 2e-9], [1.5e-9])


def test_bus_value_msb_first():
    print("bus 1000 reads 8 and 0001 reads 1")
    times = [0, 1e-9]
    high, low = [1.2, 1.2], [0.0, 0.0]
    assert measure.bus_value(times, [high, low, low, low], 0.6, 0.5e-9) == 8
    assert measure.bus_value(times, [low, low, low, high], 0.6, 0.5e-9) == 1


def test_value_at_interpolates_and_refuses_outside():
    print("a value between samples is interpolated, one outside the run fails")
    times = [0, 1e-9, 2e-9]
    values = [0.0, 1.0, 3.0]
    assert measure.value_at(times, values, 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.value_at(times, values, 3e-9)


def test_frequency_from_integrated_phase():
    print("a phase ramp 150 ppm fast reads +150 ppm, one of half the rate reads -500000 ppm")
    target = 797.3e6
    times = [index * 1e-9 for index in range(1201)]
    fast = [target * 1.00015 * time for time in times]
    assert measure.phase_frequency_error_ppm(times, fast, target, 0.7e-6, 1.2e-6) == pytest.approx(150, abs=1e-3)
    half = [target / 2 * time for time in times]
    assert measure.phase_frequency_error_ppm(times, half, target, 0.7e-6, 1.2e-6) == pytest.approx(-5e5, rel=1e-6)


def test_frequency_from_phase_reads_only_its_window():
    print("a frequency step before the window is not seen, one inside it is")
    target = 800e6
    times = [index * 1e-9 for index in range(1001)]
    phase, total = [], 0.0
    for index in range(len(times)):
        if index:
            total += (target if index <= 500 else target * 1.001) * 1e-9
        phase.append(total)
    assert measure.phase_frequency_error_ppm(times, phase, target, 0.6e-6, 1.0e-6) == pytest.approx(1000, rel=1e-6)
    assert measure.phase_frequency_error_ppm(times, phase, target, 0.0, 0.5e-6) == pytest.approx(0, abs=1e-6)


def test_frequency_from_phase_refuses_bad_input():
    print("a phase that runs backwards, an empty window or short vectors fail")
    times = [0, 1e-9, 2e-9, 3e-9]
    with pytest.raises(measure.MeasureError):
        measure.phase_frequency_error_ppm(times, [0, 0.8, 0.5, 2.4], 800e6, 0, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_frequency_error_ppm(times, [0, 0.8, 1.6, 2.4], 800e6, 2e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_frequency_error_ppm(times, [0, 0.8], 800e6, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_frequency_error_ppm(times, [0, 0.8, 1.6, 2.4], 800e6, 0, 5e-9)


def test_mean_of_a_pulse_train():
    print("supply current: 1 mA for a quarter of each 10 ns cycle averages 0.25 mA")
    times, values = [], []
    for cycle in range(6):
        start = cycle * 10e-9
        for time, value in [(0, 0), (1e-12, 1e-3), (2.5e-9, 1e-3), (2.5e-9 + 1e-12, 0)]:
            times.append(start + time)
            values.append(value)
    times.append(60e-9)
    values.append(0)
    assert measure.mean_value(times, values, 0, 40e-9) == pytest.approx(0.25e-3, rel=1e-3)
    assert measure.mean_value(times, values, 1e-9, 2e-9) == pytest.approx(1e-3)
    assert measure.mean_value(times, values, 5e-9, 9e-9) == pytest.approx(0, abs=1e-12)


def test_mean_interpolates_the_window_ends():
    print("the mean of a ramp from 0 to 1 over its middle half is 0.5, and a slope up or down gives 0.25 or 0.75")
    times = [0, 1.0]
    assert measure.mean_value(times, [0, 1], 0.25, 0.75) == pytest.approx(0.5)
    assert measure.mean_value(times, [0, 1], 0.0, 0.5) == pytest.approx(0.25)
    assert measure.mean_value(times, [1, 0], 0.0, 0.5) == pytest.approx(0.75)


def test_mean_refuses_bad_window():
    print("a window outside the run, a reversed window or short vectors fail")
    times = [0, 1e-9, 2e-9]
    values = [1.0, 1.0, 1.0]
    with pytest.raises(measure.MeasureError):
        measure.mean_value(times, values, 0, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_value(times, values, 2e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_value(times, [1.0], 0, 1e-9)


def test_step_error_of_known_responses():
    print("model and loop 0.1 ns apart at one cycle of a 0.5 ns step give 20 percent, wherever that cycle is")
    loop = [0.5e-9 * 0.8 ** cycle for cycle in range(30)]
    model = list(loop)
    model[4] += 0.1e-9
    model[20] -= 0.04e-9
    assert measure.step_error_pct(model, loop, 0.5e-9, 30) == pytest.approx(20)
    assert measure.step_error_pct(loop, model, 0.5e-9, 30) == pytest.approx(20)
    model = list(loop)
    model[4] -= 0.04e-9
    model[20] += 0.1e-9
    assert measure.step_error_pct(model, loop, 0.5e-9, 30) == pytest.approx(20)


def test_step_error_reads_only_the_first_cycles():
    print("a difference after the compared cycles is not counted")
    loop = [0.0] * 40
    model = [0.0] * 40
    model[35] = 0.25e-9
    assert measure.step_error_pct(model, loop, 0.5e-9, 30) == 0
    assert measure.step_error_pct(model, loop, 0.5e-9, 36) == pytest.approx(50)


def test_step_error_refuses_short_or_bad_input():
    print("too few cycles, a zero step or a missing value fail")
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([0.0] * 29, [0.0] * 30, 0.5e-9, 30)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([0.0] * 30, [0.0] * 30, 0.0, 30)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([float("nan")] + [0.0] * 29, [0.0] * 30, 0.5e-9, 30)
