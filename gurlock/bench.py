"""Command benches of the Gurlock chain: trim first, then one transient, then the figures."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from . import chain, kit, measure, model, noise, trim

CIRCUITS = chain.ROOT / "circuits"

RECOVER_STOP = 400e-9
DETUNE_STOP = 600e-9
DELAY_STOP = 200e-9
DELAY_WINDOW = (DELAY_STOP - 100e-9, DELAY_STOP)
WAKE_COMB_START = 100e-9
# 500 ns after the comb starts hold 50 edges, which covers the 400 ns limit and a settled tail
WAKE_STOP = 600e-9
WINDOW = 200e-9

# centre of the delay fold, near the delay of the typical corner, so that mismatch spreads
# around it rather than across the 1.25 ns wrap
DELAY_CENTRE = 975e-12
# model comparison: sweeps from 70% to 130% of the model's static edge, judged once the chain
# has locked to the tone
RAMP_FROM = 0.7
RAMP_TO = 1.3
MODEL_LOCK_TIME = 60e-9

# centre of the fold of the delay against the tone at the pins, amid its values at the three
# corners (460 to 870 ps), so that the phase offset over the lock range stays clear of the wrap
TONE_DELAY_CENTRE = 700e-12


# first divider alone, driven by the preamp and loaded as in the top cell
# The div1 configuration lists div1 alone, so the bench includes the bias from its schematic and
# the preamp from its extraction once it is drawn.
DIV1 = chain.Circuit(
    text="""* preamp and first divider
xbias vdd 0 nbias en gurlock_bias
xpreamp vdd 0 inp inn injp injn nbias en inj_en gurlock_preamp
xdiv1 vdd 0 injp injn a0p a0n a1p a1n a2p a2n a3p a3n trim0 trim1 trim2 trim3 nbias gurlock_div1

* div2 injection inputs on every tap, retimer clock inputs on every pair
xloada0p vdd 0 a0p nbias gurlock_injection_dummy
xloada0n vdd 0 a0n nbias gurlock_injection_dummy
xloada1p vdd 0 a1p nbias gurlock_injection_dummy
xloada1n vdd 0 a1n nbias gurlock_injection_dummy
xloada2p vdd 0 a2p nbias gurlock_injection_dummy
xloada2n vdd 0 a2n nbias gurlock_injection_dummy
xloada3p vdd 0 a3p nbias gurlock_injection_dummy
xloada3n vdd 0 a3n nbias gurlock_injection_dummy
xclock0 vdd 0 a0p a0n nbias gurlock_clock_dummy
xclock1 vdd 0 a1n a1p nbias gurlock_clock_dummy
xclock2 vdd 0 a2p a2n nbias gurlock_clock_dummy
xclock3 vdd 0 a3p a3n nbias gurlock_clock_dummy

