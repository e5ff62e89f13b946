"""CPU table tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def write_log(folder, relative, text, name="run.log", start=1000.0, wall=60.0, started_by_signoff=True):
    """A run log, and the command file that sign-off writes as it starts a run, wall seconds apart."""
    path = folder / relative / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (start + wall, start + wall))
    if started_by_signoff:
        command = path.with_name(name + ".cmd")
        command.write_text("ngspice -b run.sp\n")
        os.utime(command, (start, start))
    return path


def write_config(folder, name, minutes):
    """A configuration whose benches have the given time-outs."""
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f'[[bench]]\nname = "{bench}"\nminutes = {limit}\n' for bench, limit in minutes.items())
    (folder / f"{name}.toml").write_text(text)


def test_sums_deck_runs_by_bench(tmp_path):
    write_log(tmp_path, "spec/bbpd_sweep/tt_perr_ns_0.0", "sign = 1\ncpu_s = 90.00\n")
    write_log(tmp_path, "spec/bbpd_sweep/slow_perr_ns_0.0", "cpu_s = 30\n")
    write_log(tmp_path, "spec/dtc/tt", "range_ns = 3.3\ncpu_s = 6\n")
    benches = cpu_table.collect(tmp_path)
    assert benches["bbpd_sweep"]["seconds"] == pytest.approx(120.0)
    assert benches["bbpd_sweep"]["runs"] == 2
    assert benches["dtc"]["seconds"] == pytest.approx(6.0)
    text, total, _ = cpu_table.table(benches)
    assert total == pytest.approx(126.0)
    assert "2.00" in text and "0.10" in text


def test_command_bench_covers_its_children(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "freq_error_ppm = 1\ncpu_s = 600\n", "command.log")
    write_log(tmp_path, "spec/loop/tt/001_vco", "f_mhz = 800\n", started_by_signoff=False)
    write_log(tmp_path, "spec/loop/tt/002_loop", "cpu_s = 500\n", started_by_signoff=False)
    benches = cpu_table.collect(tmp_path)
    assert benches["loop"]["seconds"] == pytest.approx(600.0)
    assert benches["loop"]["runs"] == 1
    assert benches["loop"]["missing"] == 0


def test_children_count_where_the_bench_printed_no_time(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "veera_bench: error: crash\n", "command.log", wall=700.0)
    write_log(tmp_path, "spec/loop/tt/002_loop", "cpu_s = 500\n", wall=400.0, started_by_signoff=False)
    benches = cpu_table.collect(tmp_path)
    assert benches["loop"]["seconds"] == pytest.approx(500.0)
    assert benches["loop"]["missing"] == 1
    assert benches["loop"]["spans"] == [(pytest.approx(1000.0), pytest.approx(1700.0))]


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
    write_config(tmp_path / "configs", "veera", {"loop": 90})
    write_config(tmp_path / "configs", "dtc", {"dtc": 20})
    monkeypatch.setattr(sys, "argv", ["cpu_table", str(tmp_path / "veera"), str(tmp_path / "dtc"),
                                      "--configs", str(tmp_path / "configs")])
    assert cpu_table.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "simulation CPU 160.0 core-minutes over 2 configurations, over the budget of 150"
    assert sum(line.startswith("simulation CPU") for line in printed) == 1
    monkeypatch.setattr(sys, "argv", ["cpu_table", str(tmp_path / "veera"), str(tmp_path / "absent"),
                                      "--configs", str(tmp_path / "configs")])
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


def test_wall_time_is_the_longest_run_and_the_span(tmp_path):
    print("runs of 120 s from 0 s and 300 s from 60 s give a longest run of 5 minutes and a span of 6")
    write_log(tmp_path, "spec/obuf/tt", "cpu_s = 100\n", start=0.0, wall=120.0)
    write_log(tmp_path, "spec/obuf/slow", "cpu_s = 250\n", start=60.0, wall=300.0)
    benches = cpu_table.collect(tmp_path)
    text, total, span = cpu_table.table(benches, {"obuf": 10})
    assert span == (pytest.approx(0.0), pytest.approx(360.0))
    row = next(line for line in text.splitlines() if line.startswith("obuf")).split()
    assert row[1:] == ["2", "0", "5.83", "5.00", "6.00", "10"]
    assert "over half its time-out" not in text


def test_wall_time_in_either_order_of_runs(tmp_path):
    print("the longer run is found whether it is the first or the second")
    for first, second in ((500.0, 90.0), (90.0, 500.0)):
        folder = tmp_path / f"{first:.0f}"
        write_log(folder, "spec/dtc/tt", "cpu_s = 1\n", start=0.0, wall=first)
        write_log(folder, "spec/dtc/fast", "cpu_s = 1\n", start=10.0, wall=second)
        text, _, _ = cpu_table.table(cpu_table.collect(folder), {"dtc": 20})
        assert next(line for line in text.splitlines() if line.startswith("dtc")).split()[4] == "8.33"


def test_a_run_over_half_its_time_out_is_named(tmp_path):
    write_log(tmp_path, "spec/model/tt", "cpu_s = 600\n", "command.log", wall=25 * 60)
    write_log(tmp_path, "faults/lf/build/signoff/veera/spec/model/tt", "cpu_s = 60\n", "command.log", wall=60)
    text, _, _ = cpu_table.table(cpu_table.collect(tmp_path), {"model": 45})
    assert text.splitlines()[-1] == "longest run over half its time-out: model (25.0 of 45 minutes)"


def test_a_run_without_its_start_fails(tmp_path):
    path = write_log(tmp_path, "spec/dtc/tt", "cpu_s = 6\n")
    path.with_name("run.log.cmd").unlink()
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_a_run_that_ends_before_it_starts_fails(tmp_path):
    write_log(tmp_path, "spec/dtc/tt", "cpu_s = 6\n", wall=-5.0)
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_minutes(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[[bench]\nname = \"x\"\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_minutes(tmp_path / "bad.toml")
    (tmp_path / "odd.toml").write_text('[[bench]]\nname = "x"\nminutes = "ten"\n')
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_minutes(tmp_path / "odd.toml")
