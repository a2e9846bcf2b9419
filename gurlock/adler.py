"""Adler parameters of the Gurlock rings."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import bench, chain, kit, measure, model, trim

CIRCUITS = chain.ROOT / "circuits"
RING_CELLS = ("gurlock_div1", "gurlock_div2", "gurlock_div3")
JOBS = 3

# free runs of div2 and div3
# The rings start from their .ic split within 30 ns, and measure.frequency needs seven edges
# after that, which div3 at 88 MHz at ss_hot_rc can take 80 ns to give.
FREE_SETTLE = 30e-9
FREE_STOP = {"div2": 75e-9, "div3": 120e-9}

# phase points
# A locked ring's phase settles to a few hundredths of a degree within 30 ns of the tone's start
# at tt and at both RC extremes, so each window starts there and holds an even count of output
# periods.
POINT_SETTLE = 30e-9
# div1's first side points, about a third of its tt half-range
# A refused pair moves in by half down to the smallest offset, and the pair is repeated at a third
# of the narrower half-range that it shows when that lies further than the tolerance away.
DIV1_FIRST_DELTA = 0.03
DIV1_SMALLEST_DELTA = 0.007
DELTA_TOLERANCE = 1.35
# div2 and div3 are injected through div1, whose tone must stay well inside its lock range
FOLLOWER_DELTA = 0.04
FOLLOWER_SMALLEST_DELTA = 0.01
FOLLOWER_CARRY = 0.7
# A locked point's phase moved at most 0.04 deg between the window halves at tt and at both RC
# extremes, a slipping ring turns it by degrees, and 0.1 deg is under 3% of the phase that a
# follower's side point turns.
DRIFT_LIMIT = math.radians(0.1)
PURITY_LIMIT = 0.5

# the top cell's nets and loads, by ring
BIAS = """* bias and its wire
xbias vdd 0 nbias en gurlock_bias
Cwnbias nbias 0 200f
"""
PREAMP = """* preamp and its wire to div1
xpreamp vdd 0 inp inn injp injn nbias en inj_en gurlock_preamp
Cwinjp injp 0 20f
Cwinjn injn 0 20f
"""
DIV1 = """* first divider
xdiv1 vdd 0 injp injn a0p a0n a1p a1n a2p a2n a3p a3n trim0 trim1 trim2 trim3 nbias gurlock_div1
xd1a1p vdd 0 a1p nbias gurlock_injection_dummy
xd1a1n vdd 0 a1n nbias gurlock_injection_dummy
xd1a3p vdd 0 a3p nbias gurlock_injection_dummy
xd1a3n vdd 0 a3n nbias gurlock_injection_dummy
xd1k0 vdd 0 a0p a0n nbias gurlock_clock_dummy
xd1k1 vdd 0 a1n a1p nbias gurlock_clock_dummy
xd1k2 vdd 0 a2p a2n nbias gurlock_clock_dummy
xd1k3 vdd 0 a3p a3n nbias gurlock_clock_dummy
"""
DIV1_ENDS = """* div2 injection inputs on the taps that feed it
xd1a0p vdd 0 a0p nbias gurlock_injection_dummy
xd1a0n vdd 0 a0n nbias gurlock_injection_dummy
xd1a2p vdd 0 a2p nbias gurlock_injection_dummy
xd1a2n vdd 0 a2n nbias gurlock_injection_dummy
"""
DIV2 = """* second divider
xdiv2 vdd 0 {inputs} b0p b0n b1p b1n b2p b2n b3p b3n trim0 trim1 trim2 trim3 nbias gurlock_div2
xd2b1p vdd 0 b1p nbias gurlock_injection_dummy width=0.53
xd2b1n vdd 0 b1n nbias gurlock_injection_dummy width=0.53
xd2b3p vdd 0 b3p nbias gurlock_injection_dummy width=0.53
xd2b3n vdd 0 b3n nbias gurlock_injection_dummy width=0.53
"""
DIV2_ENDS = """* div3 injection inputs on the taps that feed it
xd2b0p vdd 0 b0p nbias gurlock_injection_dummy width=0.53
xd2b0n vdd 0 b0n nbias gurlock_injection_dummy width=0.53
xd2b2p vdd 0 b2p nbias gurlock_injection_dummy width=0.53
xd2b2n vdd 0 b2n nbias gurlock_injection_dummy width=0.53
"""
DIV3 = """* third divider, a data dummy on c0 for the retimer's data input
xdiv3 vdd 0 {inputs} c0p c0n c1p c1n c2p c2n c3p c3n trim0 trim1 trim2 trim3 nbias gurlock_div3
xd3c0 vdd 0 c0p c0n nbias gurlock_data_dummy
xd3c1 vdd 0 c1p c1n nbias gurlock_data_dummy
xd3c2 vdd 0 c2p c2n nbias gurlock_data_dummy
xd3c3 vdd 0 c3p c3n nbias gurlock_data_dummy
"""
# A quiet ring input sees the previous ring's load resistor, whose far end is AC ground. The
# injection MIM blocks the DC, so the resistor returns to vdd.
QUIET = """* injection inputs held quiet through the driving ring's load resistance
Rquiet0p vdd q0p {resistance}
Rquiet0n vdd q0n {resistance}
Rquiet2p vdd q2p {resistance}
Rquiet2n vdd q2n {resistance}
"""
# the preamp from its extraction once it is drawn, as the sign-off netlist holds it
INCLUDES = (CIRCUITS / "gurlock_bias.spice",
            kit.EXTRACTED.get("gurlock_preamp", CIRCUITS / "gurlock_preamp.spice"),
            CIRCUITS / "gurlock.spice")


def locked_circuit(depth):
    """Preamp and the first depth rings, each loaded as in the top cell."""
    parts = [BIAS, PREAMP, DIV1]
    if depth == 1:
        return chain.Circuit(text="\n".join(parts) + DIV1_ENDS, start_nodes=("a0",),
                             includes=INCLUDES)
    parts.append(DIV2.format(inputs="a0p a0n a2p a2n"))
    parts.append(DIV2_ENDS if depth == 2 else DIV3.format(inputs="b0p b0n b2p b2n"))
    return chain.Circuit(text="\n".join(parts), start_nodes=("a0", "b0", "c0")[:depth],
                         includes=INCLUDES)


def free_circuit(name):
    """div2 or div3 running free, its injection inputs quiet and its taps loaded as in the top cell."""
    inputs = "q0p q0n q2p q2n"
    if name == "div2":
        text = BIAS + QUIET.format(resistance="1.33k") + DIV2.format(inputs=inputs) + DIV2_ENDS
        return chain.Circuit(text=text, start_nodes=("b0",), includes=INCLUDES, pins=False)
    text = BIAS + QUIET.format(resistance="2.67k") + DIV3.format(inputs=inputs)
    return chain.Circuit(text=text, start_nodes=("c0",), includes=INCLUDES, pins=False)


@dataclass(frozen=True)
class RingSpec:
    name: str
    injection: float
    depth: int
    reference: tuple
    output: tuple
    periods: int

    @property
    def divide(self):
        """Tone frequency over the ring's injection frequency."""
        return 2 ** (self.depth - 1)


