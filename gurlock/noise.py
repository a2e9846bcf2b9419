"""Noise terms of the additive-jitter estimate from .noise runs."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import chain, kit, measure, model
from .chain import ROOT

DECKS = ROOT / "benches" / "blocks"
EXTRACTED = ROOT / "build" / "extracted" / "gurlock_div1.spice"
TONE_AT_PINS = 2 * chain.TONE_AMPLITUDE
TONE = chain.TONE_FREQUENCY
RING_NODES = ("o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n")
# instances whose devices make each term's own noise, as paths from the top
OWN = {
    "div1": ("xdut", "xdutbankp", "xdutbankn", "xdutinjp", "xdutinjn", "xdutclock"),
    "retimer": ("xret",),
    "converter": ("xconv",),
    "clkbuf_4": ("xbuf",),
}
# the retimer's clock buffer, every device with a terminal on its shared top node or its tail
BUFFER_NETS = ("buffer_top", "buffer_tail")
# div1's load resistance in the tap source, in series with the buffer's inputs
# In the chain this is div1's own load, whose noise the div1 term already counts as ring phase
# noise, so the clock term leaves it out and reports its share.
TAP_SOURCE = ("xtap.xrp", "xtap.xrn")
# res_high_po must make 4kTR in .noise within this, or every term is suspect
RESISTOR_TOLERANCE_PCT = 3.0
# the converter's inputs and gates at its operating point must sit this close to their crossing
# The gates allow for the self-biased inverters' trip offset under mismatch.
CONVERTER_INPUT_MV = 1.0
CONVERTER_GATES_MV = 15.0
# the device totals must add up to ngspice's own total within this
SUM_TOLERANCE = 1e-3


ESTIMATE_LINE = ("jitter_fs is an estimate from .noise at operating points, 10 kHz to 10 MHz "
                 "(ngspice has no periodic noise analysis)")


class NoiseError(Exception):
    pass


def say(line):
    print(line, flush=True)


def read_noise(path):
    """Spectra that `wrdata FILE all` wrote from a noise plot, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise file {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"noise file {path} holds no rows")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise NoiseError(f"noise file {path} has no 'frequency' header")
    if "onoise_spectrum" not in names:
        raise NoiseError(f"noise file {path} has no onoise_spectrum")

    # parse every row, refusing a short or non-numeric one
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"noise file {path} holds a non-finite value")
    if np.any(data[:, 1:] < 0):
        raise NoiseError(f"noise file {path} holds a negative density")
    if data.shape[0] > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"noise file {path} has frequencies that do not rise")

    # keep one copy of the scale, which comes as the scale and as a vector
    spectra = {}
    for index, name in enumerate(names):
        if name in spectra:
            if not np.array_equal(spectra[name], data[:, index]):
                raise NoiseError(f"noise file {path} has two different columns {name}")
            continue
        spectra[name] = data[:, index]
    return spectra


