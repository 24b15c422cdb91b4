"""Spur measure on signals with known sidebands."""

import numpy as np
import pytest

from ophlo import spur
from ophlo.measure import MeasureError

FC = 1.2013e9  # between two bins, so the lobe sum is exercised
FM = 10e6
T_FROM = 50e-9
T_STOP = 900e-9


def grid(seed=1):
    # non-uniform steps of 4-8 ps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(4e-12, 8e-12, size=int(T_STOP / 5e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= T_STOP]


def am(m, amp=0.6):
    t = grid()
    return t, amp * (1 + m * np.cos(2 * np.pi * FM * t)) * np.sin(2 * np.pi * FC * t)


def fm(dev, amp=0.6):
    t = grid()
    beta = dev / FM
    return t, amp * np.sin(2 * np.pi * FC * t + beta * np.sin(2 * np.pi * FM * t))


def two_sidebands(lower_dbc, upper_dbc):
    t = grid()
    lo, up = 10 ** (lower_dbc / 20), 10 ** (upper_dbc / 20)
    v = (np.sin(2 * np.pi * FC * t) + lo * np.sin(2 * np.pi * (FC - FM) * t)
         + up * np.sin(2 * np.pi * (FC + FM) * t))
    return t, 0.6 * v


def test_am_sidebands_and_index():
    t, v = am(0.01)  # each sideband m/2 = 0.005: -46.02 dBc
    lower, upper = spur.sidebands(t, v, FM, T_FROM)
    assert lower == pytest.approx(-46.02, abs=0.1)
    assert upper == pytest.approx(-46.02, abs=0.1)
    m, dev, amp, f0 = spur.am_fm(t, v, FM, T_FROM)
    assert m == pytest.approx(0.01, rel=0.02)
    assert spur.dbc(m / 2) == pytest.approx(-46.02, abs=0.2)
    assert dev < 200  # Hz: no frequency modulation
    assert amp == pytest.approx(0.6, rel=1e-3)
    assert f0 == pytest.approx(FC, rel=1e-6)


def test_fm_sidebands_and_deviation():
    t, v = fm(20e3)  # beta = 2e-3, sidebands beta/2: -60 dBc
    lower, upper = spur.sidebands(t, v, FM, T_FROM)
    assert lower == pytest.approx(-60.0, abs=0.2)
    assert upper == pytest.approx(-60.0, abs=0.2)
    m, dev, _, _ = spur.am_fm(t, v, FM, T_FROM)
    assert dev == pytest.approx(20e3, rel=0.02)
    assert spur.dbc(dev / (2 * FM)) == pytest.approx(-60.0, abs=0.2)
    assert m < 1e-4


def test_unequal_sidebands_in_both_orders():
    t, v = two_sidebands(-40.0, -50.0)
    lower, upper = spur.sidebands(t, v, FM, T_FROM)
    assert lower == pytest.approx(-40.0, abs=0.1)
    assert upper == pytest.approx(-50.0, abs=0.1)
    t, v = two_sidebands(-50.0, -40.0)
    lower, upper = spur.sidebands(t, v, FM, T_FROM)
    assert lower == pytest.approx(-50.0, abs=0.1)
    assert upper == pytest.approx(-40.0, abs=0.1)


def test_tone_reads_peak_not_peak_to_peak():
    t = np.linspace(0, 800e-9, 4001)
    mean, amp = spur.tone(t, 0.9 + 0.5e-3 * np.sin(2 * np.pi * FM * t + 0.3), FM)
    assert mean == pytest.approx(0.9, abs=1e-6)
    assert amp == pytest.approx(0.5e-3, rel=1e-3)


def test_window_needs_whole_periods_and_coverage():
    t, v = am(0.01)
    with pytest.raises(MeasureError):
        spur.sidebands(t, v, FM, T_FROM, periods=7)
    with pytest.raises(MeasureError):
        spur.sidebands(t, v, FM, T_FROM, periods=8.5)
    with pytest.raises(MeasureError):
        spur.sidebands(t, v, FM, 200e-9)  # runs past the waveform's end
    with pytest.raises(MeasureError):
        spur.am_fm(t, v, FM, 200e-9)


def test_garbled_input_fails():
    t, v = am(0.01)
    v = v.copy()
    v[1000] = np.nan
    with pytest.raises(MeasureError):
        spur.sidebands(t, v, FM, T_FROM)
    with pytest.raises(MeasureError):
        spur.am_fm(t, v[:-1], FM, T_FROM)
    with pytest.raises(MeasureError):
        spur.dbc(0.0)
