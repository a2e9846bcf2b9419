"""Trim code search from free-running transients."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import chain, measure

TARGET = 100e6
CODES = range(16)

# free-run length
# The window takes whole periods from 30 ns on, once the rings and the converter's coupling
# capacitors have settled. Each run is sized for the frequency expected at its code, with a margin.
FREE_RUN_SETTLE = 30e-9
FREE_RUN_MINIMUM = 5
FREE_RUN_PERIODS = FREE_RUN_MINIMUM + 1.1
EXPECTED_MARGIN = 0.92
# code 0 is the fastest code, and no corner runs it below 95 MHz (ss at 125 C, high res and cap)
FIRST_EXPECTED = 94e6
# The nominal period law, 3.5% of the code 0 period a code, guesses before a second code is known.
NOMINAL_SLOPE = 0.035
# the sweep's codes run in this many ngspice sessions at once
SWEEP_JOBS = 4


def free_run_stop(expected):
    return FREE_RUN_SETTLE + FREE_RUN_PERIODS / (EXPECTED_MARGIN * expected)


def free_stimulus(code, stop):
    """A free run at one code, with the comb held at zero and inj_en low, as on silicon."""
    return chain.Stimulus(code=code, amplitude=0.0, stop=stop, inj_rise=chain.HELD_LOW)


def free_session(corner):
    """The chain held in one ngspice session, opened on a free run."""
    return chain.Session(corner, free_stimulus(0, 0.0))


def free_edges(corner, code, stop, session=None):
    """Rising clk_out edges of a free run, in the bench's session where it has one."""
    stimulus, name = free_stimulus(code, stop), f"free_code{code:02d}"
    if session is None:
        data = chain.simulate(corner, stimulus, name)
    else:
        data = session.run(stimulus, name)
    return chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)


def free_run(corner, code, expected=FIRST_EXPECTED, session=None):
    """Free-running frequency and clk_out edges at one code.

    A run that holds too few periods because the code runs slower than expected is repeated once,
    sized for the frequency that its edges show.
    """
    stop = free_run_stop(expected)
    for attempt in range(2):
        edges = free_edges(corner, code, stop, session)

        # count the periods before measuring
        seen = measure.window(edges, FREE_RUN_SETTLE, stop)
        periods = seen.size - 1
        if attempt == 0 and 2 <= periods < FREE_RUN_MINIMUM:
            stop = free_run_stop(periods / (seen[-1] - seen[0]))
            continue

        try:
            return measure.frequency(edges, FREE_RUN_SETTLE, stop, FREE_RUN_MINIMUM), edges
        except measure.MeasureError as error:
            raise chain.SimulationError(f"code {code}: {error}") from None


def free_frequency(corner, code, expected=FIRST_EXPECTED, session=None):
    return free_run(corner, code, expected, session)[0]


def period_line(measured, target=TARGET):
    """Code-0 period and slope of the period law, from the codes measured so far."""
    codes = sorted(measured)
    if len(codes) == 1:
        code = codes[0]
        period = 1 / measured[code]
        base = period / (1 + NOMINAL_SLOPE * code)
        return base, NOMINAL_SLOPE * base
    # the two measured codes nearest the target carry the local slope
    nearest = sorted(codes, key=lambda code: abs(1 / measured[code] - 1 / target))[:2]
    first, second = sorted(nearest)
    slope = (1 / measured[second] - 1 / measured[first]) / (second - first)
    if slope <= 0:
        slope = NOMINAL_SLOPE / measured[first]
    return 1 / measured[first] - slope * first, slope


# the code that tt picks, so that a search at tt takes two free runs
FIRST_CODE = 6
# Code 6 runs at 99.4 MHz at tt and 77.9 MHz at ss, 1.62 V, 125 C with high res and cap. A first
# run sized for 95 MHz holds five whole periods down to 71.6 MHz, and a slower code is rerun longer.
FIRST_CODE_EXPECTED = 95e6


