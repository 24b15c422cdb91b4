"""ophlo.leeson on cases worked by hand."""

import math

import pytest

from ophlo import leeson

K = 1.380649e-23
RP = 500.0
Q = 10.0
F0 = 1.2e9
AMP = 0.5
TEMP = 27.0
THERMAL = 4 * K * (TEMP + 273.15) / RP  # 4kT/Rp, 3.3152e-23 A^2/Hz


def estimate(noise=THERMAL, amp=AMP, rp=RP, q=Q, f0=F0, offset=1e6):
    return leeson.phase_noise_dbc(noise, amp, rp, q, f0, offset)


def test_thermal_noise_of_rp_alone():
    # |Z| = 500 x 1.2 GHz / (2 x 10 x 1 MHz) = 30 kohm; 3.3152e-23 x 9e8 / 0.25 = 1.1935e-13
    print("4kT/Rp alone: Rp 500 ohm, Q 10, A 0.5 V, 1 MHz from 1.2 GHz")
    assert abs(estimate() - (-129.23)) < 0.1


def test_both_forms_agree():
    factor = leeson.noise_factor(THERMAL, RP, TEMP)
    assert abs(factor - 1.0) < 1e-9
    for noise in (THERMAL, 3.6 * THERMAL):
        f = leeson.noise_factor(noise, RP, TEMP)
        other = leeson.phase_noise_from_factor_dbc(f, AMP, RP, Q, F0, 1e6, TEMP)
        assert abs(other - estimate(noise=noise)) < 1e-9


def test_factor_of_two_in_amplitude_or_q_is_6_db():
    base = estimate()
    assert abs(estimate(amp=2 * AMP) - (base - 6.02)) < 0.01
    assert abs(estimate(q=2 * Q) - (base - 6.02)) < 0.01
    assert abs(estimate(noise=2 * THERMAL) - (base + 3.01)) < 0.01
    assert abs(estimate(amp=AMP / 2) - (base + 6.02)) < 0.01


def test_20_db_per_decade_of_offset():
    values = [estimate(offset=df) for df in (1e4, 1e5, 1e6, 1e7)]
    for near, far in zip(values, values[1:]):
        assert abs((far - near) - (-20.0)) < 1e-9


def test_rp_over_q_alone_counts():
    # a lossier tank of the same reactance: the same estimate for the same noise current
    assert abs(estimate(rp=2 * RP, q=2 * Q) - estimate()) < 1e-9


def test_factor_follows_temperature():
    cold = leeson.noise_factor(THERMAL, RP, -40.0)
    assert abs(cold - 300.15 / 233.15) < 1e-9


@pytest.mark.parametrize("name", ["noise", "amp", "rp", "q", "f0", "offset"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "1e6"])
def test_bad_input_fails(name, value):
    with pytest.raises(leeson.LeesonError):
        estimate(**{name: value})


def test_offset_outside_half_bandwidth_fails():
    # f0 / 2Q = 60 MHz: the tank is no longer lossless-like there
    with pytest.raises(leeson.LeesonError):
        estimate(offset=60e6)
    assert estimate(offset=59e6) < 0


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(leeson.LeesonError):
        leeson.noise_factor(THERMAL, RP, -300.0)
