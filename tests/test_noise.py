"""Tests of the .noise readers behind the jitter estimate."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from gurlock import chain, model, noise
from gurlock.measure import MeasureError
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


def test_device_paths():
    assert noise.device_path("onoise.m.xret.xmb1a.msky130_fd_pr__nfet_01v8") == ("xret", "xmb1a")
    assert noise.device_path("onoise_r.xtap.xrp.rbody") == ("xtap", "xrp")
    assert noise.device_path("onoise_r.xrcp.rbody") == ("xrcp",)
    assert noise.device_path("onoise_rsourcep") == ("rsourcep",)


def test_block_density_takes_devices_by_path():
    spectra = noise.read_noise(TERMS / "noise_retimer_clock.txt")
    buffer = noise.block_density(spectra, ("xret.xrb1", "xret.xmb1a"))
    assert buffer == pytest.approx(np.full(2, 13e-22), rel=1e-6, abs=0)
    # a path names a whole device, so xret.xmb1 is not a prefix of xret.xmb1a
    with pytest.raises(NoiseError):
        noise.block_density(spectra, ("xret.xmb1",))


def test_block_density_leaves_out_a_path():
    spectra = noise.read_noise(TERMS / "noise_retimer_clock.txt")
    latches = noise.block_density(spectra, ("xret",), leave_out=("xret.xrb1", "xret.xmb1a"))
    assert latches == pytest.approx(np.full(2, 25e-22), rel=1e-6, abs=0)
    with pytest.raises(NoiseError):
        noise.block_density(spectra, ("xtap.xrp",), leave_out=("xtap",))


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


# terms of the estimate on stored noise runs

TERMS = CASES / "noise_terms"
# what the stored files hold, by hand
PREAMP_DENSITY = 1e-16       # 6 and 8 nV/rtHz, 10 nV/rtHz in all at 800 MHz
PREAMP_GAIN = 2.5
STAGE_CURRENT = 9e-24        # 3 pA/rtHz of the stage's own devices at 400 MHz
NODE = 100e-15               # 85 fF from the deck and 15 fF of wiring in wiring_ring.spice
SWING = 0.5
# Each edge file holds a flat density from 1 MHz to 1.001 GHz. The clock file holds the buffer's
# load resistor and pair device (2 and 3e-11), the tap's source resistor (4e-11), and a latch's
# clock device and the tap's replica (5 and 6e-11) that the term leaves out. The output file holds
# a slave load (6e-11), and a buffer tail and a converter device (7 and 8e-11) that it leaves out.
# The converter file holds a converter device at its gates (1.2e-10) and a replica load (5e-11)
# that it leaves out. The buffer file holds a clkbuf_4 device (2e-10) at a gain of 10 and its
# source resistor (1.5e-10) that it leaves out.
# the buffer's own devices; the tap's source resistor (4e-11) is left to the div1 term
BUFFER_DENSITY = 2e-11 ** 2 + 3e-11 ** 2
TAP_DENSITY = 4e-11 ** 2
EDGE_VOLTS = {"clock_buffer": math.sqrt(BUFFER_DENSITY * 1e9),
              "retimer_output": 6e-11 * math.sqrt(1e9),
              "converter": 1.2e-10 * math.sqrt(1e9), "clkbuf_4": 2e-10 * math.sqrt(1e9) / 10}
# the converter's gates move 1.5 over 2.5 times the replica's output, on the retimer's 2 V/ns
EDGE_SLOPES = {"clock_buffer": 0.7e9, "retimer_output": 2e9, "converter": 0.6 * 2e9,
               "clkbuf_4": 10e9}
LOCK = 120e6


def stored_terms(folder=TERMS, report=lambda line: None):
    return noise.read_terms(folder, 1.8, 6, CASES / "wiring_ring.spice", report=report,
                            retimer=noise.ROOT / "circuits" / "gurlock_retimer.spice")


def lorentzian(low, high):
    """Integral of 1 / (1 + (f / LOCK)^2) from low to high."""
    return LOCK * (math.atan(high / LOCK) - math.atan(low / LOCK))


def test_stored_terms_read_back():
    inputs = stored_terms()
    assert inputs["preamp_noise"] == pytest.approx(PREAMP_DENSITY, rel=1e-6, abs=0)
    # the tone is 30 mV peak differential at the pins, not the source's 15 mV a side
    assert inputs["tone_amplitude"] == pytest.approx(PREAMP_GAIN * 0.030, rel=1e-9, abs=0)
    assert inputs["stage_noise_current"] == pytest.approx(STAGE_CURRENT, rel=1e-6, abs=0)
    assert inputs["node_capacitance"] == pytest.approx(NODE, rel=1e-6, abs=0)
    assert inputs["swing"] == SWING
    for name, (volts, slope) in inputs["edge_noise_terms"].items():
        assert volts == pytest.approx(EDGE_VOLTS[name], rel=1e-6, abs=0)
        assert slope == pytest.approx(EDGE_SLOPES[name], rel=1e-6, abs=0)
    assert sorted(inputs["edge_noise_terms"]) == sorted(EDGE_VOLTS)


def test_stored_terms_give_the_hand_estimate():
    div1 = model.Ring("div1", 800e6, 400e6, LOCK, LOCK)
    parts = model.additive_jitter_estimate(div1, **stored_terms())
    radians = 2 * math.pi * 100e6
    band = lorentzian(10e3, 10e6)

    # preamp: S_phi = 2 N / A^2 at 800 MHz, over 8^2 to the output, under |H|^2
    amplitude = PREAMP_GAIN * 0.030
    preamp = math.sqrt(2 * PREAMP_DENSITY / amplitude ** 2 / 64 * band) / radians
    assert parts["preamp"] == pytest.approx(preamp, rel=1e-4, abs=0)

    # div1: N Gamma^2 i^2 / (q 2 pi f)^2 over 2^2, under |1 - H|^2
    gamma = 2 * math.pi ** 2 / (3 * 0.75 ** 3 * 4 ** 3)
    level = 4 * gamma * STAGE_CURRENT / (NODE * SWING * 2 * math.pi * LOCK) ** 2 / 16
    assert parts["div1"] == pytest.approx(math.sqrt(level * band) / radians, rel=1e-4, abs=0)

    # edges: white timing noise folded into 0 to 50 MHz, of which the band keeps its share
    share = math.sqrt((10e6 - 10e3) / 50e6)
    for name, volts in EDGE_VOLTS.items():
        assert parts[name] == pytest.approx(volts / EDGE_SLOPES[name] * share, rel=1e-6, abs=0)


def test_stored_terms_report_the_tap_apart():
    lines = []
    stored_terms(report=lines.append)
    buffer = [line for line in lines if line.startswith("noise: clock buffer")]
    assert len(buffer) == 1
    tap_mv = 1e3 * math.sqrt(TAP_DENSITY * 1e9)
    assert f"the tap's source resistance adds {tap_mv:.4f} mV, left to the div1 term" in buffer[0]


@pytest.mark.parametrize("name", ["noise_preamp.log", "noise_div1.txt", "noise_retimer_q.txt",
                                  "noise_retimer_clock.txt", "noise_retimer.log",
                                  "noise_output.log", "noise_retimer_edges.txt",
                                  "noise_converter.txt", "noise_buffer.txt"])
def test_stored_terms_with_a_file_missing_fail(tmp_path, name):
    folder = tmp_path / "terms"
    shutil.copytree(TERMS, folder)
    (folder / name).unlink()
    with pytest.raises((NoiseError, MeasureError)):
        stored_terms(folder)


def test_stored_terms_with_a_garbled_gain_fail(tmp_path):
    folder = tmp_path / "terms"
    shutil.copytree(TERMS, folder)
    (folder / "noise_preamp.log").write_text("gain_800 = -2.5\n")
    with pytest.raises(NoiseError):
        stored_terms(folder)


@pytest.mark.parametrize("line", ["retimer_clock_gates_mv = 12", "retimer_master_v = -0.36",
                                  "retimer_q_v = -0.35"])
def test_stored_terms_off_the_settled_retimer_state_fail(tmp_path, line):
    folder = tmp_path / "terms"
    shutil.copytree(TERMS, folder)
    log = folder / "noise_retimer.log"
    name = line.split()[0]
    kept = [kept for kept in log.read_text().splitlines() if not kept.startswith(name)]
    log.write_text("\n".join(kept + [line]) + "\n")
    with pytest.raises(NoiseError, match="operating point"):
        stored_terms(folder)


def output_lines_fail(tmp_path, lines, match):
    """Stored terms whose noise_output log carries these lines in place of its own must fail."""
    folder = tmp_path / "terms"
    shutil.copytree(TERMS, folder)
    log = folder / "noise_output.log"
    names = [line.split()[0] for line in lines]
    kept = [kept for kept in log.read_text().splitlines() if kept.split()[0] not in names]
    log.write_text("\n".join(kept + lines) + "\n")
    with pytest.raises(NoiseError, match=match):
        stored_terms(folder)


@pytest.mark.parametrize("line", ["buffer_threshold_v = -1", "buffer_threshold_v = 1.75"])
def test_stored_terms_with_a_failed_threshold_search_fail(tmp_path, line):
    # a failed search leaves the threshold at -1 V, and a stuck stage at a rail
    output_lines_fail(tmp_path, [line], "threshold search")


@pytest.mark.parametrize("line", ["buffer_in_v = 0.83", "buffer_out_v = 1.8"])
def test_stored_terms_off_the_buffer_threshold_fail(tmp_path, line):
    output_lines_fail(tmp_path, [line], "threshold")


@pytest.mark.parametrize("line", ["converter_input_mv = 350", "converter_input_mv = -2",
                                  "converter_gate_a_v = 0.0001", "converter_gate_b_v = 1.79",
                                  "converter_gates_mv = -40"])
def test_stored_terms_off_the_converter_crossing_fail(tmp_path, line):
    # inputs held apart, a gate pulled to a rail as with en low, or gates apart
    output_lines_fail(tmp_path, [line], "operating point")


@pytest.mark.parametrize("line", ["converter_gate_slope_v_per_ns = -1e-09",
                                  "converter_q_slope_v_per_ns = -1e-09"])
def test_stored_terms_with_a_failed_slope_search_fail(tmp_path, line):
    # a failed measure leaves its slope at -1 V/s
    output_lines_fail(tmp_path, [line], "rising crossing")


def test_stored_terms_with_the_slopes_swapped_fail(tmp_path):
    # the gates cannot move faster than the inputs through the coupling capacitors
    output_lines_fail(tmp_path, ["converter_gate_slope_v_per_ns = 2.5",
                                  "converter_q_slope_v_per_ns = 1.5"], "capacitive divider")


# phase noise of a tone in white noise

def test_tone_in_white_noise_has_the_phase_noise_of_the_conversion():
    # a 1 V tone at an eighth of the sample rate in white noise of known one-sided density
    rate, tone, amplitude, sigma = 1e9, 125e6, 1.0, 0.01
    generator = np.random.default_rng(7)
    time = np.arange(2 ** 20) / rate
    wave = amplitude * np.cos(2 * np.pi * tone * time) + generator.normal(0, sigma, time.size)
    density = 2 * sigma ** 2 / rate

    # take the phase against the tone and its one-sided density 1 to 20 MHz from the carrier
    phase = np.unwrap(np.angle(signal.hilbert(wave))) - 2 * np.pi * tone * time
    frequencies, measured = signal.welch(phase - phase.mean(), rate, nperseg=4096)
    inside = (frequencies > 1e6) & (frequencies < 20e6)
    expected = model.tone_phase_noise(density, amplitude)
    assert np.mean(measured[inside]) == pytest.approx(expected, rel=0.05, abs=0)


# command

def test_command_needs_the_code():
    with pytest.raises(SystemExit):
        noise.main(["--corner", "tt"])


def test_terms_without_a_code_fail(tmp_path):
    with pytest.raises(NoiseError, match="code"):
        noise.terms("tt", tmp_path, None)


# clock buffer devices by their nets
def test_buffer_devices_of_the_schematic():
    found = noise.buffer_devices(noise.ROOT / "circuits" / "gurlock_retimer.spice")
    expected = {"xrbs", "xrb1", "xrb2", "xmbt1", "xmbt2", "xmbt3", "xmbt4",
                *(f"xmb{side}{finger}" for side in "12" for finger in "abcd")}
    assert set(found) == {f"xret.{name}" for name in expected}


def test_buffer_devices_of_a_flat_netlist():
    text = """* extracted
