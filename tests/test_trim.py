"""Tests of the trim procedure."""

import numpy as np
import pytest

from gurlock import chain, kit, measure, trim


def fake_law(code_at_target):
    """A bank whose period grows linearly with the code and crosses 10 ns at code_at_target."""
    def frequency(corner, code, edges=None):
        period = 10e-9 * (1 + 0.03 * (code - code_at_target))
        return 1 / period
    return frequency


@pytest.mark.parametrize("target_code", [0.2, 5.4, 5.6, 9.0, 14.8])
def test_search_picks_nearest_code(monkeypatch, target_code):
    monkeypatch.setattr(trim, "free_frequency", fake_law(target_code))
    code, measured = trim.search(corner=None, report=lambda line: None)
    law = fake_law(target_code)
    nearest = min(range(16), key=lambda c: abs(law(None, c) - trim.TARGET))
    assert code == nearest
    assert len(measured) <= 6


def test_search_off_the_span_picks_the_end(monkeypatch):
    monkeypatch.setattr(trim, "free_frequency", fake_law(-3.0))
    assert trim.search(corner=None, report=lambda line: None)[0] == 0
    monkeypatch.setattr(trim, "free_frequency", fake_law(19.0))
    assert trim.search(corner=None, report=lambda line: None)[0] == 15


def test_rings_that_never_start_fail(monkeypatch):
    monkeypatch.setattr(trim, "free_edges", lambda corner, code: np.array([120e-9, 150e-9]))
    with pytest.raises(chain.SimulationError, match="not started"):
        trim.free_frequency(corner=None, code=3)


def test_search_and_main_decks_differ_only_in_sources(tmp_path):
    corner = chain.Corner("tt", 1.8, 27, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    free = chain.deck(corner, chain.Stimulus(code=5, amplitude=0.0, stop=170e-9), "a.txt")
    main = chain.deck(corner, chain.Stimulus(code=5, stop=400e-9, probes=("v(clk_out)", "v(inp)")),
                      "b.txt")
    changed = [(left, right) for left, right in zip(free.splitlines(), main.splitlines())
               if left != right]
    assert len(free.splitlines()) == len(main.splitlines())
    assert all(left.split()[0] in ("Vcombp", "Vcombn", "save", "tran", "wrdata")
               for left, _ in changed)


def test_free_frequency_repeats_under_mismatch(tmp_path):
    """A sample's free-running frequency repeats under the same seed.

    The same deck repeats bit for bit. A deck with other comb source values moves the time steps
    at the pulse breakpoints, which showed as 3.2 ppm under the kit's ngspice settings, while
    another draw moves the frequency by about 1%.
    """
    def run(seed, stimulus, name):
        corner = kit.prepare("tt", tmp_path / f"seed{seed}", seed=seed, mismatch=True)
        data = chain.simulate(corner, stimulus, name)
        edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
        return measure.frequency(edges, *trim.FREE_RUN_WINDOW)

    search = chain.Stimulus(code=5, amplitude=0.0, stop=trim.FREE_RUN_STOP)
    main = chain.Stimulus(code=5, amplitude=0.0, period=9.75e-9, stop=trim.FREE_RUN_STOP,
                          probes=("v(clk_out)", "v(inp)", "v(inn)"))
    first = run(3, search, "search")
    repeat = run(3, search, "repeat")
    again = run(3, main, "main")
    other = run(4, search, "search")
    print(f"seed 3: {first / 1e6:.6f}, {repeat / 1e6:.6f} and {again / 1e6:.6f} MHz, "
          f"seed 4: {other / 1e6:.6f} MHz")
    assert repeat == first
    assert abs(again - first) < 1e-5 * first
    assert abs(other - first) > 1e-4 * first
