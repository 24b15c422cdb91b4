"""OPHLO pushing split bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import bank, measure, trim, wave  # noqa: E402

# name the levels of benches/pushsplit_top.spice
PATHS = ("vct", "buffer", "bank", "bias")
PATH_LEVELS = {"vct": "vvct", "buffer": "vbuf", "bank": "vbank", "bias": "vbias"}
ALL_LEVELS = ("vvct", "vbuf", "vbank", "vbias", "vrest")
# EN and the CLK load, on no budgeted path
REST_LEVELS = ("vrest",)
SUPPLY_LOW = 1.14
SUPPLY_HIGH = 1.32

# state the plan's pushing budgets
BUDGET_PPM = {"vct": 200, "buffer": 100, "bank": 60, "bias": 40}
RESERVE_PPM = 200
LIMIT_PPM = 600
GOAL_PPM = 200

# title the record's rows
PATH_TITLES = {"vct": "VCT (regulator's VDD)", "buffer": "buffer (its VDD)",
               "bank": "bank (TRIM's logic level)",
               "bias": "bias (IBIAS's source, tail block's VDD)"}


class SplitError(RuntimeError):
    """A pushing figure or a run record that cannot be made from its inputs."""


trim_bench = trim.bench_module


def pushing_ppm(f_low, f_high, f_reference):
    """Signed pushing: f at the high supply minus f at the low one, in ppm of the reference."""
    values = [f_low, f_high, f_reference]
    for f in values:
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise SplitError(f"{f!r} is not a finite positive frequency")
    return 1e6 * (f_high - f_low) / f_reference


def levels(vdd_corner, moved=(), supply=None):
    """Each supply level of the fixture: the corner's VDD, but `supply` on the levels named in
    `moved`."""
    unknown = set(moved) - set(ALL_LEVELS)
    if unknown:
        raise SplitError(f"no supply level {sorted(unknown)}")
    return {name: (supply if name in moved else vdd_corner) for name in ALL_LEVELS}


def deck(title, supply_levels, code, wave_file):
    """A transient deck of the split top level from a near-settled start."""
    bench = trim_bench()
    bits = " ".join(f"tb{b}={(code >> b) & 1}" for b in range(4))
    bits += " " + " ".join(f"tf{b}={(bench.FINE_MID >> b) & 1}" for b in range(bench.FINE_BITS))
    values = " ".join(f"{name}={supply_levels[name]}" for name in ALL_LEVELS)
    step_ps = f"{bench.T_STEP * 1e12:g}p"
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {bench.STDCELL}",
        f".param {bits} rref=1k",
        f".param {values}",
        "Venc enc 0 dc 1",
        ".include benches/pushsplit_top.spice",
        "",
        "* start near the settled amplitude (~0.3 V across the tank)",
        "Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
        f".option method={bench.METHOD} reltol=1e-4",
        ".save v(x1.tp) v(x1.tn)",
        ".control",
        f"tran {step_ps} {bench.T_STOP * 1e9:g}n 0 {step_ps}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "let vd = v(x1.tp) - v(x1.tn)",
        f"wrdata {wave_file} vd",
        ".endc",
        ".end", ""])


def transient(run_dir, name, supply_levels, code):
    """Frequency (Hz) of a near-settled transient of the split top level."""
    bench = trim_bench()
    title = f"OPHLO pushing split: {name}, code {code}"
    text = deck(title, supply_levels, code, f"{name}_wave.txt")
    print(f"pushsplit: running {name}", file=sys.stderr, flush=True)
    bench.run_ngspice(run_dir, name, text)
    data = wave.read_wrdata(os.path.join(run_dir, f"{name}_wave.txt"), ["vd"])
    t, vd = data["scale"], data["vd"]
    if t[-1] < 0.99 * bench.T_STOP:
        raise SplitError(f"{name}: transient ended at {t[-1]:.3g} s")
    # check that the amplitude has settled
    measure.final_amplitude(t, vd, 20e-9)
    return measure.frequency(t, vd, 0.0, t_from=bench.T_MEAS, min_cycles=bench.MIN_CYCLES)


def chosen_code(run_dir, vdd_corner):
    """The trim bench's coarse code at this corner, chosen at the fine middle, and the frequency
    of its transient with the real top level (None when the code comes from
    OPHLO_PUSHSPLIT_CODE)."""
    given = os.environ.get("OPHLO_PUSHSPLIT_CODE")
    if given is not None:
        if not re.fullmatch(r"\d{1,2}", given) or int(given) > 15:
            raise SplitError(f"OPHLO_PUSHSPLIT_CODE={given!r} is not a code from 0 to 15")
        return int(given), None
    bench = trim_bench()

    # repeat the trim bench's choice
    predicted = bench.predict(run_dir, vdd_corner)
    code, tried = bench.trimmed_code(run_dir, vdd_corner, predicted)
    return code, tried[code][0]


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd_corner = float(os.environ["SIGNOFF_VDD"])
    trim_bench().spiceinit(run_dir)
    code, f_top = chosen_code(run_dir, vdd_corner)
    print(f"code = {code}")
    print(f"step_ps = {trim_bench().T_STEP * 1e12:g}")

    # run the reference with every supply at the corner's VDD
    f_corner = transient(run_dir, "corner", levels(vdd_corner), code)
    print(f"f_corner_mhz = {f_corner * 1e-6:.5f}")
    if f_top is not None:
        print(f"split_vs_top_ppm = {1e6 * (f_corner - f_top) / f_top:.2f}")

    # move one path at a time, then all together
    runs = [(path, (PATH_LEVELS[path],)) for path in PATHS]
    runs += [("rest", REST_LEVELS), ("all", ALL_LEVELS)]
    pushing = {}
    for path, moved in runs:
        freqs = {}
        for supply in (SUPPLY_LOW, SUPPLY_HIGH):
            name = f"{path}_{int(round(supply * 100))}"
            freqs[supply] = transient(run_dir, name, levels(vdd_corner, moved, supply), code)
            print(f"f_{name}_mhz = {freqs[supply] * 1e-6:.5f}", flush=True)
        pushing[path] = pushing_ppm(freqs[SUPPLY_LOW], freqs[SUPPLY_HIGH], f_corner)
        print(f"pushing_{path}_ppm = {pushing[path]:.2f}", flush=True)

    total = sum(pushing[path] for path in PATHS)
    print(f"pushing_sum_ppm = {total:.2f}")
    print(f"pushing_remainder_ppm = {pushing['all'] - total:.2f}")


def read_figures(path):
    """The "name = number" lines of a run's log, as a dict of floats."""
    figures = {}
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise SplitError(f"cannot read {path}: {err}") from err
    for line in lines:
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError as err:
            raise SplitError(f"{path}: {m.group(1)} is not a number: {m.group(2)!r}") from err
        if not math.isfinite(value):
            raise SplitError(f"{path}: {m.group(1)} is not finite")
        figures[m.group(1)] = value
    needed = ["code", "step_ps", "f_corner_mhz", "pushing_rest_ppm", "pushing_all_ppm", "pushing_sum_ppm",
              "pushing_remainder_ppm"] + [f"pushing_{path}_ppm" for path in PATHS]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SplitError(f"{path}: no {', '.join(missing)}")
    total = sum(figures[f"pushing_{path}_ppm"] for path in PATHS)
    if abs(total - figures["pushing_sum_ppm"]) > 0.02:
        raise SplitError(f"{path}: the paths add to {total:.2f}, the log says "
                         f"{figures['pushing_sum_ppm']:.2f}")
    return figures