.subckt gurlock_retimer vdd vss dp dn ckp ckn qp qn nbias
X0 ckbn ckp buffer_tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.3
X1 vdd buffer_top vss sky130_fd_pr__res_high_po_1p41 l=2.05
X2 ms1 ckbn mt vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58
+ as=1.16 ps=8.58 w=4 l=0.3
X3 buffer_tail
+ nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
C0 buffer_top vss 2.1f
.ends
"""
    assert noise.subcircuit_devices(text, "gurlock_retimer", noise.BUFFER_NETS) == ("x0", "x1", "x3")
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.subcircuit_devices(text, "gurlock_retimer", ("nowhere",))
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.subcircuit_devices(text, "gurlock_other", noise.BUFFER_NETS)


def test_decks_take_a_drawn_block_from_its_extraction(monkeypatch, tmp_path):
    extraction = tmp_path / "gurlock_retimer.spice"
    monkeypatch.setattr(noise.kit, "EXTRACTED", {"gurlock_retimer": extraction})
    with pytest.raises(noise.NoiseError, match="run make extract"):
        noise.deck_text("noise_retimer", None)
    extraction.write_text("* gurlock_retimer, extracted by Magic\n")
    text = noise.deck_text("noise_retimer", None)
    assert f".include {extraction}" in text
    assert "circuits/gurlock_retimer.spice" not in text
    assert "circuits/gurlock_cml2cmos.spice" in text
