"""Tests of the records: the long mismatch sigma, the temperature hold and the wake phase."""

import numpy as np
import pytest

from gurlock import records
from gurlock.measure import MeasureError


def test_sigma_of_a_known_set():
    """Eight samples of +-3 ps about 10 ps have a sample sigma of 3 sqrt(8/7) ps."""
    values = 10 + np.array([3, -3] * 4, dtype=float)
    sigma, low, high = records.sigma_interval(values)
    assert sigma == pytest.approx(3 * np.sqrt(8 / 7), rel=1e-12)
    assert low < sigma < high


def test_interval_of_a_hundred_samples():
    """The 95% interval of a sigma from 100 samples runs from about 0.88 to 1.16 times it."""
    values = np.random.default_rng(1).normal(0, 25, 100)
    sigma, low, high = records.sigma_interval(values)
    assert low / sigma == pytest.approx(0.878, abs=0.003)
    assert high / sigma == pytest.approx(1.162, abs=0.003)


def test_interval_narrows_with_samples():
    few = records.sigma_interval(np.random.default_rng(2).normal(0, 1, 20))
    many = records.sigma_interval(np.random.default_rng(2).normal(0, 1, 100))
    assert (few[2] - few[1]) / few[0] > (many[2] - many[1]) / many[0]


def test_too_few_or_garbled_samples_fail():
    with pytest.raises(MeasureError):
        records.sigma_interval([1.0, 2.0])
    with pytest.raises(MeasureError):
        records.sigma_interval([1.0, 2.0, np.nan, 4.0])


def test_residual_split_of_a_known_slope():
    """Delays of -20 ps/% times the residual plus +-4 ps give the slope and both parts."""
    residuals = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 0.2])
    rest = np.array([4, -4, 4, -4, 4, -4, 4, -4], dtype=float)
    rest -= np.polyval(np.polyfit(residuals, rest, 1), residuals)
    delays = 900 - 20 * residuals + rest
    slope, explained, remaining = records.residual_split(residuals, delays)
    assert slope == pytest.approx(-20, rel=1e-9)
    assert explained == pytest.approx(20 * np.std(residuals, ddof=1), rel=1e-9)
    assert remaining == pytest.approx(np.sqrt(np.sum(rest ** 2) / 6), rel=1e-9)


def test_residual_split_refuses_bad_pairs():
    with pytest.raises(MeasureError):
        records.residual_split([0.1, 0.1, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        records.residual_split([0.1, 0.2], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        records.residual_split([0.1, np.nan, 0.3], [1.0, 2.0, 3.0])


def test_confine_mismatch_marks_named_subcircuits_only():
    text = ".subckt gurlock vdd vss\nx1 a b c\n.ends\n.subckt gurlock_div1 a b\nm1 a b\n.ends\n"
    confined = records.confine_mismatch(text, ("gurlock_div1",), records.MISMATCH_ON)
    lines = confined.splitlines()
    assert lines[lines.index(".subckt gurlock_div1 a b") + 1] == records.MISMATCH_ON
    assert confined.count("mismatch_factor") == 1


def test_confine_mismatch_refuses_a_missing_subcircuit():
    with pytest.raises(Exception, match="gurlock_retimer"):
        records.confine_mismatch(".subckt gurlock a\n.ends\n", ("gurlock_retimer",),
                                 records.MISMATCH_ON)


# temperature hold
def test_drift_slope_of_a_known_line():
    temps = [27.0, -40.0, 85.0, 125.0]
    delays = [1e-9 + 0.2e-12 * (temp - 27) for temp in temps]
    assert records.drift_slope(temps, delays) == pytest.approx(0.2e-12, rel=1e-6)
    falling = [1e-9 - 0.2e-12 * (temp - 27) for temp in temps]
    assert records.drift_slope(temps, falling) == pytest.approx(-0.2e-12, rel=1e-6)


def test_drift_slope_refuses_bad_points():
    with pytest.raises(MeasureError):
        records.drift_slope([27.0], [1e-9])
    with pytest.raises(MeasureError):
        records.drift_slope([27.0, 85.0], [1e-9, float("nan")])
    with pytest.raises(MeasureError):
        records.drift_slope([27.0, 27.0], [1e-9, 2e-9])


# wake phase
def test_output_phase_of_a_known_settling():
    period, reference, start = 10e-9, 100.5e-9, 100e-9
    # edges 90 degrees late at first, then on the final phase 1 ns after the reference grid
    late = [reference + 1e-9 + 2.5e-9 + k * period for k in range(3)]
    settled = [reference + 1e-9 + k * period for k in range(3, 20)]
    times, phases = records.output_phase(late + settled, reference, period, start)
    assert times[0] == pytest.approx(late[0] - start)
    assert phases[0] == pytest.approx(90.0, abs=1e-6)
    assert np.all(np.abs(phases[3:]) < 1e-6)
    early = [reference + 1e-9 - 2.5e-9 + k * period for k in range(3)]
    _, phases = records.output_phase(early + settled, reference, period, start)
    assert phases[0] == pytest.approx(-90.0, abs=1e-6)


def test_output_phase_refuses_too_few_edges():
    with pytest.raises(MeasureError):
        records.output_phase([50e-9], 0.5e-9, 10e-9, 100e-9)
