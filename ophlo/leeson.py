"""Leeson estimate of an LC oscillator's phase noise."""

import math

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15


class LeesonError(ValueError):
    """An input that does not allow the estimate (not a positive finite number, or an offset
    outside the 1/f^2 region that the estimate covers)."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LeesonError(f"{name} must be a positive finite number, not {value!r}")


def tank_impedance(rp, q, f0, offset):
    """|Z(df)| (ohm) of the tank at `offset` (Hz) from f0 once the core has cancelled its loss:
    a lossless LC near resonance, |Z| = Rp f0 / (2 Q df). Rp / Q is the tank's reactance at
    f0, so the result does not depend on which losses Rp counts."""
    _positive(rp=rp, q=q, f0=f0, offset=offset)
    # Leeson's full form has 1 + (f0 / (2 Q df))^2, which flattens at the tank's half bandwidth.
    # Only the offsets well inside that bandwidth are estimated, where the 1 is negligible.
    if offset >= f0 / (2 * q):
        raise LeesonError(f"offset {offset:g} Hz is not inside the tank's half bandwidth "
                          f"f0 / 2Q = {f0 / (2 * q):g} Hz")
    return rp * f0 / (2 * q * offset)


def phase_noise_dbc(noise_current, amplitude, rp, q, f0, offset):
    """Leeson estimate of the single-sideband phase noise L(df) in dBc/Hz.

    noise_current is i_n^2 (A^2/Hz), the one-sided density of all the noise injected across
    the tank near f0 (the input-referred noise of a .noise run); amplitude is A, the
    differential peak voltage of the carrier. Half of the noise power sits in phase, half in
    amplitude, so

        L(df) = 10 log10( (i_n^2 / 2) |Z(df)|^2 / (A^2 / 2) ),  |Z(df)| = Rp f0 / (2 Q df).

    This form is used, not the one with F and Psig, because .noise gives i_n^2 directly and the
    figure then needs no choice of which losses make up Rp. Only the 1/f^2 region is estimated:
    the upconverted flicker noise (the 1/f^3 region below the flicker corner) is left out, and
    so is the noise floor beyond f0 / 2Q.
    """
    _positive(noise_current=noise_current, amplitude=amplitude)
    z = tank_impedance(rp, q, f0, offset)
    return 10 * math.log10((noise_current / 2) * z ** 2 / (amplitude ** 2 / 2))


def noise_factor(noise_current, rp, temp_c):
    """F = i_n^2 / (4kT / Rp): the tank's injected noise over the thermal noise of Rp alone."""
    _positive(noise_current=noise_current, rp=rp)
    kelvin = temp_c + KELVIN
    _positive(temperature_kelvin=kelvin)
    return noise_current / (4 * BOLTZMANN * kelvin / rp)


def phase_noise_from_factor_dbc(factor, amplitude, rp, q, f0, offset, temp_c):
    """The same estimate in Leeson's own form, L(df) = 10 log10( (2 F k T / Psig)
    (f0 / (2 Q df))^2 ) with Psig = A^2 / (2 Rp). It equals phase_noise_dbc() when
    F = noise_factor(i_n^2, Rp, T)."""
    _positive(factor=factor, amplitude=amplitude)
    kelvin = temp_c + KELVIN
    _positive(temperature_kelvin=kelvin)
    z = tank_impedance(rp, q, f0, offset)
    signal_power = amplitude ** 2 / (2 * rp)
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / signal_power * (z / rp) ** 2)