* wire estimates between blocks
Cwinjp injp 0 20f
Cwinjn injn 0 20f
Cwnbias nbias 0 200f
""",
    start_nodes=("a0",),
    includes=(CIRCUITS / "gurlock_bias.spice",
              kit.EXTRACTED.get("gurlock_preamp", CIRCUITS / "gurlock_preamp.spice"),
              CIRCUITS / "gurlock.spice"))
# the same with the preamp and div1 from the sign-off netlist, whose configuration lists both
PREAMP = replace(DIV1, includes=(CIRCUITS / "gurlock_bias.spice", CIRCUITS / "gurlock.spice"))
DIV1_TARGET = 400e6
DIV1_FREE_STOP = 80e-9
DIV1_FREE_WINDOW = (30e-9, 80e-9)
DIV1_STOP = 250e-9
DIV1_WINDOW = 100e-9
DIV1_PROBES = ("v(a0p)", "v(a0n)")


# The flip-flop samples at its clock pairs' gates, the clock buffer's outputs inside the retimer.
CLOCK_GATES = ("xretimer.ckbp", "xretimer.ckbn")


def retimer_probes():
    nets = chain.retimer_nets()
    return {"data": tuple(f"v(xdut.{net})" for net in nets["data"]),
            "clock": tuple(f"v(xdut.{net})" for net in CLOCK_GATES)}


def progress(text):
    # write the line whole, because the model's two sweeps report from two threads
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def trimmed(corner, held=None):
    code, _ = trim.search(corner, report=progress, session=held)
    figure("trim_code", code)
    return code


def recover(corner):
    retimer = retimer_probes()
    probes = ("v(clk_out)", "v(inp)", "v(inn)", "v(xdut.injp)", "v(xdut.injn)", "v(xdut.cmos)",
              "i(vsupply)") + retimer["clock"] + retimer["data"]
    with trim.free_session(corner) as held:
        code = trimmed(corner, held)
        stimulus = chain.Stimulus(code=code, stop=RECOVER_STOP,
                                  save_from=RECOVER_STOP - WINDOW - 20e-9, probes=probes)
        progress(f"recover: {RECOVER_STOP * 1e9:.0f} ns with the comb on at code {code}")
        data = held.run(stimulus, "recover")
    start, stop = RECOVER_STOP - WINDOW, RECOVER_STOP
    time = data["time"]

    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    reference = stimulus.start + chain.PULSE_CENTRE
    figure("edge_errors", measure.edge_errors(edges, reference, stimulus.period, start, stop))

    # input tone and its neighbours at the pins
    pin = data["v(inp)"] - data["v(inn)"]
    for name, frequency in (("tone_mv", 800e6), ("tone700_mv", 700e6), ("tone900_mv", 900e6)):
        figure(name, 1e3 * measure.tone_amplitude(time, pin, frequency, start, stop))
    injection = data["v(xdut.injp)"] - data["v(xdut.injn)"]
    gain = (measure.tone_amplitude(time, injection, 800e6, start, stop)
            / measure.tone_amplitude(time, pin, 800e6, start, stop))
    figure("preamp_gain_db", 20 * np.log10(gain))

    figure("duty_pct", measure.duty_cycle(time, data["v(xdut.cmos)"], corner.vdd / 2, start, stop))
    current = measure.mean_current(time, data["i(vsupply)"], start, stop)
    figure("power_mw", 1e3 * corner.vdd * current)
    figure("supply_ma", 1e3 * current)

    # retimer sampling edges, rising clock, against div3 transitions
    sampling = chain.differential_edges(data, *retimer["clock"], rising=True)
    transitions = np.sort(np.concatenate([
        chain.differential_edges(data, *retimer["data"], rising=True),
        chain.differential_edges(data, *retimer["data"], rising=False)]))
    transitions = measure.window(transitions, start, stop)
    figure("retime_margin_ps", 1e12 * measure.retime_margin(transitions, sampling))


def detune_percent():
    percent = float(os.environ.get("SIGNOFF_DETUNE_PCT", "nan"))
    if not np.isfinite(percent):
        raise chain.SimulationError("SIGNOFF_DETUNE_PCT is not set")
    return percent


def detune(corner):
    percent = detune_percent()
    with trim.free_session(corner) as held:
        code = trimmed(corner, held)
        period = chain.COMB_PERIOD / (1 + percent / 100)
        stimulus = chain.Stimulus(code=code, period=period, stop=DETUNE_STOP,
                                  save_from=DETUNE_STOP - WINDOW - 20e-9,
                                  probes=("v(clk_out)", "v(inp)", "v(inn)"))
        progress(f"detune: comb at {period * 1e9:.3f} ns period ({percent:+.1f}%), code {code}")
        data = held.run(stimulus, "detune")
    start, stop = DETUNE_STOP - WINDOW, DETUNE_STOP
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    errors = measure.edge_errors(edges, stimulus.start + chain.PULSE_CENTRE, period, start, stop)
    figure("lock_errors", errors)

    # output delay against the tone at the pins, for the model's phase-offset curve
    if errors:
        progress("detune: no delay against the tone, because the output is not locked")
        return
    tone = 8 / period
    whole = start + math.floor((stop - start) * tone) / tone
    peak = measure.tone_peak(data["time"], data["v(inp)"] - data["v(inn)"], tone, start, whole)
    delay = measure.delay_modulo(measure.window(edges, start, stop), peak, 1 / tone,
                                 TONE_DELAY_CENTRE)
    figure("delay_ps", 1e12 * delay)


def delay_edges(corner, code, name="delay", start_state=0, held=None):
    """Rising clk_out edges of the delay transient, and the pulse centre that they follow."""
    stimulus = chain.Stimulus(code=code, stop=DELAY_STOP, save_from=DELAY_STOP - 110e-9,
                              start_state=start_state)
    if held is None:
        data = chain.simulate(corner, stimulus, name)
    else:
        data = held.run(stimulus, name)
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    return edges, stimulus.start + chain.PULSE_CENTRE


def slot_delay(edges, reference):
    """Delay modulo one edge slot over the delay window, folded about DELAY_CENTRE."""
    return measure.delay_modulo(measure.window(edges, *DELAY_WINDOW), reference, measure.EDGE_SLOT,
                                DELAY_CENTRE)


def delay(corner):
    with trim.free_session(corner) as held:
        code = trimmed(corner, held)
        progress(f"delay: {DELAY_STOP * 1e9:.0f} ns with the comb on at code {code}")
        edges, reference = delay_edges(corner, code, held=held)
    figure("delay_ps", 1e12 * slot_delay(edges, reference))


def wake(corner):
    with trim.free_session(corner) as held:
        code = trimmed(corner, held)
        stimulus = chain.Stimulus(code=code, start=WAKE_COMB_START, stop=WAKE_STOP,
                                  save_from=WAKE_COMB_START - 10e-9)
        progress(f"wake: free run to {WAKE_COMB_START * 1e9:.0f} ns, comb on to "
                 f"{WAKE_STOP * 1e9:.0f} ns")
        data = held.run(stimulus, "wake")
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    settle = measure.settle_time(edges, WAKE_COMB_START, WAKE_COMB_START + chain.PULSE_CENTRE,
                                 stimulus.period)
    figure("settle_ns", 1e9 * settle)


def trim_sweep(corner):
    frequencies, startups = trim.sweep(corner, report=progress)
    for code, frequency in enumerate(frequencies):
        figure(f"free_code{code:02d}_mhz", frequency / 1e6, 6)
    figure("step_max_pct", measure.step_max_percent(frequencies))
    figure("span_margin_pct", measure.span_margin_percent(frequencies, trim.TARGET))
    for code in (0, 15):
        figure(f"startup_code{code:02d}_ns", 1e9 * startups[code])


def reach(corner):
    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = list(pool.map(lambda code: trim.free_frequency(
            corner, code, trim.FIRST_EXPECTED / (1 + trim.NOMINAL_SLOPE * code)), (0, 15)))
    for code, frequency in zip((0, 15), ends):
        progress(f"reach: code {code} runs free at {frequency / 1e6:.3f} MHz")
        figure(f"free_code{code:02d}_mhz", frequency / 1e6, 6)
    figure("span_margin_pct", measure.span_margin_percent(ends, trim.TARGET))


def div1_edges(data):
    return chain.differential_edges(data, *DIV1_PROBES, rising=True)


def div1_free_frequency(corner, code, circuit=DIV1):
    stimulus = chain.Stimulus(code=code, amplitude=0.0, stop=DIV1_FREE_STOP, probes=DIV1_PROBES)
    data = chain.simulate(corner, stimulus, f"div1_free_code{code:02d}", circuit)
    try:
        return measure.frequency(div1_edges(data), *DIV1_FREE_WINDOW)
    except measure.MeasureError as error:
        raise chain.SimulationError(f"div1 at code {code}: {error}") from None


def div1(corner, circuit=DIV1, name="div1"):
    percent = detune_percent()
    code, _ = trim.search(corner, report=progress, target=DIV1_TARGET,
                          frequency_of=lambda code: div1_free_frequency(corner, code, circuit))
    figure("trim_code", code)
    period = chain.COMB_PERIOD / (1 + percent / 100)
    stimulus = chain.Stimulus(code=code, period=period, stop=DIV1_STOP,
                              save_from=DIV1_STOP - DIV1_WINDOW - 20e-9, probes=DIV1_PROBES)
    progress(f"{name}: comb at {period * 1e9:.3f} ns period ({percent:+.1f}%), code {code}")
    data = chain.simulate(corner, stimulus, name, circuit)

    # slots of half the injection frequency follow the comb
    errors = measure.edge_errors(div1_edges(data), stimulus.start + chain.PULSE_CENTRE, period / 4,
                                 DIV1_STOP - DIV1_WINDOW, DIV1_STOP)
    figure("lock_errors", errors)


def preamp(corner):
    """The div1 bench with the preamp and div1 both from their extractions."""
    div1(corner, PREAMP, "preamp")


def ramp_edge(corner, code, ramp, name):
    """Detuning at the transistor chain's first slip along a swept tone.

    Returns (detuning, bound): bound is None for a measured edge, "start" for a chain already
    unlocked before the sweep begins and "end" for one still locked at its end.
    """
    stimulus = chain.Stimulus(code=code, stop=ramp.settle + ramp.duration, tone=ramp,
                              save_from=MODEL_LOCK_TIME - 20e-9)
    progress(f"model: {name} sweep from {100 * ramp.start:+.2f}% to {100 * ramp.stop:+.2f}% "
             f"over {ramp.duration * 1e9:.0f} ns at code {code}")
    data = chain.simulate(corner, stimulus, name)
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    slip = measure.first_slip(edges, lambda time: 1 / (chain.TONE_FREQUENCY * (1 + ramp.detuning(time))),
                              MODEL_LOCK_TIME)
    if slip is None:
        return ramp.stop, "end"
    if slip < ramp.settle:
        return ramp.start, "start"
    return float(ramp.detuning(slip)), None


def edge_error(model_edge, chain_edge, bound):
    """|model - transistor| / |transistor| in percent, or the least error that a bound allows."""
    if not (np.isfinite(model_edge) and np.isfinite(chain_edge)) or chain_edge == 0:
        raise measure.MeasureError(f"no lock-range error from edges {model_edge} and {chain_edge}")
    if bound is None:
        return 100 * abs(model_edge - chain_edge) / abs(chain_edge)
    if bound == "end":
        return max(0.0, 100 * (1 - abs(model_edge) / abs(chain_edge)))
    if bound == "start":
        return max(0.0, 100 * (abs(model_edge) / abs(chain_edge) - 1))
    raise measure.MeasureError(f"unknown sweep bound {bound!r}")


def lock_range_error(model_edges, chain_edges):
    """Each side's error and the larger of the two; chain_edges holds (edge, bound) pairs."""
    errors = [edge_error(model_edge, *chain_edge)
              for model_edge, chain_edge in zip(model_edges, chain_edges, strict=True)]
    return errors, max(errors)


