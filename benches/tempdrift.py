"""OPHLO temperature drift bench"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import bank, measure, trim, wave  # noqa: E402

TRIM_TEMP = 27
TEMPS = (-40, 27, 85)


class DriftError(RuntimeError):
    """A header, code or frequency that the drift run cannot make."""


trim_bench = trim.bench_module


def temp_tag(temp):
    """A file-name tag for a temperature: m40c, 27c, 85c."""
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}c"


def header_at(text, temp):
    """signoff's header with its .temp line set to `temp`; exactly one .temp line must be
    there."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise DriftError(f"the header has {len(found)} .temp lines, not one")
    return pattern.sub(f".temp {temp:g}", text)


def use_header(run_dir, base_header, temp):
    """Write the header for `temp` into the run folder and point the trim bench's decks at it."""
    with open(base_header, encoding="ascii") as handle:
        text = handle.read()
    path = os.path.join(run_dir, f"header_{temp_tag(temp)}.spice")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(header_at(text, temp))
    os.environ["SIGNOFF_HEADER"] = path


def trimmed_code(run_dir, vdd):
    """The trim bench's choice at the current header: the .ac prediction, then at most three
    transients. Returns the code and its transient frequency (Hz)."""
    bench = trim_bench()
    print("tempdrift: .ac prediction of the 16 codes", file=sys.stderr, flush=True)
    code, tried = bench.trimmed_code(run_dir, vdd, bench.predict(run_dir, vdd))
    return code, tried[code][0]


def drift_ppm(freq_by_temp, reference_temp=TRIM_TEMP):
    """Highest minus lowest frequency over the temperatures, in ppm of the frequency at the
    trim temperature: the trim bench's pushing figure, taken over temperature."""
    try:
        return trim.pushing_ppm(freq_by_temp, reference_temp)
    except trim.TrimError as err:
        raise DriftError(f"drift over {sorted(freq_by_temp)} C, reference {reference_temp} C: "
                         f"{err}") from err


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    base_header = os.environ["SIGNOFF_HEADER"]
    bench = trim_bench()
    bench.spiceinit(run_dir)

    # choose the code at the trim temperature
    use_header(run_dir, base_header, TRIM_TEMP)
    code, f_trim = trimmed_code(run_dir, vdd)
    freqs = {TRIM_TEMP: f_trim}

    # run that code at each other temperature
    for temp in TEMPS:
        if temp in freqs:
            continue
        print(f"tempdrift: code {code} at {temp} C", file=sys.stderr, flush=True)
        use_header(run_dir, base_header, temp)
        freqs[temp] = bench.transient(run_dir, f"code{code}_{temp_tag(temp)}", vdd, code)[0]

    print(f"code = {code}")
    print(f"step_ps = {bench.T_STEP * 1e12:g}")
    for temp in TEMPS:
        print(f"f_{temp_tag(temp)}_mhz = {freqs[temp] * 1e-6:.5f}")
    print(f"drift_ppm = {drift_ppm(freqs):.1f}")


if __name__ == "__main__":
    try:
        main()
    # the trim bench's BenchError is a RuntimeError too
    except (RuntimeError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            KeyError, OSError, subprocess.SubprocessError) as err:
        print(f"tempdrift: {err}", file=sys.stderr)
        sys.exit(1)
