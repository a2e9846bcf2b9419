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