def jitter_figures(estimate):
    """Print the jitter estimate's parts and total, and name the total an estimate."""
    for name, value in estimate.items():
        figure(f"{name}_fs", 1e15 * value)
    progress(noise.ESTIMATE_LINE)


def model_bench(corner):
    from . import adler

    with trim.free_session(corner) as held:
        code = trimmed(corner, held)
    rings = adler.parameters(corner, code, report=progress)
    for ring in rings:
        figure(f"{ring.name}_f_free_mhz", ring.f_free / 1e6, 6)
        figure(f"{ring.name}_f_li_low_mhz", ring.lock_low / 1e6)
        figure(f"{ring.name}_f_li_high_mhz", ring.lock_high / 1e6)
    static = model.chain_lock_range(rings)
    figure("model_static_low_pct", 100 * static[0])
    figure("model_static_high_pct", 100 * static[1])

    # sweep each edge from 70% to 130% of the model's static edge, the two sides side by side
    ramps = [chain.Ramp(RAMP_FROM * edge, RAMP_TO * edge) for edge in static]
    with ThreadPoolExecutor(max_workers=2) as pool:
        chain_edges = list(pool.map(lambda pair: ramp_edge(corner, code, *pair),
                                    zip(ramps, ("ramp_low", "ramp_high"))))

    model_edges = []
    for side, ramp, (chain_edge, bound) in zip(("low", "high"), ramps, chain_edges):
        model_edge = model.ramp_edge(rings, ramp.start, ramp.stop, ramp.settle, ramp.duration)
        if model_edge is None:
            raise chain.SimulationError(f"the model holds lock over the whole {side} sweep")
        model_edges.append(model_edge)
        figure(f"model_ramp_{side}_pct", 100 * model_edge)
        if bound == "start":
            progress(f"model: the transistor chain is unlocked at the start of the {side} sweep, so "
                     f"its edge lies inside {100 * chain_edge:+.2f}% and the error printed is the "
                     "least that the sweep supports")
        elif bound == "end":
            progress(f"model: the transistor chain is locked at the end of the {side} sweep, so its "
                     f"edge lies beyond {100 * chain_edge:+.2f}% and the error printed is the least "
                     "that the sweep supports")
        figure(f"chain_ramp_{side}_pct", 100 * chain_edge)
    errors, worst = lock_range_error(model_edges, chain_edges)
    for side, error in zip(("low", "high"), errors):
        figure(f"lock_range_error_{side}_pct", error)
    figure("lock_range_error_pct", worst)

    # additive jitter, an estimate from .noise at operating points
    jitter_figures(noise.estimate(corner, rings[0], code, report=progress))


