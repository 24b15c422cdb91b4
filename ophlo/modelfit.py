"""Parameters of the oscillator model from block simulations: the tank's C-V, the core's DC
curve, relative slopes from small steps, and the regulator's transfer from VDD to VCT.

The model (model/ophlo_osc.va) reads
    q(v) = C0 (1 + kct dVCT + kdd dVDD) v + C2 v^3 / 3        (tank charge)
    i(v) = -Imax tanh(Gm v / Imax)                             (core)
    VCT  = VCT0 + h0 (1 + s/wz) / (1 + s/wp) dVDD              (regulator)
and each function here gives the parameters of one of these lines.
"""

import numpy as np


class FitError(ValueError):
    """Data that cannot give a parameter: too few points, not finite, or a poor fit."""


def _finite(x, what, least=2):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < least:
        raise FitError(f"{what}: need at least {least} points")
    if not np.all(np.isfinite(x)):
        raise FitError(f"{what}: values are not all finite")
    return x


def capacitance_fit(v, c, v_span):
    """C0 and C2 of C(v) = C0 + C2 v^2 by least squares over |v| <= v_span, from the small-signal
    capacitance c at each differential bias v. The fit is even in v, as q(v) is odd."""
    v = _finite(v, "C-V bias", 3)
    c = _finite(c, "C-V capacitance", 3)
    if v.shape != c.shape:
        raise FitError("C-V: bias and capacitance differ in length")
    sel = np.abs(v) <= v_span * (1 + 1e-9)
    if np.count_nonzero(sel) < 3 or np.ptp(v[sel] ** 2) <= 0:
        raise FitError(f"C-V: fewer than three distinct points within {v_span} V")
    basis = np.column_stack([np.ones(np.count_nonzero(sel)), v[sel] ** 2])
    (c0, c2), *_ = np.linalg.lstsq(basis, c[sel], rcond=None)
    if not c0 > 0:
        raise FitError("C-V: C0 is not positive")
    return float(c0), float(c2)


def core_fit(v, i, v_span, points=401):
    """Gm and Imax of i(v) = -Imax tanh(Gm v / Imax), the core's differential current against
    the differential voltage (tp to tn). Gm is the negative slope at v = 0 (central difference);
    Imax is the least-squares value over |v| <= v_span for that Gm."""
    v = _finite(v, "core bias", 5)
    i = _finite(i, "core current", 5)
    if v.shape != i.shape:
        raise FitError("core: bias and current differ in length")
    if np.any(np.diff(v) <= 0):
        raise FitError("core: the bias must rise from point to point")
    k = int(np.argmin(np.abs(v)))
    if k == 0 or k == v.size - 1 or abs(v[k]) > 0.5 * (v[k + 1] - v[k - 1]):
        raise FitError("core: the sweep must straddle v = 0")
    gm = -(i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1])
    if not gm > 0:
        raise FitError("core: no negative conductance at v = 0")
    sel = np.abs(v) <= v_span * (1 + 1e-9)
    i_edge = np.max(np.abs(i[sel]))
    # scan Imax from half to twice the largest current, then refine once about the best
    low, high = 0.5 * i_edge, 2.0 * i_edge
    for _ in range(2):
        trial = np.linspace(low, high, points)
        err = [np.sum((i[sel] + im * np.tanh(gm * v[sel] / im)) ** 2) for im in trial]
        best = trial[int(np.argmin(err))]
        step = trial[1] - trial[0]
        low, high = best - step, best + step
    return float(gm), float(best)


def relative_slope(low, high, step, middle):
    """(high - low) / (2 step) / middle: the relative change per unit of a parameter measured
    at middle - step and middle + step."""
    for x, what in [(low, "low"), (high, "high"), (step, "step"), (middle, "middle")]:
        if not np.isfinite(x):
            raise FitError(f"slope: {what} value is not finite")
    if not step > 0 or middle == 0:
        raise FitError("slope: the step must be positive and the middle value non-zero")
    return float((high - low) / (2 * step) / middle)


def pole_zero_fit(f, h, f_max, poles=600):
    """h0, fz, fp of H(s) = h0 (1 + s/wz) / (1 + s/wp) from a complex transfer h at frequencies
    f up to f_max. For each pole on a log grid from f_max/100 to 1000 f_max, h0 and h0/wz
    follow by linear least squares of h (1 + s/wp) = h0 + (h0/wz) s, weighted by 1/|h| so that
    each point's relative error counts alike; the pole with the least error is kept, so it always
    lies in the left half-plane. The zero may lie in either half-plane: a negative fz is a zero in
    the right half-plane. Returns also the fitted curve's worst error in dB over the points."""
    f = _finite(f, "transfer frequency", 4)
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise FitError("transfer: values are not finite or differ in length from the frequencies")
    if not np.all(f > 0):
        raise FitError("transfer: frequencies must be positive")
    sel = f <= f_max
    if np.count_nonzero(sel) < 4:
        raise FitError(f"transfer: fewer than four points up to {f_max:g} Hz")
    s = 2j * np.pi * f[sel]
    y = h[sel]
    if np.any(np.abs(y) == 0):
        raise FitError("transfer: zero response")
    w = 1 / np.abs(y)
    basis = np.column_stack([np.ones_like(s), s]) * w[:, None]
    a_mat = np.vstack([basis.real, basis.imag])

    def solve(fp):
        target = y * (1 + s / (2 * np.pi * fp)) * w
        (h0, b), *_ = np.linalg.lstsq(a_mat, np.concatenate([target.real, target.imag]),
                                      rcond=None)
        model = (h0 + b * s) / (1 + s / (2 * np.pi * fp))
        return float(np.sum(np.abs((model - y) * w) ** 2)), h0, b

    grid = np.logspace(np.log10(f_max / 100), np.log10(f_max * 1000), poles)
    errors = [solve(fp)[0] for fp in grid]
    k = int(np.argmin(errors))
    fine = np.logspace(np.log10(grid[max(k - 1, 0)]), np.log10(grid[min(k + 1, poles - 1)]),
                       poles)
    fp = fine[int(np.argmin([solve(x)[0] for x in fine]))]
    _, h0, b = solve(fp)
    if h0 == 0 or b == 0:
        raise FitError("transfer: the fit has no zero")
    fz = h0 / (2 * np.pi * b)
    model = h0 * (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))
    worst_db = float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(y)))))
    return float(h0), float(fz), float(fp), worst_db


def transfer(h0, fz, fp, f):
    """H at frequency f of the fitted regulator transfer."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return h0 * (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))


def log_slope(low, high, reference):
    """d(ln f)/d(ln A) from two (f, A) points either side of a reference point, each taken
    against the reference: the mean of the two one-sided slopes."""
    slopes = []
    for point in (low, high):
        for x in list(point) + list(reference):
            if not (np.isfinite(x) and x > 0):
                raise FitError(f"log slope: {x!r} is not a finite positive value")
        da = np.log(point[1] / reference[1])
        if abs(da) < 1e-4:
            raise FitError("log slope: the amplitude did not move")
        slopes.append(np.log(point[0] / reference[0]) / da)
    return float(np.mean(slopes))
