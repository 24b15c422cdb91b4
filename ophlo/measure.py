"""Figures of an oscillator transient: crossings, frequency, envelope, start-up, duty, swing
and mean supply current. Inputs are sampled waveforms (time in s, values in V or A) with
non-uniform time steps, as a transient simulator writes them.
"""

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not allow the figure (too short, no crossings, bad input)."""


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses `level` upwards (edge='rise') or downwards ('fall'), by linear
    interpolation between the samples on either side."""
    t, v = _arrays(t, v)
    d = v - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level=0.0, t_from=None, t_to=None, min_cycles=100):
    """Mean frequency (Hz) from the rising crossings of `level` inside [t_from, t_to]: the
    number of whole periods between the first and last crossing over their time span. Fewer
    than `min_cycles` whole periods raises MeasureError."""
    tc = crossings(t, v, level, "rise")
    if t_from is not None:
        tc = tc[tc >= t_from]
    if t_to is not None:
        tc = tc[tc <= t_to]
    cycles = tc.size - 1
    if cycles < min_cycles:
        raise MeasureError(f"{cycles} whole cycles in the window, need {min_cycles}")
    return cycles / (tc[-1] - tc[0])


def cycle_peaks(t, v):
    """Per cycle (between successive rising zero crossings of v): the time of the cycle's end
    and the half peak-to-peak value of v in it. Returns two arrays."""
    t, v = _arrays(t, v)
    tc = crossings(t, v, 0.0, "rise")
    if tc.size < 2:
        raise MeasureError("fewer than two rising zero crossings")
    ends, amps = [], []
    pos = np.searchsorted(t, tc)
    for a, b, t_end in zip(pos[:-1], pos[1:], tc[1:]):
        seg = v[a:b]
        if seg.size == 0:
            continue
        ends.append(t_end)
        amps.append(0.5 * (seg.max() - seg.min()))
    return np.asarray(ends), np.asarray(amps)


def final_amplitude(t, v, window, spread=0.05):
    """Mean cycle amplitude (half peak-to-peak) over the last `window` seconds. Every cycle in
    that window must lie within `spread` (a fraction) of the mean, or the amplitude has not
    settled and MeasureError is raised."""
    ends, amps = cycle_peaks(t, v)
    sel = ends >= ends[-1] - window
    if np.count_nonzero(sel) < 5:
        raise MeasureError("fewer than five cycles in the final window")
    mean = float(amps[sel].mean())
    if mean <= 0 or np.max(np.abs(amps[sel] - mean)) > spread * mean:
        raise MeasureError("the amplitude has not settled in the final window")
    return mean


def startup_time(t, v, t_enable, window, fraction=0.9):
    """Time (s) from t_enable until the cycle amplitude of v reaches `fraction` of its final
    amplitude and stays there to the end. Returns (t90, final amplitude)."""
    ends, amps = cycle_peaks(t, v)
    final = final_amplitude(t, v, window)
    below = np.nonzero(amps < fraction * final)[0]
    if below.size == 0:
        first = 0
    else:
        first = below[-1] + 1
    if first >= amps.size:
        raise MeasureError("amplitude never settles above the fraction")
    if first == 0:
        raise MeasureError("amplitude was already settled in the first cycle")
    # The first cycle that stays above the fraction starts where the cycle before it ends.
    t_reach = ends[first - 1]
    if t_reach < t_enable:
        raise MeasureError("amplitude was already settled before enable")
    return t_reach - t_enable, final


def duty_and_swing(t, v, vdd, t_from, t_to, min_cycles=100):
    """Duty cycle (%) of v at vdd/2 over whole cycles in [t_from, t_to], and swing (% of vdd):
    the high level minus the low level, each the time-weighted mean of v while it is above
    (below) vdd/2. Edges and ringing count at their weight in time, not as peaks."""
    t, v = _arrays(t, v)
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    rises = crossings(t, v, vdd / 2, "rise")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size - 1 < min_cycles:
        raise MeasureError(f"{rises.size - 1} whole cycles in the window, need {min_cycles}")
    falls = crossings(t, v, vdd / 2, "fall")
    high = 0.0
    for a, b in zip(rises[:-1], rises[1:]):
        f = falls[(falls > a) & (falls < b)]
        if f.size != 1:
            raise MeasureError("not exactly one falling edge between two rising edges")
        high += f[0] - a
    duty = 100.0 * high / (rises[-1] - rises[0])
    sel = (t >= rises[0]) & (t <= rises[-1])
    ts, vs = t[sel], v[sel]
    weight = np.zeros_like(ts)
    weight[1:] += 0.5 * np.diff(ts)
    weight[:-1] += 0.5 * np.diff(ts)
    up = vs > vdd / 2
    if not (np.any(up) and np.any(~up)):
        raise MeasureError("no samples on one side of vdd/2")
    level_high = np.sum(vs[up] * weight[up]) / np.sum(weight[up])
    level_low = np.sum(vs[~up] * weight[~up]) / np.sum(weight[~up])
    swing = 100.0 * (level_high - level_low) / vdd
    return duty, swing


def mean_over_cycles(t, i, edges):
    """Mean of i over the whole cycles between the first and last of the given edge times,
    by trapezoidal integration on the samples (with the end points interpolated)."""
    t, i = _arrays(t, i)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need at least two edges")
    a, b = edges[0], edges[-1]
    if a < t[0] or b > t[-1] or b <= a:
        raise MeasureError("edges outside the waveform")
    inner = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inner], [b]))
    vs = np.concatenate(([np.interp(a, t, i)], i[inner], [np.interp(b, t, i)]))
    area = np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts))
    return float(area / (b - a))


def mean_level(t, v, window):
    """Time-weighted mean of v over the last `window` seconds of a waveform."""
    t, v = _arrays(t, v)
    if not 0 < window < t[-1] - t[0]:
        raise MeasureError(f"window {window!r} does not fit in the waveform")
    sel = t >= t[-1] - window
    ts, vs = t[sel], v[sel]
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))


def least_margin(v, v_sat, where):
    """Least of v - v_sat over the samples that `where` selects: a device's drain-source
    voltage over its saturation voltage, negative where it leaves saturation."""
    v = np.asarray(v, dtype=float)
    v_sat = np.asarray(v_sat, dtype=float)
    where = np.asarray(where, dtype=bool)
    if v.ndim != 1 or v.shape != v_sat.shape or v.shape != where.shape:
        raise MeasureError("voltage, saturation voltage and selection must be 1-D of one length")
    if not where.any():
        raise MeasureError("no sample selected")
    margin = v[where] - v_sat[where]
    if not np.all(np.isfinite(margin)):
        raise MeasureError("non-finite sample")
    return float(margin.min())
