"""Tests of ophlo.measure on signals with known answers."""

import numpy as np
import pytest

from ophlo import measure

F0 = 1.2e9


def sine(f=F0, amp=0.3, t_stop=200e-9, step=3e-12, phase=0.3):
    rng = np.random.default_rng(7)
    # non-uniform steps, as a simulator writes them
    dt = step * (0.6 + 0.8 * rng.random(int(t_stop / step) + 10))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t <= t_stop]
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def test_frequency_known_sine():
    t, v = sine()
    f = measure.frequency(t, v, t_from=10e-9)
    assert abs(f / F0 - 1) < 2e-6


def test_frequency_tells_2x():
    t, v = sine(f=2 * F0)
    assert abs(measure.frequency(t, v) / (2 * F0) - 1) < 2e-6


def test_frequency_needs_enough_cycles():
    t, v = sine(t_stop=50e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v)


def test_crossings_rise_and_fall_differ():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * 2 * t)  # rises through 0 at 0, 0.5; falls at 0.25, 0.75
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, [0.5], atol=1e-4)  # t=0 starts at 0 exactly, not from below
    assert np.allclose(fall, [0.25, 0.75], atol=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.0, "up")


def test_startup_time_known_envelope():
    # amplitude 0 before 20 ns, then 0.4 (1 - exp(-(t - 20 ns)/tau)): 90 % at 20 ns + tau ln 10
    tau = 10e-9
    t = np.linspace(0, 300e-9, 300000)
    env = np.where(t > 20e-9, 0.4 * (1 - np.exp(-(t - 20e-9) / tau)), 1e-6)
    v = env * np.sin(2 * np.pi * F0 * t)
    t90, amp = measure.startup_time(t, v, 20e-9, 50e-9)
    assert abs(amp - 0.4) < 0.002
    assert abs(t90 - tau * np.log(10)) < 1.0e-9  # within about one period


def test_startup_time_counts_from_enable():
    tau = 10e-9
    t = np.linspace(0, 300e-9, 300000)
    env = np.where(t > 20e-9, 0.4 * (1 - np.exp(-(t - 20e-9) / tau)), 1e-6)
    v = env * np.sin(2 * np.pi * F0 * t)
    t90_a, _ = measure.startup_time(t, v, 20e-9, 50e-9)
    t90_b, _ = measure.startup_time(t, v, 10e-9, 50e-9)
    assert abs((t90_b - t90_a) - 10e-9) < 1e-12


def test_startup_time_settled_before_enable_fails():
    t, v = sine()
    with pytest.raises(measure.MeasureError):
        measure.startup_time(t, v, 100e-9, 50e-9)


def square(duty, vdd=1.2, f=F0, t_stop=200e-9, n=400000):
    t = np.linspace(0, t_stop, n)
    phase = (t * f) % 1.0
    return t, np.where(phase < duty, vdd, 0.0)


def test_duty_and_swing_known_square():
    t, v = square(0.3)
    duty, swing = measure.duty_and_swing(t, v, 1.2, 10e-9, 190e-9)
    assert abs(duty - 30.0) < 0.2
    assert abs(swing - 100.0) < 0.1


def test_duty_swapped_polarity():
    t, v = square(0.3)
    duty, _ = measure.duty_and_swing(t, 1.2 - v, 1.2, 10e-9, 190e-9)
    assert abs(duty - 70.0) < 0.2


def test_swing_half():
    t, v = square(0.5)
    _, swing = measure.duty_and_swing(t, 0.3 + 0.5 * v, 1.2, 10e-9, 190e-9)
    assert abs(swing - 50.0) < 0.1


def test_swing_ignores_short_overshoot():
    t, v = square(0.5)
    # 2 % of each period rings to 1.5 V: the high level moves by ~2 % of 0.3 V at most
    spikes = np.where(((t * F0) % 1.0) < 0.01, 0.3, 0.0)
    _, swing = measure.duty_and_swing(t, v + spikes, 1.2, 10e-9, 190e-9)
    assert 100.0 < swing < 102.0


def test_swing_counts_slow_edges():
    # trapezoid clock: 20 % of each period in ramps; levels read lower than the rails
    t = np.linspace(0, 200e-9, 400000)
    ph = (t * F0) % 1.0
    v = np.interp(ph, [0, 0.1, 0.4, 0.5, 0.9, 1.0], [0, 1.2, 1.2, 0, 0, 0])
    duty, swing = measure.duty_and_swing(t, v, 1.2, 10e-9, 190e-9)
    assert abs(duty - 40.0) < 0.2
    assert 85.0 < swing < 95.0


def test_duty_with_no_clock_fails():
    t = np.linspace(0, 200e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.duty_and_swing(t, np.zeros_like(t), 1.2, 10e-9, 190e-9)


def test_mean_over_cycles():
    t = np.linspace(0, 10e-9, 10001)
    i = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    edges = np.arange(1, 10) * 1e-9
    assert abs(measure.mean_over_cycles(t, i, edges) - 2e-3) < 1e-7
    assert abs(measure.mean_over_cycles(t, -2 * i, edges) + 4e-3) < 2e-7


def test_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0, 1, 1], [0, 1, 0])
    with pytest.raises(measure.MeasureError):
        measure.frequency([0, 1, 2], [0, float("nan"), 0])
    with pytest.raises(measure.MeasureError):
        measure.frequency([0, 1], [0, 1, 2])


def test_unsettled_amplitude_fails():
    # still growing in the last 50 ns (a ramp from 20 to 300 ns): no final amplitude, no t90
    t = np.linspace(0, 300e-9, 300000)
    env = np.where(t > 20e-9, 0.4 * (t - 20e-9) / 280e-9, 1e-6)
    v = env * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(t, v, 20e-9, 50e-9)


def test_least_margin_known_answer_and_order():
    # Vds dips to 0.30 V at one sample where Vdsat is 0.22 V: 80 mV, wherever the dip sits
    v = np.full(100, 0.40)
    vsat = np.full(100, 0.22)
    v[37] = 0.30
    where = np.ones(100, dtype=bool)
    assert measure.least_margin(v, vsat, where) == pytest.approx(0.08)
    assert measure.least_margin(v[::-1], vsat, where) == pytest.approx(0.08)
    # out of saturation reads negative, not its size
    assert measure.least_margin(vsat, v, where) == pytest.approx(-0.18)


def test_least_margin_only_where_selected():
    v = np.array([0.1, 0.5, 0.6])
    vsat = np.full(3, 0.2)
    assert measure.least_margin(v, vsat, [False, True, True]) == pytest.approx(0.3)


def test_least_margin_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.least_margin([0.3, 0.4], [0.2], [True, True])
    with pytest.raises(measure.MeasureError):
        measure.least_margin([0.3, 0.4], [0.2, 0.2], [False, False])
    with pytest.raises(measure.MeasureError):
        measure.least_margin([0.3, float("nan")], [0.2, 0.2], [True, True])
