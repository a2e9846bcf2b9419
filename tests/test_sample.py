"""Tests of the retimer sampling count."""

import numpy as np
import pytest

from gurlock import sample
from gurlock.measure import MeasureError

CLOCK = 2.5e-9
START, STOP = 45e-9, 145e-9
CLOCK_TO_Q = 150e-12


def edges(offset, stop=170e-9, phase=0.3e-9):
    """Sampling edges, data transitions placed offset from an edge, and the output of an ideal
    flip-flop that takes each transition on the first edge after it."""
    sampling = phase + CLOCK * np.arange(int(stop / CLOCK))
    data_rising = sampling[2::4][:-1] + offset
    data_falling = data_rising + 5e-9
    output_rising = sample.sampling_edge_after(sampling, data_rising) + CLOCK_TO_Q
    output_falling = sample.sampling_edge_after(sampling, data_falling) + CLOCK_TO_Q
    return data_rising, data_falling, sampling, output_rising, output_falling


def count(data_rising, data_falling, sampling, output_rising, output_falling):
    return sample.sample_errors(data_rising, data_falling, sampling, output_rising,
                                output_falling, START, STOP)


# known answers

@pytest.mark.parametrize("offset", [-500e-12, 500e-12])
def test_ideal_flip_flop_has_no_errors(offset):
    assert count(*edges(offset)) == 0


def test_output_one_clock_late_fails_every_period():
    data_rising, data_falling, sampling, output_rising, output_falling = edges(-500e-12)
    assert count(data_rising, data_falling, sampling, output_rising + CLOCK,
                 output_falling + CLOCK) == 10


def test_output_one_clock_early_fails_every_period():
    # a hold failure: the edge just before the transition already took the new data
    data_rising, data_falling, sampling, output_rising, output_falling = edges(500e-12)
    assert count(data_rising, data_falling, sampling, output_rising - CLOCK,
                 output_falling - CLOCK) == 10


def test_inverted_output_fails_every_period():
    data_rising, data_falling, sampling, output_rising, output_falling = edges(-500e-12)
    assert count(data_rising, data_falling, sampling, output_falling, output_rising) == 10


def test_missing_output_edge_fails_one_period():
    data_rising, data_falling, sampling, output_rising, output_falling = edges(-500e-12)
    missing = output_rising[output_rising > 80e-9][0]
    assert count(data_rising, data_falling, sampling, output_rising[output_rising != missing],
                 output_falling) == 1


def test_glitch_fails_one_period():
    data_rising, data_falling, sampling, output_rising, output_falling = edges(-500e-12)
    glitch_rise = data_rising[5] + 3e-9
    rising = np.sort(np.append(output_rising, glitch_rise))
    falling = np.sort(np.append(output_falling, glitch_rise - 50e-12))
    assert count(data_rising, data_falling, sampling, rising, falling) == 1


# placement of the data

@pytest.mark.parametrize("offset", [-500e-12, 500e-12])
def test_edge_offset_keeps_its_sign(offset):
    data_rising, data_falling, sampling, _, _ = edges(offset)
    transitions = np.sort(np.concatenate([data_rising, data_falling]))
    assert sample.edge_offset(transitions, sampling) == pytest.approx(offset, abs=1e-15)


def test_misplaced_data_fails():
    data_rising, data_falling, sampling, output_rising, output_falling = edges(-300e-12)
    data = waveform(data_rising, data_falling, sampling, output_rising, output_falling)
    with pytest.raises(sample.SampleError):
        sample.measure_run(data, -500e-12)


def test_run_from_waveforms_counts(capsys):
    data = waveform(*edges(-500e-12))
    assert sample.measure_run(data, -500e-12) == 0
    assert "sample_errors = 0" in capsys.readouterr().out


# missing or garbled input

def test_no_sampling_edges_fails():
    data_rising, data_falling, _, output_rising, output_falling = edges(-500e-12)
    with pytest.raises(MeasureError):
        count(data_rising, data_falling, np.array([]), output_rising, output_falling)


def test_data_that_stops_fails():
    data_rising, data_falling, sampling, output_rising, output_falling = edges(-500e-12)
    with pytest.raises(MeasureError):
        count(data_rising[:6], data_falling[:6], sampling, output_rising, output_falling)


def test_offset_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_EDGE_OFFSET_PS", raising=False)
    with pytest.raises(sample.SampleError):
        sample.offset_from_environment()


def test_garbled_offset_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_EDGE_OFFSET_PS", "five hundred")
    with pytest.raises(sample.SampleError):
        sample.offset_from_environment()


def test_offset_is_read_in_ps(monkeypatch):
    monkeypatch.setenv("SIGNOFF_EDGE_OFFSET_PS", "-500")
    assert sample.offset_from_environment() == pytest.approx(-500e-12)


# differential waveforms from edge times, 20 ps ramps on a 5 ps grid

def square_wave(time, rising, falling):
    level = np.full(time.shape, -1.0)
    events = sorted([(t, 1.0) for t in rising] + [(t, -1.0) for t in falling])
    # start in the state opposite to the first event
    level[:] = -events[0][1]
    for t, value in events:
        ramp = np.clip((time - t) / 20e-12 + 0.5, 0.0, 1.0)
        previous = -value
        level = np.where(time >= t - 10e-12, previous + (value - previous) * ramp, level)
    return 0.2 * level


def waveform(data_rising, data_falling, sampling, output_rising, output_falling):
    time = np.arange(30e-9, 170e-9, 5e-12)
    clock_falling = sampling + CLOCK / 2
    data = {"time": time}
    for name, rising, falling in (("d", data_rising, data_falling),
                                  ("xret.ckb", sampling, clock_falling),
                                  ("q", output_rising, output_falling)):
        difference = square_wave(time, rising, falling)
        data[f"v({name}p)"] = 1.5 + difference / 2
        data[f"v({name}n)"] = 1.5 - difference / 2
    return data
