"""Tests of the Adler parameter runs."""

import math
from pathlib import Path

import numpy as np
import pytest

from gurlock import adler, chain, measure, model
from gurlock.measure import MeasureError

CASES = Path(__file__).parent / "cases"
DIV1, DIV2, DIV3 = adler.RINGS
INJECTION = 800e6


def divider(psi, output_phase=0.3, stop=40e-9, step=10e-12, slip=0.0, reference_slip=0.0):
    """A locked divide-by-two: injection at 800 MHz and a CML-like output at 400 MHz."""
    time = np.arange(0.0, stop, step)
    reference_phase = psi + 2 * output_phase
    reference = 0.2 * np.cos(2 * np.pi * INJECTION * (1 + reference_slip) * time + reference_phase)
    output = 0.4 * np.tanh(3 * np.cos(np.pi * INJECTION * (1 + reference_slip + slip) * time
                                      + output_phase))
    return time, output, reference


# phase measurement

@pytest.mark.parametrize("psi", [0.35, -0.35, 1.2, -2.9])
def test_known_phase_and_its_sign(psi):
    time, output, reference = divider(psi)
    phase, drift = adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)
    print(f"psi {psi:+.3f} rad reads {phase:+.5f} rad, drift {drift:+.2e} rad")
    assert phase == pytest.approx(psi, abs=1e-3)
    assert abs(drift) < 1e-4


def test_phase_is_twice_the_output_phase():
    # the output's phase counts twice, so moving it by 0.1 rad moves the result by 0.2 rad
    time, output, reference = divider(0.5, output_phase=0.3)
    _, moved, _ = divider(0.5, output_phase=0.4)
    first, _ = adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)
    second, _ = adler.locked_phase(time, moved, reference, INJECTION, 10e-9, 40e-9)
    assert second - first == pytest.approx(-0.2, abs=1e-3)


def test_swapped_output_pair_keeps_the_phase_and_swapped_injection_turns_it():
    time, output, reference = divider(0.4)
    phase, _ = adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)
    swapped, _ = adler.locked_phase(time, -output, reference, INJECTION, 10e-9, 40e-9)
    turned, _ = adler.locked_phase(time, output, -reference, INJECTION, 10e-9, 40e-9)
    assert swapped == pytest.approx(phase, abs=1e-3)
    assert adler.wrap(turned - phase) == pytest.approx(-math.pi, abs=1e-3) or \
        adler.wrap(turned - phase) == pytest.approx(math.pi, abs=1e-3)


@pytest.mark.parametrize("slip", [2e-3, -2e-3, 0.05, -0.1])
def test_unlocked_output_is_refused(slip):
    time, output, reference = divider(0.4, slip=slip)
    with pytest.raises(MeasureError, match="not steady|not locked"):
        adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)


def test_output_following_an_unlocked_injection_is_refused():
    # div2 locked to a div1 that slipped off the tone: steady against its injection, which moves
    time, output, reference = divider(0.4, reference_slip=2e-3)
    with pytest.raises(MeasureError, match="reference moves"):
        adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)


def test_slow_drift_just_over_the_limit_is_refused_and_just_under_passes():
    # output offset that turns the phase by 1.5 and 0.5 times the limit between window halves
    halves = 15e-9
    for factor, refused in ((1.5, True), (0.5, False)):
        slip = factor * adler.DRIFT_LIMIT / (2 * 2 * np.pi * INJECTION / 2 * halves)
        time, output, reference = divider(0.4, slip=slip)
        if refused:
            with pytest.raises(MeasureError, match="not steady"):
                adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)
        else:
            adler.locked_phase(time, output, reference, INJECTION, 10e-9, 40e-9)


def test_missing_ring_is_refused():
    time, _, reference = divider(0.4)
    flat = np.full_like(time, 1.6) + 1e-4 * np.sin(2 * np.pi * 123e6 * time)
    with pytest.raises(MeasureError, match="not locked"):
        adler.locked_phase(time, flat, reference, INJECTION, 10e-9, 40e-9)


def test_bad_traces_and_windows_fail():
    time, output, reference = divider(0.4)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        adler.locked_phase(time, broken, reference, INJECTION, 10e-9, 40e-9)
    with pytest.raises(MeasureError):
        adler.locked_phase(time, output[:-5], reference, INJECTION, 10e-9, 40e-9)
    with pytest.raises(MeasureError, match="outside"):
        adler.locked_phase(time, output, reference, INJECTION, 10e-9, 45e-9)
    with pytest.raises(MeasureError, match="whole output periods"):
        adler.locked_phase(time, output, reference, INJECTION, 10e-9, 12e-9)


# waveform files

def test_phase_from_a_waveform_file():
    data = measure.read_wrdata(CASES / "adler_point_good.txt")
    phase, drift = adler.point_phase(data, DIV1, INJECTION, 0.0, 20e-9)
    assert phase == pytest.approx(0.7, abs=2e-3)
    assert abs(drift) < 1e-3


