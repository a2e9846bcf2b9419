"""Tests of the trim procedure."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from gurlock import chain, kit, measure, trim


def fake_law(code_at_target, slope=0.03):
    """A bank whose period grows linearly with the code and crosses 10 ns at code_at_target."""
    def frequency(corner, code, expected=None, session=None):
        period = 10e-9 * (1 + slope * (code - code_at_target))
        return 1 / period
    return frequency


def nearest_code(law):
    return min(range(16), key=lambda code: abs(law(None, code) - trim.TARGET))


@pytest.mark.parametrize("target_code", [0.2, 4.6, 5.4, 5.6, 9.0, 14.8])
def test_search_picks_nearest_code(monkeypatch, target_code):
    law = fake_law(target_code)
    monkeypatch.setattr(trim, "free_frequency", law)
    code, measured = trim.search(corner=None, report=lambda line: None)
    assert code == nearest_code(law)
    assert len(measured) <= 4


@pytest.mark.parametrize("slope", [0.012, 0.05])
@pytest.mark.parametrize("first_code", [0, 15])
@pytest.mark.parametrize("target_code", [0.4, 7.7, 14.6])
def test_search_from_a_poor_first_guess(monkeypatch, slope, first_code, target_code):
    """A law far from the nominal slope, searched from the far end of the bank."""
    law = fake_law(target_code, slope)
    monkeypatch.setattr(trim, "free_frequency", law)
    lines = []
    code, measured = trim.search(corner=None, report=lines.append, first_code=first_code)
    print("\n".join(lines))
    assert code == nearest_code(law)
    assert len(measured) <= 8


def test_search_off_the_span_picks_the_end(monkeypatch):
    monkeypatch.setattr(trim, "free_frequency", fake_law(-3.0))
    assert trim.search(corner=None, report=lambda line: None)[0] == 0
    monkeypatch.setattr(trim, "free_frequency", fake_law(19.0))
    assert trim.search(corner=None, report=lambda line: None)[0] == 15


def test_search_passes_a_block_frequency_through():
    """A caller's own frequency function takes the code alone, at its own target."""
    law = fake_law(6.3)
    code, _ = trim.search(corner=None, report=lambda line: None, target=4 * trim.TARGET,
                          frequency_of=lambda code: 4 * law(None, code))
    assert code == 6


@pytest.mark.parametrize("running, runs", [(60e6, 2), (85e6, 1)])
def test_slow_code_is_rerun_longer(monkeypatch, running, runs):
    """A code that runs at 60 MHz where 85 MHz was expected gets one longer run, and a code that
    runs as expected none."""
    stops = []

    def edges(corner, code, stop, session=None):
        stops.append(stop)
        return np.arange(5e-9, stop, 1 / running)

    monkeypatch.setattr(trim, "free_edges", edges)
    frequency = trim.free_frequency(corner=None, code=15, expected=85e6)
    assert frequency == pytest.approx(running, rel=1e-9)
    assert len(stops) == runs
    assert stops[-1] >= stops[0]
    assert stops[-1] - trim.FREE_RUN_SETTLE >= (trim.FREE_RUN_MINIMUM + 1) / running


def test_rings_that_never_start_fail(monkeypatch):
    monkeypatch.setattr(trim, "free_edges", lambda corner, code, stop, session=None: np.array([120e-9, 150e-9]))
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
    at the pulse breakpoints, while another draw moves the frequency by about 1%. Under
    trapezoidal steps that showed as 12 ppm over a 120 ns window and 4.9 ppm over 240 ns, so the
    runs take a 240 ns window for the 10 ppm bound, and they go side by side. A run in an ngspice
    session that has already run another code repeats the separate deck's frequency, because the
    session expands the same netlist once.
    """
    settle, stop = 50e-9, 290e-9

    def run(seed, stimulus, name):
        corner = kit.prepare("tt", tmp_path / f"seed{seed}_{name}", seed=seed, mismatch=True)
        data = chain.simulate(corner, stimulus, name)
        edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
        return measure.frequency(edges, settle, stop)

    def held(seed, stimulus, name):
        corner = kit.prepare("tt", tmp_path / f"seed{seed}_{name}", seed=seed, mismatch=True)
        with chain.Session(corner, trim.free_stimulus(0, 0.0)) as session:
            session.run(trim.free_stimulus(6, 40e-9), "free_code06")
            data = session.run(stimulus, name)
        edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
        return measure.frequency(edges, settle, stop)

    search = chain.Stimulus(code=5, amplitude=0.0, stop=stop)
    main = chain.Stimulus(code=5, amplitude=0.0, period=9.75e-9, stop=stop,
                          probes=("v(clk_out)", "v(inp)", "v(inn)"))
    cases = ((run, 3, search, "search"), (run, 3, search, "repeat"), (run, 3, main, "main"),
             (run, 4, search, "search"), (held, 3, search, "session"))
    print("repeat: five free runs of 170 ns at tt under mismatch, side by side, one of them in a "
          "session after another code", flush=True)
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        first, repeat, again, other, session = pool.map(lambda case: case[0](*case[1:]), cases)
    print(f"seed 3: {first / 1e6:.6f}, {repeat / 1e6:.6f} and {again / 1e6:.6f} MHz, "
          f"{session / 1e6:.6f} MHz in a session, seed 4: {other / 1e6:.6f} MHz")
    assert repeat == first
    assert abs(again - first) < 1e-5 * first
    assert abs(session - first) < 1e-9 * first
    assert abs(other - first) > 1e-4 * first


def test_first_run_is_sized_for_the_first_code(monkeypatch):
    expectations = {}

    def free_frequency(corner, code, expected, session=None):
        expectations[code] = expected
        return 100e6 * (1 + 0.035 * 6) / (1 + 0.035 * code)

    monkeypatch.setattr(trim, "free_frequency", free_frequency)
    trim.search(None, report=lambda line: None)
    assert expectations[trim.FIRST_CODE] == trim.FIRST_CODE_EXPECTED

    # a run sized so holds five whole periods at the slowest code 6 met, 77.9 MHz
    window = trim.free_run_stop(trim.FIRST_CODE_EXPECTED) - trim.FREE_RUN_SETTLE
    assert window * 77.9e6 >= trim.FREE_RUN_MINIMUM
    assert window * 60e6 < trim.FREE_RUN_MINIMUM
