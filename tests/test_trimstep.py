"""Tests of ophlo.trimstep on signals with known answers."""

import numpy as np
import pytest

from ophlo import trimstep

F0 = 1.2e9
NETS = ("trim0", "trim1", "trim2", "trim3")


def test_bit_levels():
    assert trimstep.bit_levels(7, 4) == [1, 1, 1, 0]
    assert trimstep.bit_levels(8, 4) == [0, 0, 0, 1]
    with pytest.raises(trimstep.StepError):
        trimstep.bit_levels(16, 4)
    with pytest.raises(trimstep.StepError):
        trimstep.bit_levels(-1, 4)


def test_bit_waveforms_seven_eight_seven():
    points = trimstep.bit_waveforms(NETS, 7, [(7, 8), (8, 7)], [40e-9, 100e-9], 1e-10)
    # the top bit rises at the first step and falls at the second
    assert np.allclose(points["trim3"], [(0, 0), (40e-9, 0), (40.1e-9, 1), (100e-9, 1),
                                         (100.1e-9, 0)], rtol=0, atol=1e-15)
    # the low bits fall at the first step and rise at the second
    assert np.allclose(points["trim0"], [(0, 1), (40e-9, 1), (40.1e-9, 0), (100e-9, 0),
                                         (100.1e-9, 1)], rtol=0, atol=1e-15)


def test_bit_waveforms_moves_only_changed_bits():
    points = trimstep.bit_waveforms(NETS, 8, [(8, 9)], [10e-9], 1e-10)
    assert points["trim0"] == [(0.0, 0), (10e-9, 0), (10.1e-9, 1)]
    for net in NETS[1:]:
        assert len(points[net]) == 1


def test_bit_waveforms_bad_steps():
    # a step from a code the bank is not at
    with pytest.raises(trimstep.StepError):
        trimstep.bit_waveforms(NETS, 7, [(8, 7)], [10e-9], 1e-10)
    # overlapping steps, times out of order, a count mismatch, no edge
    with pytest.raises(trimstep.StepError):
        trimstep.bit_waveforms(NETS, 7, [(7, 8), (8, 7)], [10e-9, 10.05e-9], 1e-10)
    with pytest.raises(trimstep.StepError):
        trimstep.bit_waveforms(NETS, 7, [(7, 8), (8, 7)], [20e-9, 10e-9], 1e-10)
    with pytest.raises(trimstep.StepError):
        trimstep.bit_waveforms(NETS, 7, [(7, 8)], [10e-9, 20e-9], 1e-10)
    with pytest.raises(trimstep.StepError):
        trimstep.bit_waveforms(NETS, 7, [(7, 8)], [10e-9], 0.0)


def tank(envelope, t_stop=60e-9, step=4e-12):
    t = np.arange(0.0, t_stop, step)
    return t, envelope(t) * np.sin(2 * np.pi * F0 * t)


def test_least_amplitude_finds_the_dip():
    # 0.6 V, dipping to 0.3 V at 30 ns and back
    t, v = tank(lambda t: 0.6 - 0.3 * np.exp(-((t - 30e-9) / 3e-9) ** 2))
    assert trimstep.least_amplitude(t, v, 10e-9) == pytest.approx(0.3, abs=0.01)
    # before the dip only
    assert trimstep.least_amplitude(t, v, 5e-9, 15e-9) == pytest.approx(0.6, abs=0.01)


def test_least_amplitude_either_order():
    # a dip late in the window, and one early: both found
    t, v = tank(lambda t: np.where(t > 45e-9, 0.2, 0.5))
    assert trimstep.least_amplitude(t, v, 10e-9) == pytest.approx(0.2, abs=0.01)
    t, v = tank(lambda t: np.where(t > 15e-9, 0.5, 0.2))
    assert trimstep.least_amplitude(t, v, 5e-9) == pytest.approx(0.2, abs=0.01)


def test_least_amplitude_tank_that_stops():
    t, v = tank(lambda t: np.where(t > 30e-9, 0.0, 0.5))
    with pytest.raises(trimstep.StepError):
        trimstep.least_amplitude(t, v, 10e-9)


def clock(high, low, t_stop=40e-9, step=2e-12, vdd=1.2):
    """A square clock with the given high and low phases, edges of 20 ps."""
    t = np.arange(0.0, t_stop, step)
    phase = np.mod(t, high + low)
    v = np.where(phase < high, vdd, 0.0)
    # finite edges, so crossings interpolate
    kernel = np.ones(10) / 10
    return t, np.convolve(v, kernel, mode="same")


def test_shortest_phase_high_or_low():
    # a short high phase, then a short low phase: each is found
    t, v = clock(300e-12, 533e-12)
    assert trimstep.shortest_phase(t, v, 0.6, 2e-9) == pytest.approx(300e-12, abs=5e-12)
    t, v = clock(533e-12, 300e-12)
    assert trimstep.shortest_phase(t, v, 0.6, 2e-9) == pytest.approx(300e-12, abs=5e-12)
    high, low = trimstep.phases(t, v, 0.6, 2e-9)
    assert np.allclose(high, 533e-12, atol=5e-12)
    assert np.allclose(low, 300e-12, atol=5e-12)


def test_shortest_phase_one_glitch():
    t, v = clock(417e-12, 416e-12)
    # one runt high pulse of 100 ps in the middle of a low phase
    v = np.where((t > 20.567e-9) & (t < 20.667e-9), 1.2, v)
    assert trimstep.shortest_phase(t, v, 0.6, 2e-9) == pytest.approx(100e-12, abs=10e-12)


def test_shortest_phase_clock_that_stops():
    t, v = clock(417e-12, 416e-12)
    v = np.where(t > 20e-9, 0.0, v)
    with pytest.raises(trimstep.StepError):
        trimstep.shortest_phase(t, v, 0.6, 2e-9)


def test_garbled_input_fails():
    t, v = clock(417e-12, 416e-12)
    with pytest.raises(ValueError):
        trimstep.shortest_phase(t[:-1], v, 0.6, 2e-9)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        trimstep.shortest_phase(t, v, 0.6, 2e-9)
    with pytest.raises(ValueError):
        trimstep.least_amplitude([], [], 0.0)
