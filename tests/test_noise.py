"""Tests of the .noise readers behind the jitter estimate."""

import math
from pathlib import Path

import numpy as np
import pytest

from gurlock import chain, noise
from gurlock.noise import NoiseError

CASES = Path(__file__).parent / "cases"
TRANSISTOR = "onoise.m.xmamp.msky130_fd_pr__nfet_01v8"
BODY = "onoise_r.xrload.rbody"
HEAD = "onoise_r.xrload.rhead"


# noise files

def test_known_noise_file_reads_back():
    spectra = noise.read_noise(CASES / "noise_amplifier_tt.txt")
    assert spectra["frequency"] == pytest.approx([1e6, 1e7, 1e8, 1e9], rel=1e-6, abs=0)
    assert spectra["onoise_spectrum"] == pytest.approx(
        [2.1040723e-08, 9.3850911e-09, 6.0669784e-09, 5.3361583e-09], rel=1e-9, abs=0)
    assert spectra[TRANSISTOR][1] == pytest.approx(8.1390559e-09, rel=1e-9, abs=0)


def test_device_totals_drop_their_parts():
    spectra = noise.read_noise(CASES / "noise_amplifier_tt.txt")
    totals = noise.device_densities(spectra)
    assert sorted(totals) == sorted([TRANSISTOR, BODY, HEAD])
    assert totals[TRANSISTOR] == pytest.approx(spectra[TRANSISTOR] ** 2, rel=1e-6, abs=0)
    summed = sum(totals.values())
    assert summed == pytest.approx(spectra["onoise_spectrum"] ** 2, rel=1e-5, abs=0)


def test_block_density_takes_only_its_instances():
    spectra = noise.read_noise(CASES / "noise_amplifier_tt.txt")
    resistor = noise.block_density(spectra, ("xrload",))
    assert resistor == pytest.approx(spectra[BODY] ** 2 + spectra[HEAD] ** 2, rel=1e-6, abs=0)
    transistor = noise.block_density(spectra, ("xmamp",))
    assert transistor == pytest.approx(spectra[TRANSISTOR] ** 2, rel=1e-6, abs=0)
    with pytest.raises(NoiseError):
        noise.block_density(spectra, ("xnone",))


def test_resistor_file_holds_four_kt_r():
    # the res_high_po check at tt: 1337.3 ohm at 27 C
    spectra = noise.read_noise(CASES / "noise_resistor_tt.txt")
    expected = 4 * 1.380649e-23 * 300.15 * 1337.3
    density = noise.block_density(spectra, ("xrtest",))
    assert density == pytest.approx(np.full(3, expected), rel=1e-4, abs=0)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt",
                                  "no_such_noise.txt", "wave_good.txt"])
def test_bad_noise_file_fails(name):
    with pytest.raises(NoiseError):
        noise.read_noise(CASES / name)


def test_devices_that_do_not_add_up_fail():
    spectra = noise.read_noise(CASES / "noise_unbalanced.txt")
    with pytest.raises(NoiseError, match="add up"):
        noise.device_densities(spectra)


def test_instance_names():
    assert noise.instance("onoise.m.xret.xmc3.msky130_fd_pr__nfet_01v8") == "xret"
    assert noise.instance("onoise_r.xpreamp.xr8.rbody") == "xpreamp"
    assert noise.instance("onoise_r.xrcp.rbody") == "xrcp"
    assert noise.instance("onoise_rsourcep") == "rsourcep"


def test_integrated_noise_of_the_file():
    spectra = noise.read_noise(CASES / "noise_amplifier_tt.txt")
    density = spectra["onoise_spectrum"] ** 2
    expected = math.sqrt(np.trapezoid(density, spectra["frequency"]))
    assert noise.integrated(spectra, density) == pytest.approx(expected, rel=1e-6, abs=0)


def test_density_at_a_frequency_outside_the_run_fails():
    spectra = noise.read_noise(CASES / "noise_amplifier_tt.txt")
    with pytest.raises(NoiseError):
        noise.at_frequency(spectra, spectra["onoise_spectrum"], 2e9)


# printed figures

def test_resistor_check_refuses_a_silent_resistor():
    text = ("res_ohm = 1337.3\nres_expected_nv = 4.7082\nres_noise_nv = 0.0001\n"
            "res_noise_error_pct = -99.99\n")
    with pytest.raises(NoiseError, match="4kTR"):
        noise.check_resistor(text)


# extracted wiring

def test_wiring_counts_the_complement_twice():
    # 10 fF to vss and 2 fF across the pair make 14 fF, and o0p and o1p share 4 fF more
    value = noise.wiring_capacitance(CASES / "wiring_ring.spice")
    assert value == pytest.approx(15e-15, rel=1e-6, abs=0)


def test_wiring_of_a_missing_node_fails():
    with pytest.raises(NoiseError):
        noise.wiring_capacitance(CASES / "wiring_ring.spice", ("o0p", "o9p"))
    with pytest.raises(NoiseError):
        noise.wiring_capacitance(CASES / "no_such_ring.spice")


# edge slopes

def ramps(path, shift=0.0):
    # linear edges through each crossing, the output rising last
    time = np.arange(0.0, 6e-9, 1e-12)
    clock = 0.7e9 * (time - 3.0e-9 - shift)
    q = np.clip(2e9 * (time - 3.1e-9), -0.4, 0.4)
    clkin = np.clip(0.9 + 10e9 * (time - 3.3e-9), 0.0, 1.8)
    clkout = np.clip(0.9 + 4e9 * (time - 3.5e-9), 0.0, 1.8)
    rows = np.column_stack([time, clock, q, clkin, clkout])
    header = "time clock_gates q clkin clkout"
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def test_edge_slopes_of_known_ramps(tmp_path):
    path = tmp_path / "edges.txt"
    ramps(path)
    slopes = noise.edge_slopes(path, 1.8)
    assert slopes["clock_gates"] == pytest.approx(0.7e9, rel=1e-6, abs=0)
    assert slopes["q"] == pytest.approx(2e9, rel=1e-6, abs=0)
    assert slopes["clkin"] == pytest.approx(10e9, rel=1e-6, abs=0)
    assert slopes["clkout"] == pytest.approx(4e9, rel=1e-6, abs=0)


def test_output_edge_far_from_its_clock_fails(tmp_path):
    # a clock edge 3 ns early cannot have made the output edge
    path = tmp_path / "edges.txt"
    ramps(path, shift=-3e-9)
    with pytest.raises(NoiseError):
        noise.edge_slopes(path, 1.8)


# decks

def test_deck_takes_the_trim_code():
    text = noise.deck_text("noise_div1", 7)
    assert ".param code=7" in text
    assert "../../" not in text


def test_deck_without_a_code_refuses_one():
    with pytest.raises(NoiseError):
        noise.deck_text("noise_preamp", 7)


@pytest.mark.parametrize("name, code", [("noise_preamp", None), ("noise_div1_swing", 5)])
def test_decks_take_the_board_source_of_the_chain_benches(monkeypatch, name, code):
    monkeypatch.setattr(chain, "TONE_RESISTANCE", 33.0)
    lines = [line.split() for line in noise.deck_text(name, code).splitlines()]
    sources = [fields for fields in lines if fields and fields[0].lower().startswith("rsource")]
    assert len(sources) == 2
    assert all(fields[3] == "33" for fields in sources)
