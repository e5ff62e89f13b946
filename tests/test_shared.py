"""Shared block fits and model builds"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import veera_shared as shared  # noqa: E402

NETLIST = """* cells
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
x1 a mid inner
x2 mid b
+ inner
.ends
.subckt spare a b
c1 a b 1f
.ends
.subckt load a b size=1
xr a b rppd w={0.5u * size} l=2u
.ends
"""


class FakeCorner:
    def __init__(self, folder, netlist):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text("* tt\n.temp 25\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(netlist)
        self.name = "tt"
        self.runs = 0

    def next_folder(self, label):
        self.runs += 1
        return self.folder / f"{self.runs:03d}_{label}"


@pytest.fixture
def store(monkeypatch, tmp_path):
    monkeypatch.setattr(shared, "STORE", tmp_path / "store")
    monkeypatch.setattr(shared, "tool_files", lambda header: [])
    return tmp_path / "store"


def test_used_blocks_follow_calls_and_continuations():
    print("collecting the cells that outer reaches")
    blocks = shared.used_blocks(NETLIST, "xdut in out outer\n")
    names = [block.split()[1] for block in blocks]
    assert names == ["inner", "outer"]


def test_used_blocks_skip_braced_values():
    blocks = shared.used_blocks(NETLIST, "xdut in out load size=2\n")
    assert [block.split()[1] for block in blocks] == ["load"]


def test_used_blocks_in_either_order_of_definition():
    reordered = NETLIST.replace(".subckt inner a b\nr1 a b 1k\n.ends\n", "") + ".subckt inner a b\nr1 a b 1k\n.ends\n"
    assert shared.used_blocks(reordered, "xdut in out outer\n") == shared.used_blocks(NETLIST, "xdut in out outer\n")


@pytest.mark.parametrize("garbled", [".subckt open a b\nr1 a b 1k\n", ".ends\n", "+ r1 a b 1k\n"])
def test_garbled_netlist_fails(garbled):
    print(f"reading a netlist that starts {garbled.splitlines()[0]!r}")
    with pytest.raises(shared.SharedError):
        shared.used_blocks(garbled, "xdut in out outer\n")


def test_fit_key_sees_used_cells_only(store, tmp_path):
    corner = FakeCorner(tmp_path, NETLIST)
    body = "xdut in out outer\n"
    first = shared.fit_key(corner, body)
    corner.netlist.write_text(NETLIST.replace("c1 a b 1f", "c1 a b 2f"))
    assert shared.fit_key(corner, body) == first
    corner.netlist.write_text(NETLIST.replace("r1 a b 1k", "r1 a b 4k"))
    assert shared.fit_key(corner, body) != first
    corner.netlist.write_text(NETLIST)
    corner.header.write_text("* tt temp=25\n.temp 25\n")
    assert shared.fit_key(corner, body) == first
    corner.header.write_text("* tt\n.temp 125\n")
    assert shared.fit_key(corner, body) != first


def test_fit_key_refuses_an_included_file(store, tmp_path):
    corner = FakeCorner(tmp_path, NETLIST)
    with pytest.raises(shared.SharedError):
        shared.fit_key(corner, ".include other.spice\nxdut in out outer\n")


def test_shared_spice_runs_once(store, tmp_path, monkeypatch):
    deck = tmp_path / "fit.sp"
    deck.write_text("* fit\n.param level=1\nxdut in out outer\n")
    runs = []

    def fake_run(corner, body_file, params, label, minutes, libraries=()):
        folder = corner.next_folder(label)
        folder.mkdir()
        (folder / "run.log").write_text(f"level = {params['level']}\n")
        runs.append(label)
        return folder, {"level": float(params["level"])}

    monkeypatch.setattr(shared, "run_spice", fake_run)
    corner = FakeCorner(tmp_path, NETLIST)
    print("running the same fit twice and another once")
    first, figures = shared.shared_spice(corner, deck, {"level": 1}, "fit", 5)
    second, again = shared.shared_spice(corner, deck, {"level": 1}, "fit", 5)
    other, changed = shared.shared_spice(corner, deck, {"level": 2}, "fit", 5)
    assert runs == ["fit", "fit"]
    assert figures == again == {"level": 1.0}
    assert changed == {"level": 2.0}
    assert first != second
    assert (second / "run.log").read_text() == "level = 1\n"
    assert (other / "run.log").read_text() == "level = 2\n"


def test_shared_spice_keys_the_loaded_library(store, tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop\nxdut in out outer\n")
    library = tmp_path / "logic.so"
    runs = []

    def fake_run(corner, body_file, params, label, minutes, libraries=()):
        folder = corner.next_folder(label)
        folder.mkdir()
        runs.append([Path(path).read_text() for path in libraries])
        return folder, {}

    monkeypatch.setattr(shared, "run_spice", fake_run)
    corner = FakeCorner(tmp_path, NETLIST)
    print("running one deck with a library, again, and with the library rebuilt")
    library.write_text("first build")
    shared.shared_spice(corner, deck, {}, "loop", 5, [library])
    shared.shared_spice(corner, deck, {}, "loop", 5, [library])
    library.write_text("second build, longer")
    shared.shared_spice(corner, deck, {}, "loop", 5, [library])
    assert runs == [["first build"], ["second build, longer"]]
    library.unlink()
    with pytest.raises(shared.SharedError):
        shared.shared_spice(corner, deck, {}, "loop", 5, [library])


def test_shared_spice_refuses_a_stored_run_without_figures(store, tmp_path, monkeypatch):
    deck = tmp_path / "fit.sp"
    deck.write_text("* fit\nxdut in out outer\n")
    corner = FakeCorner(tmp_path, NETLIST)
    entry = store / "fits" / shared.fit_key(corner, deck.read_text())
    entry.mkdir(parents=True)
    (entry / "run.log").write_text("cut short\n")
    with pytest.raises(shared.SharedError):
        shared.shared_spice(corner, deck, {}, "fit", 5)


def test_shared_builds_build_each_top_once(store, tmp_path, monkeypatch):
    sources = tmp_path / "top.sv"
    sources.write_text("module top; endmodule\n")
    monkeypatch.setattr(shared, "build_key", lambda top, files, code: shared.digest([top, *files]))
    built = []

    def fake_verilate(folder, tops):
        binaries = []
        for top in tops:
            binary = folder / top[0]
            binary.write_text(f"binary of {top[0]}\n")
            binaries.append(binary)
            built.append(top[0])
        return binaries

    folder = tmp_path / "bench"
    folder.mkdir()
    tops = [("model_tb", "", []), ("system_tb", "", [])]
    print("building two tops, then asking for one of them again")
    first = shared.shared_builds(folder, tops, fake_verilate, lambda top: [str(sources), top[0]])
    second = shared.shared_builds(folder, tops[1:], fake_verilate, lambda top: [str(sources), top[0]])
    assert built == ["model_tb", "system_tb"]
    assert second == first[1:]
    assert first[0].read_text() == "binary of model_tb\n"
