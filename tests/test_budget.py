"""Tests of the loop, spur, pulling and noise budget"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from budget import loop, noise, pulling, spur  # noqa: E402

REFERENCE = 100e6
OUTPUT = 800e6


def placed_loop(crossover, n=8.0, kvco=240e6, c1=36e-12):
    """Loop whose zero and pole sit at crossover/4 and 4 crossover, with Icp set for unity gain there."""
    omega = 2 * math.pi * crossover
    zero, pole = omega / 4, 4 * omega
    r = 1 / (zero * c1)
    # the pole of R with C1 and C2 in series: 1/(R C1 C2/(C1 + C2)) = pole
    c2 = c1 / (pole * r * c1 - 1)
    # |Z| at the crossover is 4/(omega (C1 + C2)) with these placements
    icp = n * omega ** 2 * (c1 + c2) / (4 * kvco)
    return {"icp_a": icp, "r_ohm": r, "c1_f": c1, "c2_f": c2, "kvco_hz_per_v": kvco, "n": n}


# Loop

def test_phase_margin_of_placed_loop():
    print("zero at fc/4 and pole at 4 fc: margin atan(4) - atan(1/4) = 61.93 deg at fc")
    for crossover in (0.5e6, 2e6):
        margin, found = loop.phase_margin(**placed_loop(crossover))
        hand = math.degrees(math.atan(4) - math.atan(0.25))
        assert found == pytest.approx(crossover, rel=1e-6)
        assert margin == pytest.approx(hand, abs=0.01)


def test_phase_margin_loses_the_delay():
    print("a 5 ns delay costs 360 fc delay degrees at the crossover")
    parameters = placed_loop(2e6)
    margin, _ = loop.phase_margin(**parameters)
    delayed, found = loop.phase_margin(**parameters, delay_s=5e-9)
    assert found == pytest.approx(2e6, rel=1e-6)
    assert margin - delayed == pytest.approx(360 * 2e6 * 5e-9, abs=0.01)


def test_plan_loop_margin():
    print("the plan's loop: about 62 deg at about 2 MHz")
    margin, crossover = loop.phase_margin(**loop.DESIGN_LOOP)
    assert margin == pytest.approx(62, abs=0.5)
    assert crossover == pytest.approx(2e6, rel=0.05)


def test_crossover_moves_with_pump_current():
    print("twice the pump current puts the crossover higher, half of it lower")
    base = loop.phase_margin(**loop.DESIGN_LOOP)[1]
    higher = loop.phase_margin(**dict(loop.DESIGN_LOOP, icp_a=100e-6))[1]
    lower = loop.phase_margin(**dict(loop.DESIGN_LOOP, icp_a=25e-6))[1]
    assert lower < base < higher


def test_closed_loop_limits():
    print("inside the loop the reference gains N and the VCO is suppressed, far outside the reverse")
    transfer = loop.closed_loop([1e3, 1e9], **loop.DESIGN_LOOP)
    assert abs(transfer["reference"][0]) == pytest.approx(8.0, rel=1e-3)
    assert abs(transfer["vco"][0]) < 1e-4
    assert abs(transfer["vco"][1]) == pytest.approx(1.0, rel=1e-3)
    assert abs(transfer["reference"][1]) < 0.01


@pytest.mark.parametrize("key, value", [("c1_f", -36e-12), ("c2_f", 0.0), ("r_ohm", float("nan")),
                                        ("icp_a", "fifty"), ("n", float("inf"))])
def test_loop_refuses_bad_values(key, value):
    print(f"{key} = {value!r} is refused")
    with pytest.raises(ValueError):
        loop.phase_margin(**dict(loop.DESIGN_LOOP, **{key: value}))


def test_loop_refuses_missing_value():
    print("a loop without its capacitance C2 is refused")
    parameters = dict(loop.DESIGN_LOOP)
    del parameters["c2_f"]
    with pytest.raises(ValueError):
        loop.check_loop(parameters)


# Spur and sidebands

def tracking(frequency):
    gain = loop.open_loop_gain(frequency, **loop.DESIGN_LOOP)[0]
    return gain / (1 + gain)


def test_ten_ps_periodic_error_is_minus_32_dbc():
    print("10 ps periodic error injected at the PFD, well inside the loop: -32 dBc at 800 MHz")
    cycles = np.arange(8192)
    errors = 10e-12 * np.sin(2 * math.pi * 0.001 * cycles + 0.3)
    level = spur.spur_dbc(errors, REFERENCE, OUTPUT, measured_in_loop=False)
    assert level == pytest.approx(-32.0, abs=1.0)
    assert level == pytest.approx(20 * math.log10(math.pi * OUTPUT * 10e-12 * abs(tracking(1e5))), abs=0.05)


@pytest.mark.parametrize("tone", [0.001, 0.003, 0.01])
def test_loop_error_gives_the_injected_spur(tone):
    print(f"the loop's own PFD error for 10 ps injected at {tone * 100:.1f} MHz gives the same spur as the injection")
    cycles = np.arange(8192)
    frequency = tone * REFERENCE
    injected = 10e-12 * np.sin(2 * math.pi * tone * cycles)
    gain = loop.open_loop_gain(frequency, **loop.DESIGN_LOOP)[0]
    response = 1 / (1 + gain)
    in_loop = 10e-12 * abs(response) * np.sin(2 * math.pi * tone * cycles + np.angle(response))
    expected = spur.spur_dbc(injected, REFERENCE, OUTPUT, measured_in_loop=False)
    assert spur.spur_dbc(in_loop, REFERENCE, OUTPUT) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-32.0, abs=2.0)


def test_spur_doubles_with_the_error():
    print("20 ps gives 6 dB more than 10 ps")
    cycles = np.arange(4096)
    small = spur.spur_dbc(10e-12 * np.sin(2 * math.pi * 0.0013 * cycles), REFERENCE, OUTPUT)
    large = spur.spur_dbc(20e-12 * np.sin(2 * math.pi * 0.0013 * cycles), REFERENCE, OUTPUT)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_a_drift():
    print("a linear drift under the tone does not move the spur")
    cycles = np.arange(8192)
    tone = 10e-12 * np.sin(2 * math.pi * 0.001 * cycles)
    assert spur.spur_dbc(tone + 1e-14 * cycles, REFERENCE, OUTPUT) == pytest.approx(
        spur.spur_dbc(tone, REFERENCE, OUTPUT), abs=0.05)


def test_spur_is_shaped_by_the_loop():
    print("the same error far outside the loop bandwidth is suppressed")
    cycles = np.arange(4096)
    for measured in (True, False):
        inside = spur.spur_dbc(10e-12 * np.sin(2 * math.pi * 0.001 * cycles), REFERENCE, OUTPUT,
                               measured_in_loop=measured)
        outside = spur.spur_dbc(10e-12 * np.sin(2 * math.pi * 0.37 * cycles), REFERENCE, OUTPUT,
                                measured_in_loop=measured)
        assert outside < inside - 20


@pytest.mark.parametrize("first, second", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_spur_takes_the_larger_tone(first, second):
    print(f"injected tones of {first * 1e12:.0f} and {second * 1e12:.0f} ps: the larger one sets the spur")
    cycles = np.arange(8192)
    errors = first * np.sin(2 * math.pi * 0.0011 * cycles) + second * np.sin(2 * math.pi * 0.0029 * cycles)
    level = spur.spur_dbc(errors, REFERENCE, OUTPUT, measured_in_loop=False)
    frequency = 0.0029 * REFERENCE if second > first else 0.0011 * REFERENCE
    assert level == pytest.approx(20 * math.log10(math.pi * OUTPUT * 9e-12 * abs(tracking(frequency))), abs=0.1)


@pytest.mark.parametrize("errors", [[], [1e-12] * 100, [float("nan")] * 100, "garbled",
                                    list(1e-12 * np.arange(100))])
def test_spur_refuses_bad_sequences(errors):
    print(f"sequence {str(errors)[:30]} is refused")
    with pytest.raises(ValueError):
        spur.spur_dbc(errors, REFERENCE, OUTPUT)


def test_phase_modulated_tone_sideband():
    print("carrier phase-modulated with index 0.02: sidebands at 20 log10(0.01) = -40 dBc")
    rate = 10e9
    times = np.arange(20000) / rate
    for beta in (0.02, 0.005):
        waveform = np.cos(2 * math.pi * 1.1e9 * times + beta * np.sin(2 * math.pi * 50e6 * times))
        assert spur.sideband_dbc(waveform, rate, 50e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.2)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_sideband_takes_the_larger_side(upper, lower):
    print(f"sidebands of {upper} above and {lower} below: the larger one is reported")
    rate = 10e9
    times = np.arange(20000) / rate
    waveform = (np.cos(2 * math.pi * 1.1e9 * times) + upper * np.cos(2 * math.pi * 1.13e9 * times)
                + lower * np.cos(2 * math.pi * 1.07e9 * times))
    assert spur.sideband_dbc(waveform, rate, 30e6) == pytest.approx(-40.0, abs=0.2)


# Pulling

@pytest.mark.parametrize("offset", [2.2e6, 3e6, 5e6, 20e6, -4e6])
def test_adler_beat_matches_closed_form(offset):
    print(f"offset {offset / 1e6} MHz, lock range 2 MHz: simulated beat against sqrt(offset^2 - lock^2)")
    simulated = pulling.adler_simulate(offset, 2e6, beats=20, steps=20000)
    assert simulated == pytest.approx(pulling.adler_beat_hz(offset, 2e6), rel=2e-3)


def test_adler_locks_inside_the_range():
    print("offset 1.5 MHz inside a 2 MHz lock range: no beat")
    assert pulling.adler_simulate(1.5e6, 2e6) == 0.0
    assert pulling.adler_beat_hz(1.5e6, 2e6) == 0.0


def test_lock_range_by_hand():
    print("800 MHz, Q 2, injection 1%: 800e6/4 x 0.01 = 2 MHz")
    assert pulling.lock_range_hz(800e6, 2.0, 0.01) == pytest.approx(2e6)


def test_closed_loop_sideband_against_second_order_form():
    print("second-order loop: the sideband follows the closed form of the coupled-PLL analysis")
    charge_pump, resistor, capacitor = 50e-6, 9e3, 36e-12
    gain = 2 * math.pi * 240e6
    parameters = {"icp_a": charge_pump, "r_ohm": resistor, "c1_f": capacitor, "c2_f": capacitor * 1e-9,
                  "kvco_hz_per_v": 240e6, "n": 1.0}
    natural = math.sqrt(charge_pump * gain / (2 * math.pi * capacitor))
    damping = resistor / 2 * math.sqrt(charge_pump * gain * capacitor / (2 * math.pi))
    lock = 2e6
    for offset in (5e6, 20e6, 50e6):
        difference = 2 * math.pi * offset
        amplitude = (2 * math.pi * lock * difference
                     / math.sqrt((difference ** 2 - natural ** 2) ** 2 + 4 * damping ** 2 * natural ** 2 * difference ** 2))
        expected = 20 * math.log10(amplitude / 2)
        assert pulling.closed_loop_sideband_dbc(offset, lock, parameters) == pytest.approx(expected, abs=0.05)


def test_closed_loop_sideband_meets_open_loop_far_out():
    print("far outside the loop bandwidth the loop no longer suppresses the pulling")
    far = pulling.closed_loop_sideband_dbc(2e9, 2e6, loop.DESIGN_LOOP)
    assert far == pytest.approx(pulling.open_loop_sideband_dbc(2e9, 2e6), abs=0.05)
    near = pulling.closed_loop_sideband_dbc(0.2e6, 0.1e6, loop.DESIGN_LOOP)
    assert near < pulling.open_loop_sideband_dbc(0.2e6, 0.1e6) - 20


@pytest.mark.parametrize("call", [
    lambda: pulling.lock_range_hz(800e6, -2.0, 0.01),
    lambda: pulling.adler_beat_hz(float("nan"), 2e6),
    lambda: pulling.adler_simulate(3e6, 0.0),
    lambda: pulling.open_loop_sideband_dbc(1e6, 2e6),
    lambda: pulling.closed_loop_sideband_dbc(5e6, 2e6, {"icp_a": 50e-6}),
])
def test_pulling_refuses_bad_inputs(call):
    print("a bad or missing input is refused")
    with pytest.raises(ValueError):
        call()


# Noise

def kicked_rings(sensitivity, charge=1e-15, kicks=20, frequency=800e6):
    """A drifting reference ring and a copy whose phase jumps by sensitivity(phase) x charge at each kick."""
    period = 1 / frequency
    times = np.arange(0, (kicks * 5 + 8) * period, 1e-12)
    drift = 2 * math.pi * frequency * times * (1 + 2e-4 * times / times[-1])
    starts = [(index * 5 + 3 + (index * 0.618034) % 1.0) * period for index in range(kicks)]
    jumps = np.zeros_like(times)
    expected = []
    for start in starts:
        phase = (2 * math.pi * frequency * start * (1 + 2e-4 * start / times[-1]) + jumps[times >= start][0]) \
            % (2 * math.pi)
        step = sensitivity(phase) * charge
        expected.append((phase, sensitivity(phase)))
        jumps[times >= start] += step
    reference = 0.6 + 0.6 * np.sin(drift)
    kicked = 0.6 + 0.6 * np.sin(drift + jumps)
    return times, kicked, reference, starts, expected


def test_kick_sensitivity_recovers_a_known_function():
    print("phase jumps of (2 cos x + 0.5) x 1e13 rad/C per kick are found at their phases")
    known = lambda phase: 1e13 * (2 * math.cos(phase) + 0.5)  # noqa: E731
    times, kicked, reference, starts, expected = kicked_rings(known)
    fit = noise.kick_sensitivity(times, kicked, reference, starts, 1e-15, 0.0)
    assert fit["period"] == pytest.approx(1 / 800e6, rel=1e-3)
    for (phase, value), found_phase, found in zip(expected, fit["phases"], fit["sensitivity"]):
        assert found_phase == pytest.approx(phase, abs=0.01)
        assert found == pytest.approx(value, abs=0.01 * 2.5e13)


def test_kick_sensitivity_sign():
    print("a kick that advances the edges has a positive sensitivity, one that delays them a negative one")
    for sign in (1, -1):
        times, kicked, reference, starts, _ = kicked_rings(lambda phase: sign * 1e13)
        fit = noise.kick_sensitivity(times, kicked, reference, starts, 1e-15, 0.0)
        assert np.all(np.sign(fit["sensitivity"]) == sign)


def test_kick_sensitivity_refuses_bad_waveforms():
    print("NaN in the waveform, a zero charge or a ring that never toggles is refused")
    times, kicked, reference, starts, _ = kicked_rings(lambda phase: 1e13)
    broken = kicked.copy()
    broken[500] = float("nan")
    with pytest.raises(ValueError):
        noise.kick_sensitivity(times, broken, reference, starts, 1e-15, 0.0)
    with pytest.raises(ValueError):
        noise.kick_sensitivity(times, kicked, reference, starts, 0.0, 0.0)
    with pytest.raises(ValueError):
        noise.kick_sensitivity(times, np.full_like(times, 0.6), reference, starts, 1e-15, 0.0)


def flat_noise(white, excess=None, points=8):
    """Bias points with a flat white level in every group and a low-frequency excess in some."""
    frequencies = np.array([1e4, 1e6, 1e9])
    groups = {}
    for name in ("pull_up", "pull_down", "shared"):
        extra = (excess or {}).get(name, 0.0)
        groups[name] = np.tile([white + extra, white + extra, white], (points, 1))
    return 2 * math.pi * np.arange(points) / points, frequencies, groups


ISF_PHASES = np.linspace(0, 2 * math.pi, 64, endpoint=False)


def test_white_phase_noise_by_hand():
    print("constant sensitivity s and white density S in each of three groups: L = 3 s^2 (3 S) / (8 pi^2 f^2)")
    phases, frequencies, groups = flat_noise(1e-23)
    parts = noise.oscillator_phase_noise([1e6], ISF_PHASES, np.full(64, 3e13), phases, frequencies, groups)
    assert parts["white"][0] == pytest.approx(3 * 9e26 * 3e-23 / (8 * math.pi ** 2 * 1e12), rel=1e-6)
    assert parts["device"][0] == 0


def test_device_excess_needs_a_mean_sensitivity():
    print("a device's excess converts through the mean of s: none for s0 cos x, all of it for a constant")
    phases, frequencies, groups = flat_noise(1e-23, {"pull_down": 4e-22})
    cosine = noise.oscillator_phase_noise([1e4], ISF_PHASES, 3e13 * np.cos(ISF_PHASES), phases, frequencies, groups)
    constant = noise.oscillator_phase_noise([1e4], ISF_PHASES, np.full(64, 3e13), phases, frequencies, groups)
    assert cosine["device"][0] < 1e-6 * constant["device"][0]
    assert constant["device"][0] == pytest.approx(3 * 9e26 * 4e-22 / (8 * math.pi ** 2 * 1e8), rel=1e-6)


def test_shared_excess_is_left_to_the_tuning_path():
    print("the shared group's white level is folded, its excess is not")
    phases, frequencies, groups = flat_noise(1e-23, {"shared": 4e-22})
    parts = noise.oscillator_phase_noise([1e4], ISF_PHASES, np.full(64, 3e13), phases, frequencies, groups)
    assert parts["device"][0] == 0
    assert parts["white"][0] == pytest.approx(3 * 9e26 * 3e-23 / (8 * math.pi ** 2 * 1e8), rel=1e-6)


def test_tuning_phase_noise_by_hand():
    print("200 MHz/V and 1e-14 V^2/Hz at the control: L(1 MHz) = (2e8)^2 1e-14 / (2 1e12) = 2e-10")
    level = noise.tuning_phase_noise([1e6, 2e6], 200e6, [1e4, 1e9], [1e-14, 1e-14])
    assert level[0] == pytest.approx(2e-10, rel=1e-9)
    assert level[1] == pytest.approx(0.5e-10, rel=1e-9)
    with pytest.raises(ValueError):
        noise.tuning_phase_noise([1e6], 200e6, [1e4, 1e9], [1e-14, float("nan")])


def test_phase_noise_refuses_bad_densities():
    print("a negative, wrongly shaped or missing group is refused")
    phases, frequencies, groups = flat_noise(1e-23)
    sensitivity = np.ones(64)
    for broken in ({**groups, "pull_up": -groups["pull_up"]}, {**groups, "shared": groups["shared"][:, :2]},
                   {"pull_up": groups["pull_up"], "pull_down": groups["pull_down"]}):
        with pytest.raises(ValueError):
            noise.oscillator_phase_noise([1e6], ISF_PHASES, sensitivity, phases, frequencies, broken)


def test_integrated_jitter_by_hand():
    print("flat and 1/f^2 densities integrate to their closed forms")
    offsets = np.logspace(3, 9, 61)
    flat = noise.integrated_jitter_s(offsets, np.full(61, 1e-14), 800e6)
    assert flat == pytest.approx(math.sqrt(1e-14 * (50e6 - 1e4)) / (2 * math.pi * 800e6), rel=1e-4)
    falling = noise.integrated_jitter_s(offsets, 1e-2 / offsets ** 2, 800e6)
    assert falling == pytest.approx(math.sqrt(1e-2 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 800e6), rel=1e-4)


def test_integrated_jitter_refuses_a_short_band():
    print("a density that stops below 50 MHz is refused")
    offsets = np.logspace(4, 7, 31)
    with pytest.raises(ValueError):
        noise.integrated_jitter_s(offsets, np.full(31, 1e-14), 800e6)


def test_edge_jitter_by_hand():
    print("100 uA, 1 mS, 1 ns ramp at 300 K: sqrt(2 kT gm t)/I = 0.910 ps")
    jitter = noise.edge_jitter_s(100e-6, 1e-3, 1e-9, 300.0)
    assert jitter == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 * 1e-3 * 1e-9) / 100e-6, rel=1e-9)
    assert jitter == pytest.approx(0.910e-12, rel=1e-3)
    with pytest.raises(ValueError):
        noise.edge_jitter_s(-100e-6, 1e-3, 1e-9, 300.0)


def test_reference_jitter_passes_inside_the_loop():
    print("white reference jitter of 1 ps: (2 pi f_out)^2 x 1 ps^2 / 50 MHz at low offsets")
    offsets = np.array([1e3, 1e9])
    spectra = noise.output_phase_noise(offsets, loop.DESIGN_LOOP, {}, np.zeros(2), np.zeros(2),
                                       {"reference": 1e-12}, REFERENCE, OUTPUT)
    assert spectra["reference"][0] == pytest.approx((2 * math.pi * OUTPUT * 1e-12) ** 2 / 50e6, rel=1e-3)
    assert spectra["reference"][1] < 1e-4 * spectra["reference"][0]


# Deck output of the noise bench

def test_noise_table_reads_a_recorded_run():
    print("a ring node table recorded from benches/vco_noise.sp at tt is read in full")
    import veera_noise
    frequencies, table = veera_noise.read_table(ROOT / "tests" / "cases" / "budget_noise_ring.txt",
                                                ["pull_up", "pull_down", "total"])
    assert frequencies[0] == pytest.approx(1e4) and frequencies[-1] == pytest.approx(1e9)
    assert len(frequencies) == 21
    assert np.all(table["total"] >= table["pull_up"] + table["pull_down"])


@pytest.mark.parametrize("name", ["budget_noise_garbled.txt", "budget_noise_missing.txt"])
def test_noise_table_refuses_garbled_or_missing(name):
    print(f"{name} is refused")
    import veera_noise
    with pytest.raises(veera_noise.BenchError):
        veera_noise.read_table(ROOT / "tests" / "cases" / name, ["pull_up", "pull_down", "total"])


def test_noise_table_refuses_other_columns():
    print("a table without the pull-down column is refused")
    import veera_noise
    with pytest.raises(veera_noise.BenchError):
        veera_noise.read_table(ROOT / "tests" / "cases" / "budget_noise_ring.txt", ["pull_up", "total"])


def test_noise_run_refuses_a_missing_figure(tmp_path):
    print("a noise deck that printed no noise_points is refused")
    import veera_noise
    empty_run = lambda *arguments, **keywords: (tmp_path, {})  # noqa: E731
    with pytest.raises(veera_noise.BenchError):
        veera_noise.noise_run(None, 4, 0.635, [[0.1] * 4, [0.6] * 4, [1.1] * 4], spice=empty_run)