# The reference is the ring's own injection port pair, whose names the extraction keeps, rather
# than the tone, which the preamp turns. Each window lasts about 20 ns: a steady phase repeats
# every output period, so two div3 periods resolve it as well as eight of div1, and the deck that
# carries all three rings, the costliest, runs no longer than it must.
RINGS = (RingSpec("div1", 800e6, 1, ("injp", "injn"), ("a0p", "a0n"), 8),
         RingSpec("div2", 400e6, 2, ("a0p", "a0n"), ("b0p", "b0n"), 4),
         RingSpec("div3", 200e6, 3, ("b0p", "b0n"), ("c0p", "c0n"), 2))


@dataclass
class Point:
    offset: float
    phase: float
    drift: float


# phase measurement

def fourier(time, value, frequency, start, stop):
    """Complex amplitude of one component over [start, stop), on a uniform grid."""
    samples = max(4096, int(round((stop - start) * frequency * 64)))
    grid = np.linspace(start, stop, samples, endpoint=False)
    uniform = np.interp(grid, time, value)
    component = 2.0 / samples * np.sum(uniform * np.exp(-2j * np.pi * frequency * grid))
    spread = np.sqrt(2.0) * np.std(uniform)
    return component, spread


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def locked_phase(time, signal, reference, frequency, start, stop, division=2, limit=DRIFT_LIMIT):
    """Steady phase of a divider and its drift, in radians.

    The phase is that of the reference's component at frequency less division times the signal's
    phase at frequency / division, over whole output periods from start, and the drift is its
    change from the first half of that window to the second. A signal or reference that carries
    little of its swing at its frequency, or a phase or reference that drifts by more than limit,
    is refused.
    """
    time, signal = measure._check_trace(time, signal)
    _, reference = measure._check_trace(time, reference)
    if not (np.isfinite(frequency) and frequency > 0 and division >= 1):
        raise measure.MeasureError(f"frequency {frequency} or division {division} is not usable")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise measure.MeasureError("phase window lies outside the waveform")
    output = frequency / division
    periods = 2 * int((stop - start) * output * (1 + 1e-9) // 2)
    if periods < 2:
        raise measure.MeasureError(f"the window holds {periods} whole output periods, at least 2 needed")
    middle = start + periods / 2 / output
    end = start + periods / output

    # whole window and its halves
    phases, anchors = [], []
    for begin, finish in ((start, end), (start, middle), (middle, end)):
        drive, drive_spread = fourier(time, reference, frequency, begin, finish)
        ring, ring_spread = fourier(time, signal, output, begin, finish)
        for name, component, spread in (("reference", drive, drive_spread),
                                        ("signal", ring, ring_spread)):
            if spread <= 0 or abs(component) < PURITY_LIMIT * spread:
                raise measure.MeasureError(f"the {name} carries {abs(component) / max(spread, 1e-30):.2f} "
                                           f"of its swing at its frequency, not locked")
        phases.append(wrap(np.angle(drive) - division * np.angle(ring)))
        anchors.append(np.angle(drive))
    drift = wrap(phases[2] - phases[1])
    moved = wrap(anchors[2] - anchors[1])
    if abs(moved) > limit:
        raise measure.MeasureError(f"the reference moves {math.degrees(moved):.3f} deg against "
                                   f"{frequency / 1e6:.3f} MHz across the window, not locked")
    if abs(drift) > limit:
        raise measure.MeasureError(f"the phase drifts {math.degrees(drift):.3f} deg across the window, "
                                   "not steady")
    return phases[0], drift


def point_phase(data, spec, injection, start, stop):
    """Steady phase of a ring's point from its waveforms."""
    names = [f"v({net})" for net in (*spec.reference, *spec.output)]
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasureError(f"the waveforms lack {', '.join(missing)}")
    reference = data[names[0]] - data[names[1]]
    signal = data[names[2]] - data[names[3]]
    return locked_phase(data["time"], signal, reference, injection, start, stop)


# free runs and phase points

def free_frequency(corner, spec, code):
    """Free-running output frequency of div2 or div3 at a code."""
    name = f"{spec.name}_free_code{code:02d}"
    probes = tuple(f"v({net})" for net in spec.output)
    stimulus = chain.Stimulus(code=code, stop=FREE_STOP[spec.name], probes=probes)
    data = chain.simulate(corner, stimulus, name, free_circuit(spec.name), own_folder=True)
    edges = chain.differential_edges(data, *probes, rising=True)
    try:
        return measure.frequency(edges, FREE_SETTLE, stimulus.stop)
    except measure.MeasureError as error:
        raise chain.SimulationError(f"{spec.name} at code {code}: {error}") from None


def phase_point(corner, spec, code, free, offset):
    """Steady phase of a ring injected at twice its free frequency times (1 + offset)."""
    injection = 2 * free * (1 + offset)
    name = f"{spec.name}_code{code:02d}_{100 * offset:+.2f}pct".replace(".", "p")
    probes = tuple(f"v({net})" for net in (*spec.reference, *spec.output))
    stop = POINT_SETTLE + spec.periods * 2 / injection
    stimulus = chain.Stimulus(code=code, stop=stop + 1e-9, save_from=POINT_SETTLE - 1e-9,
                              probes=probes, tone=chain.Tone(injection * spec.divide))
    data = chain.simulate(corner, stimulus, name, locked_circuit(spec.depth), own_folder=True)
    try:
        phase, drift = point_phase(data, spec, injection, POINT_SETTLE, stop)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{spec.name} at {100 * offset:+.2f}%: {error}") from None
    return Point(offset, phase, drift)


def half_ranges(free, points):
    """f_Li below and above, from the centre and the two side points."""
    low, centre, high = points
    delta = 2 * free * high.offset
    return model.lock_half_ranges(delta, low.phase, centre.phase, high.phase)


def report_points(report, spec, points):
    for point in points:
        report(f"adler: {spec.name} at {100 * point.offset:+.2f}%: phase "
               f"{math.degrees(wrap(point.phase - points[1].phase)):+8.3f} deg from the centre, "
               f"drift {math.degrees(point.drift):+.4f} deg")


def side_points(pool, corner, spec, code, free, delta):
    return [pool.submit(phase_point, corner, spec, code, free, side * delta) for side in (-1, 1)]


def div1_points(pool, corner, code, free, report):
    """div1's centre and side points, the sides at about a third of its narrower half-range."""
    div1 = RINGS[0]
    centre = pool.submit(phase_point, corner, div1, code, free, 0.0)
    delta = DIV1_FIRST_DELTA
    while True:
        sides = side_points(pool, corner, div1, code, free, delta)
        middle = centre.result()
        try:
            points = [sides[0].result(), middle, sides[1].result()]
            break
        except measure.MeasureError as error:
            sides[1].cancel()
            if delta / 2 < DIV1_SMALLEST_DELTA:
                raise
            report(f"adler: {error}; div1's side points move in to {50 * delta:.2f}%")
            delta /= 2
    report_points(report, div1, points)

    # repeat the sides where the first pair lies far from a third of the narrower half-range
    low, high = half_ranges(free, points)
    wanted = min(low, high) / (3 * 2 * free)
    report(f"adler: div1 locks {100 * low / (2 * free):.2f}% below and {100 * high / (2 * free):.2f}% "
           f"above at {100 * delta:.2f}%, so its side points belong at {100 * wanted:.2f}%")
    if not 1 / DELTA_TOLERANCE <= delta / wanted <= DELTA_TOLERANCE:
        sides = side_points(pool, corner, div1, code, free, wanted)
        points = [sides[0].result(), middle, sides[1].result()]
        report_points(report, div1, points)
    return points


def follower_delta(spec, free, div1_free, div1_low, div1_high):
    """Offset of a follower's side points, at most FOLLOWER_DELTA, that div1 carries."""
    centre = spec.divide * 2 * free
    top = 2 * div1_free + FOLLOWER_CARRY * div1_high
    bottom = 2 * div1_free - FOLLOWER_CARRY * div1_low
    delta = min(FOLLOWER_DELTA, top / centre - 1, 1 - bottom / centre)
    if delta < FOLLOWER_SMALLEST_DELTA:
        raise model.ModelError(
            f"div1 locks from {bottom / 1e6:.1f} to {top / 1e6:.1f} MHz within {FOLLOWER_CARRY:.0%} "
            f"of its half-ranges, which cannot carry {spec.name}'s points about {centre / 1e6:.1f} MHz")
    return delta


def parameters(corner, code, report=print, div1_free=None):
    """Adler parameters of div1, div2 and div3 at a code, from block transients alone.

    div1_free is div1's free-running frequency at the code where the trim search has already
    measured it on the same circuit.
    """
    div1, div2, div3 = RINGS
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        # free runs
        jobs = {spec.name: pool.submit(free_frequency, corner, spec, code) for spec in (div2, div3)}
        if div1_free is None:
            jobs["div1"] = pool.submit(bench.div1_free_frequency,
                                       chain.subfolder(corner, "div1_free"), code)
        free = {name: job.result() for name, job in jobs.items()}
        free.setdefault("div1", div1_free)
        for spec in RINGS:
            report(f"adler: {spec.name} runs free at {free[spec.name] / 1e6:.3f} MHz at code {code}, "
                   f"{100 * (2 * free[spec.name] / spec.injection - 1):+.2f}% off")

        # div1, then the followers at offsets that it carries
        points = {"div1": div1_points(pool, corner, code, free["div1"], report)}
        low, high = half_ranges(free["div1"], points["div1"])
        deltas = {spec.name: follower_delta(spec, free[spec.name], free["div1"], low, high)
                  for spec in (div2, div3)}
        jobs = {spec.name: [pool.submit(phase_point, corner, spec, code, free[spec.name],
                                        side * deltas[spec.name]) for side in (-1, 0, 1)]
                for spec in (div2, div3)}
        for spec in (div2, div3):
            points[spec.name] = [job.result() for job in jobs[spec.name]]
            report_points(report, spec, points[spec.name])
        report(f"adler: the div2 and div3 f_Li are extrapolated from points at "
               f"{100 * deltas['div2']:.2f}% and {100 * deltas['div3']:.2f}% either side of centre")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    rings = []
    for spec in RINGS:
        low, high = half_ranges(free[spec.name], points[spec.name])
        rings.append(model.Ring(spec.name, spec.injection, free[spec.name], low, high,
                                extrapolated=spec.depth > 1))
    return rings


def code_for_rings(corner, report=print):
    """The trim search on div1 alone, driven by the preamp with the comb held at zero, to 400 MHz.

    Returns the code and div1's free-running frequency there.
    """
    search = chain.subfolder(corner, "search")
    code, measured = trim.search(corner, report=report, target=bench.DIV1_TARGET,
                                 frequency_of=lambda code: bench.div1_free_frequency(search, code))
    return code, measured[code]


# the adler bench

def progress(text):
    print(text, flush=True)


def figure(name, value, digits=5):
    if not np.isfinite(value):
        raise model.ModelError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def adler(corner):
    code, div1_free = code_for_rings(corner, report=progress)
    figure("trim_code", code)
    rings = parameters(corner, code, report=progress, div1_free=div1_free)
    for ring in rings:
        figure(f"{ring.name}_f_free_mhz", ring.f_free / 1e6, 6)
        figure(f"{ring.name}_f_li_low_mhz", ring.lock_low / 1e6)
        figure(f"{ring.name}_f_li_high_mhz", ring.lock_high / 1e6)
    for ring in rings:
        low, high = model.ring_lock_edges(ring)
        figure(f"{ring.name}_lock_low_pct", 100 * low)
        figure(f"{ring.name}_lock_high_pct", 100 * high)
    low, high = model.chain_lock_range(rings)
    figure("chain_lock_low_pct", 100 * low)
    figure("chain_lock_high_pct", 100 * high)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adler parameters of the Gurlock rings and the "
                                                 "model's chain lock range")
    parser.add_argument("--corner", choices=sorted(kit.corners()),
                        help="an own run at this corner or crossing, outside signoff")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            corner = kit.prepare(arguments.corner, chain.ROOT / "build" / "adler" / arguments.corner,
                                 cells=RING_CELLS)
        else:
            corner = chain.Corner.from_environment()
        progress(f"adler: corner {corner.name}, {corner.vdd} V, {corner.temp} C, "
                 f"seed {corner.seed or 'none'}")
        adler(corner)
    except (chain.SimulationError, model.ModelError, measure.MeasureError) as error:
        print(f"adler failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
