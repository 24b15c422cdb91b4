"""Steps of the trim bank from the resonance of each code (bank and trim benches)."""

import math
import re

CODES = 16
_LINE = re.compile(r"^\s*f_code(\d+)\s*=\s*(\S+)\s*$")


class BankError(ValueError):
    """A bank record that is missing codes, repeats one, or holds no valid frequency."""


def parse_codes(text, count=None):
    """Frequencies (in the unit printed) of codes 0..count-1 (16 by default) from lines
    'f_codeN = value'. Every code must appear exactly once with a finite positive value."""
    count = CODES if count is None else count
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
    if sorted(found) != list(range(count)):
        missing = sorted(set(range(count)) - set(found))
        extra = sorted(set(found) - set(range(count)))
        raise BankError(f"codes missing: {missing}, codes beyond {count - 1}: {extra}")
    return [found[k] for k in range(count)]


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


# ---- fine bank: every code from each bit's resonance

FINE_CODES = 32


def parse_runs(text, count):
    """Resonances (Hz) of the fine bench's runs 0..count-1 from lines 'f_runN = kHz above
    1 GHz'. Every run must appear once with a number."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^f_run(\d+)\s*=\s*(\S+)\s*$", line.strip())
        if not m:
            continue
        run = int(m.group(1))
        if run in found:
            raise BankError(f"run {run} appears twice")
        try:
            value = float(m.group(2))
        except ValueError as err:
            raise BankError(f"run {run}: {m.group(2)!r} is not a number") from err
        freq = 1e9 + 1e3 * value
        if not (math.isfinite(freq) and freq > 0):
            raise BankError(f"run {run}: {freq!r} is not a finite positive frequency")
        found[run] = freq
    if sorted(found) != list(range(count)):
        raise BankError(f"runs missing: {sorted(set(range(count)) - set(found))}")
    return [found[k] for k in range(count)]


def codes_from_bits(f_base, f_bits):
    """Resonance of every code from the base code's and from each bit's alone: the capacitance
    a bit switches, taken as 1/f^2 (the coil is common), adds up over the code's bits."""
    if not f_bits:
        raise BankError("no bits")
    for f in [f_base] + list(f_bits):
        if not (math.isfinite(f) and f > 0):
            raise BankError(f"{f!r} is not a finite positive frequency")
    base = 1.0 / f_base ** 2
    drops = [base - 1.0 / f ** 2 for f in f_bits]
    freqs = []
    for code in range(1 << len(f_bits)):
        c = base - sum(d for b, d in enumerate(drops) if (code >> b) & 1)
        if not c > 0:
            raise BankError(f"code {code}: the bits take more capacitance than there is")
        freqs.append(1.0 / math.sqrt(c))
    return freqs


def fine_figures(runs):
    """The fine bench's figures from its 12 runs: 0 every unit on; 1-4 each coarse bit off at
    fine code 0; 5 fine code 31 at coarse code 0; 6 coarse code 15; 7-11 each fine bit off
    there. The fine range is smallest at coarse code 0, where the tank is largest, and the
    coarse and fine steps widest at the top, so the overlap takes the one over the other."""
    if len(runs) != 12:
        raise BankError(f"{len(runs)} runs, not 12")
    coarse = codes_from_bits(runs[0], runs[1:5])
    fine_high = codes_from_bits(runs[6], runs[7:12])
    for f in (runs[0], runs[5]):
        if not (math.isfinite(f) and f > 0):
            raise BankError(f"{f!r} is not a finite positive frequency")
    coarse_step = max(steps_pct(coarse))
    fine_range = 100.0 * (runs[5] - runs[0]) / runs[0]
    return {
        "fine_lsb_max_pct": max(steps_pct(fine_high)),
        "fine_lsb_min_pct": min(steps_pct(fine_high)),
        "fine_range_pct": fine_range,
        "coarse_step_max_pct": coarse_step,
        "overlap": fine_range / coarse_step,
    }
