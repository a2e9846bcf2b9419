"""Tests of the model bench's lock-range error and printed estimate, and of the preamp bench."""

import numpy as np
import pytest

from gurlock import bench
from gurlock.measure import MeasureError


def test_error_of_measured_edges():
    """A model edge at -18% against a chain edge at -16% is 12.5% off, whichever sign."""
    assert bench.edge_error(-0.18, -0.16, None) == pytest.approx(12.5, rel=1e-12)
    assert bench.edge_error(0.18, 0.16, None) == pytest.approx(12.5, rel=1e-12)
    assert bench.edge_error(0.14, 0.16, None) == pytest.approx(12.5, rel=1e-12)


def test_error_bounded_by_the_sweep():
    """A chain locked at the end of a sweep to 13% has its edge beyond it, and one unlocked at
    the start of a sweep from 7% has its edge inside it."""
    assert bench.edge_error(0.10, 0.13, "end") == pytest.approx(100 * 3 / 13, rel=1e-12)
    assert bench.edge_error(-0.10, -0.07, "start") == pytest.approx(100 * 3 / 7, rel=1e-12)
    assert bench.edge_error(0.14, 0.13, "end") == 0.0


def test_worst_side_in_both_orders():
    low, high = (-0.18, (-0.16, None)), (0.15, (0.14, None))
    for order in ((low, high), (high, low)):
        model_edges = [side[0] for side in order]
        chain_edges = [side[1] for side in order]
        errors, worst = bench.lock_range_error(model_edges, chain_edges)
        assert worst == pytest.approx(12.5, rel=1e-12)
        assert sorted(errors) == pytest.approx([100 / 14, 12.5], rel=1e-12)


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        bench.edge_error(float("nan"), -0.16, None)
    with pytest.raises(MeasureError):
        bench.edge_error(-0.18, 0.0, None)
    with pytest.raises(MeasureError):
        bench.edge_error(-0.18, -0.16, "middle")
    with pytest.raises(ValueError):
        bench.lock_range_error([-0.18], [(-0.16, None), (0.14, None)])


def test_ramp_detuning_holds_then_sweeps():
    ramp = bench.chain.Ramp(0.10, 0.20, settle=100e-9, duration=300e-9)
    times = [0.0, 100e-9, 250e-9, 400e-9, 500e-9]
    assert list(ramp.detuning(times)) == pytest.approx([0.10, 0.10, 0.15, 0.20, 0.20], rel=1e-12)


# printed jitter estimate and reported failures

def test_jitter_figures_name_the_total_an_estimate(capsys):
    bench.jitter_figures({"jitter_estimate_preamp": 87.6e-15, "jitter": 465e-15})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["jitter_estimate_preamp_fs = 87.6", "jitter_fs = 465"]
    assert lines[2].startswith("jitter_fs is an estimate from .noise at operating points")
    assert "no periodic noise analysis" in lines[2]


@pytest.mark.parametrize("error", [bench.model.ModelError("no lock"),
                                   bench.noise.NoiseError("no noise file"),
                                   bench.chain.SimulationError("no run"),
                                   MeasureError("no figure")])
def test_main_reports_each_failure_in_one_line(monkeypatch, capsys, error):
    corner = bench.chain.Corner(name="tt", vdd=1.8, temp=27.0, header=None, netlist=None,
                                folder=None)
    monkeypatch.setattr(bench.chain.Corner, "from_environment", classmethod(lambda cls: corner))

    def failing(corner):
        raise error

    monkeypatch.setitem(bench.BENCHES, "model", failing)
    assert bench.main(["model"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"model failed: {error}"]


# preamp bench: the div1 bench's code on the sign-off netlist's three blocks

def div1_waves(frequency):
    """div1's tap 0 as a clean sine at frequency over the saved window."""
    time = np.arange(bench.DIV1_STOP - bench.DIV1_WINDOW - 20e-9, bench.DIV1_STOP + 1e-12, 5e-12)
    wave = 0.2 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(a0p)": wave, "v(a0n)": -wave}


def run_preamp(monkeypatch, capsys, frequency):
    runs = []
    monkeypatch.setenv("SIGNOFF_DETUNE_PCT", "0")
    monkeypatch.setattr(bench.trim, "search", lambda corner, **options: (6, {6: 400e6}))

    def simulate(corner, stimulus, name, circuit):
        runs.append((name, circuit))
        return div1_waves(frequency)

    monkeypatch.setattr(bench.chain, "simulate", simulate)
    bench.preamp(None)
    return runs, measure_lines(capsys.readouterr().out)


def measure_lines(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_preamp_bench_runs_its_own_circuit(monkeypatch, capsys):
    """A div1 locked at 400 MHz gives no error, and the run takes the preamp and div1 from the
    netlist."""
    runs, figures = run_preamp(monkeypatch, capsys, 400e6)
    assert figures["lock_errors"] == "0"
    assert runs == [("preamp", bench.PREAMP)]
    assert bench.PREAMP.text == bench.DIV1.text
    assert [path.name for path in bench.PREAMP.includes] == ["gurlock_bias.spice", "gurlock.spice"]


def test_preamp_bench_counts_a_free_run(monkeypatch, capsys):
    """A div1 running free 1% off the injection's half drifts 0.4 period in the window."""
    _, figures = run_preamp(monkeypatch, capsys, 396e6)
    assert int(figures["lock_errors"]) > 5


def test_div1_bench_takes_the_drawn_preamp():
    assert bench.kit.EXTRACTED["gurlock_preamp"] in bench.DIV1.includes
    assert bench.CIRCUITS / "gurlock_preamp.spice" not in bench.DIV1.includes


def test_preamp_bench_fails_without_detune(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DETUNE_PCT", raising=False)
    corner = bench.chain.Corner(name="tt", vdd=1.8, temp=27.0, header=None, netlist=None,
                                folder=None)
    monkeypatch.setattr(bench.chain.Corner, "from_environment", classmethod(lambda cls: corner))
    assert bench.main(["preamp"]) == 1
    assert "SIGNOFF_DETUNE_PCT" in capsys.readouterr().err
