"""Sidebands of a supply ripple on an oscillator's waveform: the spectrum over whole ripple
periods, and the amplitude and frequency modulation read apart from the envelope and the zero
crossings. Inputs are sampled waveforms with non-uniform time steps, as a transient simulator
writes them.

Narrow-band modulation at f_mod puts sidebands at f_c +- f_mod of m/2 (amplitude, index m) and
beta/2 (frequency, beta = peak deviation / f_mod) of the carrier; the two add with their phase,
so the sidebands differ when both are present.
"""

import numpy as np

from ophlo.measure import MeasureError, _arrays, crossings

MIN_PERIODS = 8  # the window's main lobe spans +-4 bins; sidebands lie `periods` bins away
LOBE = 3  # bins each side of a peak summed as its power
STEP = 2.5e-12  # resampling step for the FFT (400 GHz, far above the carrier)


def window(t, periods, f_mod, t_from):
    """The analysis window [t_from, t_from + periods / f_mod]; checks that the waveform covers
    it and that it holds enough whole ripple periods."""
    if int(periods) != periods or periods < MIN_PERIODS:
        raise MeasureError(f"need a whole number of at least {MIN_PERIODS} ripple periods")
    if not f_mod > 0:
        raise MeasureError("the ripple frequency must be positive")
    t_to = t_from + periods / f_mod
    if t[0] > t_from or t[-1] < t_to * (1 - 1e-9):
        raise MeasureError(f"the waveform ({t[0]:.3g}-{t[-1]:.3g} s) does not cover the window "
                           f"{t_from:.3g}-{t_to:.3g} s")
    return t_from, t_to


def blackman_harris(n):
    """Four-term Blackman-Harris window (side lobes at -92 dB), periodic form."""
    k = 2 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def sidebands(t, v, f_mod, t_from, periods=MIN_PERIODS):
    """Lower and upper sideband (dBc) at the carrier -+ f_mod, from the spectrum of v over
    `periods` whole ripple periods from t_from. Each peak's power is summed over +-LOBE bins,
    so a carrier between bins reads the same as one on a bin."""
    t, v = _arrays(t, v)
    t_from, t_to = window(t, periods, f_mod, t_from)
    n = int(round((t_to - t_from) / STEP))
    ts = t_from + (t_to - t_from) * np.arange(n) / n
    vs = np.interp(ts, t, v)
    spec = np.abs(np.fft.rfft((vs - vs.mean()) * blackman_harris(n))) ** 2
    # one bin is f_mod / periods wide, so the sidebands lie `periods` bins from the carrier
    k_c = int(np.argmax(spec))
    if k_c - periods - LOBE < 1 or k_c + periods + LOBE >= spec.size:
        raise MeasureError("the carrier lies too near DC or the band edge")

    def power(k):
        return float(np.sum(spec[k - LOBE:k + LOBE + 1]))

    p_c = power(k_c)
    lower = 10 * np.log10(power(k_c - periods) / p_c)
    upper = 10 * np.log10(power(k_c + periods) / p_c)
    return lower, upper


def tone(t, y, f_mod):
    """Least-squares fit of y = a + d t + b cos(2 pi f t) + c sin(2 pi f t); returns the mean
    a and the tone's peak amplitude hypot(b, c). The drift term d keeps a slow settling out of
    the tone."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 8 or t.shape != y.shape:
        raise MeasureError("too few points to fit a tone")
    w = 2 * np.pi * f_mod * t
    tc = t - t.mean()
    basis = np.column_stack([np.ones_like(t), tc, np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(coef[0]), float(np.hypot(coef[2], coef[3]))


def half_cycle_peaks(t, v, t_from, t_to):
    """Times and magnitudes of |v|'s peak in each half cycle between successive zero crossings
    inside [t_from, t_to], each refined by a parabola through the three samples about it."""
    t, v = _arrays(t, v)
    tc = np.sort(np.concatenate([crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")]))
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    if tc.size < 3:
        raise MeasureError("fewer than three zero crossings in the window")
    pos = np.searchsorted(t, tc)
    times, peaks = [], []
    for a, b in zip(pos[:-1], pos[1:]):
        if b - a < 3:
            raise MeasureError("fewer than three samples in a half cycle")
        seg = np.abs(v[a:b])
        i = a + int(np.argmax(seg))
        i = min(max(i, a + 1), b - 2)
        x = t[i - 1:i + 2] - t[i]
        y = np.abs(v[i - 1:i + 2])
        p = np.polyfit(x, y, 2)
        if p[0] < 0:
            x_top = -p[1] / (2 * p[0])
            if x[0] <= x_top <= x[2]:
                times.append(t[i] + x_top)
                peaks.append(np.polyval(p, x_top))
                continue
        times.append(t[i])
        peaks.append(y[1])
    return np.asarray(times), np.asarray(peaks)


def am_fm(t, v, f_mod, t_from, periods=MIN_PERIODS):
    """Amplitude and frequency modulation at f_mod over the window: returns (m, deviation in
    Hz, mean amplitude in V, mean frequency in Hz). m is the envelope's tone over its mean;
    the deviation is the tone of the frequency from successive rising zero crossings."""
    t, v = _arrays(t, v)
    t_from, t_to = window(t, periods, f_mod, t_from)
    times, peaks = half_cycle_peaks(t, v, t_from, t_to)
    amp, env_tone = tone(times, peaks, f_mod)
    rises = crossings(t, v, 0.0, "rise")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size < 8:
        raise MeasureError("too few cycles in the window")
    freq = 1.0 / np.diff(rises)
    f0, dev = tone(0.5 * (rises[1:] + rises[:-1]), freq, f_mod)
    if not amp > 0:
        raise MeasureError("no amplitude in the window")
    return env_tone / amp, dev, amp, f0


def dbc(ratio):
    """A sideband of `ratio` times the carrier, in dBc."""
    if not ratio > 0:
        raise MeasureError("a sideband ratio must be positive")
    return 20 * np.log10(ratio)
