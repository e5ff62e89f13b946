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


def test_phase_step_response(monkeypatch, tmp_path):
    params = bench.read_params(PARAMS)
    monkeypatch.setattr(bench, "fit_blocks", lambda corner: dict(params))

    class Corner:
        name = "tt"
        folder = tmp_path

    channel = bench.Channel(TARGET_HZ, params)
    preset = {"band": channel.band, "gain": int(round(channel.gain)), "trim": channel.trim}
    print("phase step of 0.5 ns over 40 cycles")
    errors = bench.phase_step_response(Corner(), preset, 0.5e-9, 40)
    assert len(errors) == 40
    assert errors[0] == pytest.approx(0.5e-9, abs=20e-12)
    assert abs(errors[-1]) < 0.1e-9
