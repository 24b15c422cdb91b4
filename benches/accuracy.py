"""OPHLO accuracy bench: one trim at 27 C against temperature and supply"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import bank, measure, trim, wave  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.2
TEMPS = (-40, -10, 27, 55, 85)
VDDS = (1.14, 1.2, 1.32)
# transients at a time, one ngspice thread each: the 14 points of the grid would take more than
# signoff's 30 minutes a run one after the other on a loaded machine
WORKERS = 3


class DriftError(RuntimeError):
    """A header, code or frequency that the accuracy run cannot make."""


trim_bench = trim.bench_module


def temp_tag(temp):
    """A file-name tag for a temperature: m40c, 27c, 85c."""
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}c"


def vdd_tag(vdd):
    """A file-name tag for a supply in centivolts: 114, 120, 132."""
    return f"{int(round(vdd * 100))}"


def header_at(text, temp):
    """signoff's header with its .temp line set to `temp`; exactly one .temp line must be
    there."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise DriftError(f"the header has {len(found)} .temp lines, not one")
    return pattern.sub(f".temp {temp:g}", text)


def header_file(run_dir, base_header, temp):
    """Write the header for `temp` into the run folder; returns its path."""
    with open(base_header, encoding="ascii") as handle:
        text = handle.read()
    path = os.path.join(run_dir, f"header_{temp_tag(temp)}.spice")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(header_at(text, temp))
    return path


def use_header(run_dir, base_header, temp):
    """Write the header for `temp` and point the trim bench's decks at it."""
    os.environ["SIGNOFF_HEADER"] = header_file(run_dir, base_header, temp)


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    base_header = os.environ["SIGNOFF_HEADER"]
    bench = trim_bench()
    bench.spiceinit(run_dir)

    # trim at 27 C and 1.2 V
    use_header(run_dir, base_header, TRIM_TEMP)
    print(f"accuracy: trim at {TRIM_TEMP} C and {TRIM_VDD} V", file=sys.stderr, flush=True)
    code, fine, (f_trim, _) = bench.trim_codes(run_dir, TRIM_VDD)
    freqs = {(TRIM_TEMP, TRIM_VDD): f_trim}

    # run those codes at each temperature and supply
    headers = {temp: header_file(run_dir, base_header, temp) for temp in TEMPS}

    def point(temp, vdd):
        print(f"accuracy: code {code}, fine code {fine} at {temp} C and {vdd} V",
              file=sys.stderr, flush=True)
        name = f"acc_{temp_tag(temp)}_{vdd_tag(vdd)}"
        return bench.transient(run_dir, name, vdd, code, fine, headers[temp])[0]

    grid = [(temp, vdd) for temp in TEMPS for vdd in VDDS if (temp, vdd) not in freqs]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for key, f in zip(grid, pool.map(lambda p: point(*p), grid)):
            freqs[key] = f

    print(f"code = {code}")
    print(f"fine_code = {fine}")
    print(f"step_ps = {bench.T_STEP * 1e12:g}")
    for (temp, vdd), f in sorted(freqs.items()):
        print(f"f_{temp_tag(temp)}_{vdd_tag(vdd)}_mhz = {f * 1e-6:.5f}")
    at_trim_vdd = {temp: freqs[(temp, TRIM_VDD)] for temp in TEMPS}
    print(f"drift_ppm = {trim.largest_distance_ppm(at_trim_vdd, TRIM_TEMP):.1f}")
    print(f"accuracy_pct = {trim.largest_error_pct(freqs.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    # the trim bench's BenchError is a RuntimeError too
    except (RuntimeError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            KeyError, OSError, subprocess.SubprocessError) as err:
        print(f"accuracy: {err}", file=sys.stderr)
        sys.exit(1)
