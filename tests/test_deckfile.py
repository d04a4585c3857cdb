import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deckfile


def test_circuit_drops_title_control_and_end_and_makes_includes_absolute(tmp_path):
    (tmp_path / "part.inc").write_text("r1 a 0 1k\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("title r1 a 0 1k\n.include part.inc\nv1 a 0 1\n.control\nop\n.endc\nc1 a 0 1p\n.end\n")
    assert deckfile.circuit(deck) == [f".include {(tmp_path / 'part.inc').resolve()}", "v1 a 0 1", "c1 a 0 1p"]


def test_circuit_keeps_an_absolute_include_as_written(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include /somewhere/models.spice\n")
    assert deckfile.circuit(deck) == [".include /somewhere/models.spice"]


def test_circuit_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        deckfile.circuit(tmp_path / "absent.sp")
