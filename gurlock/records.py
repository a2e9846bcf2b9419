"""Records too long for the sign-off run: the eight output edges, the long mismatch run, the
delay spread by block, the trim held over temperature and the wake over ring start states."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import stats

from . import bench, chain, kit, measure, trim
from .chain import ROOT
from .run import bench_process

PICKED = re.compile(r"^trim: picked code (\d+) at ([\d.]+) MHz")


def edge_delay(corner, code, state):
    """Delay of the output modulo the comb period and modulo one edge slot, rings started in
    one of their eight states."""
    edges, reference = bench.delay_edges(corner, code, f"edges_state{state}", state)
    errors = measure.edge_errors(edges, reference, chain.COMB_PERIOD, *bench.DELAY_WINDOW)
    whole = measure.delay_modulo(measure.window(edges, *bench.DELAY_WINDOW), reference,
                                 chain.COMB_PERIOD, chain.COMB_PERIOD / 2)
    return errors, whole, bench.slot_delay(edges, reference)


def edges_record(arguments):
    corner = kit.prepare("tt", Path(arguments.folder) / "edges" / "tt")
    code, _ = trim.search(corner)
    print(f"edges: trim code {code}, eight starts, {arguments.jobs} at once", flush=True)
    states = range(8)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda state: edge_delay(corner, code, state), states))

    print("\n| start state | edge errors | delay modulo 10 ns (ps) | edge | delay modulo 1.25 ns (ps) |")
    print("|---|---|---|---|---|")
    for state, (errors, whole, slot) in zip(states, results):
        print(f"| {state} | {errors} | {1e12 * whole:.1f} | {int(whole // measure.EDGE_SLOT)} "
              f"| {1e12 * slot:.1f} |")
    slots = np.array([slot for _, _, slot in results])
    found = sorted({int(whole // measure.EDGE_SLOT) for _, whole, _ in results})
    print(f"\nedges reached: {found}")
    print(f"delay modulo 1.25 ns: {1e12 * slots.min():.1f} to {1e12 * slots.max():.1f} ps, "
          f"spread {1e12 * np.ptp(slots):.1f} ps")
    return 1 if any(errors for errors, _, _ in results) else 0


def delay_sample(seed, folder):
    """One mismatch sample of the delay bench, trimmed at its own draw."""
    figures, output, failure = bench_process("delay", "tt", Path(folder) / f"seed{seed:03d}",
                                             ("--seed", str(seed), "--mismatch"))
    for line in output.splitlines():
        match = PICKED.match(line.strip())
        if match:
            figures["residual_pct"] = 100 * (float(match.group(2)) * 1e6 / trim.TARGET - 1)
    if failure or "delay_ps" not in figures or "residual_pct" not in figures:
        raise chain.SimulationError(f"seed {seed}: {failure or 'no delay_ps line'}")
    return figures


def sigma_interval(values, confidence=0.95):
    """Sample sigma and its chi-squared confidence interval."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a sigma needs at least three finite samples")
    count = values.size
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * np.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    high = sigma * np.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return sigma, float(low), float(high)


