"""Model smoke test"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_model as bench  # noqa: E402

PARAMS = Path(__file__).resolve().parent / "cases" / "model_tt.params"
TARGET_HZ = 797.3e6


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    folder = tmp_path_factory.mktemp("model")
    print("building the model")
    return folder, bench.build_model(folder)


def test_model_locks_at_797_mhz(binary):
    folder, executable = binary
    params = bench.read_params(PARAMS)
    channel = bench.Channel(TARGET_HZ, params)
    print(f"running 400 reference cycles in band {channel.band} from {channel.vctrl:.4f} V")
    rows = bench.run_model(executable, folder, PARAMS, params, channel, "smoke", 400, int(round(channel.gain)),
                           channel.trim, phase_s=0.3e-9)
    assert rows[0]["error"] == pytest.approx(0.3e-9, abs=20e-12)
    tail = rows[-50:]
    assert max(abs(row["error"]) for row in tail) < 50e-12
    assert sum(row["frequency"] for row in tail) / len(tail) == pytest.approx(TARGET_HZ, rel=2e-3)
    assert tail[-1]["lock"] == 1
    assert tail[-1]["freq_lock"] == 1


def test_model_records_each_code_with_its_residue(binary):
    folder, executable = binary
    params = bench.read_params(PARAMS)
    channel = bench.Channel(TARGET_HZ, params)
    rows = bench.run_model(executable, folder, PARAMS, params, channel, "residue", 400, int(round(channel.gain)),
                           channel.trim, phase_s=0.3e-9)
    tail = rows[-200:]
    curve = [params[f"dtc_delay_s_{code}"] for code in range(256)]
    realised = bench.realised_gain_error_pct([row["code"] for row in tail], [row["residue"] for row in tail], curve,
                                             1 / TARGET_HZ)
    print(f"realised gain {realised:+.3f}% over the last 200 of 400 cycles from the channel's own gain")
    # a residue one cycle off its code, or a swapped one, reads tens of percent
    assert abs(realised) < 5


def test_model_start_follows_the_phase(binary):
    folder, executable = binary
    params = bench.read_params(PARAMS)
    channel = bench.Channel(TARGET_HZ, params)
    for phase in (0.5e-9, -0.2e-9):
        rows = bench.run_model(executable, folder, PARAMS, params, channel, "start", 20, int(round(channel.gain)),
                               channel.trim, phase_s=phase, lms=False, offset=False)
        print(f"start at {phase * 1e9:+.2f} ns gives {rows[0]['error'] * 1e9:+.3f} ns")
        assert rows[0]["error"] == pytest.approx(phase, abs=20e-12)


def test_model_refuses_a_missing_parameter(binary, tmp_path):
    folder, executable = binary
    params = bench.read_params(PARAMS)
    short = tmp_path / "short.params"
    short.write_text("".join(f"{name} {value}\n" for name, value in params.items() if name != "lf_r_ohm"))
    channel = bench.Channel(TARGET_HZ, params)
    with pytest.raises(bench.BenchError):
        bench.run_model(executable, folder, short, params, channel, "short", 20, int(round(channel.gain)),
                        channel.trim)


class StepCorner:
    name = "tt"

    def __init__(self, folder):
        self.folder = folder


def step_preset(params, **changes):
    channel = bench.Channel(TARGET_HZ, params)
    preset = {"band": channel.band, "vctrl": channel.vctrl, "gain": int(round(channel.gain)), "trim": channel.trim,
              "fine": channel.fine}
    preset.update(changes)
    return preset


def test_phase_step_response(monkeypatch, tmp_path):
    params = bench.read_params(PARAMS)
    monkeypatch.setattr(bench, "fit_blocks", lambda corner: pytest.fail("the step response fitted the blocks again"))
    print("phase step of 0.5 ns over 40 cycles")
    errors = bench.phase_step_response(StepCorner(tmp_path), params, step_preset(params), 0.5e-9, 40)
    assert len(errors) == 40
    assert errors[0] == pytest.approx(0.5e-9, abs=20e-12)
    assert abs(errors[-1]) < 0.1e-9


def test_phase_step_response_takes_the_preset_as_given(monkeypatch, tmp_path):
    params = bench.read_params(PARAMS)
    preset = step_preset(params, band=5, vctrl=0.7123, gain=5000, trim=11, fine=171)
    seen = {}

    def run_model(binary, folder, params_file, run_params, channel, label, cycles, gain, trim, phase_s=0.0,
                  fine_preset=None):
        seen.update(band=channel.band, vctrl=channel.vctrl, gain=gain, trim=trim, phase=phase_s, cycles=cycles,
                    fine=fine_preset)
        return [{"error": 1e-12 * index} for index in range(cycles)]

    monkeypatch.setattr(bench, "build_model", lambda folder: folder / "veera_model_tb")
    monkeypatch.setattr(bench, "run_model", run_model)
    errors = bench.phase_step_response(StepCorner(tmp_path), params, preset, -0.3e-9, 12)
    print(f"model run got {seen}")
    assert seen == {"band": 5, "vctrl": 0.7123, "gain": 5000, "trim": 11, "phase": -0.3e-9, "cycles": 14,
                    "fine": 171}
    assert errors == [1e-12 * index for index in range(12)]


@pytest.mark.parametrize("change", [{"band": 32}, {"band": -1}, {"vctrl": 0.1}, {"vctrl": float("nan")},
                                    {"vctrl": "0.6"}, {"gain": 0}, {"gain": 6164.5}, {"trim": 40},
                                    {"trim": None}, {"fine": 127}, {"fine": 257}, {"fine": 200.5}])
def test_phase_step_response_refuses_a_garbled_preset(change, tmp_path):
    params = bench.read_params(PARAMS)
    preset = step_preset(params, **change)
    print(f"preset {preset}")
    with pytest.raises(bench.BenchError):
        bench.phase_step_response(StepCorner(tmp_path), params, preset, 0.5e-9, 40)


def test_phase_step_response_refuses_a_missing_key_phase_or_count(tmp_path):
    params = bench.read_params(PARAMS)
    preset = step_preset(params)
    short = {name: value for name, value in preset.items() if name != "vctrl"}
    for arguments in ((short, 0.5e-9, 40), (preset, 6e-9, 40), (preset, float("inf"), 40), (preset, 0.5e-9, 0),
                      (preset, 0.5e-9, 40.0)):
        with pytest.raises(bench.BenchError):
            bench.phase_step_response(StepCorner(tmp_path), params, *arguments)


def test_fitted_band_known_answer():
    # bands 20 MHz apart from 800 MHz at 0.57 V, 300 MHz/V, no curvature
    params = {}
    for band in range(32):
        params[f"vco_center_hz_{band}"] = 800e6 - 20e6 * band
        params[f"vco_slope_hz_per_v_{band}"] = 300e6
        params[f"vco_curve_hz_per_v2_{band}"] = 0.0
    for target, expected_band, expected_vctrl in ((797.3e6, 0, 0.561), (655.0e6, 7, 0.57 - 5 / 300)):
        band, vctrl = bench.fitted_band(params, target)
        print(f"{target / 1e6:.1f} MHz: band {band} at {vctrl:.4f} V")
        assert band == expected_band
        assert vctrl == pytest.approx(expected_vctrl, abs=1e-6)
    assert bench.fitted_band(params) == bench.fitted_band(params, TARGET_HZ)

    # the case file's own fit at tt
    band, vctrl = bench.fitted_band(bench.read_params(PARAMS))
    print(f"case file: band {band} at {vctrl:.4f} V")
    assert band == 4
    assert 0.5 < vctrl < 0.65


def test_fitted_band_refuses_missing_or_unreachable():
    params = bench.read_params(PARAMS)
    with pytest.raises(bench.FitError):
        bench.fitted_band({name: value for name, value in params.items() if name != "vco_slope_hz_per_v_4"})
    with pytest.raises(bench.FitError):
        bench.fitted_band(params, 2.0e9)
