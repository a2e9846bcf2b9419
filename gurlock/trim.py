"""Trim code search from free-running transients."""

import sys

from . import chain, measure

TARGET = 100e6
CODES = range(16)
# the rings start from their .ic split within about 30 ns, and 120 ns holds six periods at 65 MHz
FREE_RUN_STOP = 170e-9
FREE_RUN_WINDOW = (50e-9, 170e-9)


def free_edges(corner, code):
    """Rising clk_out edges of a free run at one code, with the comb held at zero."""
    stimulus = chain.Stimulus(code=code, amplitude=0.0, stop=FREE_RUN_STOP)
    data = chain.simulate(corner, stimulus, f"free_code{code:02d}")
    return chain.rising_edges(data, "v(clk_out)", corner.vdd / 2)


def free_frequency(corner, code, edges=None):
    if edges is None:
        edges = free_edges(corner, code)
    try:
        return measure.frequency(edges, *FREE_RUN_WINDOW)
    except measure.MeasureError as error:
        raise chain.SimulationError(f"code {code}: {error}") from None


def search(corner, report=print, frequency_of=None, target=TARGET):
    """Pick the code whose free-running frequency lies nearest the target.

    The period is close to linear in the code, so the two ends of the bank place a first guess,
    and the neighbours of each guess are measured until the nearest code is enclosed.
    frequency_of(code) defaults to the chain's free-running output frequency.
    """
    if frequency_of is None:
        def frequency_of(code):
            return free_frequency(corner, code)
    measured = {}

    def measure_code(code):
        if code not in measured:
            measured[code] = frequency_of(code)
            report(f"trim: code {code:2d} runs free at {measured[code] / 1e6:8.3f} MHz")
        return measured[code]

    low_period = 1 / measure_code(0)
    high_period = 1 / measure_code(15)
    guess = round(15 * (1 / target - low_period) / (high_period - low_period))
    guess = min(max(guess, 0), 15)

    # walk to the nearest code, then confirm both neighbours
    while True:
        for code in (guess - 1, guess, guess + 1):
            if 0 <= code <= 15:
                measure_code(code)
        best = min(measured, key=lambda code: abs(measured[code] - target))
        if best == guess:
            break
        guess = best
    report(f"trim: picked code {best} at {measured[best] / 1e6:.3f} MHz")
    return best, measured


def sweep(corner, report=print):
    """Free-running frequency and start-up time at every code."""
    frequencies, startups = [], []
    for code in CODES:
        edges = free_edges(corner, code)
        frequencies.append(free_frequency(corner, code, edges))
        startups.append(measure.startup_time(edges))
        report(f"trim: code {code:2d} runs free at {frequencies[-1] / 1e6:8.3f} MHz, "
               f"steady after {startups[-1] * 1e9:.1f} ns")
    return frequencies, startups


def main():
    corner = chain.Corner.from_environment()
    code, _ = search(corner, report=lambda line: print(line, file=sys.stderr))
    print(code)


if __name__ == "__main__":
    main()