def residual_split(residuals, delays):
    """Least-squares slope of delay on the trim residual, and the sigma that the residual
    explains and the sigma that remains."""
    residuals = np.asarray(residuals, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if residuals.size != delays.size or residuals.size < 3:
        raise measure.MeasureError("a split needs at least three pairs of residual and delay")
    if not (np.all(np.isfinite(residuals)) and np.all(np.isfinite(delays))):
        raise measure.MeasureError("a residual or delay is not finite")
    if np.ptp(residuals) == 0:
        raise measure.MeasureError("every sample has the same residual, so no slope exists")
    slope, offset = np.polyfit(residuals, delays, 1)
    explained = abs(slope) * np.std(residuals, ddof=1)
    remaining = np.std(delays - (offset + slope * residuals), ddof=2)
    return float(slope), float(explained), float(remaining)


def mismatch_record(arguments):
    folder = Path(arguments.folder) / "mismatch"
    seeds = range(1, arguments.samples + 1)
    print(f"mismatch-long: {len(seeds)} seeds at tt, {arguments.jobs} at once", flush=True)
    delays, residuals, failures = {}, {}, {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {seed: pool.submit(delay_sample, seed, folder) for seed in seeds}
        for seed, future in futures.items():
            try:
                figures = future.result()
                delays[seed] = figures["delay_ps"]
                residuals[seed] = figures["residual_pct"]
                print(f"mismatch-long: seed {seed:3d} code {figures['trim_code']:.0f} "
                      f"residual {residuals[seed]:+.3f}% delay {delays[seed]:.2f} ps", flush=True)
            except chain.SimulationError as error:
                failures[seed] = str(error)
                print(f"mismatch-long: FAILED {error}", flush=True)

    if len(delays) >= 3:
        sigma, low, high = sigma_interval(list(delays.values()))
        print(f"\nmismatch-long: {len(delays)} samples, sigma {sigma:.2f} ps, "
              f"95% interval {low:.2f} to {high:.2f} ps")
        slope, explained, remaining = residual_split(
            [residuals[seed] for seed in delays], list(delays.values()))
        print(f"mismatch-long: delay against trim residual {slope:.2f} ps/%, the residual "
              f"explains {explained:.2f} ps and {remaining:.2f} ps remains")
    print(f"mismatch-long: {len(failures)} runs failed")
    return 1 if failures or len(delays) < 3 else 0


# blocks whose mismatch the attribution turns on one group at a time
ATTRIBUTION_GROUPS = {
    "none": (),
    "bias": ("gurlock_bias",),
    "preamp": ("gurlock_preamp",),
    "div1": ("gurlock_div1",),
    "div2_div3": ("gurlock_div2", "gurlock_div3"),
    "retimer": ("gurlock_retimer",),
    "converter": ("gurlock_cml2cmos",),
}
MISMATCH_OFF = ".param mismatch_factor=0"
MISMATCH_ON = ".param mismatch_factor=1"


def confine_mismatch(text, cells, factor):
    """Put a mismatch_factor parameter at the head of each named subcircuit of a netlist.

    A subcircuit parameter reaches every device instantiated below it, so the top cell at 0 and a
    block at 1 confine the draw to that block.
    """
    lines, found = [], set()
    for line in text.splitlines():
        lines.append(line)
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in cells:
            lines.append(factor)
            found.add(fields[1])
    missing = set(cells) - found
    if missing:
        raise chain.SimulationError(f"no subcircuit {', '.join(sorted(missing))} to confine")
    return "\n".join(lines) + "\n"


def confined_delay(group, seed, folder):
    """Trim and delay of one seed with mismatch in one group of blocks alone."""
    corner = kit.prepare("tt", Path(folder) / group / f"seed{seed:03d}", seed, mismatch=True)
    top = corner.folder / "gurlock_confined.spice"
    top.write_text(confine_mismatch((ROOT / "circuits" / "gurlock.spice").read_text(),
                                    ("gurlock",), MISMATCH_OFF))
    corner.netlist.write_text(confine_mismatch(corner.netlist.read_text(),
                                               ATTRIBUTION_GROUPS[group], MISMATCH_ON))
    circuit = replace(chain.CHAIN, includes=(top,))
    with chain.Session(corner, trim.free_stimulus(0, 0.0), circuit=circuit) as held:
        code, measured = trim.search(corner, report=lambda line: None, session=held)
        stimulus = chain.Stimulus(code=code, stop=bench.DELAY_STOP,
                                  save_from=bench.DELAY_STOP - 110e-9)
        data = held.run(stimulus, "delay")
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    delay = bench.slot_delay(edges, stimulus.start + chain.PULSE_CENTRE)
    return code, 100 * (measured[code] / trim.TARGET - 1), delay


def attribution_record(arguments):
    groups = arguments.groups or list(ATTRIBUTION_GROUPS)
    seeds = range(1, arguments.samples + 1)
    folder = Path(arguments.folder) / "attribution"
    print(f"attribution: groups {', '.join(groups)}, seeds 1 to {len(seeds)}, "
          f"{arguments.jobs} at once", flush=True)
    jobs = [(group, seed) for group in groups for seed in seeds]
    delays, failures = {group: {} for group in groups}, 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(confined_delay, *job, folder) for job in jobs}
        for (group, seed), future in futures.items():
            try:
                code, residual, delay = future.result()
            except (chain.SimulationError, measure.MeasureError) as error:
                failures += 1
                print(f"attribution: {group} seed {seed} FAILED {error}", flush=True)
                continue
            delays[group][seed] = delay
            print(f"attribution: {group} seed {seed:3d} code {code} residual {residual:+.3f}% "
                  f"delay {1e12 * delay:.2f} ps", flush=True)

    print("\n| mismatch in | samples | mean (ps) | sigma (ps) | spread (ps) |")
    print("|---|---|---|---|---|")
    for group in groups:
        values = 1e12 * np.array(list(delays[group].values()))
        if values.size < 3:
            print(f"| {group} | {values.size} | | | |")
            continue
        print(f"| {group} | {values.size} | {values.mean():.2f} | {np.std(values, ddof=1):.2f} "
              f"| {np.ptp(values):.2f} |")
    parts = [np.std(1e12 * np.array(list(delays[group].values())), ddof=1)
             for group in groups if group != "none" and len(delays[group]) >= 3]
    if parts:
        print(f"\nattribution: root-sum-square of the parts {np.sqrt(np.sum(np.square(parts))):.2f} ps")
    print(f"attribution: {failures} runs failed")
    return 1 if failures else 0


# temperatures of the hold record, the trim's own first
TEMPERATURES = (27.0, -40.0, 85.0, 125.0)


def held_point(code, temp, folder):
    """Free-running frequency, lock and delay at tt and one temperature, trim code held."""
    corner = kit.prepare("tt", Path(folder) / f"temp_{temp:g}", temp=temp)
    expected = trim.FIRST_EXPECTED / (1 + trim.NOMINAL_SLOPE * code)
    with trim.free_session(corner) as held:
        free = trim.free_frequency(corner, code, expected, session=held)
        edges, reference = bench.delay_edges(corner, code, held=held)
    errors = measure.edge_errors(edges, reference, chain.COMB_PERIOD, *bench.DELAY_WINDOW)
    delay = bench.slot_delay(edges, reference) if errors == 0 else float("nan")
    return free, errors, delay


def drift_slope(temps, delays):
    """Least-squares slope of delay against temperature, in the units given per kelvin."""
    temps = np.asarray(temps, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if temps.size != delays.size or temps.size < 2:
        raise measure.MeasureError("a slope needs at least two pairs of temperature and delay")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(delays))):
        raise measure.MeasureError("a temperature or delay is not finite")
    if np.ptp(temps) == 0:
        raise measure.MeasureError("every point has the same temperature")
    return float(np.polyfit(temps, delays, 1)[0])


