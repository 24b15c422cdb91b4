"""OPHLO drift split bench"""

import importlib.util
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import bank, driftsplit, measure, trim, wave  # noqa: E402

TRIM_TEMP = 27
TEMPS = (-40, -10, 27, 55, 85)
# OPHLO_DRIFTSPLIT_PATHS narrows these (comma-separated, empty for the free runs alone)
PATHS = ("coil", "vct", "bank", "core", "amplitude")
# the tail current that the amplitude's first correction scales
TAIL_GUESS = 2.3e-3
# the window that averages VCT and the amplitude
SETTLED = 20e-9

trim_bench = trim.bench_module


class DriftSplitError(RuntimeError):
    """A run of the split that failed or printed no result."""


def accuracy_module():
    """The accuracy bench as a module, for its header edit."""
    path = os.path.join(ROOT, "benches", "accuracy.py")
    spec = importlib.util.spec_from_file_location("accuracy_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read(path):
    with open(path, encoding="ascii") as handle:
        return handle.read()


def write(run_dir, name, text):
    path = os.path.join(run_dir, name)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


def fixture(run_dir, name, coil, macro):
    """The bench fixture with the coil and macro taken from the given files."""
    text = read(os.path.join(ROOT, "benches", "fixture.inc"))
    for cell, path in (("ophlo_coil", coil), ("ophlo_macro", macro)):
        pattern = re.compile(rf"^\.include cells/{cell}\.spice$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise DriftSplitError(f"the fixture does not include cells/{cell}.spice once")
        text = pattern.sub(f".include {path}", text)
    return write(run_dir, name, text)


def variant(run_dir, path, temp, netlist):
    """The fixture and block netlist of one run with `path` held at 27 C ("free" holds none):
    the coil, the macro or the named block rewritten into the run folder."""
    tag = f"{path}_{temp_tag(temp)}"
    coil = os.path.join(ROOT, "cells", "ophlo_coil.spice")
    macro = os.path.join(ROOT, "cells", "ophlo_macro.spice")
    if path == "coil":
        coil = write(run_dir, f"coil_{tag}.spice", driftsplit.hold_coil(read(coil)))
    elif path == "vct":
        macro = write(run_dir, f"macro_{tag}.spice", driftsplit.free_centre_tap(read(macro)))
    elif path in ("bank", "core"):
        cells = {"bank": ["ophlo_bank", "ophlo_fine"], "core": ["ophlo_core"]}[path]
        held = driftsplit.hold_devices(read(netlist), cells, temp)
        held += "\n" + driftsplit.held_mim_model(temp)
        netlist = write(run_dir, f"cells_{tag}.spice", held)
    fix = fixture(run_dir, f"fixture_{tag}.inc", coil, macro)
    return fix, netlist


def temp_tag(temp):
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}c"


def transient(run_dir, name, vdd, code, fine, fix, netlist, lines=()):
    """Frequency (Hz), final differential amplitude (V) and mean VCT (V) of a near-settled
    transient at the trim bench's numerics."""
    bench = trim_bench()
    bits = " ".join(f"tb{b}={(code >> b) & 1}" for b in range(4))
    fine_bits = " ".join(f"tf{b}={(fine >> b) & 1}" for b in range(bench.FINE_BITS))
    step = f"{bench.T_STEP * 1e12:g}p"
    text = "\n".join([
        f"* OPHLO drift split: {name}, code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        f".include {bench.STDCELL}",
        f".param vdd={vdd}",
        f".param {bits} rref=1k",
        "Venc enc 0 dc 1",
        f".include {fix}",
        f".param {fine_bits}",
        "X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk "
        "ophlo",
        *lines,
        "",
        "* start near the settled amplitude, as the trim bench does",
        "Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
        f".option method={bench.METHOD} reltol=1e-4",
        ".save v(x1.tp) v(x1.tn) v(x1.vct)",
        ".control",
        f"tran {step} {bench.T_STOP * 1e9:g}n 0 {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "let vd = v(x1.tp) - v(x1.tn)",
        "let vct = v(x1.vct)",
        f"wrdata {name}_wave.txt vd vct",
        ".endc",
        ".end", ""])
    print(f"driftsplit: running {name}", file=sys.stderr, flush=True)
    bench.run_ngspice(run_dir, name, text)
    data = wave.read_wrdata(os.path.join(run_dir, f"{name}_wave.txt"), ["vd", "vct"])
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * bench.T_STOP:
        raise DriftSplitError(f"{name}: transient ended at {t[-1]:.3g} s")
    vd = np.asarray(data["vd"])
    freq = measure.frequency(t, vd, 0.0, t_from=bench.T_MEAS, min_cycles=bench.MIN_CYCLES)
    amp = measure.final_amplitude(t, vd, SETTLED)
    vct = measure.mean_level(t, np.asarray(data["vct"]), SETTLED)
    return freq, amp, vct


def held_paths():
    """The paths that this run holds, from OPHLO_DRIFTSPLIT_PATHS."""
    given = os.environ.get("OPHLO_DRIFTSPLIT_PATHS")
    if given is None:
        return PATHS
    paths = tuple(p.strip() for p in given.split(",") if p.strip())
    unknown = sorted(set(paths) - set(PATHS))
    if unknown:
        raise DriftSplitError(f"OPHLO_DRIFTSPLIT_PATHS names no path {unknown}")
    return paths


def main():
    paths = held_paths()
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    base_header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    drift = accuracy_module()
    trim_bench().spiceinit(run_dir)

    # choose the codes at 27 C
    drift.use_header(run_dir, base_header, TRIM_TEMP)
    code, fine, _ = trim_bench().trim_codes(run_dir, vdd)
    print(f"code = {code}")
    print(f"fine_code = {fine}")
    print(f"step_ps = {trim_bench().T_STEP * 1e12:g}")

    # run everything free at each temperature
    freqs = {path: {} for path in ("free",) + paths}
    amps, vcts = {}, {}
    for temp in TEMPS:
        drift.use_header(run_dir, base_header, temp)
        fix, cells = variant(run_dir, "free", temp, netlist)
        f, amps[temp], vcts[temp] = transient(run_dir, f"free_{temp_tag(temp)}", vdd, code,
                                              fine, fix, cells)
        freqs["free"][temp] = f
        print(f"f_free_{temp_tag(temp)}_mhz = {f * 1e-6:.5f}")
        print(f"amp_{temp_tag(temp)}_mv = {amps[temp] * 1e3:.1f}")
        print(f"vct_{temp_tag(temp)}_mv = {vcts[temp] * 1e3:.2f}", flush=True)

    # hold one path at a time at its 27 C state
    for path in paths:
        for temp in TEMPS:
            tag = f"{path}_{temp_tag(temp)}"
            drift.use_header(run_dir, base_header, temp)
            fix, cells = variant(run_dir, path, temp, netlist)
            if path in ("coil", "bank", "core", "amplitude") and temp == TRIM_TEMP:
                # at 27 C the held circuit is the free one
                freqs[path][temp] = freqs["free"][temp]
            elif path == "vct":
                hold = [f"Vhold x1.vct 0 dc {vcts[TRIM_TEMP]:.6f}"]
                freqs[path][temp] = transient(run_dir, tag, vdd, code, fine, fix, cells, hold)[0]
            elif path == "amplitude":
                extra = TAIL_GUESS * (amps[TRIM_TEMP] / amps[temp] - 1.0)
                hold = [f"Itail x1.xmacro.tail 0 dc {extra:.6e}"]
                f1, a1, _ = transient(run_dir, tag, vdd, code, fine, fix, cells, hold)
                print(f"amp_{tag}_mv = {a1 * 1e3:.1f}")
                freqs[path][temp] = driftsplit.at_amplitude(
                    [(amps[temp], freqs["free"][temp]), (a1, f1)], amps[TRIM_TEMP])
            else:
                freqs[path][temp] = transient(run_dir, tag, vdd, code, fine, fix, cells)[0]
            print(f"f_{tag}_mhz = {freqs[path][temp] * 1e-6:.5f}", flush=True)

    # each path's share and what is left
    for temp in TEMPS:
        if temp == TRIM_TEMP:
            continue
        tag = temp_tag(temp)
        total = driftsplit.drift_ppm(freqs["free"], temp)
        print(f"drift_{tag}_ppm = {total:.1f}")
        shares = 0.0
        for path in paths:
            share = driftsplit.share_ppm(freqs["free"], freqs[path], temp)
            shares += share
            print(f"share_{path}_{tag}_ppm = {share:.1f}")
        if paths == PATHS:
            print(f"share_rest_{tag}_ppm = {total - shares:.1f}")
    print(f"widest_ppm = {driftsplit.widest_ppm(freqs['free']):.1f}")


if __name__ == "__main__":
    try:
        main()
    # the trim bench's BenchError is a RuntimeError too
    except (RuntimeError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            driftsplit.SplitError, KeyError, OSError, subprocess.SubprocessError) as err:
        print(f"driftsplit: {err}", file=sys.stderr)
        sys.exit(1)
