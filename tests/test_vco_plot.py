"""Tests of the tuning-plot reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_tuning  # noqa: E402


def sweep_log(path, skip_band=None, zero_point=None):
    """A run log with three points a band, 20 MHz apart from band to band."""
    lines = ["Circuit: * Oscillator band sweep", ""]
    for band in range(32):
        if band == skip_band:
            continue
        for vctrl, base in ((0.3, 900), (0.57, 1000), (0.84, 1100)):
            frequency = 0 if (band, vctrl) == zero_point else base - 20 * band
            lines.append(f"band {band} at {vctrl} V: {frequency} MHz")
    lines += ["f_low_mhz = 280", "f_high_mhz = 1100", "overlap_pct = 12"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_every_band_in_vctrl_order(tmp_path):
    print("three points for each of 32 bands")
    curves = plot_tuning.read_points(sweep_log(tmp_path / "run.log"))
    assert sorted(curves) == list(range(32))
    assert curves[0] == [(0.3, 900.0), (0.57, 1000.0), (0.84, 1100.0)]
    assert curves[31][-1] == (0.84, 480.0)


def test_missing_band_fails(tmp_path):
    print("band 7 left out")
    with pytest.raises(ValueError):
        plot_tuning.read_points(sweep_log(tmp_path / "run.log", skip_band=7))


def test_zero_point_and_missing_file_fail(tmp_path):
    print("a zero frequency and no file")
    with pytest.raises(ValueError):
        plot_tuning.read_points(sweep_log(tmp_path / "run.log", zero_point=(3, 0.57)))
    with pytest.raises(ValueError):
        plot_tuning.read_points(tmp_path / "absent.log")