def temperature_record(arguments):
    folder = Path(arguments.folder) / "temperature"
    corner = kit.prepare("tt", folder / "trim")
    code, measured = trim.search(corner, report=lambda line: None)
    print(f"temperature: trimmed at tt and 27 C to code {code} "
          f"({measured[code] / 1e6:.3f} MHz), held at {', '.join(f'{t:g}' for t in TEMPERATURES)} C",
          flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda temp: held_point(code, temp, folder), TEMPERATURES))

    print("\n| temperature (C) | free-running (MHz) | off 100 MHz (%) | edge errors | delay modulo 1.25 ns (ps) |")
    print("|---|---|---|---|---|")
    for temp, (free, errors, delay) in sorted(zip(TEMPERATURES, results)):
        shown = f"{1e12 * delay:.1f}" if np.isfinite(delay) else "not locked"
        print(f"| {temp:g} | {free / 1e6:.3f} | {100 * (free / trim.TARGET - 1):+.2f} | {errors} "
              f"| {shown} |")
    locked = [(temp, delay) for temp, (_, errors, delay) in zip(TEMPERATURES, results) if errors == 0]
    if len(locked) >= 2:
        slope = drift_slope(*zip(*locked))
        print(f"\ntemperature: delay coefficient {1e12 * slope:+.3f} ps/K over the locked points")
    frees = [free for free, _, _ in results]
    slope = drift_slope(TEMPERATURES, [100 * (free / trim.TARGET - 1) for free in frees])
    print(f"temperature: free-running coefficient {slope:+.4f} %/K")
    return 1 if any(errors for _, errors, _ in results) else 0


# wake over the eight ring start states at these corners
WAKE_CORNERS = ("tt", "ss_cold")