def run_log(folder, corner):
    """The pushsplit bench's log of one corner under a `signoff sim --out` folder."""
    path = os.path.join(folder, "spec", "pushsplit", corner, "command.log")
    if not os.path.isfile(path):
        raise SplitError(f"{folder}: no pushsplit run at {corner} ({path})")
    return path


def source_state():
    """The commit of the worktree, and the tracked files changed since, doc/ left out."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            check=True, capture_output=True, text=True).stdout
    changed = [line[3:] for line in status.splitlines() if not line[3:].startswith("doc/")]
    return commit, changed


def table(figures, corner, command, commit, changed):
    """The Markdown record of one run."""
    source = f"commit {commit}"
    if changed:
        source += " with uncommitted changes to " + ", ".join(changed)
    method = (
        "Each path's supply is moved from 1.14 to 1.32 V while every other supply stays at the "
        "corner's VDD. The pushing is the frequency at 1.32 V minus the frequency at 1.14 V, in "
        "ppm of the frequency with every supply at the corner's VDD, so its sign is kept. EN and "
        "the CLK load's supply are on no budgeted path, so they stay at the corner's VDD in the "
        "four path runs and are moved by themselves in one more. The last rows move every supply "
        "together, as the trim bench does, and compare that with the sum of the four paths.")
    run = (
        f"The run was made at the corner {corner} and code {int(figures['code'])}, from "
        f"{source}, by `{command}`. The frequency with every supply at the corner's VDD was "
        f"{figures['f_corner_mhz']:.3f} MHz. Each frequency is the mean over the whole cycles "
        "from 30 to 120 ns of a transient that starts near its settled amplitude, with a largest "
        f"time step of {figures['step_ps']:g} ps, as in the trim bench. You regenerate this file "
        f"with `make pushsplit CORNER={corner}`.")
    rows = [f"| {PATH_TITLES[path]} | {BUDGET_PPM[path]} | {figures[f'pushing_{path}_ppm']:+.1f} |"
            for path in PATHS]
    return "\n".join([
        "<!-- Generated by benches/pushsplit.py from `make pushsplit`; do not edit. -->",
        "# Supply pushing by path",
        "",
        textwrap.fill(method, width=100),
        "",
        textwrap.fill(run, width=100, break_on_hyphens=False),
        "",
        "| path | budget (ppm) | pushing (ppm) |",
        "|---|---|---|",
        *rows,
        f"| sum of the four paths | {sum(BUDGET_PPM.values())} | "
        f"{figures['pushing_sum_ppm']:+.1f} |",
        f"| EN and the CLK load (no budgeted path) | - | {figures['pushing_rest_ppm']:+.1f} |",
        f"| every supply together (limit {LIMIT_PPM}, goal {GOAL_PPM}) | {LIMIT_PPM} | "
        f"{figures['pushing_all_ppm']:+.1f} |",
        f"| remainder (together minus the sum) | {RESERVE_PPM} | "
        f"{figures['pushing_remainder_ppm']:+.1f} |",
        ""])


def write_table(folder, corner, command, out):
    """Write the record of the run under `folder` into `out`, only when it is complete."""
    figures = read_figures(run_log(folder, corner))
    commit, changed = source_state()
    text = table(figures, corner, command, commit, changed)
    with open(out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"pushsplit: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="OPHLO pushing split bench")
    parser.add_argument("--table", metavar="FOLDER", help="write the record of a run instead")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--command", default="make pushsplit")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "pushing_split.md"))
    args = parser.parse_args()
    try:
        if args.table:
            write_table(args.table, args.corner, args.command, args.out)
        else:
            main()
    # catch the trim bench's BenchError, a RuntimeError too
    except (RuntimeError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            KeyError, OSError, subprocess.SubprocessError) as err:
        print(f"pushsplit: {err}", file=sys.stderr)
        sys.exit(1)
