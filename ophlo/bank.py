"""Steps of the trim bank from the resonance of each code (bank and trim benches)."""

import math
import re

CODES = 16
_LINE = re.compile(r"^\s*f_code(\d+)\s*=\s*(\S+)\s*$")


class BankError(ValueError):
    """A bank record that is missing codes, repeats one, or holds no valid frequency."""


def parse_codes(text):
    """Frequencies (in the unit printed) of codes 0..15 from lines 'f_codeN = value'.
    Every code must appear exactly once with a finite positive value."""
    found = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        code = int(m.group(1))
        try:
            value = float(m.group(2))
        except ValueError as err:
            raise BankError(f"code {code}: {m.group(2)!r} is not a number") from err
        if code in found:
            raise BankError(f"code {code} appears twice")
        if not (math.isfinite(value) and value > 0):
            raise BankError(f"code {code}: {value!r} is not a finite positive frequency")
        found[code] = value
    if sorted(found) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(found))
        raise BankError(f"codes missing: {missing}")
    return [found[k] for k in range(CODES)]


def steps_pct(freqs):
    """|f(k+1) - f(k)| / f(k) in percent for each pair of adjacent codes."""
    if len(freqs) < 2:
        raise BankError("need at least two codes")
    return [100.0 * abs(b - a) / a for a, b in zip(freqs[:-1], freqs[1:])]


def figures(freqs):
    """max_step_pct, min_step_pct and range_pct ((max - min) / f(code 8), in percent)."""
    steps = steps_pct(freqs)
    centre = freqs[len(freqs) // 2]
    return {
        "max_step_pct": max(steps),
        "min_step_pct": min(steps),
        "range_pct": 100.0 * (max(freqs) - min(freqs)) / centre,
    }
