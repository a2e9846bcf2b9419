"""Tests of the Adler chain model."""

import math

import numpy as np
import pytest

from gurlock import model
from gurlock.model import ModelError, Ring

MHZ = 1e6


def divider(f_free=400 * MHZ, low=80 * MHZ, high=80 * MHZ, name="div1", injection=800 * MHZ):
    return Ring(name, injection, f_free, low, high)


def wide_rings(div1):
    div2 = Ring("div2", 400 * MHZ, 200 * MHZ, 130 * MHZ, 130 * MHZ)
    div3 = Ring("div3", 200 * MHZ, 100 * MHZ, 65 * MHZ, 65 * MHZ)
    return [div1, div2, div3]


# steady phase

def test_steady_phase_of_a_centred_divider():
    ring = divider()
    assert model.steady_psi(ring, 840 * MHZ) == pytest.approx(math.pi / 6, rel=1e-12, abs=0)
    assert model.steady_psi(ring, 760 * MHZ) == pytest.approx(-math.pi / 6, rel=1e-12, abs=0)
    assert model.steady_psi(ring, 800 * MHZ) == 0.0


def test_steady_phase_counts_the_residual():
    # 4 MHz fast at its output leaves 8 MHz below 2 f_free at a centred tone
    ring = divider(f_free=404 * MHZ)
    assert model.steady_psi(ring, 800 * MHZ) == pytest.approx(math.asin(-0.1), rel=1e-12, abs=0)


@pytest.mark.parametrize("low, high", [(60 * MHZ, 90 * MHZ), (90 * MHZ, 60 * MHZ)])
def test_steady_phase_takes_the_side_of_the_detuning(low, high):
    ring = divider(low=low, high=high)
    above = math.asin(30 / (high / MHZ))
    below = -math.asin(30 / (low / MHZ))
    assert model.steady_psi(ring, 830 * MHZ) == pytest.approx(above, rel=1e-6, abs=0)
    assert model.steady_psi(ring, 770 * MHZ) == pytest.approx(below, rel=1e-6, abs=0)


@pytest.mark.parametrize("low, high, f_inj", [(60 * MHZ, 90 * MHZ, 730 * MHZ),
                                               (90 * MHZ, 60 * MHZ, 870 * MHZ)])
def test_steady_phase_outside_the_narrow_side_fails(low, high, f_inj):
    ring = divider(low=low, high=high)
    with pytest.raises(ModelError):
        model.steady_psi(ring, f_inj)
    # the same detuning on the wide side still locks
    mirrored = 1600 * MHZ - f_inj
    assert abs(model.steady_psi(ring, mirrored)) < math.pi / 2


def test_steady_phase_on_the_edge_is_ninety_degrees():
    assert model.steady_psi(divider(), 880 * MHZ) == pytest.approx(math.pi / 2, rel=1e-6, abs=0)


# lock edges

def test_lock_edges_with_residual_and_lopsided_range():
    ring = divider(f_free=404 * MHZ, low=72 * MHZ, high=88 * MHZ)
    low, high = model.ring_lock_edges(ring)
    assert low == pytest.approx(-0.08, abs=1e-12)
    assert high == pytest.approx(0.12, abs=1e-12)


def test_lock_edges_swap_with_the_sides():
    ring = divider(f_free=404 * MHZ, low=88 * MHZ, high=72 * MHZ)
    low, high = model.ring_lock_edges(ring)
    assert low == pytest.approx(-0.1, abs=1e-12)
    assert high == pytest.approx(0.1, abs=1e-12)


def test_lock_edges_of_a_lower_ring_use_its_own_injection():
    ring = Ring("div3", 200 * MHZ, 102 * MHZ, 60 * MHZ, 60 * MHZ)
    low, high = model.ring_lock_edges(ring)
    assert low == pytest.approx((204 - 60) / 200 - 1, rel=1e-6, abs=0)
    assert high == pytest.approx((204 + 60) / 200 - 1, rel=1e-6, abs=0)


# chain range

def test_chain_range_takes_the_tightest_ring_in_both_orders():
    div1 = divider(f_free=404 * MHZ, low=72 * MHZ, high=88 * MHZ)   # -8%, +12%
    div2 = Ring("div2", 400 * MHZ, 196 * MHZ, 100 * MHZ, 40 * MHZ)  # -27%, +8%
    div3 = Ring("div3", 200 * MHZ, 100 * MHZ, 60 * MHZ, 60 * MHZ)   # -30%, +30%
    expected = (-0.08, 0.08)
    assert model.chain_lock_range([div1, div2, div3]) == pytest.approx(expected, abs=1e-12)
    assert model.chain_lock_range([div3, div2, div1]) == pytest.approx(expected, abs=1e-12)


