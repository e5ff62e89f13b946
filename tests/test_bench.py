"""Tests of the system bench's preset search and deck filling"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_bench as bench  # noqa: E402

TARGET = bench.TARGET_HZ


def ladder(step, top):
    """Band frequencies at VMID falling by a fixed ratio from band 0."""
    return {band: top * (1 - step) ** band for band in range(32)}


def search(monkeypatch, frequencies):
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, band, vctrl: frequencies[band])
    return bench.find_band(None, TARGET)


def test_band_search_keeps_the_nearer_band_above(monkeypatch):
    print("target just below a band: that band is kept, not the slower one")
    frequencies = ladder(0.067, 1000e6)
    near = min(frequencies, key=lambda band: abs(frequencies[band] - TARGET))
    frequencies = {band: value * TARGET / frequencies[near] * 1.004 for band, value in frequencies.items()}
    assert search(monkeypatch, frequencies) == near


def test_band_search_keeps_the_nearer_band_below(monkeypatch):
    print("target just above a band: the faster band is not kept when the slower is nearer")
    frequencies = ladder(0.067, 1000e6)
    near = min(frequencies, key=lambda band: abs(frequencies[band] - TARGET))
    frequencies = {band: value * TARGET / frequencies[near] * 0.996 for band, value in frequencies.items()}
    assert search(monkeypatch, frequencies) == near


def test_band_search_on_the_slow_case_of_the_review(monkeypatch):
    print("band 0 at 817 MHz, band 1 at 759 MHz: 762 MHz takes band 1")
    frequencies = {band: 759e6 * (1 - 0.07) ** (band - 1) for band in range(32)}
    frequencies[0] = 817e6
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, band, vctrl: frequencies[band])
    assert bench.find_band(None, 762e6) == 1


def test_preset_steps_along_the_slope():
    print("VCTRL preset moves from the last point by the frequency error over KVCO")
    measured = {"vctrl_point": 0.6354, "f_point": 797.49e6, "kvco": 252e6}
    assert bench.preset_vctrl(measured) == pytest.approx(0.6354 - 0.19e6 / 252e6)
    measured["f_point"] = 797.11e6
    assert bench.preset_vctrl(measured) == pytest.approx(0.6354 + 0.19e6 / 252e6)


def test_deck_parameters_and_tokens():
    print("a deck's .param line and @TOKEN@ are filled, a missing one fails")
    text = "* title\n.param code=128\nv1 a 0 @LEVEL@\n"
    filled = bench.set_params(text, {"code": 7, "LEVEL": "1.2"})
    assert ".param code=7" in filled and "v1 a 0 1.2" in filled
    with pytest.raises(bench.BenchError):
        bench.set_params(text, {"band": 3})
    with pytest.raises(bench.BenchError):
        bench.set_params(text, {"code": 7})


WIRING = """* top
xvco vdd vss en vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco
xmmd vdd vss ckv mmd_rst mod3 mod2 mod1 mod0 fb mmd
xobuf vdd vss en ckv ibias_buf clk_out obuf
"""


def test_phase_domain_stand_in_replaces_oscillator_and_divider():
    print("the oscillator and divider lines become one stand-in with both sets of pins")
    merged = bench.merge_oscillator_divider(WIRING, "top")
    lines = merged.splitlines()
    assert not any(line.startswith(("xvco ", "xmmd ")) for line in lines)
    assert "xvco_mmd vdd vss en vctrl band4 band3 band2 band1 band0 ibias_vco ckv mmd_rst mod3 mod2 mod1 mod0 fb " \
        "vco_mmd_standin" in lines
    assert "xobuf vdd vss en ckv ibias_buf clk_out obuf" in lines


def test_phase_domain_stand_in_refuses_foreign_divider_clock():
    print("a divider clocked from another net than ckv, or a missing divider, fails")
    with pytest.raises(bench.BenchError):
        bench.merge_oscillator_divider(WIRING.replace("xmmd vdd vss ckv", "xmmd vdd vss ckv2"), "top")
    with pytest.raises(bench.BenchError):
        bench.merge_oscillator_divider(WIRING.replace("xmmd", "* xmmd"), "top")


def test_dtc_preset_of_a_known_converter():
    print("preset from codes 0, 240 and 255")
    delays = {0: 1.3e-9, 240: 4.1e-9, 255: 4.4e-9}
    gain, zero, lsb, fine = bench.dtc_preset(delays, 1 / 797.3e6)
    assert lsb == pytest.approx(2.8e-9 / 240)
    assert zero == 1.3e-9
    assert gain == round(1 / 797.3e6 / lsb * 64)
    assert fine == round(256 / (0.3e-9 * 16 / 15 / (2.8e-9 / 15)))


def test_dtc_preset_refuses_a_falling_curve():
    for delays in ({0: 4.1e-9, 240: 1.3e-9, 255: 4.4e-9}, {0: 1.3e-9, 240: 4.4e-9, 255: 4.1e-9}):
        with pytest.raises(bench.BenchError):
            bench.dtc_preset(delays, 1 / 797.3e6)
    with pytest.raises(bench.BenchError):
        bench.dtc_preset({0: 1.3e-9, 255: 4.4e-9}, 1 / 797.3e6)