@pytest.mark.parametrize("name", ["adler_point_garbled.txt", "adler_point_no_output.txt",
                                  "no_such_point.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(MeasureError):
        adler.point_phase(measure.read_wrdata(CASES / name), DIV1, INJECTION, 0.0, 5e-9)


# parameters from phase points

def points_for(free, low, high, delta, offset=1.3):
    """Phase points of an ideal Adler divider with half-ranges low and high, in Hz of injection."""
    found = []
    for side in (-1, 0, 1):
        detuning = side * delta * 2 * free
        half = low if detuning < 0 else high
        found.append(adler.Point(side * delta, offset + math.asin(detuning / half), 0.0))
    return found


@pytest.mark.parametrize("low, high", [(60e6, 100e6), (100e6, 60e6)])
def test_half_ranges_keep_their_sides(low, high):
    found = adler.half_ranges(400e6, points_for(400e6, low, high, 0.03))
    assert found[0] == pytest.approx(low, rel=1e-9)
    assert found[1] == pytest.approx(high, rel=1e-9)


class FakeRings:
    """Free runs and phase points of three ideal dividers, in place of ngspice."""

    def __init__(self, half_ranges, refuse=None):
        self.free = {"div1": 397e6, "div2": 202e6, "div3": 100.5e6}
        self.half_ranges = half_ranges
        self.refuse = refuse
        self.offsets = {"div1": [], "div2": [], "div3": []}

    def free_frequency(self, corner, spec, code):
        return self.free[spec.name]

    def phase_point(self, corner, spec, code, free, offset):
        assert free == self.free[spec.name]
        self.offsets[spec.name].append(offset)
        if (spec.name, round(offset, 6)) == self.refuse:
            raise MeasureError(f"{spec.name} at {offset}: the phase drifts, not steady")
        low, high = self.half_ranges[spec.name]
        detuning = offset * 2 * free
        half = low if detuning < 0 else high
        if abs(detuning) > half:
            raise MeasureError("not locked")
        return adler.Point(offset, 0.7 + math.asin(detuning / half), 1e-6)


def run_parameters(monkeypatch, fake):
    monkeypatch.setattr(adler, "free_frequency", fake.free_frequency)
    monkeypatch.setattr(adler, "phase_point", fake.phase_point)
    lines = []
    rings = adler.parameters(corner=None, code=5, report=lines.append, div1_free=fake.free["div1"])
    print("\n".join(lines))
    return rings, lines


def test_parameters_return_each_ring_with_its_sides(monkeypatch):
    half_ranges = {"div1": (70e6, 80e6), "div2": (180e6, 160e6), "div3": (95e6, 90e6)}
    fake = FakeRings(half_ranges)
    rings, _ = run_parameters(monkeypatch, fake)
    assert [ring.name for ring in rings] == ["div1", "div2", "div3"]
    assert [ring.injection for ring in rings] == [800e6, 400e6, 200e6]
    assert [ring.extrapolated for ring in rings] == [False, True, True]
    for ring in rings:
        assert ring.f_free == fake.free[ring.name]
        assert ring.lock_low == pytest.approx(half_ranges[ring.name][0], rel=1e-9)
        assert ring.lock_high == pytest.approx(half_ranges[ring.name][1], rel=1e-9)
    # a third of div1's narrower side is 2.9%, inside the tolerance of the first 3%
    assert sorted(fake.offsets["div1"]) == pytest.approx([-0.03, 0.0, 0.03])
    assert sorted(fake.offsets["div2"]) == pytest.approx([-0.04, 0.0, 0.04])


@pytest.mark.parametrize("low, high", [(130e6, 150e6), (150e6, 130e6)])
def test_wide_div1_repeats_its_points_at_a_third_of_the_narrower_side(monkeypatch, low, high):
    fake = FakeRings({"div1": (low, high), "div2": (180e6, 160e6), "div3": (95e6, 90e6)})
    rings, _ = run_parameters(monkeypatch, fake)
    wanted = 130e6 / (3 * 2 * fake.free["div1"])
    assert sorted(fake.offsets["div1"]) == pytest.approx([-wanted, -0.03, 0.0, 0.03, wanted])
    assert rings[0].lock_low == pytest.approx(low, rel=1e-9)
    assert rings[0].lock_high == pytest.approx(high, rel=1e-9)


def test_refused_point_stops_the_parameters(monkeypatch):
    fake = FakeRings({"div1": (70e6, 80e6), "div2": (180e6, 160e6), "div3": (95e6, 90e6)},
                     refuse=("div3", 0.04))
    with pytest.raises(MeasureError, match="div3"):
        run_parameters(monkeypatch, fake)


def test_narrow_div1_moves_its_points_in_and_its_followers_with_it(monkeypatch):
    fake = FakeRings({"div1": (20e6, 80e6), "div2": (180e6, 160e6), "div3": (95e6, 90e6)})
    rings, lines = run_parameters(monkeypatch, fake)
    assert sorted(fake.offsets["div1"])[:2] == pytest.approx([-0.03, -0.015])
    assert rings[0].lock_low == pytest.approx(20e6, rel=1e-9)
    assert rings[0].lock_high == pytest.approx(80e6, rel=1e-9)

    # div1 carries tones down to 794 - 0.7 x 20 MHz, which div2's points about 808 MHz reach
    # at 3.47% and div3's about 804 MHz at 2.99%
    assert max(fake.offsets["div2"]) == pytest.approx(1 - 780e6 / 808e6, rel=1e-9)
    assert max(fake.offsets["div3"]) == pytest.approx(1 - 780e6 / 804e6, rel=1e-9)
    assert rings[1].lock_low == pytest.approx(180e6, rel=1e-9)
    assert any("3.47% and 2.99%" in line for line in lines)


def test_div1_too_narrow_for_its_smallest_points_fails(monkeypatch):
    fake = FakeRings({"div1": (4e6, 4e6), "div2": (180e6, 160e6), "div3": (95e6, 90e6)})
    with pytest.raises(MeasureError, match="not locked"):
        run_parameters(monkeypatch, fake)
    assert min(abs(offset) for offset in fake.offsets["div1"] if offset) == pytest.approx(0.0075)


def test_div1_too_narrow_to_carry_its_followers_fails(monkeypatch):
    fake = FakeRings({"div1": (10e6, 10e6), "div2": (180e6, 160e6), "div3": (95e6, 90e6)})
    with pytest.raises(model.ModelError, match="cannot carry div2"):
        run_parameters(monkeypatch, fake)
    assert not fake.offsets["div2"]


@pytest.mark.parametrize("low, high, expected", [(40e6, 100e6, 0.04),
                                                 (100e6, 40e6, (794e6 + 28e6) / 808e6 - 1)])
def test_follower_offset_keeps_div1_inside_each_side(low, high, expected):
    assert adler.follower_delta(DIV2, 202e6, 397e6, low, high) == pytest.approx(expected, rel=1e-9)


# decks

def test_decks_drive_each_ring_through_the_ones_before(tmp_path):
    corner = chain.Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    stimulus = chain.Stimulus(code=6, stop=70e-9, save_from=29e-9, probes=("v(b0p)",),
                              tone=chain.Tone(4 * 200e6))
    text = chain.deck(corner, stimulus, "point.txt", adler.locked_circuit(3))
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    assert "Btonep tonep 0 V=0.015*sin(2*pi*8.000000000e+08*time)" in text
    assert "Btonen tonen 0 V=-0.015*sin(2*pi*8.000000000e+08*time)" in text
    assert "Rtonep tonep inp 25" in text and "Rtonen tonen inn 25" in text
    assert "Vcomb" not in text and str(chain.COMB_BOARD) not in text and "Vlogic" not in text
    for node in ("a0", "b0", "c0"):
        assert f".ic v({node}p)=1.8000 v({node}n)=1.5000" in text
    assert "xdiv2 vdd 0 a0p a0n a2p a2n b0p" in text and "xdiv3 vdd 0 b0p b0n b2p b2n c0p" in text
    assert "Vtrim1 tsrc1 0 1.8000" in text and "Vtrim0 tsrc0 0 0.0000" in text
    assert "wrdata point.txt v(b0p)" in text

    stimulus = chain.Stimulus(code=6, stop=120e-9, probes=("v(c0p)",))
    free = chain.deck(corner, stimulus, "free.txt", adler.free_circuit("div3"))
    assert "Btone" not in free and "Vcomb" not in free and str(chain.COMB_BOARD) not in free
    assert "xdiv1" not in free and "xpreamp" not in free
    assert "xdiv3 vdd 0 q0p q0n q2p q2n c0p" in free
    assert [spec.divide for spec in adler.RINGS] == [1, 2, 4]


def test_phase_point_runs_its_tone_in_its_own_folder(monkeypatch):
    runs = []

    def simulate(corner, stimulus, name, circuit, own_folder=False):
        runs.append((stimulus, name, circuit, own_folder))
        time, output, reference = divider(0.35, stop=stimulus.stop)
        return {"time": time, "v(injp)": reference, "v(injn)": -reference,
                "v(a0p)": output, "v(a0n)": -output}

    monkeypatch.setattr(chain, "simulate", simulate)
    point = adler.phase_point(corner=None, spec=DIV1, code=5, free=INJECTION / 2, offset=0.0)
    stimulus, name, circuit, own_folder = runs[0]
    print(f"{name}: phase {point.phase:+.5f} rad, drift {point.drift:+.2e} rad")
    assert point.phase == pytest.approx(0.35, abs=1e-3)
    assert stimulus.tone.frequency == INJECTION and own_folder and circuit.pins
    assert stimulus.save_from < adler.POINT_SETTLE < stimulus.stop


# the bench

def test_bench_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert adler.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_non_finite_figure_fails():
    with pytest.raises(model.ModelError):
        adler.figure("chain_lock_low_pct", float("nan"))
