"""Tests of the kit's netlists for the own runs"""

import pytest

from gurlock import kit


# drawn cells
def test_drawn_cells_follow_layout_keys(tmp_path):
    configuration = tmp_path / "top.toml"
    configuration.write_text('[[cell]]\nname = "gurlock_div1"\nlayout = "build/layout/gurlock_div1.gds"\n\n'
                             '[[cell]]\nname = "gurlock_bias"\nschematic = "circuits/gurlock_bias.spice"\n\n'
                             '[[cell]]\nname = "gurlock_div2"\nlayout = ""\n')
    cells = kit.drawn_cells(configuration)
    assert list(cells) == ["gurlock_div1"]
    assert cells["gurlock_div1"].name == "gurlock_div1.spice"


def test_drawn_cells_refuse_garbled_configuration(tmp_path):
    configuration = tmp_path / "top.toml"
    configuration.write_text("[[cell]\nname = \n")
    with pytest.raises(Exception):
        kit.drawn_cells(configuration)


def test_project_draws_div1():
    assert "gurlock_div1" in kit.EXTRACTED


def test_project_draws_preamp():
    assert "gurlock_preamp" in kit.EXTRACTED


# block decks
def test_block_deck_takes_drawn_blocks_from_their_extraction(monkeypatch, tmp_path):
    extraction = tmp_path / "gurlock_retimer.spice"
    extraction.write_text("* gurlock_retimer, extracted by Magic\n")
    monkeypatch.setattr(kit, "EXTRACTED", {"gurlock_retimer": extraction,
                                           "gurlock_div1": tmp_path / "gurlock_div1.spice"})
    deck = tmp_path / "decks" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("* bench\n.include header.spice\n.include ../../circuits/gurlock_retimer.spice\n"
                    ".include ../../circuits/gurlock_div1.spice\n.include tap.inc\n"
                    "Vsupply vdd 0 1.8\n.end\n")
    lines = kit.block_deck(deck).splitlines()
    assert lines[1] == ".include header.spice"
    assert lines[2] == f".include {extraction}"
    assert lines[3] == f".include {(tmp_path.parent / 'circuits' / 'gurlock_div1.spice').resolve()}"
    assert lines[4] == f".include {deck.parent / 'tap.inc'}"
    assert lines[5] == "Vsupply vdd 0 1.8"


def test_block_deck_refuses_a_missing_extraction_or_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "EXTRACTED", {"gurlock_retimer": tmp_path / "missing.spice"})
    deck = tmp_path / "bench.sp"
    deck.write_text(".include ../../circuits/gurlock_retimer.spice\n")
    with pytest.raises(FileNotFoundError, match="run make extract"):
        kit.block_deck(deck)
    with pytest.raises(FileNotFoundError, match="missing"):
        kit.block_deck(tmp_path / "nowhere.sp")