def device_densities(spectra):
    """Output noise density (V^2/Hz) of each device, its parts dropped.

    ngspice names a device's total onoise.m.PATH or onoise_r.PATH and each part of it with a
    further `.part` or `_part`, so a name that extends another name is a part.
    """
    names = [name for name in spectra
             if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total")]
    known = set(names)
    totals = {}
    for name in names:
        stems = [name[:index] for index, char in enumerate(name) if char in "._"]
        if any(stem in known for stem in stems):
            continue
        totals[name] = spectra[name] ** 2
    if not totals:
        raise NoiseError("the noise file names no device")

    # check that the devices add up to ngspice's total
    total = spectra["onoise_spectrum"] ** 2
    summed = sum(totals.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total + 1e-300):
        worst = float(np.max(np.abs(summed - total) / np.maximum(total, 1e-300)))
        raise NoiseError(f"device densities add up to {100 * worst:.3g}% off the total")
    return totals


def device_path(name):
    """Instance path from the top to the device of a noise vector, as a tuple.

    onoise.m.xret.xmb1a.msky130_fd_pr__nfet_01v8 is ("xret", "xmb1a"), onoise_r.xtap.xrp.rbody
    is ("xtap", "xrp") and onoise_rsourcep is ("rsourcep",).
    """
    body = name.split("onoise", 1)[1][1:]
    if "." not in body:
        return (body,)
    return tuple(body.split(".")[1:-1])


def instance(name):
    """Top-level instance of a device's noise vector."""
    return device_path(name)[0]


def _under(path, blocks):
    return any(path[:len(block)] == block for block in blocks)


def block_density(spectra, blocks, leave_out=()):
    """Summed output noise density of the devices under the given instances, each a dotted path
    from the top (xret, or xret.xmb1a), leaving out those under leave_out."""
    blocks = [tuple(block.split(".")) for block in blocks]
    leave_out = [tuple(block.split(".")) for block in leave_out]
    totals = device_densities(spectra)
    selected = [density for name, density in totals.items()
                if _under(device_path(name), blocks) and not _under(device_path(name), leave_out)]
    if not selected:
        raise NoiseError(f"no device of {', '.join('.'.join(block) for block in blocks)} "
                         "in the noise file")
    return sum(selected)


def at_frequency(spectra, density, frequency):
    grid = spectra["frequency"]
    if not grid[0] <= frequency <= grid[-1]:
        raise NoiseError(f"{frequency:.4g} Hz lies outside the noise run's "
                         f"{grid[0]:.4g} to {grid[-1]:.4g} Hz")
    return float(np.interp(frequency, grid, density))


def integrated(spectra, density):
    """Rms voltage of a density over the whole noise run."""
    return math.sqrt(model.integrate_density(spectra["frequency"], density))


def wiring_capacitance(path=EXTRACTED, nodes=RING_NODES):
    """Mean extracted wiring capacitance of a ring node in differential mode, in farads.

    Every Cw line on the node counts once and the coupling to its complement once more, because
    the complement moves the other way.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing: run make extract")
    couplings = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and re.fullmatch(r"Cw\d+", fields[0]):
            try:
                couplings.append((fields[1], fields[2], float(fields[3])))
            except ValueError:
                raise NoiseError(f"{path}: unreadable capacitor line {line!r}") from None
    values = []
    for node in nodes:
        complement = node[:-1] + ("n" if node.endswith("p") else "p")
        total = 0.0
        for first, second, value in couplings:
            if node in (first, second):
                total += value
                if complement in (first, second):
                    total += value
        if total <= 0:
            raise NoiseError(f"{path} holds no wiring on {node}")
        values.append(total)
    return float(np.mean(values))


def slope_at(time, value, crossing, half_width=3e-12):
    """Slope (V/s) of a straight line through the samples within half_width of a crossing."""
    near = np.abs(time - crossing) <= half_width
    if np.count_nonzero(near) < 3:
        raise NoiseError(f"fewer than three samples around the crossing at {crossing * 1e9:.4f} ns")
    return float(np.polyfit(time[near], value[near], 1)[0])


def last_crossing(time, value, level, before):
    times = np.concatenate([measure.crossings(time, value, level, True),
                            measure.crossings(time, value, level, False)])
    times = times[times < before]
    if times.size == 0:
        raise NoiseError(f"no crossing before {before * 1e9:.4f} ns")
    return float(np.max(times))


def edge_slopes(path, vdd):
    """Slopes at the crossings that make one rising clk_out edge, traced back through the
    converter output, the retimer output and the retimer's clock pair gates."""
    data = measure.read_wrdata(path)
    for name in ("clock_gates", "q", "clkin", "clkout"):
        if name not in data:
            raise NoiseError(f"{path} has no {name} trace")
    time = data["time"]
    rises = measure.crossings(time, data["clkout"], vdd / 2, True)
    rises = rises[rises > time[0] + 2e-9]
    if rises.size == 0:
        raise NoiseError(f"{path} holds no rising clk_out edge")

    # trace the first rising output edge back to its sampling clock edge
    output = float(rises[0])
    converter = last_crossing(time, data["clkin"], vdd / 2, output)
    retimer = last_crossing(time, data["q"], 0.0, converter)
    clock = last_crossing(time, data["clock_gates"], 0.0, retimer)
    if output - clock > 2e-9:
        raise NoiseError(f"clk_out rises {1e9 * (output - clock):.3f} ns after the clock edge, "
                         "too late to be its own")
    return {"clock_gates": abs(slope_at(time, data["clock_gates"], clock)),
            "q": abs(slope_at(time, data["q"], retimer)),
            "clkin": abs(slope_at(time, data["clkin"], converter)),
            "clkout": abs(slope_at(time, data["clkout"], output))}


def subcircuit_devices(text, cell, nets):
    """Names (lower case) of a subcircuit's devices with a terminal on any of nets, wiring
    capacitors left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = [], False
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == cell.lower()
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0][0] in "xmr":
            positional = [field for field in fields[1:] if "=" not in field]
            if set(positional[:-1]) & set(nets):
                devices.append(fields[0])
    if not devices:
        raise NoiseError(f"no device of {cell} touches {', '.join(nets)}")
    return tuple(devices)


def buffer_devices(path=None):
    """The clock buffer's devices in a retimer netlist, by default the one that the decks
    include, as paths."""
    if path is None:
        path = kit.EXTRACTED.get("gurlock_retimer", ROOT / "circuits" / "gurlock_retimer.spice")
    if not path.is_file():
        raise NoiseError(f"{path} is missing: run make extract")
    names = subcircuit_devices(path.read_text(), "gurlock_retimer", BUFFER_NETS)
    return tuple(f"xret.{name}" for name in names)


def deck_text(name, code):
    """A block deck with absolute includes, the drawn blocks from their extraction, the chain
    benches' board source impedance and the given trim code."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    text = path.read_text()
    for schematic, extraction in kit.drawn_includes().items():
        if schematic in text and not extraction.is_file():
            raise NoiseError(f"{extraction} is missing: run make extract")
        text = text.replace(schematic, str(extraction))
    text = text.replace("../../", f"{ROOT}/")

    # set the board's source resistors
    text, count = re.subn(r"^(rsource[pn] \S+ \S+) \S+$", rf"\g<1> {chain.TONE_RESISTANCE:g}",
                          text, flags=re.M | re.I)
    if count not in (0, 2):
        raise NoiseError(f"{path} has {count} board source resistors, not two")

    # set the trim code
    if code is not None:
        text, count = re.subn(r"^\.param code=\d+$", f".param code={code}", text, flags=re.M)
        if count != 1:
            raise NoiseError(f"{path} sets no single trim code")
    return text


def run_deck(name, folder, code=None, report=say):
    """Run one deck in folder and return its output, refusing a failed run."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, code))
    log = folder / f"{name}.log"
    report(f"noise: running {name} in {folder}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NoiseError(f"{name}: ngspice exited {result.returncode}, see {log}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise NoiseError(f"{name}: {errors[0]} (see {log})")
    return text


def check_resistor(text, report=say):
    figures = measure.read_figures(text, ("res_ohm", "res_expected_nv", "res_noise_nv",
                                          "res_noise_error_pct"))
    error = figures["res_noise_error_pct"]
    report(f"noise: res_high_po {figures['res_ohm']:.1f} ohm makes {figures['res_noise_nv']:.4f} "
           f"nV/rtHz against 4kTR {figures['res_expected_nv']:.4f} ({error:+.4f}%)")
    if abs(error) > RESISTOR_TOLERANCE_PCT:
        raise NoiseError(f"res_high_po noise is {error:+.2f}% off 4kTR in .noise")
    return figures


def setup(folder, corner_name, header=None):
    """Write a run folder's settings, header and kit cells; header names a ready corner header,
    such as the sign-off run's, to include in place of the kit's own."""
    if header is None:
        return kit.write_setup(corner_name, folder)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICE_INIT)
    (folder / "header.spice").write_text(f".include {Path(header).resolve()}\n")
    (folder / "kit_cells.spice").write_text(kit.kit_cells())
    return folder


def terms(corner_name, folder, code, header=None, vdd=None, report=say):
    """Run the noise decks at one corner and return the inputs of additive_jitter_estimate."""
    if code is None:
        raise NoiseError(f"no trim code given for {corner_name}")
    folder = setup(folder, corner_name, header)
    if vdd is None:
        vdd = float(kit.corners()[corner_name]["vdd"])

    # run the free-running swing, the longest, beside the rest
    with ThreadPoolExecutor(max_workers=2) as pool:
        swing_run = pool.submit(run_deck, "noise_div1_swing", folder, code, report)
        check_resistor(run_deck("noise_resistor", folder, report=report), report)
        for name in ("noise_preamp", "noise_div1", "noise_retimer", "noise_output"):
            run_deck(name, folder, code if name == "noise_div1" else None, report)
        swing_run.result()
    return read_terms(folder, vdd, code, report=report)


def read_log(folder, name, names):
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    return measure.read_figures(path.read_text(errors="replace"), names)


def read_terms(folder, vdd, code, wiring_path=EXTRACTED, report=say, retimer=None):
    """Inputs of additive_jitter_estimate from the noise decks' logs and noise files in folder.
    retimer is the retimer netlist that the decks included, by default the project's."""
    folder = Path(folder)

    # take the preamp's whole output density, the 25 ohm source included
    gain = read_log(folder, "noise_preamp", ("gain_800",))["gain_800"]
    if not gain > 0:
        raise NoiseError(f"the preamp's gain at the tone is {gain}")
    spectra = read_noise(folder / "noise_preamp.txt")
    preamp_noise = at_frequency(spectra, spectra["onoise_spectrum"] ** 2, TONE)
    own = at_frequency(spectra, block_density(spectra, ("xpreamp",)), TONE)
    source = at_frequency(spectra, block_density(spectra, ("rsourcep", "rsourcen")), TONE)
    report(f"noise: preamp {1e9 * math.sqrt(preamp_noise):.3f} nV/rtHz at its output, "
           f"{100 * own / preamp_noise:.1f}% its own, {100 * source / preamp_noise:.1f}% "
           f"the 25 ohm source, gain {gain:.3f}")

    # take one div1 stage's short-circuit current, its node and its swing
    figures = read_log(folder, "noise_div1", ("div1_node_ff", "div1_out_offset_mv"))
    if abs(figures["div1_out_offset_mv"]) > 1:
        raise NoiseError(f"the div1 stage sits {figures['div1_out_offset_mv']:.3f} mV off "
                         "its balanced point")
    spectra = read_noise(folder / "noise_div1.txt")
    current = at_frequency(spectra, block_density(spectra, OWN["div1"]), TONE / 2)
    wiring = wiring_capacitance(wiring_path)
    node = 1e-15 * figures["div1_node_ff"] + wiring
    swing_figures = read_log(folder, "noise_div1_swing", ("div1_swing_v", "div1_free_mhz"))
    swing = swing_figures["div1_swing_v"]
    if not 0.05 < swing < vdd:
        raise NoiseError(f"div1 swings {swing:.4f} V, so the ring has not started")
    if abs(swing_figures["div1_free_mhz"] - TONE / 2e6) > 0.25 * TONE / 2e6:
        raise NoiseError(f"div1 runs free at {swing_figures['div1_free_mhz']:.2f} MHz, "
                         "not a ring near 400 MHz")
    report(f"noise: div1 stage {1e12 * math.sqrt(current):.3f} pA/rtHz, node "
           f"{1e15 * node:.1f} fF ({1e15 * wiring:.1f} fF extracted wiring), swing {swing:.4f} V "
           f"at {swing_figures['div1_free_mhz']:.2f} MHz, code {code}, eta {model.RING_ETA:g} "
           "assumed (rise time over stage delay, not measured)")

    # check the retimer's operating point, clock at its crossing and both latches holding high
    slopes = edge_slopes(folder / "noise_retimer_edges.txt", vdd)
    state = read_log(folder, "noise_retimer", ("retimer_clock_gates_mv", "retimer_master_v",
                                               "retimer_q_v"))
    if (abs(state["retimer_clock_gates_mv"]) > 5 or state["retimer_master_v"] < 0.1
            or state["retimer_q_v"] < 0.1):
        raise NoiseError(f"the retimer's operating point is not the settled one at the clock "
                         f"crossing: gates {state['retimer_clock_gates_mv']:.3f} mV, master "
                         f"{state['retimer_master_v']:.4f} V, output {state['retimer_q_v']:.4f} V")

    # take the clock buffer's noise at the clock pairs' gates, the tap's source resistance apart
    clock = read_noise(folder / "noise_retimer_clock.txt")
    buffer_paths = buffer_devices(retimer)
    buffer = integrated(clock, block_density(clock, buffer_paths))
    tap = integrated(clock, block_density(clock, TAP_SOURCE))
    report(f"noise: clock buffer {1e3 * buffer:.4f} mV rms at the clock pairs' gates; the tap's "
           f"source resistance adds {1e3 * tap:.4f} mV, left to the div1 term")

    # take the latches' noise at the output, the buffer's left to its own term
    output = read_noise(folder / "noise_retimer_q.txt")
    latches = integrated(output, block_density(output, OWN["retimer"], leave_out=buffer_paths))
    edges = {"clock_buffer": (buffer, slopes["clock_gates"]),
             "retimer_output": (latches, slopes["q"])}

    # check the converter's operating point, both inputs at the crossing and its gates at the trip
    levels = read_log(folder, "noise_output", (
        "converter_input_mv", "converter_gate_a_v", "converter_gate_b_v", "converter_gates_mv",
        "converter_gate_slope_v_per_ns", "converter_q_slope_v_per_ns", "buffer_threshold_v",
        "buffer_in_v", "buffer_out_v", "buffer_gain"))
    if abs(levels["converter_input_mv"]) > CONVERTER_INPUT_MV:
        raise NoiseError(f"the converter's operating point has its inputs "
                         f"{levels['converter_input_mv']:.4g} mV apart, not at the crossing")
    for name in ("converter_gate_a_v", "converter_gate_b_v"):
        if not 0.25 * vdd < levels[name] < 0.75 * vdd:
            raise NoiseError(f"the converter's operating point has {name} at "
                             f"{levels[name]:.4f} V, off its inverter's trip point")
    if abs(levels["converter_gates_mv"]) > CONVERTER_GATES_MV:
        raise NoiseError(f"the converter's operating point has its gates "
                         f"{levels['converter_gates_mv']:.4g} mV apart, not at the crossing")

    # scale the retimer's output slope by the replica's coupling from output to gates
    # The replica's edge is faster than the retimer's, so it gives only the ratio. The noise is
    # already at the gates, where the slope is taken, so no gain refers it.
    for name in ("converter_gate_slope_v_per_ns", "converter_q_slope_v_per_ns"):
        if not levels[name] > 0:
            raise NoiseError(f"{name} is {levels[name]:.4g}, so the replica's rising crossing "
                             "was not found")
    # Each slope is taken at its own crossing. The self-bias resistors droop the gates between
    # edges, so a gate crosses its trip point on a steeper part of the edge than the input's
    # midpoint, and the ratio can pass the divider's own by a little.
    coupling = levels["converter_gate_slope_v_per_ns"] / levels["converter_q_slope_v_per_ns"]
    if not 0.2 < coupling < 1.5:
        raise NoiseError(f"the converter's gates move {coupling:.3f} times its inputs at the "
                         "crossing, outside 0.2 to 1.5 of a capacitive divider's")
    spectra = read_noise(folder / "noise_converter.txt")
    gates = integrated(spectra, block_density(spectra, OWN["converter"]))
    edges["converter"] = (gates, coupling * slopes["q"])
    report(f"noise: converter gates move {coupling:.3f} times the replica's output at the "
           f"crossing ({levels['converter_gate_slope_v_per_ns']:.3f} over "
           f"{levels['converter_q_slope_v_per_ns']:.3f} V/ns); the replica alone gives "
           f"{1e15 * gates / (1e9 * levels['converter_gate_slope_v_per_ns']):.1f} fs")

    # check clkbuf_4's threshold and refer its output noise to its input
    threshold = levels["buffer_threshold_v"]
    if not 0.25 * vdd < threshold < 0.75 * vdd:
        raise NoiseError(f"buffer_threshold_v is {threshold:.4g}, so the threshold search "
                         "found no crossing")
    if abs(levels["buffer_in_v"] - threshold) > 1e-3:
        raise NoiseError(f"clkbuf_4's input sits at {levels['buffer_in_v']:.4f} V, not at its "
                         f"threshold {threshold:.4f} V")
    if not 0.25 * vdd < levels["buffer_out_v"] < 0.75 * vdd:
        raise NoiseError(f"buffer_out_v is {levels['buffer_out_v']:.4f} V, off the stage's "
                         "threshold")
    if not levels["buffer_gain"] > 0:
        raise NoiseError(f"buffer_gain is {levels['buffer_gain']}")
    spectra = read_noise(folder / "noise_buffer.txt")
    volts = integrated(spectra, block_density(spectra, OWN["clkbuf_4"])) / levels["buffer_gain"]
    edges["clkbuf_4"] = (volts, slopes["clkin"])
    for name, (volts, slope) in edges.items():
        report(f"noise: {name} {1e3 * volts:.4f} mV rms over {1e-9 * slope:.3f} V/ns")

    return {"preamp_noise": preamp_noise, "tone_amplitude": gain * TONE_AT_PINS,
            "stage_noise_current": current, "node_capacitance": node, "swing": swing,
            "edge_noise_terms": edges}


def estimate(corner, div1, code, report=say):
    """Additive-jitter estimate for a chain bench: {figure name: seconds rms}, the parts as
    jitter_estimate_PART and the total as jitter. corner is the bench's chain.Corner, whose
    header the decks include."""
    inputs = terms(corner.name, Path(corner.folder) / "noise", code, corner.header, corner.vdd,
                   report)
    parts = model.additive_jitter_estimate(div1, **inputs)
    figures = {f"jitter_estimate_{name}": value for name, value in parts.items() if name != "total"}
    figures["jitter"] = parts["total"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise terms and the additive-jitter estimate")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, required=True,
                        help="trim code that the chain's trim search picks at the corner")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--f-free", type=float, default=400e6, help="div1 f_free in Hz")
    parser.add_argument("--lock-low", type=float, default=0.1 * TONE,
                        help="div1 f_Li below centre in Hz of injection")
    parser.add_argument("--lock-high", type=float, default=0.1 * TONE,
                        help="div1 f_Li above centre in Hz of injection")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or ROOT / "build" / "model" / "noise" / arguments.corner
    try:
        inputs = terms(arguments.corner, folder, arguments.code)
        div1 = model.Ring("div1", TONE, arguments.f_free, arguments.lock_low, arguments.lock_high)
        parts = model.additive_jitter_estimate(div1, **inputs)
    except (NoiseError, model.ModelError, measure.MeasureError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1

    # print the inputs and the estimate
    print(f"preamp_noise_v2_per_hz = {inputs['preamp_noise']:.6g}")
    print(f"tone_amplitude_v = {inputs['tone_amplitude']:.6g}")
    print(f"stage_noise_current_a2_per_hz = {inputs['stage_noise_current']:.6g}")
    print(f"node_capacitance_ff = {1e15 * inputs['node_capacitance']:.6g}")
    print(f"swing_v = {inputs['swing']:.6g}")
    print(f"ring_eta = {model.RING_ETA:g} (assumed rise time over stage delay, not measured)")
    for name, (volts, slope) in inputs["edge_noise_terms"].items():
        print(f"{name}_noise_mv = {1e3 * volts:.6g}")
        print(f"{name}_slope_v_per_ns = {1e-9 * slope:.6g}")
    print(f"div1 for the estimate: f_free {arguments.f_free / 1e6:g} MHz, f_Li "
          f"{arguments.lock_low / 1e6:g} MHz low and {arguments.lock_high / 1e6:g} MHz high; "
          "the defaults are placeholders, not adler bench figures")
    for name, value in parts.items():
        if name != "total":
            print(f"jitter_estimate_{name}_fs = {1e15 * value:.4g}")
    print(f"jitter_fs = {1e15 * parts['total']:.4g}")
    print(ESTIMATE_LINE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
