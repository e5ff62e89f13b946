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
    present = tmp_path / "model_tt.params"
    present.write_text("bias_vmid_v 0.5\n")
    for files in ([tmp_path / "model_slow.params"], [present, tmp_path / "model_slow.params"]):
        with pytest.raises(bench.BenchError):
            bench.logic_bench(tmp_path, files)


def test_no_parameter_file_raises(tmp_path):
    print("a logic bench given no parameter file raises")
    with pytest.raises(bench.BenchError):
        bench.logic_bench(tmp_path, [])


def test_parameter_sets_named_by_corner():
    print("model_slow.params gives slow, model_fast.params gives fast, other stems stay whole")
    assert bench.parameter_set_name("tests/cases/model_slow.params") == "slow"
    assert bench.parameter_set_name(Path("model_fast.params")) == "fast"
    assert bench.parameter_set_name("hot.params") == "hot"


def test_unusable_parameter_set_names_raise(tmp_path):
    print("a name that can't be a figure, or two files with one name, raise before the build")
    with pytest.raises(bench.BenchError):
        bench.parameter_set_name("model_s-s.params")
    twin = tmp_path / "other"
    twin.mkdir()
    for path in (tmp_path / "model_tt.params", twin / "model_tt.params"):
        path.write_text("bias_vmid_v 0.5\n")
    with pytest.raises(bench.BenchError):
        bench.logic_bench(tmp_path, [tmp_path / "model_tt.params", twin / "model_tt.params"])


def band_zero_hz(path):
    for line in path.read_text().splitlines():
        if line.startswith("vco_center_hz_0 "):
            return float(line.split()[1])
    raise AssertionError(f"{path} has no vco_center_hz_0")


def test_default_parameter_files_are_the_generated_fits():
    print("each default file says which corner and generator wrote it, and band 0 runs slow < tt < fast")
    names = [bench.parameter_set_name(path) for path in bench.DEFAULT_PARAMS]
    assert names == ["tt", "slow", "fast"]
    for name, path in zip(names, bench.DEFAULT_PARAMS):
        header = path.read_text().splitlines()[0]
        assert header.startswith(f"# VEERA model parameters at {name}, written by benches/veera_model.py")
    tt, slow, fast = (band_zero_hz(path) for path in bench.DEFAULT_PARAMS)
    assert slow < tt < fast


def test_committed_fits_belong_to_this_tree():
    print("each committed parameter file carries the digest of the circuits, decks and fit code it came from")
    import veera_model
    digest = veera_model.fit_digest()
    stale = [path.name for path in bench.DEFAULT_PARAMS if veera_model.params_digest(path) != digest]
    assert not stale, f"{stale} were fitted on another tree: run make model-params and commit them"


def test_fit_digest_follows_the_fit_decks(tmp_path, monkeypatch):
    print("a changed fit deck or circuit gives another digest; a tree without them fails")
    import shutil
    import veera_model
    root = Path(__file__).resolve().parents[1]
    for pattern in veera_model.FIT_FILES:
        for path in root.glob(pattern):
            target = tmp_path / path.relative_to(root)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(path, target)
    monkeypatch.setattr(veera_model, "ROOT", tmp_path)
    first = veera_model.fit_digest()
    deck = tmp_path / "benches" / "fit_lf.sp"
    deck.write_text(deck.read_text() + "* edited\n")
    assert veera_model.fit_digest() != first
    (tmp_path / "circuits" / "lf.spice").write_text("* lf\n")
    assert veera_model.fit_digest() != first
    shutil.rmtree(tmp_path / "circuits")
    shutil.rmtree(tmp_path / "benches")
    shutil.rmtree(tmp_path / "layout")
    with pytest.raises(veera_model.FitError):
        veera_model.fit_digest()


def test_params_digest_reads_only_its_own_line(tmp_path):
    import veera_model
    good = tmp_path / "good.params"
    good.write_text("# VEERA model parameters at tt\n# fits of the tree 0123456789abcdef\ncp_up_a 5e-05\n")
    assert veera_model.params_digest(good) == "0123456789abcdef"
    garbled = tmp_path / "garbled.params"
    garbled.write_text("# VEERA model parameters at tt\n# fits of the tree 01234\ncp_up_a 5e-05\n")
    assert veera_model.params_digest(garbled) is None