# modes: en rises with the comb on and inj_en low, the rings run free, then inj_en rises
MODES_EN_RISE = 20e-9
# The rings grow from the kick and then settle for about 100 ns, so the free run is taken later.
MODES_FREE_WINDOW = (150e-9, 300e-9)
MODES_INJ_RISE = 300e-9
MODES_STOP = 750e-9
# A differential current on each ring's stage 0 for the first 10 ns after en rises stands in for
# the noise that starts a real ring, because a balanced ring rests at its operating point in a
# noiseless transient.
KICK_CURRENT = 20e-6
KICK_LENGTH = 10e-9
RING_STARTS = ("xdut.a0", "xdut.b0", "xdut.c0")
# standby: en and inj_en low with the comb on, current averaged once the bias has drained
STANDBY_STOP = 60e-9
STANDBY_WINDOW = (30e-9, 60e-9)


def kicks(start):
    lines = ["* differential kicks on each ring's stage 0, standing in for noise"]
    for index, node in enumerate(RING_STARTS):
        wave = f"PULSE(0 {KICK_CURRENT:g} {start:.6e} 50p 50p {KICK_LENGTH:g} 1)"
        lines.append(f"Ikick{index}p 0 {node}p {wave}")
        lines.append(f"Ikick{index}n {node}n 0 {wave}")
    return lines


