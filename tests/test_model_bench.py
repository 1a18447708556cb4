import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model  # noqa: E402
import model_linearity  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


# DECK COMPOSITION

def test_compose_leaves_out_what_the_netlist_holds(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "block.sp").write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    (tmp_path / "spice" / "top.sp").write_text(".include block.sp\n.subckt top a\nx1 a 0 block\n.ends top\n")
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("Title line\n.include ../spice/top.sp\nv1 a 0 1\nx1 a top\n.end\n")

    text = model.compose(str(deck), "/h.spice", "/n.spice", {"block"})
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    assert ".subckt top a" in lines
    assert "r1 a b 1k" not in lines

    text = model.compose(str(deck), "/h.spice", "/n.spice", set())
    assert "r1 a b 1k" in text.splitlines()


def test_compose_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include nowhere.sp\n.end\n")
    with pytest.raises(model.BenchError):
        model.compose(str(deck), "/h.spice", "/n.spice", set())


def test_read_values_takes_numbers_only():
    values = model.read_values("gain_re = 5.99\nnote = high\n  nf_db =  2.9 \nx = 1 2\n")
    assert values == {"gain_re": 5.99, "nf_db": 2.9}


# NGSPICE RUNS

def run_scratch_deck(tmp_path, monkeypatch, body):
    decks = tmp_path / "model"
    decks.mkdir()
    (decks / "scratch.sp").write_text(body)
    monkeypatch.setattr(model, "ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return model.run_deck("scratch", str(tmp_path), str(tmp_path / "header.spice"),
                          str(tmp_path / "cells.spice"), set())


def test_run_deck_reads_values(tmp_path, monkeypatch):
    values = run_scratch_deck(tmp_path, monkeypatch, "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                              ".control\nop\nlet half = v(b)\necho half_v = $&half\n.endc\n.end\n")
    assert values["half_v"] == pytest.approx(0.75)


def test_run_deck_error_fails(tmp_path, monkeypatch):
    with pytest.raises(model.BenchError):
        run_scratch_deck(tmp_path, monkeypatch, "Divider\nv1 a 0 1\nr1 a 0 1k\n"
                         ".control\nop\necho ERROR: no gain\nquit 1\n.endc\n.end\n")


def test_run_deck_unknown_vector_fails(tmp_path, monkeypatch):
    with pytest.raises(model.BenchError):
        run_scratch_deck(tmp_path, monkeypatch, "Divider\nv1 a 0 1\nr1 a 0 1k\n"
                         ".control\nop\nlet g = v(nowhere)\necho g = $&g\n.endc\n.end\n")


# LINEARITY RECORD

def test_compression_point_known_and_unreached():
    levels = [-40, -30, -20, -10]
    gains = [16.8, 16.6, 15.6, 10.0]
    assert model_linearity.compression_point(levels, gains) == pytest.approx(-22.0)
    assert model_linearity.compression_point(levels, [16.8, 16.7, 16.6, 16.5]) is None


def test_compression_point_follows_the_first_fall():
    # a gain bump after the first 1 dB drop is not taken
    levels = [-40, -30, -20, -10]
    assert model_linearity.compression_point(levels, [16.8, 15.3, 16.5, 10.0]) == pytest.approx(-40 + 10 / 1.5)
