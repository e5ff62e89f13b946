"""Tests of the logic bench's figure reading"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_logic as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_the_failure_count():
    print("a bench log with one failed check gives failures = 1")
    text = (CASES / "logic_bench_one_failure.log").read_text()
    assert bench.read_figure(text, "failures") == 1


def test_reads_each_figure_by_its_own_name():
    print("two figures in either order are each read by name")
    for text in ("failures = 3\nunknown_outputs = 0\n", "unknown_outputs = 0\nfailures = 3\n"):
        assert bench.read_figure(text, "failures") == 3
        assert bench.read_figure(text, "unknown_outputs") == 0


def test_missing_figure_raises():
    print("a log that stopped before its count raises")
    with pytest.raises(bench.BenchError):
        bench.read_figure("case 1: cold start at 797.3 MHz\nPASS cold 797.3: calibration done\n", "failures")


def test_garbled_figure_raises():
    print("a count that is not a number raises")
    with pytest.raises(bench.BenchError):
        bench.read_figure((CASES / "logic_bench_garbled.log").read_text(), "failures")


def test_repeated_figure_raises():
    print("a count printed twice raises, as the run is not one bench")
    with pytest.raises(bench.BenchError):
        bench.read_figure("failures = 0\nfailures = 2\n", "failures")


def test_missing_parameter_file_raises(tmp_path):
    print("a logic bench without its model parameters raises before it builds")
    with pytest.raises(bench.BenchError):
        bench.logic_bench(tmp_path, tmp_path / "missing.params")
