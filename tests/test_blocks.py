"""Tests of the block-table parser and its lock-range floor."""

import pytest

from gurlock import blocks
from gurlock.blocks import BlockError

RANGE = """div2_code = 6
div2_free_vs_nominal_pct = -0.4
div2_lock_low_pct = -33
div2_lock_high_pct = 31
"""


def test_known_figures_read_back():
    figures = blocks.parse("noise line\n" + RANGE, "div2_range")
    assert figures["div2_lock_low_pct"] == -33
    assert figures["div2_lock_high_pct"] == 31
    assert not blocks.short(figures, "div2_range")


@pytest.mark.parametrize("low, high", [(-29, 33), (-33, 29)])
def test_either_side_under_the_floor_is_short(low, high):
    text = RANGE.replace("-33", str(low)).replace("= 31", f"= {high}")
    assert blocks.short(blocks.parse(text, "div2_range"), "div2_range")


def test_sign_of_the_low_edge_counts():
    # a low edge printed as +33 would mean the ring never locked below its centre
    text = RANGE.replace("-33", "33")
    assert blocks.short(blocks.parse(text, "div2_range"), "div2_range")


def test_missing_figure_fails():
    with pytest.raises(BlockError):
        blocks.parse(RANGE.replace("div2_lock_high_pct = 31\n", ""), "div2_range")


def test_non_finite_figure_fails():
    with pytest.raises(BlockError):
        blocks.parse(RANGE.replace("= 31", "= nan"), "div2_range")
