"""Trim-code choice and supply-pushing figures of the trim bench."""

import functools
import importlib.util
import math
import os

F_TARGET = 1.2e9
TRIM_BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                          "benches", "trim.py")


class TrimError(ValueError):
    """Inputs that do not allow a code choice or a pushing figure."""


def _finite_positive(values, what):
    vals = [float(v) for v in values]
    if not vals:
        raise TrimError(f"no {what}")
    for v in vals:
        if not (math.isfinite(v) and v > 0):
            raise TrimError(f"{what}: {v!r} is not a finite positive frequency")
    return vals


def choose_code(freqs, target=F_TARGET, scale=1.0):
    """Index of the code whose predicted frequency, times `scale` (the measured ratio of a
    transient frequency to its .ac prediction), lies nearest `target`. Ties go to the lower
    code."""
    vals = _finite_positive(freqs, "predicted frequencies")
    if not (math.isfinite(scale) and scale > 0):
        raise TrimError(f"scale {scale!r} is not finite and positive")
    errors = [abs(f * scale - target) for f in vals]
    return min(range(len(vals)), key=lambda k: (errors[k], k))


def freq_error_pct(freq, target=F_TARGET):
    """|f - target| / target in percent."""
    (f,) = _finite_positive([freq], "frequency")
    return 100.0 * abs(f - target) / target


def pushing_ppm(freq_by_vdd, reference_vdd):
    """Highest minus lowest frequency over all supply points, in ppm of the frequency at
    `reference_vdd` (which must be one of the points). At least two points are needed."""
    if len(freq_by_vdd) < 2:
        raise TrimError("pushing needs at least two supply points")
    vals = _finite_positive(freq_by_vdd.values(), "frequencies")
    if reference_vdd not in freq_by_vdd:
        raise TrimError(f"reference supply {reference_vdd} is not among the points")
    return 1e6 * (max(vals) - min(vals)) / freq_by_vdd[reference_vdd]


def largest_distance_ppm(freq_by_point, reference):
    """Largest |f - f(reference)| over the points, in ppm of f(reference), which must be one
    of at least two points."""
    if len(freq_by_point) < 2:
        raise TrimError("a distance needs at least two points")
    vals = _finite_positive(freq_by_point.values(), "frequencies")
    if reference not in freq_by_point:
        raise TrimError(f"reference {reference} is not among the points")
    f_ref = freq_by_point[reference]
    return 1e6 * max(abs(f - f_ref) for f in vals) / f_ref


def largest_error_pct(freqs, target=F_TARGET):
    """Largest |f - target| / target over the frequencies, in percent."""
    vals = _finite_positive(list(freqs), "frequencies")
    return max(freq_error_pct(f, target) for f in vals)


@functools.lru_cache(maxsize=None)
def bench_module():
    """The trim bench (benches/trim.py) as a module, for its decks, numerics and code choice."""
    spec = importlib.util.spec_from_file_location("trim_bench", TRIM_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
