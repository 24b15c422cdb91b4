"""Loop gain by Tian's probe, and its phase margin.

Tian's probe breaks a loop with a series ac voltage source Vx (from the driving node D, its +
end, to the driven node G) and an ac current source Ix into D. Run A injects Vx = 1, Ix = 0;
run B injects Vx = 0, Ix = 1. With V = v(D) and I = i(Vx) (ngspice's sign: current into the
+ end) of each run, the loop gain is

    T = -1 / (1 - 1 / (2 (I_A V_B - V_A I_B) + V_A + I_B)),

positive at DC for negative feedback. The orientation was fixed on a loop of ideal elements with
an analytic phase margin (tests/cases/tian_known.sp).
"""

import numpy as np


class LoopError(ValueError):
    """Inputs that give no loop gain or no unity crossing."""


def tian_gain(va, ia, vb, ib):
    """Loop gain T from the probe's two runs (complex arrays of equal length)."""
    arrays = [np.asarray(x, dtype=complex) for x in (va, ia, vb, ib)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise LoopError("the four probe vectors must be 1-D and of equal length")
    va, ia, vb, ib = arrays
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise LoopError("non-finite probe value")
    return -1.0 / (1.0 - 1.0 / (2.0 * (ia * vb - va * ib) + va + ib))


def margins(freq, gain):
    """Phase margin (deg), unity-gain frequency (Hz), DC gain (dB, at the lowest frequency) and
    the largest |T| above twice the unity-gain frequency (dB).

    The unity-gain frequency is the first fall of |T| through 1, interpolated in log f; the
    phase is unwrapped from the lowest frequency, where it must lie within 90 deg of 0
    (negative feedback). PM = 180 + phase at that frequency."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise LoopError("frequency and gain must be 1-D arrays of equal length >= 3")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise LoopError("non-finite value")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError("frequency must be positive and increasing")
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise LoopError(f"phase at the lowest frequency is {phase[0]:.1f} deg: not negative "
                        "feedback, or the probe is reversed")
    if mag[0] <= 1:
        raise LoopError("|T| <= 1 at the lowest frequency: no unity crossing to measure")
    falls = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if falls.size == 0:
        raise LoopError("|T| never falls through 1")
    k = falls[0]
    lf = np.log(f)
    lm = np.log(mag)
    frac = lm[k] / (lm[k] - lm[k + 1])
    ugf = float(np.exp(lf[k] + frac * (lf[k + 1] - lf[k])))
    ph = phase[k] + frac * (phase[k + 1] - phase[k])
    above = mag[f > 2 * ugf]
    peak = float(20 * np.log10(above.max())) if above.size else float("nan")
    return {
        "phase_margin_deg": float(180.0 + ph),
        "ugf_mhz": ugf * 1e-6,
        "dc_gain_db": float(20 * np.log10(mag[0])),
        "peak_above_2ugf_db": peak,
    }
