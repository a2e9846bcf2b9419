"""Tests of the ring-spread parser, whose ratios fill the spread table of the design notes."""

import pytest

from gurlock import spread
from gurlock.spread import SpreadError


def ring_lines(frequencies, drift=0.01, startup=12.0):
    lines = []
    for (ring, code), value in frequencies.items():
        lines += [f"{ring}_f_code{code}_mhz = {value}",
                  f"{ring}_drift_code{code}_pct = {drift}",
                  f"{ring}_startup_code{code}_ns = {startup}"]
    return "\n".join(lines) + "\n"


GOOD = {("div1", 0): 412.0, ("div1", 15): 262.0, ("div2", 0): 206.0, ("div2", 15): 131.0,
        ("div3", 0): 103.0, ("div3", 15): 65.5}


def test_known_frequencies_read_back():
    result = spread.parse_rings(ring_lines(GOOD), "case")
    assert result == GOOD


def test_ratio_is_fast_over_slow_in_both_orders():
    results = {"slow": {"rings": {("div1", 0): 300.0}}, "fast": {"rings": {("div1", 0): 450.0}}}
    assert spread.ratio(results, "slow", "fast", "div1", 0) == pytest.approx(1.5)
    assert spread.ratio(results, "fast", "slow", "div1", 0) == pytest.approx(1 / 1.5)


def test_missing_line_fails():
    text = ring_lines(GOOD).replace("div2_f_code15_mhz = 131.0\n", "")
    with pytest.raises(SpreadError):
        spread.parse_rings(text, "case")


def test_garbled_value_fails():
    text = ring_lines(GOOD).replace("div3_f_code0_mhz = 103.0", "div3_f_code0_mhz = nan")
    with pytest.raises(SpreadError):
        spread.parse_rings(text, "case")


def test_stale_value_of_the_ring_above_fails():
    # a failed measure keeps the previous ring's number, so div2 would read div1's 412 MHz
    stale = dict(GOOD)
    stale[("div2", 0)] = 412.0
    with pytest.raises(SpreadError):
        spread.parse_rings(ring_lines(stale), "case")


@pytest.mark.parametrize("drift, startup", [(0.8, 12.0), (-0.8, 12.0), (0.01, 55.0)])
def test_unsteady_ring_fails(drift, startup):
    with pytest.raises(SpreadError):
        spread.parse_rings(ring_lines(GOOD, drift=drift, startup=startup), "case")
