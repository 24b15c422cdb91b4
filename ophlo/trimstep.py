"""Figures of a trim step while running: bit drive, least amplitude, shortest clock phase."""

import numpy as np

from ophlo import measure


class StepError(ValueError):
    """A step list, bit list or waveform that does not allow the figure."""


def bit_levels(code, width):
    """The levels (0 or 1) of a code's bits, least significant first."""
    if not 0 <= code < (1 << width):
        raise StepError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def bit_waveforms(nets, start_code, steps, times, edge):
    """PWL points (time, level) for each named bit net of one bank.

    The bank starts at `start_code`. Step k goes from steps[k][0] to steps[k][1], starting at
    times[k] and taking `edge` seconds. A step must start from the code that the one before it
    left, and the times must increase by more than one edge.
    """
    if len(steps) != len(times):
        raise StepError(f"{len(steps)} steps but {len(times)} step times")
    if not edge > 0:
        raise StepError("the edge time must be positive")
    width = len(nets)
    code = start_code
    points = {net: [(0.0, level)] for net, level in zip(nets, bit_levels(code, width))}
    last = None
    for (old, new), start in zip(steps, times):
        if old != code:
            raise StepError(f"a step from code {old} follows code {code}")
        if last is not None and start <= last + edge:
            raise StepError(f"the step at {start:g} s starts before the last one ends")
        if start <= 0:
            raise StepError("a step must start after time 0")
        # move only the bits that change
        for net, before, after in zip(nets, bit_levels(old, width), bit_levels(new, width)):
            if before != after:
                points[net] += [(start, before), (start + edge, after)]
        code = new
        last = start
    return points


def _covered(times, t_from, t_to, what, per_cycle):
    """Raise when the crossings stop inside [t_from, t_to]: a gap over twice the median period,
    or more than that between the window's edges and the first or last crossing. Each cycle
    holds `per_cycle` of the crossings."""
    inside = times[(times >= t_from) & (times <= t_to)]
    if inside.size < 4 * per_cycle:
        raise StepError(f"{inside.size} {what} in the window, need {4 * per_cycle}")
    period = float(np.median(inside[per_cycle:] - inside[:-per_cycle]))
    gaps = np.diff(np.concatenate(([t_from], inside, [t_to])))
    if np.max(gaps) > 2 * period:
        raise StepError(f"the {what} stop for {np.max(gaps) * 1e9:.2f} ns in the window")


def least_amplitude(t, v, t_from, t_to=None):
    """Least cycle amplitude (half peak-to-peak between rising zero crossings) over the cycles
    that end inside [t_from, t_to]. A tank that stops oscillating raises StepError."""
    t = np.asarray(t, dtype=float)
    if t_to is None:
        t_to = float(t[-1]) if t.size else 0.0
    ends, amps = measure.cycle_peaks(t, v)
    _covered(ends, t_from, t_to, "cycles", 1)
    sel = (ends >= t_from) & (ends <= t_to)
    return float(amps[sel].min())


def phases(t, v, level, t_from, t_to=None):
    """High and low phases (s) of v about `level` whose both edges lie inside [t_from, t_to].
    Returns two arrays. Rising and falling edges that fail to alternate raise StepError."""
    t = np.asarray(t, dtype=float)
    if t_to is None:
        t_to = float(t[-1]) if t.size else 0.0
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    edges = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    sel = (edges >= t_from) & (edges <= t_to)
    edges, kinds = edges[sel], kinds[sel]
    _covered(edges, t_from, t_to, "clock edges", 2)
    if np.any(kinds[1:] == kinds[:-1]):
        raise StepError("rising and falling edges do not alternate")
    widths = np.diff(edges)
    # a phase that starts on a rising edge is high
    high = widths[kinds[:-1] == 1]
    low = widths[kinds[:-1] == 0]
    return high, low


def shortest_phase(t, v, level, t_from, t_to=None):
    """Shortest high or low phase (s) of v about `level` inside [t_from, t_to]."""
    high, low = phases(t, v, level, t_from, t_to)
    if high.size == 0 or low.size == 0:
        raise StepError("no whole high or low phase in the window")
    return float(min(high.min(), low.min()))