def wake_run(name, code, state, folder):
    """Settling time and clk_out edges of the wake bench from one ring start state."""
    corner = kit.prepare(name, Path(folder) / name / f"state{state}")
    stimulus = chain.Stimulus(code=code, start=bench.WAKE_COMB_START, stop=bench.WAKE_STOP,
                              save_from=bench.WAKE_COMB_START - 10e-9, start_state=state)
    data = chain.simulate(corner, stimulus, "wake")
    edges = chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)
    reference = bench.WAKE_COMB_START + chain.PULSE_CENTRE
    settle = measure.settle_time(edges, bench.WAKE_COMB_START, reference, stimulus.period)
    return settle, edges, reference


def output_phase(edges, reference, period, start):
    """Phase of each output edge after start against the comb, in degrees of the output period,
    unwrapped about the final phase."""
    after = np.asarray(edges, dtype=float)
    after = after[after >= start]
    if after.size < 2:
        raise measure.MeasureError("fewer than two output edges after the comb starts")
    final = measure.median_phase(after[-10:], reference, period)
    offset = measure.wrap(after - reference - final, period)
    return after - start, 360.0 * offset / period


def plot_wake_phases(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for state, (times, phases) in sorted(traces.items()):
        axes.plot(1e9 * times, phases, marker=".", markersize=3, linewidth=0.8, label=f"start {state}")
    axes.axhspan(-360 * measure.PHASE_TOLERANCE, 360 * measure.PHASE_TOLERANCE, color="0.85",
                 label="within 2% of the period")
    axes.set_xlim(0, 60)
    axes.set_xlabel("time after the comb starts (ns)")
    axes.set_ylabel("output phase off its final value (degrees)")
    axes.set_title("Lock from each ring start state, tt, transistor chain", fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def wake_phases_record(arguments):
    folder = Path(arguments.folder) / "wake-phases"
    codes = {}
    for name in WAKE_CORNERS:
        corner = kit.prepare(name, folder / name / "trim")
        codes[name], _ = trim.search(corner, report=lambda line: None)
    print("wake-phases: " + ", ".join(f"{name} code {code}" for name, code in codes.items())
          + f", eight start states each, {arguments.jobs} at once", flush=True)
    jobs = [(name, state) for name in WAKE_CORNERS for state in range(8)]
    results, failures = {}, 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(wake_run, job[0], codes[job[0]], job[1], folder) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (chain.SimulationError, measure.MeasureError) as error:
                failures += 1
                print(f"wake-phases: {job[0]} start {job[1]} FAILED {error}", flush=True)

    print("\n| start state | " + " | ".join(f"{name} wake (ns)" for name in WAKE_CORNERS) + " |")
    print("|---|" + "---|" * len(WAKE_CORNERS))
    for state in range(8):
        cells = [f"{1e9 * results[(name, state)][0]:.1f}" if (name, state) in results else "failed"
                 for name in WAKE_CORNERS]
        print(f"| {state} | " + " | ".join(cells) + " |")
    for name in WAKE_CORNERS:
        settles = [results[(name, state)][0] for state in range(8) if (name, state) in results]
        if settles:
            print(f"wake-phases: {name} worst {1e9 * max(settles):.1f} ns, best "
                  f"{1e9 * min(settles):.1f} ns over {len(settles)} starts")

    traces = {state: output_phase(results[("tt", state)][1], results[("tt", state)][2],
                                  chain.COMB_PERIOD, bench.WAKE_COMB_START)
              for state in range(8) if ("tt", state) in results}
    if arguments.plot and traces:
        plot_wake_phases(traces, arguments.plot)
        print(f"wake-phases: wrote {arguments.plot}")
    print(f"wake-phases: {failures} runs failed")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the Gurlock chain at tt")
    parser.add_argument("record", choices=("edges", "mismatch", "attribution", "temperature",
                                           "wake-phases"))
    parser.add_argument("--groups", nargs="*", choices=sorted(ATTRIBUTION_GROUPS),
                        help="attribution: the block groups to run, all by default")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--folder", default=str(ROOT / "build" / "records"))
    parser.add_argument("--plot", type=Path, help="wake-phases: the phase plot to write")
    arguments = parser.parse_args(argv)
    records = {"edges": edges_record, "mismatch": mismatch_record,
               "attribution": attribution_record, "temperature": temperature_record,
               "wake-phases": wake_phases_record}
    return records[arguments.record](arguments)


if __name__ == "__main__":
    sys.exit(main())