def test_chain_range_that_does_not_overlap_fails():
    fast = divider(f_free=440 * MHZ, low=40 * MHZ, high=40 * MHZ)   # +5% .. +15%
    slow = Ring("div2", 400 * MHZ, 190 * MHZ, 20 * MHZ, 20 * MHZ)   # -10% .. 0%
    with pytest.raises(ModelError, match="do not overlap"):
        model.chain_lock_range([fast, slow])


# parameters from three phase points

@pytest.mark.parametrize("low, high", [(72 * MHZ, 95 * MHZ), (95 * MHZ, 72 * MHZ)])
@pytest.mark.parametrize("reference", [0.0, 1.0, math.pi - 0.05])
def test_half_ranges_recovered_from_steady_phases(low, high, reference):
    # points centred on twice the ring's own f_free, read against an arbitrary reference
    ring = divider(f_free=407.6 * MHZ, low=low, high=high)
    delta = 30 * MHZ
    centre = 2 * ring.f_free
    phases = [model.steady_psi(ring, frequency) + reference
              for frequency in (centre - delta, centre, centre + delta)]
    recovered = model.lock_half_ranges(delta, *phases)
    assert recovered == pytest.approx((low, high), rel=1e-9, abs=0)


def test_half_ranges_from_a_known_phase():
    # 30 deg either side of the centre at 40 MHz gives 80 MHz
    low, high = model.lock_half_ranges(40 * MHZ, -math.pi / 6, 0.0, math.pi / 6)
    assert low == pytest.approx(80 * MHZ, rel=1e-6, abs=0)
    assert high == pytest.approx(80 * MHZ, rel=1e-6, abs=0)


@pytest.mark.parametrize("phases", [
    (0.3, 0.0, 0.5),                 # low point on the wrong side
    (-0.3, 0.0, -0.2),               # high point on the wrong side
    (-0.3, 0.0, 0.0),                # high point at the centre
    (-0.3, 0.0, math.pi / 2 + 0.1),  # high point past 90 deg, out of lock
    (-2.0, 0.0, 0.3),                # low point past 90 deg
    (float("nan"), 0.0, 0.3),
    (-0.3, float("inf"), 0.3),
])
def test_half_ranges_refuse_a_bad_point(phases):
    with pytest.raises(ModelError):
        model.lock_half_ranges(30 * MHZ, *phases)


@pytest.mark.parametrize("delta", [0.0, -30 * MHZ, float("nan"), "thirty"])
def test_half_ranges_refuse_a_bad_step(delta):
    with pytest.raises(ModelError):
        model.lock_half_ranges(delta, -0.3, 0.0, 0.3)


# refused rings

@pytest.mark.parametrize("field, value", [("f_free", float("nan")), ("lock_low", -80 * MHZ),
                                          ("lock_high", 0.0), ("injection", float("inf")),
                                          ("lock_high", None)])
def test_garbled_ring_fails(field, value):
    values = {"name": "div1", "injection": 800 * MHZ, "f_free": 400 * MHZ,
              "lock_low": 80 * MHZ, "lock_high": 80 * MHZ, field: value}
    with pytest.raises(ModelError):
        Ring(**values)


def test_ring_garbled_after_construction_fails():
    ring = divider()
    ring.lock_low = float("nan")
    with pytest.raises(ModelError):
        model.ring_lock_edges(ring)


# phase offset

def test_output_delay_follows_div1():
    ring = divider()
    d = 0.05
    expected = (math.pi / 6) / (2 * math.pi * 800 * MHZ * 1.05)
    assert model.output_delay(ring, d) == pytest.approx(expected, rel=1e-12, abs=0)
    early = -math.pi / 6 / (2 * math.pi * 760 * MHZ)
    assert model.output_delay(ring, -0.05) == pytest.approx(early, rel=1e-6, abs=0)
    assert model.output_delay(ring, 0.0) == 0.0


def test_output_delay_spans_312_ps_to_the_edge():
    # across a whole side psi moves 90 deg of the injection, 312.5 ps at 800 MHz
    ring = divider(low=1e3, high=1e3)
    assert model.output_delay(ring, 1e3 / 800e6) == pytest.approx(312.5e-12, rel=1e-5, abs=0)


def test_output_delay_out_of_lock_fails():
    with pytest.raises(ModelError):
        model.output_delay(divider(), 0.2)


# jitter transfer

@pytest.mark.parametrize("d, side, cosine", [(0.0, "high", 1.0), (0.06, "high", 0.8),
                                             (-0.06, "low", 0.8)])