def search(corner, report=print, frequency_of=None, target=TARGET, first_code=FIRST_CODE,
           session=None):
    """Pick the code whose free-running frequency lies nearest the target.

    The period is close to linear in the code. A first code and the nominal slope place a guess,
    the line through the measured codes nearest the target places the next, and the search stops
    once two adjacent codes enclose the target (or an end of the bank lies beyond it).
    frequency_of(code) defaults to the chain's free-running output frequency, whose run is sized
    for the frequency that the line expects at that code and goes in the session where one is
    given.
    """
    measured = {}

    def measure_code(code, expected):
        if frequency_of is None:
            measured[code] = free_frequency(corner, code, expected, session)
        else:
            measured[code] = frequency_of(code)
        report(f"trim: code {code:2d} runs free at {measured[code] / 1e6:8.3f} MHz")

    def decided():
        faster = [code for code in measured if measured[code] >= target]
        slower = [code for code in measured if measured[code] < target]
        if slower and min(slower) == 0:
            return 0
        if faster and max(faster) == 15:
            return 15
        if faster and slower and min(slower) - max(faster) == 1:
            return min((max(faster), min(slower)), key=lambda code: abs(measured[code] - target))
        return None

    first_expected = (FIRST_CODE_EXPECTED if first_code == FIRST_CODE
                      else FIRST_EXPECTED / (1 + NOMINAL_SLOPE * first_code))
    measure_code(first_code, first_expected)
    for _ in CODES:
        best = decided()
        if best is not None:
            report(f"trim: picked code {best} at {measured[best] / 1e6:.3f} MHz "
                   f"after {len(measured)} free runs")
            return best, measured

        # guess from the period line, else step from the nearest measured code
        base, slope = period_line(measured, target)
        guess = min(max(round((1 / target - base) / slope), 0), 15)
        if guess in measured:
            nearest = min(measured, key=lambda code: abs(measured[code] - target))
            guess = min(max(nearest + (1 if measured[nearest] >= target else -1), 0), 15)
        measure_code(guess, 1 / (base + slope * guess))
    raise chain.SimulationError(f"trim: no code encloses {target / 1e6:.3f} MHz in "
                                f"{len(measured)} free runs; the law is not monotonic")


def sweep(corner, report=print, jobs=SWEEP_JOBS):
    """Free-running frequency and start-up time at every code.

    Code 0 sets the nominal law, from which every other run is sized, and the other fifteen codes
    are shared among jobs ngspice sessions side by side, each in its own subfolder.
    """
    shares = [list(CODES[1 + index::jobs]) for index in range(jobs)]
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # open the sessions side by side, and close every one that opened even if another failed
        opening = [pool.submit(free_session, chain.subfolder(corner, f"sweep{index}"))
                   for index in range(jobs)]
        try:
            sessions = [job.result() for job in opening]
            first = free_run(sessions[0].corner, 0, session=sessions[0])
            runs[0] = first

            def run_share(index):
                session = sessions[index]
                return {code: free_run(session.corner, code,
                                       first[0] / (1 + NOMINAL_SLOPE * code), session)
                        for code in shares[index]}

            for share in pool.map(run_share, range(jobs)):
                runs.update(share)
        finally:
            for job in opening:
                if job.exception() is None:
                    job.result().close()

    frequencies, startups = [], []
    for code in CODES:
        frequency, edges = runs[code]
        frequencies.append(frequency)
        startups.append(measure.startup_time(edges))
        report(f"trim: code {code:2d} runs free at {frequency / 1e6:8.3f} MHz, "
               f"steady after {startups[-1] * 1e9:.1f} ns")
    return frequencies, startups


def main():
    corner = chain.Corner.from_environment()
    code, _ = search(corner, report=lambda line: print(line, file=sys.stderr))
    print(code)


if __name__ == "__main__":
    main()
