"""Tests of the model's parameter fits"""

import numpy as np
import pytest

from ophlo import modelfit


# tank C-V
def test_capacitance_fit_known_curve():
    v = np.round(np.arange(-0.8, 0.8001, 0.1), 3)
    c = 3.0e-12 + 0.1e-12 * v ** 2
    c0, c2 = modelfit.capacitance_fit(v, c, 0.7)
    assert c0 == pytest.approx(3.0e-12, rel=1e-9)
    assert c2 == pytest.approx(0.1e-12, rel=1e-6)


def test_capacitance_fit_keeps_to_span():
    v = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])
    c = np.array([9.0, 3.16, 3.0, 3.16, 9.0]) * 1e-12
    c0, c2 = modelfit.capacitance_fit(v, c, 0.5)
    assert c0 == pytest.approx(3.0e-12)
    assert c2 == pytest.approx(1.0e-12)


@pytest.mark.parametrize("c", [[3e-12, np.nan, 3e-12], [3e-12, 3e-12]])
def test_capacitance_fit_refuses_bad_data(c):
    with pytest.raises(modelfit.FitError):
        modelfit.capacitance_fit(np.linspace(-0.5, 0.5, len(c)), c, 0.7)


# core DC curve
def test_core_fit_known_tanh():
    v = np.round(np.arange(-0.8, 0.8001, 0.01), 3)
    i = -1.2e-3 * np.tanh(6.0e-3 * v / 1.2e-3)
    gm, imax = modelfit.core_fit(v, i, 0.8)
    assert gm == pytest.approx(6.0e-3, rel=2e-3)
    assert imax == pytest.approx(1.2e-3, rel=2e-3)


def test_core_fit_tells_gm_from_imax():
    v = np.round(np.arange(-0.8, 0.8001, 0.01), 3)
    gm, imax = modelfit.core_fit(v, -2.4e-3 * np.tanh(3.0e-3 * v / 2.4e-3), 0.8)
    assert gm == pytest.approx(3.0e-3, rel=2e-3)
    assert imax == pytest.approx(2.4e-3, rel=2e-3)


def test_core_fit_refuses_positive_conductance():
    v = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(modelfit.FitError):
        modelfit.core_fit(v, 1.2e-3 * np.tanh(5 * v), 0.8)


def test_core_fit_refuses_sweep_off_zero():
    v = np.linspace(0.1, 0.8, 71)
    with pytest.raises(modelfit.FitError):
        modelfit.core_fit(v, -1.2e-3 * np.tanh(5 * v), 0.8)


def test_core_fit_refuses_falling_sweep():
    v = np.linspace(0.8, -0.8, 161)
    with pytest.raises(modelfit.FitError):
        modelfit.core_fit(v, -1.2e-3 * np.tanh(5 * v), 0.8)


# slopes
def test_relative_slope_sign_follows_order():
    assert modelfit.relative_slope(0.99, 1.01, 0.01, 1.0) == pytest.approx(1.0)
    assert modelfit.relative_slope(1.01, 0.99, 0.01, 1.0) == pytest.approx(-1.0)
    assert modelfit.relative_slope(1.98, 2.02, 0.01, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("args", [(1.0, 1.0, 0.0, 1.0), (1.0, np.nan, 0.01, 1.0),
                                  (1.0, 1.0, 0.01, 0.0)])
def test_relative_slope_refuses_bad_input(args):
    with pytest.raises(modelfit.FitError):
        modelfit.relative_slope(*args)


# regulator transfer
def regulator(h0, fz, fp):
    f = np.logspace(3, 9, 121)
    return f, modelfit.transfer(h0, fz, fp, f)


@pytest.mark.parametrize("h0,fz,fp,f_max", [(-1.75e-3, -1.4e6, 1.6e9, 1e9),
                                            (2e-2, 3e6, 300e6, 1e9),
                                            (1e-2, 300e6, 3e6, 1e8)])
def test_pole_zero_fit_recovers_transfer(h0, fz, fp, f_max):
    f, h = regulator(h0, fz, fp)
    got = modelfit.pole_zero_fit(f, h, f_max)
    assert got[0] == pytest.approx(h0, rel=1e-3)
    assert got[1] == pytest.approx(fz, rel=1e-3)
    assert got[2] == pytest.approx(fp, rel=1e-3)
    assert got[3] < 0.01


def test_pole_zero_fit_without_pole_in_band():
    # a zero alone up to f_max: the pole goes far above the band and the fit stays exact
    f, h = regulator(-1.75e-3, -1.4e6, 1e15)
    h0, fz, fp, worst = modelfit.pole_zero_fit(f, h, 3e7)
    assert h0 == pytest.approx(-1.75e-3, rel=1e-3)
    assert fz == pytest.approx(-1.4e6, rel=1e-2)
    assert fp > 100 * 3e7
    assert worst < 0.05


def test_pole_zero_fit_zero_side():
    f, h = regulator(-1.75e-3, 1.4e6, 1.6e9)
    assert modelfit.pole_zero_fit(f, h, 1e9)[1] > 0
    f, h = regulator(-1.75e-3, -1.4e6, 1.6e9)
    assert modelfit.pole_zero_fit(f, h, 1e9)[1] < 0


def test_pole_zero_fit_refuses_bad_data():
    f, h = regulator(-1.75e-3, -1.4e6, 1.6e9)
    h[5] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.pole_zero_fit(f, h, 1e9)
    with pytest.raises(modelfit.FitError):
        modelfit.pole_zero_fit(f[:3], h[:3], 1e9)


def test_log_slope_of_a_power_law():
    # f ~ A^-0.01 on both sides, the high point twice as far out as the low one
    ref = (1.2e9, 0.8)
    low = (1.2e9 * 0.9 ** -0.01, 0.8 * 0.9)
    high = (1.2e9 * 1.2 ** -0.01, 0.8 * 1.2)
    assert modelfit.log_slope(low, high, ref) == pytest.approx(-0.01, rel=1e-9)
    assert modelfit.log_slope(high, low, ref) == pytest.approx(-0.01, rel=1e-9)
    # a rising frequency gives a positive slope
    assert modelfit.log_slope((1.2e9 * 0.9 ** 0.02, 0.72), (1.2e9 * 1.1 ** 0.02, 0.88),
                              ref) == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("low, high", [((1.2e9, 0.8), (1.2e9, 0.8)),
                                       ((float("nan"), 0.7), (1.2e9, 0.9)),
                                       ((1.2e9, -0.7), (1.2e9, 0.9))])
def test_log_slope_refuses(low, high):
    with pytest.raises(modelfit.FitError):
        modelfit.log_slope(low, high, (1.2e9, 0.8))
