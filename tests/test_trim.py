"""Tests of ophlo.trim: code choice and pushing."""

import pytest

from ophlo import trim

FREQS = [1.10e9 + k * 0.013e9 for k in range(16)]  # code 8 at 1.204 GHz


def test_choose_code_nearest():
    assert trim.choose_code(FREQS) == 8
    # reversed order (frequency falling with code) picks the mirrored code
    assert trim.choose_code(FREQS[::-1]) == 7


def test_choose_code_with_scale():
    # transients run 1 % above the prediction: the code one step lower fits
    assert trim.choose_code(FREQS, scale=1.01) == 7
    assert trim.choose_code(FREQS, scale=0.99) == 9


def test_choose_code_bad_input():
    with pytest.raises(trim.TrimError):
        trim.choose_code([])
    with pytest.raises(trim.TrimError):
        trim.choose_code([1.2e9, float("nan")])
    with pytest.raises(trim.TrimError):
        trim.choose_code(FREQS, scale=0)


def test_freq_error_pct():
    assert trim.freq_error_pct(1.212e9) == pytest.approx(1.0)
    assert trim.freq_error_pct(1.188e9) == pytest.approx(1.0)
    with pytest.raises(trim.TrimError):
        trim.freq_error_pct(-1.2e9)


def test_pushing_counts_the_middle():
    # the review's case: 0 ppm at 1.14 V, +700 ppm at 1.23 V, +50 ppm at 1.32 V
    f0 = 1.2e9
    pts = {1.14: f0, 1.23: f0 * (1 + 700e-6), 1.32: f0 * (1 + 50e-6)}
    assert trim.pushing_ppm(pts, 1.14) == pytest.approx(700, rel=1e-6)


def test_pushing_both_orders():
    f0 = 1.2e9
    up = {1.14: f0, 1.2: f0 * (1 + 100e-6), 1.32: f0 * (1 + 300e-6)}
    down = {1.14: f0 * (1 + 300e-6), 1.2: f0 * (1 + 100e-6), 1.32: f0}
    assert trim.pushing_ppm(up, 1.2) == pytest.approx(trim.pushing_ppm(down, 1.2))
    assert trim.pushing_ppm(up, 1.2) == pytest.approx(300 / 1.0001, rel=1e-6)


def test_pushing_bad_input():
    with pytest.raises(trim.TrimError):
        trim.pushing_ppm({1.2: 1.2e9}, 1.2)
    with pytest.raises(trim.TrimError):
        trim.pushing_ppm({1.14: 1.2e9, 1.32: 1.2e9}, 1.2)
    with pytest.raises(trim.TrimError):
        trim.pushing_ppm({1.14: 1.2e9, 1.32: 0.0}, 1.14)
