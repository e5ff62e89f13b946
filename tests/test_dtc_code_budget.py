"""Tests of the DTC code budget measurement"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtc_code_budget as budget  # noqa: E402
from waveforms import level_at, ramp, write_wrdata  # noqa: E402

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"
LEAD = 0.3e-9      # reference buffer's edge after the source's
PINS = 0.1e-9      # code pins after the source's change
DELAY = {budget.HIGH: 5.0e-9, budget.LOW: 2.5e-9}


def latched_codes(windows, offsets=budget.OFFSETS_NS, mixed=None):
    """The code each edge takes when a change up to a window after the reference edge still applies.

    windows maps (old, new) to its window in seconds; mixed lists edges that latch code 63.
    """
    codes = []
    for index, (old, new, offset) in enumerate(budget.schedule(offsets)):
        if offset is None:
            codes.append(new)
        else:
            after = offset * 1e-9 - LEAD + PINS
            codes.append(new if after < windows[(old, new)] else old)
        if mixed and index in mixed:
            codes[-1] = 63
    return codes


def write_run(folder, latched, offsets=budget.OFFSETS_NS, drop=None, skip_change=None):
    """Waveform file of a run whose edges take the given codes."""
    ref = [(0.0, 0.0)]
    refd = [(0.0, 0.0)]
    pin = [(0.0, VDD)]
    lines = [[(0.0, 0.0)] for _ in budget.LINES]
    for index, (old, new, offset) in enumerate(budget.schedule(offsets)):
        start = index * 10e-9 + LEAD
        ramp(ref, start, VDD)
        ramp(ref, start + 5e-9, 0.0)
        if offset is not None and index != skip_change:
            ramp(pin, index * 10e-9 + offset * 1e-9 + PINS, VDD if new == budget.HIGH else 0.0)
        code = latched[index]
        # a mixed code takes the steady delay of the code held before
        delay = DELAY.get(code, DELAY[old])
        if index != drop:
            ramp(refd, start + delay, VDD)
            ramp(refd, start + delay + 1e-9, 0.0)
        for bit, points in zip(range(7, -1, -1), lines):
            ramp(points, start + 1.0e-9, VDD * (code >> bit & 1))
    waveforms = {"v(ref_buf)": ref, "v(refd)": refd, "v(code0)": pin}
    for line, points in zip(budget.LINES, lines):
        waveforms[f"v(xdtc.{line})"] = points
    write_wrdata(folder / budget.WAVEFORM, waveforms, len(latched) * 10e-9)


def run(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = budget.main([])
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    return status, output, figures


FALL = (budget.HIGH, budget.LOW)
RISE = (budget.LOW, budget.HIGH)


def test_known_budget(monkeypatch, capsys, tmp_path):
    print("a latch that takes a code up to 0.45 ns after the reference edge")
    write_run(tmp_path, latched_codes({FALL: 0.45e-9, RISE: 0.45e-9}))
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 0, output
    # the pins change 0.2, 0.4, 0.5, 0.6 and 1.1 ns after the reference edge
    assert figures["delay_127_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figures["delay_0_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["window_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["window_late_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["budget_ns"] == pytest.approx(10 - 5.0 + 0.4, abs=1e-3)
    assert figures["budget_late_ns"] == pytest.approx(10 - 5.0 + 0.5, abs=1e-3)
    assert output.count(": applied (latched") == 4
    assert output.count(": late (latched") == 6


@pytest.mark.parametrize("windows", [{FALL: 0.65e-9, RISE: 0.45e-9}, {FALL: 0.45e-9, RISE: 0.65e-9}])
def test_shorter_window_of_either_direction(monkeypatch, capsys, tmp_path, windows):
    print(f"unequal windows by direction: {windows}")
    write_run(tmp_path, latched_codes(windows))
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 0, output
    assert figures["window_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["budget_ns"] == pytest.approx(5.4, abs=1e-3)
    assert figures["budget_late_ns"] == pytest.approx(5.5, abs=1e-3)


def test_mixed_code_is_not_applied(monkeypatch, capsys, tmp_path):
    print("the 0.4 ns change to 0 latching a mix of both codes")
    edge = budget.FIRST + 4      # the second change from 127 to 0, 0.6 ns at the source
    write_run(tmp_path, latched_codes({FALL: 0.45e-9, RISE: 0.45e-9}, mixed={edge}))
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 0, output
    assert f"edge {edge}: code 127 to 0" in output and "mixed (latched 63)" in output
    assert figures["budget_ns"] == pytest.approx(5.2, abs=1e-3)
    assert figures["budget_late_ns"] == pytest.approx(5.4, abs=1e-3)


def test_every_change_applied_fails(monkeypatch, capsys, tmp_path):
    print("a latch that took even the 1.3 ns change")
    write_run(tmp_path, latched_codes({FALL: 2e-9, RISE: 0.45e-9}))
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "code 127 to 0: 5 changes applied and 0 not" in output
    assert "budget_ns" not in figures


def test_later_change_applied_fails(monkeypatch, capsys, tmp_path):
    print("the 1.3 ns change to 127 applied where 0.8 ns did not")
    latched = latched_codes({FALL: 0.45e-9, RISE: 0.45e-9})
    latched[budget.FIRST + 4 * 4 + 2] = budget.HIGH
    write_run(tmp_path, latched)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "a later change applied where an earlier one did not" in output


def test_held_edge_with_another_code_fails(monkeypatch, capsys, tmp_path):
    print("a held edge of code 0 latching 127")
    latched = latched_codes({FALL: 0.45e-9, RISE: 0.45e-9})
    latched[budget.FIRST + 1] = budget.HIGH
    write_run(tmp_path, latched)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert f"edge {budget.FIRST + 1} latched 127 while 0 was held" in output


def test_missing_refd_edge_fails(monkeypatch, capsys, tmp_path):
    print("no refd edge after reference edge 9")
    write_run(tmp_path, latched_codes({FALL: 0.45e-9, RISE: 0.45e-9}), drop=9)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "edge 9: 0 refd edges" in output


def test_missing_code_change_fails(monkeypatch, capsys, tmp_path):
    print("the code pins not moving at the last change")
    edges = len(budget.schedule())
    write_run(tmp_path, latched_codes({FALL: 0.45e-9, RISE: 0.45e-9}), skip_change=edges - 2)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "9 code changes for 10" in output


def test_short_run_fails(monkeypatch, capsys, tmp_path):
    print("a run that stops after the fourth change")
    offsets = budget.OFFSETS_NS[:2]
    write_run(tmp_path, latched_codes({FALL: 0.45e-9, RISE: 0.45e-9}, offsets), offsets)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "11 reference edges, 11 delays and 11 codes for 23 edges" in output


def test_missing_waveform_fails(monkeypatch, capsys, tmp_path):
    print("a run folder with no waveform")
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "no waveform file" in output


def test_garbled_waveform_fails(monkeypatch, capsys, tmp_path):
    print("a waveform cut off in its third row")
    (tmp_path / budget.WAVEFORM).write_text((CASES / "dtc_code_budget_garbled.txt").read_text())
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "failed" in output


def test_missing_environment_fails(monkeypatch):
    print("no supply in the environment")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert budget.main([]) == 1


def test_sources_move_the_code_at_each_offset():
    print("deck source read back around each change")
    text = "\n".join(line for line in budget.code_sources() if line.startswith(("vpattern", "+")))
    words = re.search(r"pwl\((.*)\)", text.replace("\n+ ", " ")).group(1).split()
    points = [(float(words[k].rstrip("n")) * 1e-9, VDD if words[k + 1] == "{vdd}" else 0.0)
              for k in range(0, len(words), 2)]
    points.append((1e-6, points[-1][1]))
    level = {budget.HIGH: VDD, budget.LOW: 0.0}
    for index, (old, new, offset) in enumerate(budget.schedule()):
        edge = index * 10e-9
        if offset is None:
            assert level_at(points, edge) == level[new] and level_at(points, edge + 9e-9) == level[new], index
        else:
            assert level_at(points, edge + offset * 1e-9 - 0.02e-9) == level[old], index
            assert level_at(points, edge + offset * 1e-9 + 0.07e-9) == level[new], index


def test_sources_match_the_deck():
    print("the deck carries the sources of the schedule")
    deck = (Path(__file__).resolve().parents[1] / "benches" / "dtc_code_budget.sp").read_text()
    assert "\n".join(budget.code_sources()) in deck
