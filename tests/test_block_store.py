import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

HEADER = "* tt\n.include /pdk/models.spice\n.temp 27\n"
CELLS = "* The cells of bench lane\n.subckt buffer a y vdd vss\nxn y a vss vss nfet w=1 l=0.15\n.ends buffer\n"


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(CELLS)
    return header, netlist


@pytest.fixture
def counted(monkeypatch):
    calls = []

    def characterise(header, netlist, corner, vdd, folder):
        calls.append(pathlib.Path(folder))
        (pathlib.Path(folder) / "channel.dat").write_text(f"record {len(calls)}\n")
        return f"params {len(calls)}\n"

    monkeypatch.setattr(blocks, "characterise", characterise)
    return calls


def test_key_ignores_comments_and_follows_cells_and_corner(inputs, tmp_path):
    header, netlist = inputs
    first = blocks.block_run_key(header, netlist, "tt", 1.8)
    netlist.write_text(CELLS.replace("bench lane", "bench model"))
    assert blocks.block_run_key(header, netlist, "tt", 1.8) == first
    netlist.write_text(CELLS.replace("w=1 ", "w=2 "))
    assert blocks.block_run_key(header, netlist, "tt", 1.8) != first
    netlist.write_text(CELLS)
    assert blocks.block_run_key(header, netlist, "ss_hot", 1.8) != first
    assert blocks.block_run_key(header, netlist, "tt", 1.71) != first


def test_second_bench_takes_the_first_ones_runs(inputs, counted, tmp_path):
    header, netlist = inputs
    store = tmp_path / "store"
    lane, model = tmp_path / "lane", tmp_path / "model"
    lane.mkdir()
    model.mkdir()
    assert blocks.characterise_kept(header, netlist, "tt", 1.8, lane, store) == "params 1\n"
    assert blocks.characterise_kept(header, netlist, "tt", 1.8, model, store) == "params 1\n"
    assert counted == [lane]
    assert (model / "params.txt").read_text() == "params 1\n"
    assert (model / "channel.dat").read_text() == "record 1\n"


def test_changed_cells_or_missing_file_run_again(inputs, counted, tmp_path):
    header, netlist = inputs
    store = tmp_path / "store"
    for name in ("a", "b", "c"):
        (tmp_path / name).mkdir()
    blocks.characterise_kept(header, netlist, "tt", 1.8, tmp_path / "a", store)
    netlist.write_text(CELLS.replace("w=1 ", "w=2 "))
    assert blocks.characterise_kept(header, netlist, "tt", 1.8, tmp_path / "b", store) == "params 2\n"
    for kept in store.iterdir():
        (kept / "channel.dat").unlink()
    assert blocks.characterise_kept(header, netlist, "tt", 1.8, tmp_path / "c", store) == "params 3\n"
    assert len(counted) == 3


def test_missing_netlist_fails(inputs, tmp_path):
    header, netlist = inputs
    with pytest.raises(OSError):
        blocks.block_run_key(header, tmp_path / "absent.spice", "tt", 1.8)
