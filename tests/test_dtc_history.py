"""Tests of the DTC code history measurement"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dtc_history as history  # noqa: E402
from waveforms import level_at, ramp, write_wrdata  # noqa: E402

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


def steady_delay(code):
    return 1e-9 + code * 20e-12


def write_run(folder, codes=history.CODES, shifts=None, latched=None, drop=None, extra=None, lines_move=-1.7e-9):
    """Waveform file of a run with steady delays plus the given shifts at some edges."""
    shifts = shifts or {}
    latched = latched or {}
    ref = [(0.0, 0.0)]
    refd = [(0.0, 0.0)]
    lines = [[(0.0, 0.0)] for _ in history.LINES]
    for index, code in enumerate(codes):
        start = index * 10e-9 + 0.3e-9
        delay = steady_delay(code) + shifts.get(index, 0.0)
        ramp(ref, start, VDD)
        ramp(ref, start + 5e-9, 0.0)
        if index != drop:
            ramp(refd, start + delay, VDD)
            ramp(refd, start + delay + 1e-9, 0.0)
        if index == extra:
            ramp(refd, start + delay + 2e-9, VDD)
            ramp(refd, start + delay + 2.5e-9, 0.0)
        value = latched.get(index, code)
        for bit, points in zip(range(7, -1, -1), lines):
            ramp(points, start + lines_move, VDD * (value >> bit & 1))
    waveforms = {"v(ref_buf)": ref, "v(refd)": refd}
    for line, points in zip(history.LINES, lines):
        waveforms[f"v(xdtc.{line})"] = points
    write_wrdata(folder / history.WAVEFORM, waveforms, len(codes) * 10e-9)


def run(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = history.main([])
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    return status, output, figures


def test_steady_references_of_the_code_list():
    print("references of the deck's code list")
    assert history.steady_references(history.CODES) == {192: 9, 128: 19}


def test_histories_of_the_code_list():
    print("three codes before each sampled edge")
    delays = [steady_delay(code) for code in history.CODES]
    _, shifts = history.history_shifts(history.CODES, delays)
    histories = {index: before for index, _, before, _ in shifts}
    assert histories[10] == (192, 192, 192)
    assert histories[11] == (192, 192, 128)
    assert histories[15] == (0, 0, 0)
    assert histories[16] == (0, 0, 192)
    assert histories[21] == (128, 128, 127)
    assert histories[24] == (128, 128, 143)
    assert histories[29] == (255, 255, 255)
    assert 9 not in histories and 19 not in histories and 5 not in histories
    assert all(shift == 0 for *_, shift in shifts)


def test_known_shifts(monkeypatch, capsys, tmp_path):
    print("a run 3 ps late at edge 21 and 7 ps early at edge 29")
    write_run(tmp_path, shifts={21: 3e-12, 29: -7e-12})
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 0, output
    assert figures["steady_192_ns"] == pytest.approx(steady_delay(192) * 1e9, abs=1e-4)
    assert figures["steady_128_ns"] == pytest.approx(steady_delay(128) * 1e9, abs=1e-4)
    assert figures["shift_edge21_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["shift_edge29_ps"] == pytest.approx(-7.0, abs=0.01)
    assert figures["shift_edge11_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["history_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["history_edge"] == 29


def test_lines_settling_after_the_reference_edge(monkeypatch, capsys, tmp_path):
    print("select lines that move 0.3 ns after each reference edge, as at slow")
    write_run(tmp_path, shifts={15: 5e-12}, lines_move=0.3e-9)
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 0, output
    assert figures["history_ps"] == pytest.approx(5.0, abs=0.01)


def test_shifted_reference_moves_every_shift(monkeypatch, capsys, tmp_path):
    print("a reference edge 4 ps late reads its code's edges 4 ps early")
    write_run(tmp_path, shifts={19: 4e-12})
    status, output, figures = run(monkeypatch, capsys, tmp_path)
    assert status == 0, output
    assert figures["shift_edge21_ps"] == pytest.approx(-4.0, abs=0.01)
    assert figures["shift_edge11_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["history_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_shift_in_both_orders(order):
    print(f"worst of unequal shifts, order {order}")
    samples = [(10, 128, (192, 192, 192), 2e-12), (11, 192, (192, 192, 128), -5e-12), (15, 192, (0, 0, 0), 4e-12)]
    assert history.worst_shift(samples[::order])[0] == 11


def test_latched_code_that_differs_fails(monkeypatch, capsys, tmp_path):
    print("edge 11 latching the code before it")
    write_run(tmp_path, latched={11: 128})
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "edge 11 latched 128 for 192" in output
    assert "history_ps" not in output


def test_missing_refd_edge_fails(monkeypatch, capsys, tmp_path):
    print("no refd edge after reference edge 12")
    write_run(tmp_path, drop=12)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "edge 12: 0 refd edges" in output


def test_extra_refd_edge_fails(monkeypatch, capsys, tmp_path):
    print("two refd edges after reference edge 20")
    write_run(tmp_path, extra=20)
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "edge 20: 2 refd edges" in output


def test_short_run_fails(monkeypatch, capsys, tmp_path):
    print("a run that stops after 25 edges")
    write_run(tmp_path, codes=history.CODES[:25])
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "25 reference edges for 30 codes" in output


def test_missing_waveform_fails(monkeypatch, capsys, tmp_path):
    print("a run folder with no waveform")
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "no waveform file" in output


def test_garbled_waveform_fails(monkeypatch, capsys, tmp_path):
    print("a waveform cut off in its third row")
    (tmp_path / history.WAVEFORM).write_text((CASES / "dtc_history_garbled.txt").read_text())
    status, output, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "failed" in output


def test_missing_environment_fails(monkeypatch, capsys):
    print("no supply in the environment")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert history.main([]) == 1


def test_no_steady_code_fails():
    print("a code list where no code is held")
    codes = tuple(range(12))
    with pytest.raises(history.HistoryError):
        history.history_shifts(codes, [steady_delay(code) for code in codes])


def test_sources_drive_each_code_before_its_edge():
    print("deck sources read back one cycle at a time")
    text = "\n".join(line for line in history.code_sources() if not line.startswith("x"))
    text = text.replace("\n+ ", " ")
    for line in text.splitlines():
        bit = int(re.match(r"vc(\d) ", line).group(1))
        words = re.search(r"pwl\((.*)\)", line).group(1).split()
        points = [(float(words[k].rstrip("n")) * 1e-9, VDD if words[k + 1] == "{vdd}" else 0.0)
                  for k in range(0, len(words), 2)]
        points.append((1e-6, points[-1][1]))
        assert points[0] == (0.0, VDD * (history.CODES[0] >> bit & 1))
        for index in range(1, len(history.CODES)):
            edge = index * 10e-9
            assert level_at(points, edge - 1e-9) == VDD * (history.CODES[index] >> bit & 1), (bit, index)
            assert level_at(points, edge - 3e-9) == VDD * (history.CODES[index - 1] >> bit & 1), (bit, index)


def test_sources_match_the_deck():
    print("the deck carries the sources of the code list")
    deck = (Path(__file__).resolve().parents[1] / "benches" / "dtc_history.sp").read_text()
    assert "\n".join(history.code_sources()) in deck