def modes(corner):
    with trim.free_session(corner) as held:
        code, measured = trim.search(corner, report=progress, session=held)
    figure("trim_code", code)
    figure("free_comb_off_mhz", measured[code] / 1e6, 7)

    # wake from standby with the comb running and injection off
    stimulus = chain.Stimulus(code=code, stop=MODES_STOP, en_rise=MODES_EN_RISE,
                              inj_rise=MODES_INJ_RISE, extra=kicks(MODES_EN_RISE),
                              start_state=0)
    progress(f"modes: en rises at {MODES_EN_RISE * 1e9:.0f} ns and inj_en at "
             f"{MODES_INJ_RISE * 1e9:.0f} ns with the comb on, code {code}; a {KICK_CURRENT * 1e6:g} uA "
             f"differential kick on each ring for {KICK_LENGTH * 1e9:g} ns stands in for noise")
    data = chain.simulate(corner, stimulus, "modes")
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)

    # rings free with the comb on
    free = measure.window(edges, MODES_EN_RISE, MODES_INJ_RISE)
    figure("start_ns", 1e9 * (measure.startup_time(free) - MODES_EN_RISE))
    comb_on = measure.frequency(edges, *MODES_FREE_WINDOW)
    figure("free_comb_on_mhz", comb_on / 1e6, 7)
    figure("free_error_pct", 100 * abs(comb_on - measured[code]) / measured[code])

    # lock once injection turns on
    settle = measure.settle_time(edges, MODES_INJ_RISE, stimulus.start + chain.PULSE_CENTRE,
                                 stimulus.period)
    figure("settle_ns", 1e9 * settle)


def standby(corner):
    stimulus = chain.Stimulus(code=trim.FIRST_CODE, stop=STANDBY_STOP, en_rise=chain.HELD_LOW,
                              inj_rise=chain.HELD_LOW, probes=("v(clk_out)", "i(vsupply)"))
    progress(f"standby: en and inj_en low with the comb on for {STANDBY_STOP * 1e9:.0f} ns")
    data = chain.simulate(corner, stimulus, "standby")
    time = data["time"]
    inside = (time >= STANDBY_WINDOW[0]) & (time <= STANDBY_WINDOW[1])
    figure("idd_ua", 1e6 * measure.mean_current(time, data["i(vsupply)"], *STANDBY_WINDOW))
    figure("clk_out_max_v", float(np.max(data["v(clk_out)"][inside])))


BENCHES = {"recover": recover, "detune": detune, "delay": delay, "wake": wake, "trim": trim_sweep,
           "reach": reach, "div1": div1, "preamp": preamp, "model": model_bench, "modes": modes,
           "standby": standby}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gurlock chain bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        corner = chain.Corner.from_environment()
        progress(f"{arguments.bench}: corner {corner.name}, {corner.vdd} V, {corner.temp} C, "
                 f"seed {corner.seed or 'none'}")
        BENCHES[arguments.bench](corner)
    except (chain.SimulationError, measure.MeasureError, model.ModelError,
            noise.NoiseError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
