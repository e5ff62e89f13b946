"""Model bench fits"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_model as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def parabola(x):
    return 500e6 + 250e6 * (x - 0.57) - 40e6 * (x - 0.57) ** 2


def ring_points(base_ns, step_ns):
    """Oscillator points whose period grows by step_ns for every band code."""
    points = {}
    for volts in bench.VCTRL_POINTS:
        speed = 1 + 0.3 * (volts - 0.57)
        for band in (0,) + bench.BAND_BITS:
            points[(band, volts)] = speed / ((base_ns + step_ns * band) * 1e-9)
    return points


def filter_points(resistance, c1, c2):
    points = []
    for exponent in range(4, 9):
        for mantissa in (1.0, 3.16):
            frequency = mantissa * 10 ** exponent
            s = 2j * math.pi * frequency
            points.append((frequency, 1 / (s * c2 + s * c1 / (1 + s * resistance * c1))))
    return points


# oscillator
def test_quadratic_known_parabola():
    print("fitting a known parabola")
    points = [(x, parabola(x)) for x in (0.30, 0.57, 0.84)]
    center, slope, curve = bench.quadratic(points, 0.57)
    assert center == pytest.approx(500e6)
    assert slope == pytest.approx(250e6)
    assert curve == pytest.approx(-40e6)


def test_quadratic_order_does_not_matter():
    forward = bench.quadratic([(x, parabola(x)) for x in (0.30, 0.57, 0.84)], 0.57)
    backward = bench.quadratic([(x, parabola(x)) for x in (0.84, 0.30, 0.57)], 0.57)
    assert forward == pytest.approx(backward)


def test_quadratic_rejects_bad_points():
    with pytest.raises(bench.FitError):
        bench.quadratic([(0.3, 1.0), (0.3, 2.0), (0.8, 3.0)], 0.57)
    with pytest.raises(bench.FitError):
        bench.quadratic([(0.3, 1.0), (0.8, 3.0)], 0.57)


def test_vco_table_composes_band_periods():
    print("composing bands from single-bit bands")
    table = bench.vco_table(ring_points(1.0, 0.07))
    expected = 1 / ((1.0 + 0.07 * 21) * 1e-9)
    assert bench.band_frequency(table, 21, 0.57) == pytest.approx(expected, rel=1e-9)
    assert bench.band_frequency(table, 0, 0.84) > bench.band_frequency(table, 0, 0.30)
    assert bench.band_frequency(table, 31, 0.57) < bench.band_frequency(table, 30, 0.57)


def test_vco_table_needs_every_bit():
    points = ring_points(1.0, 0.07)
    del points[(8, 0.57)]
    with pytest.raises(bench.FitError):
        bench.vco_table(points)


def test_choose_band_and_vctrl():
    table = bench.vco_table(ring_points(1.0, 0.07))
    band, volts = bench.choose_band(table, 700e6)
    assert bench.band_frequency(table, band, volts) == pytest.approx(700e6, rel=1e-9)
    assert abs(volts - 0.57) < 0.2
    with pytest.raises(bench.FitError):
        bench.choose_band(table, 5e9)


def test_serving_points_cover_the_range():
    table = bench.vco_table(ring_points(1.0, 0.07))
    points = bench.serving_points(table)
    assert min(frequency for _, _, frequency in points) == pytest.approx(400e6)
    assert max(frequency for _, _, frequency in points) == pytest.approx(800e6)


# DTC
def test_paired_delays():
    assert bench.paired_delays([1.0, 11.0], [1.5, 12.25, 13.0]) == pytest.approx([0.5, 1.25])
    with pytest.raises(bench.FitError):
        bench.paired_delays([1.0, 11.0], [1.5])


def test_dtc_curve_linear():
    print("composing a linear DTC curve")
    lsb = 13e-12
    delays = {code: 1e-9 + lsb * code for code in bench.DTC_CODES}
    curve = bench.dtc_curve(delays)
    assert curve[0] == pytest.approx(1e-9)
    assert curve[200] == pytest.approx(1e-9 + 200 * lsb)
    assert bench.dtc_slope(curve, 1.25e-9) == pytest.approx(lsb)
    half = bench.dtc_curve({code: 1e-9 + lsb / 2 * code for code in bench.DTC_CODES})
    assert bench.dtc_slope(half, 1.25e-9) == pytest.approx(lsb / 2)


def test_dtc_curve_keeps_fine_coarse_mismatch():
    # fine steps 10% short of the coarse step
    delays = {code: 1e-9 + 13e-12 * 16 * (code // 16) + 11.7e-12 * (code % 16) for code in bench.DTC_CODES}
    curve = bench.dtc_curve(delays)
    assert curve[16] - curve[15] == pytest.approx(13e-12 * 16 - 11.7e-12 * 15)


def test_curve_steps_linear_and_worst_in_both_orders():
    lsb = 13e-12
    linear = {code: 1e-9 + lsb * code for code in bench.CURVE_CODES}
    steps, spans = bench.curve_steps(linear)
    print(f"linear: steps {[round(value * 1e12, 1) for value in steps]} ps, spans {spans}")
    assert len(steps) == 15
    assert all(value == pytest.approx(16 * lsb) for value in steps)
    assert spans == pytest.approx({0: 1.0, 8: 1.0, 15: 1.0})

    # a long step early or late is found either way
    for tap in (3, 12):
        bumped = {code: delay + (20e-12 if code >= 16 * tap else 0.0) for code, delay in linear.items()}
        steps = bench.curve_steps(bumped)[0]
        assert max(steps) == pytest.approx(16 * lsb + 20e-12)
        assert steps.index(max(steps)) == tap - 1

    # fine codes at half weight on tap 8 give half its span, and 1.25 on tap 15
    half = dict(linear)
    half[129], half[143] = linear[128] + lsb / 2, linear[128] + 15 * lsb / 2
    half[241], half[255] = linear[240] + 1.25 * lsb, linear[240] + 1.25 * 15 * lsb
    spans = bench.curve_steps(half)[1]
    assert spans == pytest.approx({0: 1.0, 8: 0.5, 15: 1.25})


def test_curve_steps_rejects_missing_code_or_falling_tap():
    delays = {code: 1e-9 + 13e-12 * code for code in bench.CURVE_CODES}
    short = dict(delays)
    del short[143]
    with pytest.raises(bench.FitError):
        bench.curve_steps(short)
    swapped = dict(delays)
    swapped[16 * 5], swapped[16 * 6] = delays[16 * 6], delays[16 * 5]
    with pytest.raises(bench.FitError):
        bench.curve_steps(swapped)


def test_dtc_curve_rejects_missing_or_falling():
    delays = {code: 1e-9 + 13e-12 * code for code in bench.DTC_CODES}
    short = dict(delays)
    del short[128]
    with pytest.raises(bench.FitError):
        bench.dtc_curve(short)
    falling = dict(delays)
    falling[128] = falling[32]
    with pytest.raises(bench.FitError):
        bench.dtc_curve(falling)
    swapped = dict(delays)
    swapped[4], swapped[0] = swapped[0], swapped[4]
    with pytest.raises(bench.FitError):
        bench.dtc_curve(swapped)


def test_fine_bits_come_from_the_nearest_measured_tap():
    assert [bench.fine_tap(tap) for tap in range(16)] == [0] * 5 + [8] * 7 + [15] * 4


def test_dtc_curve_measures_every_tap_and_interpolates_nothing():
    # a different fine LSB on each measured tap, and one long coarse step into tap 9
    fine_lsb = {0: 10e-12, 8: 12e-12, 15: 14e-12}
    coarse = [1e-9 + 200e-12 * tap + (35e-12 if tap >= 9 else 0.0) for tap in range(16)]
    delays = {}
    for code in bench.DTC_CODES:
        tap, fine = divmod(code, 16)
        delays[code] = coarse[tap] + (fine_lsb[tap] * fine if fine else 0.0)
    curve = bench.dtc_curve(delays)
    assert curve[144] - curve[128] == pytest.approx(235e-12)
    assert curve[160] - curve[144] == pytest.approx(200e-12)
    assert curve[16 * 4 + 3] - curve[64] == pytest.approx(30e-12)
    assert curve[16 * 5 + 3] - curve[80] == pytest.approx(36e-12)
    assert curve[16 * 11 + 15] - curve[176] == pytest.approx(180e-12)
    assert curve[16 * 12 + 1] - curve[192] == pytest.approx(14e-12)
    assert curve[255] - curve[240] == pytest.approx(15 * 14e-12)


def test_dtc_curve_rejects_a_dead_fine_bit_on_any_measured_tap():
    delays = {code: 1e-9 + 13e-12 * code for code in bench.DTC_CODES}
    for tap in bench.DTC_FINE_TAPS:
        dead = dict(delays)
        dead[16 * tap + 4] = dead[16 * tap]
        with pytest.raises(bench.FitError):
            bench.dtc_curve(dead)


def test_held_schedule_reads_the_last_cycle_of_each_code():
    # one lead-in cycle at the first code, then each code held three cycles
    params, cycles, reads = bench.dtc_schedule((16, 255, 3), 3, 1.2)
    assert cycles == 10 and reads == [3, 6, 9]
    assert params["TSTOP"] == "100n"
    # bit 0 of 16, 255 and 3: low, then high from 2 ns before cycle 4, and no change inside a hold
    assert params["PWL0"] == "0 0.0 8.00n 0.0 8.05n 0.0 38.00n 0.0 38.05n 1.2 68.00n 1.2 68.05n 1.2"
    assert params["PWL4"] == "0 1.2 8.00n 1.2 8.05n 1.2 38.00n 1.2 38.05n 1.2 68.00n 1.2 68.05n 0.0"

    # held two cycles, as the fit holds them: the first code's read follows two cycles at it
    params, cycles, reads = bench.dtc_schedule((16, 255), 2, 1.2)
    assert cycles == 5 and reads == [2, 4]
    assert params["PWL4"] == "0 1.2 8.00n 1.2 8.05n 1.2 28.00n 1.2 28.05n 1.2"
    assert params["PWL0"] == "0 0.0 8.00n 0.0 8.05n 0.0 28.00n 0.0 28.05n 1.2"

    # a single cycle a code starts from one cycle at code 0
    params, cycles, reads = bench.dtc_schedule((16, 255), 1, 1.2)
    assert cycles == 3 and reads == [1, 2]
    assert params["PWL4"] == "0 0.0 8.00n 0.0 8.05n 1.2 18.00n 1.2 18.05n 1.2"


def test_held_schedule_refuses_bad_input():
    for codes, hold in (((16,), 0), ((), 3), ((256,), 3), ((-1,), 3)):
        with pytest.raises(bench.FitError):
            bench.dtc_schedule(codes, hold, 1.2)


def test_fit_runs_hold_every_code_once():
    runs = bench.dtc_fit_runs()
    assert len(runs) == bench.DTC_FIT_RUNS
    assert sorted(code for run in runs for code in run) == sorted(bench.DTC_CODES)
    assert len(bench.DTC_CODES) == 28
    assert [len(run) for run in runs] == [4] * 7


class HeldCorner:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder


def square_waves(path, cycles, delay_of_cycle, refbuf_delay=80e-12, step=5e-12):
    """ref, ref_buf and refd as 0/1.2 V squares, refd delayed from ref_buf by delay_of_cycle(cycle)."""
    def level(time, edges, width=4e-9):
        return 1.2 if any(edge <= time < edge + width for edge in edges) else 0.0

    ref = [cycle * 10e-9 + 1e-10 for cycle in range(cycles)]
    ref_buf = [edge + refbuf_delay for edge in ref]
    refd = [edge + delay_of_cycle(cycle) for cycle, edge in enumerate(ref_buf)]
    lines = ["time v(ref) v(ref_buf) v(refd)"]
    for index in range(int(cycles * 10e-9 / step) + 200):
        time = index * step
        lines.append(f"{time:.6e} {level(time, ref)} {level(time, ref_buf)} {level(time, refd)}")
    path.write_text("\n".join(lines) + "\n")


def test_held_fit_reads_the_settled_edge_not_the_first(tmp_path):
    codes = (16, 255)
    steady = {16: 1.0e-9, 255: 4.0e-9}

    # a lead-in cycle at 16, two at 16 and two at 255: the first cycle after the
    # start or a change reads 40 ps late, and the start still moves the second by 10 ps
    def delay_of_cycle(cycle):
        code = 16 if cycle < 3 else 255
        return steady[code] + {0: 40e-12, 1: 10e-12, 3: 40e-12}.get(cycle, 0.0)

    def spice(corner, deck, params, label, minutes):
        folder = tmp_path / label
        folder.mkdir()
        square_waves(folder / "dtc.txt", 5, delay_of_cycle)
        return folder, {}

    delays, refbuf = bench.dtc_delays(HeldCorner(tmp_path), codes, spice, "held", 2)
    assert delays[16] == pytest.approx(1.0e-9, abs=6e-12)
    assert delays[255] == pytest.approx(4.0e-9, abs=6e-12)
    assert refbuf == pytest.approx(80e-12, abs=6e-12)


def test_held_fit_fails_on_missing_or_short_waves(tmp_path):
    def short(corner, deck, params, label, minutes):
        folder = tmp_path / label
        folder.mkdir()
        square_waves(folder / "dtc.txt", 4, lambda cycle: 1e-9)
        return folder, {}

    def missing(corner, deck, params, label, minutes):
        folder = tmp_path / label
        folder.mkdir()
        return folder, {}

    with pytest.raises(bench.FitError):
        bench.dtc_delays(HeldCorner(tmp_path), (16, 255), short, "short", 3)
    with pytest.raises(bench.measure.MeasureError):
        bench.dtc_delays(HeldCorner(tmp_path), (16, 255), missing, "missing", 3)


def test_dtc_curve_keeps_a_long_fine_range():
    # fine range 2% longer than a coarse step, as measured at 125 C
    delays = {code: 1e-9 + 13e-12 * 16 * (code // 16) + 14.2e-12 * (code % 16) for code in bench.DTC_CODES}
    curve = bench.dtc_curve(delays)
    assert curve[16] < curve[15]
    assert curve[17] - curve[16] == pytest.approx(14.2e-12)


# filter
def test_filter_fit_known_values():
    print("fitting a known filter")
    resistance, c1, c2 = bench.filter_fit(filter_points(9e3, 36e-12, 2.4e-12))
    assert resistance == pytest.approx(9e3, rel=1e-3)
    assert c1 == pytest.approx(36e-12, rel=1e-3)
    assert c2 == pytest.approx(2.4e-12, rel=1e-3)


def test_filter_fit_sees_a_short_resistor():
    resistance, _, _ = bench.filter_fit(filter_points(2.25e3, 36e-12, 2.4e-12))
    assert resistance == pytest.approx(2.25e3, rel=1e-3)


def test_filter_fit_rejects_bad_data():
    with pytest.raises(bench.FitError):
        bench.filter_fit(filter_points(9e3, 36e-12, 2.4e-12)[:3])
    inductive = [(frequency, complex(10.0, 2 * math.pi * frequency * 1e-6))
                 for frequency in (1e4, 1e5, 1e6, 1e7)]
    with pytest.raises(bench.FitError):
        bench.filter_fit(inductive)


# sampler
def test_window_edges_both_orders():
    samples = [(0.3e-9, True), (0.5e-9, False), (-0.35e-9, True), (-0.45e-9, False), (0.4e-9, True)]
    lead, lag = bench.window_edges(samples)
    assert lead == pytest.approx(0.45e-9)
    assert lag == pytest.approx(0.40e-9)
    assert bench.window_edges(list(reversed(samples))) == pytest.approx((lead, lag))


def test_window_edges_needs_both_sides():
    with pytest.raises(bench.FitError):
        bench.window_edges([(0.3e-9, True), (0.5e-9, False), (-0.3e-9, True)])
    with pytest.raises(bench.FitError):
        bench.window_edges([(0.3e-9, False), (0.5e-9, True), (-0.3e-9, True), (-0.5e-9, False)])


def test_sign_offset():
    assert bench.sign_offset([(2e-11, True), (-2e-11, False)]) == 0.0
    assert bench.sign_offset([(2e-11, False), (5e-11, True), (-2e-11, False)]) == pytest.approx(2e-11)
    assert bench.sign_offset([(-2e-11, True), (2e-11, True), (-5e-11, False)]) == pytest.approx(-2e-11)


# results
def test_gain_error_and_worst():
    assert bench.gain_error_pct([101.0, 101.0], 100.0) == pytest.approx(1.0)
    assert bench.gain_error_pct([98.0], 100.0) == pytest.approx(-2.0)
    assert bench.worst_magnitude([0.2, -0.7, 0.5]) == -0.7
    assert bench.worst_magnitude([-0.7, 0.2, 0.9]) == 0.9
    with pytest.raises(bench.FitError):
        bench.gain_error_pct([], 100.0)
    with pytest.raises(bench.FitError):
        bench.worst_magnitude([])


def test_log_values_and_garbled_log():
    rows = bench.log_values(CASES / "model_fit.log", "lf_point", 3)
    assert rows[0] == [10000.0, 8162.33, -412209.0]
    with pytest.raises(bench.FitError):
        bench.log_values(CASES / "model_garbled.log", "lf_point", 3)
    with pytest.raises(bench.FitError):
        bench.log_values(CASES / "model_fit.log", "vco_point", 3)


def test_read_params_rejects_garbled(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("# header\ncp_up_a fifty\n")
    with pytest.raises(bench.FitError):
        bench.read_params(path)
    path.write_text("cp_up_a 5e-5\n")
    assert bench.read_params(path) == {"cp_up_a": 5e-5}


# settling
TARGET = 797.3e6


def output_compares(ppm_of, count=400, lock_from=0, saw_ps=0.0, saw_period=13, target=TARGET):
    """Comparisons of an output that runs ppm_of(index) off target, fb's edge moved by a sawtooth of saw_ps.

    Each comparison keeps the time of the last output edge before it and the
    output's count up to that edge, as the system testbench logs them.
    """
    compares = []
    phase, time = 0.0, 1e-6
    for index in range(count):
        frequency = target * (1 + ppm_of(index) * 1e-6)
        cycles = math.floor(phase)
        edge = time - (phase - cycles) / frequency + saw_ps * 1e-12 * (index % saw_period) / saw_period
        compares.append((time + 2e-9, 0.0, 1 if index >= lock_from else 0, edge, cycles))
        phase += frequency * 10e-9
        time += 10e-9
    return compares


def test_output_ppm_reads_an_offset_with_its_sign():
    for ppm in (150.0, -150.0, 40.0):
        assert bench.output_ppm(output_compares(lambda index: ppm, count=65), TARGET) == pytest.approx(ppm, abs=0.01)
    with pytest.raises(bench.FitError):
        bench.output_ppm(output_compares(lambda index: 0.0, count=65), 0.0)
    with pytest.raises(bench.FitError):
        bench.output_ppm(output_compares(lambda index: 0.0, count=1), TARGET)


def test_settling_under_the_converter_sawtooth():
    print("150 ppm under a 50 ps sawtooth reads 150 ppm and never settles; 50 ppm under it settles at once")
    # a two-point slope over the window would read up to 78 ppm off; the fitted one stays within 16
    fast = output_compares(lambda index: 150.0, saw_ps=50.0)
    for first in range(0, len(fast) - 64, 7):
        assert bench.output_ppm(fast[first:first + 65], TARGET) == pytest.approx(150.0, abs=16.0)
    with pytest.raises(bench.NotSettledError):
        bench.settle_time(1e-6, fast, TARGET)
    near = output_compares(lambda index: 50.0, saw_ps=50.0)
    for first in range(0, len(near) - 64, 7):
        assert bench.output_ppm(near[first:first + 65], TARGET) == pytest.approx(50.0, abs=16.0)
    assert bench.settle_time(1e-6, near, TARGET) == pytest.approx(near[64][0] - 1e-6)


def test_settle_time_after_a_step_and_a_late_lock():
    start = 1e-6
    step = output_compares(lambda index: 1000.0 if index < 100 else 0.0)
    settled = bench.settle_time(start, step, TARGET)
    # the window reads under 100 ppm only once nearly all of it lies after the step
    assert 100 * 10e-9 < settled <= (100 + 64) * 10e-9 + 2e-9
    falling = bench.settle_time(start, output_compares(lambda index: -1000.0 if index < 100 else 0.0), TARGET)
    assert falling == pytest.approx(settled)
    late = bench.settle_time(start, output_compares(lambda index: 0.0, count=500, lock_from=250), TARGET)
    assert late == pytest.approx(250 * 10e-9 + 2e-9, abs=1e-12)


def test_settle_time_rejects_unsettled_or_short():
    with pytest.raises(bench.NotSettledError):
        bench.settle_time(1e-6, output_compares(lambda index: 1000.0 if index < 390 else 0.0), TARGET)

    # a short or garbled record is an error of its own, never a loop that did not settle
    with pytest.raises(bench.FitError) as short:
        bench.settle_time(1e-6, output_compares(lambda index: 0.0, count=100), TARGET)
    assert not isinstance(short.value, bench.NotSettledError)
    backwards = output_compares(lambda index: 0.0)
    backwards[50] = (0.0,) + backwards[50][1:]
    with pytest.raises(bench.FitError) as garbled:
        bench.settle_time(1e-6, backwards, TARGET)
    assert not isinstance(garbled.value, bench.NotSettledError)


def test_synthesised_frequency():
    assert bench.synthesised_hz(797.3e6) == pytest.approx(100e6 * (7 + 63767 / 65536))
    assert bench.synthesised_hz(450.0e6) == pytest.approx(450.0e6)


# realised DTC gain
def ideal_codes(target, gain_codes, count=1000):
    """Residues of the accumulator at target and the codes that a gain of gain_codes a VCO period gives them."""
    frac = round((target / 100e6 % 1) * 65536)
    residues, codes, accumulator = [], [], 0
    for _ in range(count):
        accumulator = (accumulator + frac) % 65536
        residues.append(accumulator)
        codes.append(min(255, round(accumulator * gain_codes / 65536)))
    return codes, residues


def test_realised_gain_of_an_ideal_and_a_two_percent_converter():
    target = 597.3e6
    period = 1 / target
    gain_codes = 120.0
    codes, residues = ideal_codes(target, gain_codes)
    ideal = [200e-12 + code * period / gain_codes for code in range(256)]
    assert abs(bench.realised_gain_error_pct(codes, residues, ideal, period)) < 0.1
    long = [200e-12 + code * 1.02 * period / gain_codes for code in range(256)]
    assert bench.realised_gain_error_pct(codes, residues, long, period) == pytest.approx(2.0, abs=0.1)
    short = [200e-12 + code * 0.98 * period / gain_codes for code in range(256)]
    assert bench.realised_gain_error_pct(codes, residues, short, period) == pytest.approx(-2.0, abs=0.1)


def test_realised_gain_reads_the_miss_of_a_code_pair():
    print("450.0 MHz at slow: codes 128 and 64 on residues 65535 and 32767, a pair 14.61 ps short")
    period = 1 / 450.0e6
    curve = [1e-9 + code * 20e-12 for code in range(256)]
    curve[128] = curve[64] + period / 2 - 14.61e-12
    codes, residues = [128, 64] * 500, [65535, 32767] * 500
    assert bench.realised_gain_error_pct(codes, residues, curve, period) == pytest.approx(
        -14.61e-12 / (period / 2) * 100, abs=0.01)
    # the codes in the other order against the residues read a slope of the other sign
    assert bench.realised_gain_error_pct([64, 128] * 500, residues, curve, period) < -150


def test_realised_gain_refuses_bad_input():
    curve = [code * 1e-11 for code in range(256)]
    with pytest.raises(bench.FitError):
        bench.realised_gain_error_pct([1, 2], [100, 200, 300], curve, 1e-9)
    with pytest.raises(bench.FitError):
        bench.realised_gain_error_pct([1, 1], [100, 100], curve, 1e-9)
    with pytest.raises(bench.FitError):
        bench.realised_gain_error_pct([1, 300], [100, 200], curve, 1e-9)
    with pytest.raises(bench.FitError):
        bench.realised_gain_error_pct([1, 2], [100, 70000], curve, 1e-9)
    with pytest.raises(bench.FitError):
        bench.realised_gain_error_pct([1, 2], [100, 200], curve, 0.0)


# reference gain
def test_residues_of_a_half():
    assert sorted(set(bench.residues(32768))) == pytest.approx([32767 / 65536, 65535 / 65536])
    with pytest.raises(bench.FitError):
        bench.residues(70000)


def test_reference_gain_linear_and_chord():
    print("reference gain of a straight and a bent curve")
    lsb, period = 13e-12, 1.25e-9
    straight = [1e-9 + lsb * code for code in range(256)]
    assert bench.reference_gain(straight, 63766, period) == pytest.approx(period / lsb, abs=0.05)

    # steps 20% longer above code 30: the two residues of 450 MHz see the chord
    bent = [1e-9 + lsb * min(code, 30) + 1.2 * lsb * max(code - 30, 0) for code in range(256)]
    half = bench.reference_gain(bent, 32768, period)
    span = bent[round(half * 65535 / 65536)] - bent[round(half * 32767 / 65536)]
    assert span == pytest.approx(period / 2, abs=lsb)
    assert half < bench.reference_gain(straight, 32768, period)


def test_reference_gain_keeps_composed_ties():
    measured = {}
    for line in (CASES / "dtc_tt_delays.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            code, delay = line.split()
            measured[int(code)] = float(delay)
    curve = bench.dtc_curve(measured)
    written = [float(f"{delay:.9e}") for delay in curve]
    period = 1 / 450e6

    # on the held-code curve at tt every gain from 119.5 to 120.5 sends codes 60 and 120
    # at 450.0 MHz, so they all tie, and the gain is their mean
    exact = bench.reference_gain(curve, 32768, period)
    read_back = bench.reference_gain(written, 32768, period)
    print(f"450.0 MHz reference gain {exact:.4f} in memory, {read_back:.4f} from ten digits")
    assert 119.9 < exact < 120.1
    assert read_back == pytest.approx(exact, abs=1e-6)



# fine-span gain
def spanned_curve(span, step=300e-12):
    """Taps of one step, and sixteen fine codes that span span steps."""
    return [1e-9 + step * (code // 16) + span * step / 16 * (code % 16) for code in range(256)]


def test_physical_codes_round_and_scale():
    import numpy

    print("codes through the fine-span gain")
    values = numpy.array([0.0, 0.49, 0.5, 15.4, 15.6, 100.2, 255.4, 300.0, -1.0])
    assert list(bench.physical_codes(values, 256)) == [0, 0, 1, 15, 16, 100, 255, 255, 0]
    halves = bench.physical_codes(numpy.array([7.9, 15.4, 31.4, 40.0]), 128)
    assert list(halves) == [4, 7, 16 + 7, 32 + 4]


def test_ideal_fine_gain_of_known_spans():
    for span, gain in ((1.0, 256), (1.5, 171), (1.13, 227)):
        curve = spanned_curve(span)
        print(f"span {span}: {bench.fine_span(curve):.4f}, gain {bench.ideal_fine_gain(curve)}")
        assert bench.fine_span(curve) == pytest.approx(span)
        assert bench.ideal_fine_gain(curve) == gain
    assert bench.ideal_fine_gain(spanned_curve(3.0)) == 128
    assert bench.ideal_fine_gain(spanned_curve(0.8)) == 256
    with pytest.raises(bench.FitError):
        bench.fine_span([1e-9] * 256)


def test_reference_gain_through_the_fine_gain():
    period = 1 / 597.3e6
    curve = spanned_curve(1.5, step=320e-12)
    scaled = bench.reference_gain(curve, 19661, period, bench.ideal_fine_gain(curve))
    plain = bench.reference_gain(curve, 19661, period, 256)
    print(f"gain {scaled:.3f} codes through the fine gain, {plain:.3f} without it")
    assert scaled == pytest.approx(period / 20e-12, rel=0.01)
    assert abs(plain - scaled) > 1


# output spur
def tone(amplitude, frequency, count=8192, drift=0.0):
    return [amplitude * math.sin(2 * math.pi * frequency * index / 100e6) + drift * index for index in range(count)]


def find_tone():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from budget.spur import find_tone as function
    return function


def test_output_spur_known_tone():
    print("a 1 ps tone at 300 kHz on an 800 MHz output")
    expected = 20 * math.log10(math.pi * 800e6 * 1e-12)
    value = bench.output_spur_dbc(tone(1e-12, 300e3), 100e6, 800e6, find_tone())
    assert value == pytest.approx(expected, abs=0.2)
    double = bench.output_spur_dbc(tone(2e-12, 300e3), 100e6, 800e6, find_tone())
    assert double - value == pytest.approx(6.02, abs=0.2)


def test_output_spur_ignores_drift():
    value = bench.output_spur_dbc(tone(1e-12, 1e6, drift=1e-13), 100e6, 800e6, find_tone())
    assert value == pytest.approx(20 * math.log10(math.pi * 800e6 * 1e-12), abs=0.2)


def test_output_spur_rejects_bad_input():
    with pytest.raises(bench.FitError):
        bench.output_spur_dbc([1e-12] * 10, 100e6, 800e6, find_tone())
    with pytest.raises(bench.FitError):
        bench.output_spur_dbc(tone(1e-12, 1e6)[:-1] + [float("nan")], 100e6, 800e6, find_tone())


# divider
def test_edge_delay():
    ckv = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert bench.edge_delay(ckv, [3.4, 5.6]) == pytest.approx(0.5)
    with pytest.raises(bench.FitError):
        bench.edge_delay(ckv, [0.5])
    with pytest.raises(bench.FitError):
        bench.edge_delay(ckv, [])


def test_margin_fits_take_the_pump_up_current_and_the_filter_in_order(monkeypatch):
    print("the margin's fits keep up against down, and R, C1 and C2 in their own places")
    table = bench.vco_table(ring_points(1.0, 0.05))
    monkeypatch.setattr(bench, "measure_vco", lambda corner, spice=None: table)
    monkeypatch.setattr(bench, "measure_cp", lambda corner, spice=None: (50e-6, [45e-6] * 32))
    monkeypatch.setattr(bench, "measure_filter", lambda corner, spice=None: (9e3, 36e-12, 2.4e-12))
    params = bench.fit_margin_blocks(None)
    assert params["cp_up_a"] == 50e-6
    assert (params["lf_r_ohm"], params["lf_c1_f"], params["lf_c2_f"]) == (9e3, 36e-12, 2.4e-12)
    assert bench.params_table(params) == table