def test_jitter_transfer_corner(d, side, cosine):
    # 48 MHz of detuning is sin psi = 0.6 on the 80 MHz side; the other side is 60 MHz
    ring = divider(low=60 * MHZ, high=60 * MHZ)
    setattr(ring, f"lock_{side}", 80 * MHZ)
    corner = 80 * MHZ * cosine
    response = model.jitter_transfer(ring, [corner / 1000, corner, 1000 * corner], d)
    assert abs(response[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)
    assert abs(response[0]) == pytest.approx(1.0, abs=1e-5)
    assert abs(response[2]) == pytest.approx(1e-3, rel=1e-4, abs=0)
    complement = model.jitter_complement(ring, [corner], d)
    assert abs(complement[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)


@pytest.mark.parametrize("low, high", [(50 * MHZ, 100 * MHZ), (100 * MHZ, 50 * MHZ)])
def test_jitter_transfer_corner_takes_its_side(low, high):
    ring = divider(low=low, high=high)
    # 30 MHz below centre: sin psi = 30 / low
    cosine = math.sqrt(1 - (30 / (low / MHZ)) ** 2)
    response = model.jitter_transfer(ring, [low * cosine], d=-30 / 800)
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)


def test_jitter_transfer_on_the_edge_fails():
    with pytest.raises(ModelError):
        model.jitter_transfer(divider(), [1 * MHZ], d=0.1)


# noise integral

def test_flat_density_integrates_exactly():
    frequencies = np.geomspace(1e3, 1e8, 57)
    density = np.full_like(frequencies, 1e-12)
    expected = math.sqrt(1e-12 * (10e6 - 10e3)) / (2 * math.pi * 100 * MHZ)
    jitter = model.rms_jitter(frequencies, density, 100 * MHZ)
    assert jitter == pytest.approx(expected, rel=1e-12, abs=0)


def test_band_edges_fall_between_grid_points():
    frequencies = np.array([0.0, 1e6, 2e6, 3e6])
    density = np.array([1.0, 1.0, 3.0, 3.0])
    # 0.5 to 2.5 MHz: 0.5 MHz at 1, then a ramp from 1 to 3 over 1 MHz, then 0.5 MHz at 3
    value = model.integrate_density(frequencies, density, (0.5e6, 2.5e6))
    assert value == pytest.approx(4e6, rel=1e-6, abs=0)


@pytest.mark.parametrize("frequencies, density", [
    (np.geomspace(20e3, 1e8, 50), np.ones(50)),       # starts above the band
    (np.geomspace(1e3, 5e6, 50), np.ones(50)),        # stops inside the band
    (np.geomspace(1e3, 1e8, 50), -np.ones(50)),       # negative density
    (np.geomspace(1e3, 1e8, 50), np.r_[np.ones(49), np.nan]),
    (np.geomspace(1e3, 1e8, 50), np.ones(49)),        # lengths differ
    (np.geomspace(1e8, 1e3, 50), np.ones(50)),        # falling grid
])
def test_bad_noise_grid_fails(frequencies, density):
    with pytest.raises(ModelError):
        model.rms_jitter(frequencies, density, 100 * MHZ)


# additive jitter estimate

def test_ring_phase_noise_of_the_impulse_sensitivity_form():
    # N = 4, eta = 0.75: Gamma_rms^2 = 2 pi^2 / (3 * 0.421875 * 64) = 0.24369
    value = model.ring_phase_noise([1 * MHZ], 400 * MHZ, 1e-23, 300e-15, 0.4)
    expected = 4 * 0.24369 * 1e-23 / (120e-15 * 2 * math.pi * 1e6) ** 2
    assert value[0] == pytest.approx(expected, rel=1e-4, abs=0)


def test_estimate_parts_against_their_closed_forms():
    ring = divider()
    corner = 80 * MHZ
    low, high = model.BAND
    arc = corner * (math.atan(high / corner) - math.atan(low / corner))
    output = 100 * MHZ
    edges = {"retimer": (1e-3, 1e9), "converter": (2e-3, 4e9)}
    parts = model.additive_jitter_estimate(ring, preamp_noise=4e-16, tone_amplitude=0.18,
                                           stage_noise_current=1e-23, node_capacitance=300e-15,
                                           swing=0.4, edge_noise_terms=edges)

    # preamp: S_phi = 2 N / A^2 at 800 MHz, over 64, low-passed
    preamp = math.sqrt(2 * 4e-16 / 0.18 ** 2 / 64 * arc) / (2 * math.pi * output)
    assert parts["preamp"] == pytest.approx(preamp, rel=1e-4, abs=0)

    # div1: K / f^2 over 16, times f^2 / (f^2 + fc^2)
    gamma_squared = 2 * math.pi ** 2 / (3 * 0.75 ** 3 * 64)
    level = 4 * gamma_squared * 1e-23 / (120e-15 * 2 * math.pi) ** 2 / 16
    div1 = math.sqrt(level / corner ** 2 * arc) / (2 * math.pi * output)
    assert parts["div1"] == pytest.approx(div1, rel=1e-4, abs=0)

    # edges: volts over slope, the band's share of 50 MHz
    share = math.sqrt((high - low) / 50e6)
    assert parts["retimer"] == pytest.approx(1e-12 * share, rel=1e-12, abs=0)
    assert parts["converter"] == pytest.approx(0.5e-12 * share, rel=1e-12, abs=0)
    total = math.sqrt(preamp ** 2 + div1 ** 2 + (1e-12 * share) ** 2 + (0.5e-12 * share) ** 2)
    assert parts["total"] == pytest.approx(total, rel=1e-4, abs=0)


def test_estimate_tracks_the_lock_range():
    # a narrower range passes more preamp noise less and more ring noise
    wide = model.additive_jitter_estimate(divider(), 4e-16, 0.18, 1e-23, 300e-15, 0.4, {})
    narrow = model.additive_jitter_estimate(divider(low=8 * MHZ, high=8 * MHZ), 4e-16, 0.18,
                                            1e-23, 300e-15, 0.4, {})
    assert narrow["preamp"] < wide["preamp"]
    assert narrow["div1"] > 5 * wide["div1"]


@pytest.mark.parametrize("change", [{"preamp_noise": -1e-16}, {"preamp_noise": float("nan")},
                                    {"tone_amplitude": 0.0}, {"swing": -0.4},
                                    {"node_capacitance": float("nan")},
                                    {"edge_noise_terms": {"retimer": (1e-3, 0.0)}},
                                    {"edge_noise_terms": {"retimer": (float("nan"), 1e9)}}])
def test_estimate_refuses_garbled_input(change):
    values = {"preamp_noise": 4e-16, "tone_amplitude": 0.18, "stage_noise_current": 1e-23,
              "node_capacitance": 300e-15, "swing": 0.4, "edge_noise_terms": {}, **change}
    with pytest.raises(ModelError):
        model.additive_jitter_estimate(divider(), **values)


# ramp edge

SLOW = {"settle": 20e-9, "duration": 6e-6, "step": 50e-12}


@pytest.mark.parametrize("low, high", [(72 * MHZ, 95 * MHZ), (95 * MHZ, 72 * MHZ)])
def test_slow_ramp_finds_the_static_edges(low, high):
    rings = wide_rings(divider(f_free=401 * MHZ, low=low, high=high))
    edge_low, edge_high = model.chain_lock_range(rings)
    up = model.ramp_edge(rings, 0.97 * edge_high, 1.03 * edge_high, **SLOW)
    down = model.ramp_edge(rings, 0.97 * edge_low, 1.03 * edge_low, **SLOW)
    # a ramp leaves lock just past the static edge, never before it
    assert edge_high < up < edge_high + 0.005 * abs(edge_high)
    assert edge_low - 0.005 * abs(edge_low) < down < edge_low


def test_fast_ramp_carries_past_the_edge():
    rings = wide_rings(divider(f_free=401 * MHZ, low=72 * MHZ, high=88 * MHZ))
    _, edge_high = model.chain_lock_range(rings)
    fast = model.ramp_edge(rings, 0.7 * edge_high, 1.3 * edge_high)
    slow = model.ramp_edge(rings, 0.97 * edge_high, 1.03 * edge_high, **SLOW)
    assert fast > slow > edge_high
    assert fast < 1.3 * edge_high


def test_ramp_follows_the_tightest_ring():
    # div2 runs out first on the high side at +6%
    div1 = divider(f_free=401 * MHZ, low=80 * MHZ, high=80 * MHZ)
    div2 = Ring("div2", 400 * MHZ, 200 * MHZ, 130 * MHZ, 24 * MHZ)
    div3 = Ring("div3", 200 * MHZ, 100 * MHZ, 65 * MHZ, 65 * MHZ)
    _, edge_high = model.chain_lock_range([div1, div2, div3])
    assert edge_high == pytest.approx(0.06, rel=1e-6, abs=0)
    up = model.ramp_edge([div1, div2, div3], 0.97 * edge_high, 1.03 * edge_high, **SLOW)
    assert edge_high < up < edge_high * 1.005


def test_ramp_that_stays_locked_gives_none():
    rings = wide_rings(divider())
    assert model.ramp_edge(rings, 0.0, 0.05, duration=100e-9) is None


def test_ramp_started_out_of_lock_fails():
    rings = wide_rings(divider())
    with pytest.raises(ModelError, match="cannot start locked"):
        model.ramp_edge(rings, 0.15, 0.2)


def test_ramp_needs_three_rings():
    with pytest.raises(ModelError):
        model.ramp_edge([divider()], 0.0, 0.2)
