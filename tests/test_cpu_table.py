"""CPU table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def write_log(folder, relative, text, name="run.log"):
    path = folder / relative / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_sums_deck_runs_by_bench(tmp_path):
    write_log(tmp_path, "spec/bbpd_sweep/tt_perr_ns_0.0", "sign = 1\ncpu_s = 90.00\n")
    write_log(tmp_path, "spec/bbpd_sweep/slow_perr_ns_0.0", "cpu_s = 30\n")
    write_log(tmp_path, "spec/dtc/tt", "range_ns = 3.3\ncpu_s = 6\n")
    benches = cpu_table.collect(tmp_path)
    assert benches["bbpd_sweep"]["seconds"] == pytest.approx(120.0)
    assert benches["bbpd_sweep"]["runs"] == 2
    assert benches["dtc"]["seconds"] == pytest.approx(6.0)
    text, total = cpu_table.table(benches)
    assert total == pytest.approx(126.0)
    assert "2.00" in text and "0.10" in text


def test_command_bench_covers_its_children(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "freq_error_ppm = 1\ncpu_s = 600\n", "command.log")
    write_log(tmp_path, "spec/loop/tt/001_vco", "f_mhz = 800\n")
    write_log(tmp_path, "spec/loop/tt/002_loop", "cpu_s = 500\n")
    benches = cpu_table.collect(tmp_path)
    assert benches["loop"]["seconds"] == pytest.approx(600.0)
    assert benches["loop"]["runs"] == 1
    assert benches["loop"]["missing"] == 0


def test_children_count_where_the_bench_printed_no_time(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "veera_bench: error: crash\n", "command.log")
    write_log(tmp_path, "spec/loop/tt/002_loop", "cpu_s = 500\n")
    benches = cpu_table.collect(tmp_path)
    assert benches["loop"]["seconds"] == pytest.approx(500.0)
    assert benches["loop"]["missing"] == 1


def test_last_line_counts_and_fault_copies_are_apart(tmp_path):
    write_log(tmp_path, "spec/model/tt", "cpu_s = 10\ncpu_s = 40\n")
    write_log(tmp_path, "faults/lf_zero/build/signoff/veera/spec/model/tt", "cpu_s = 25\n")
    benches = cpu_table.collect(tmp_path)
    assert benches["model"]["seconds"] == pytest.approx(40.0)
    assert benches["faults/lf_zero/veera/model"]["seconds"] == pytest.approx(25.0)


def test_over_budget_is_said():
    assert "over the budget" in cpu_table.verdict(151 * 60, 1)
    assert "within the budget" in cpu_table.verdict(149 * 60, 1)


def test_one_total_over_every_configuration(tmp_path, capsys, monkeypatch):
    print("100 and 60 core-minutes in two configurations give one total of 160, over the budget")
    write_log(tmp_path / "veera", "spec/loop/tt", f"cpu_s = {100 * 60}\n")
    write_log(tmp_path / "dtc", "spec/dtc/tt", f"cpu_s = {60 * 60}\n")
    monkeypatch.setattr(sys, "argv", ["cpu_table", str(tmp_path / "veera"), str(tmp_path / "dtc")])
    assert cpu_table.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "simulation CPU 160.0 core-minutes over 2 configurations, over the budget of 150"
    assert sum(line.startswith("simulation CPU") for line in printed) == 1
    monkeypatch.setattr(sys, "argv", ["cpu_table", str(tmp_path / "veera"), str(tmp_path / "absent")])
    assert cpu_table.main() == 1


def test_garbled_time_fails(tmp_path):
    write_log(tmp_path, "spec/dtc/tt", "cpu_s = fast\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
    write_log(tmp_path, "spec/dtc/tt", "cpu_s = -3\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_missing_folder_or_logs_fail(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path / "absent")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
