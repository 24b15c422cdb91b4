"""OPHLO trim-step bench"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import measure, trim, trimstep, wave  # noqa: E402

# bit nets of each bank at the ophlo instance, least significant first
BANKS = {"trim": ("trim0", "trim1", "trim2", "trim3"),
         "fine": ("ftrim0", "ftrim1", "ftrim2", "ftrim3", "ftrim4")}
START = {"trim": 7, "fine": 15}

# steps in order: bank, from code, to code
# The coarse middle step, then the fine bank's largest, where every fine unit changes state.
STEPS = (("trim", 7, 8), ("trim", 8, 7), ("fine", 15, 16), ("fine", 16, 15))

# the ophlo instance, a bit net's name standing for its pin
INSTANCE = ("X1 vdd 0 en vref ibias {trim0} {trim1} {trim2} {trim3} {ftrim0} {ftrim1} {ftrim2} "
            "{ftrim3} {ftrim4} clk ophlo")

# step timing
# The amplitude settles within 1 % in 40 ns. Units that turned off are then still recharging
# their switch nodes towards VCT, and a unit switched on from there dips the tank further than
# one switched on after 150 ns, so the short spacing is also the harder case.
T_FIRST = 30e-9
T_SETTLE = 40e-9
T_EDGE = 100e-12
T_WINDOW = 10e-9


class BenchError(RuntimeError):
    """A simulation that failed or a figure that cannot be measured."""


trim_bench = trim.bench_module


def step_times():
    """Start of each step: the first after the start-up, then one settling time apart."""
    return [T_FIRST + k * T_SETTLE for k in range(len(STEPS))]


def drive_lines(times):
    """The bench's own trim drive: each bit net at VDD x its level, through 1 kohm."""
    lines = []
    for bank, nets in BANKS.items():
        steps = [(old, new) for name, old, new in STEPS if name == bank]
        starts = [t for (name, _, _), t in zip(STEPS, times) if name == bank]
        points = trimstep.bit_waveforms(nets, START[bank], steps, starts, T_EDGE)
        for net in nets:
            pwl = " ".join(f"{t * 1e9:.4f}n {level}" for t, level in points[net])
            lines += [
                f"Vlevel_{net} level_{net} 0 PWL({pwl})",
                f"Bdrive_{net} drive_{net} 0 V = v(vdd) * v(level_{net})",
                f"Rdrive_{net} drive_{net} step_{net} 1k",
            ]
    return lines


def deck(times, t_stop):
    """The whole circuit at the start code, kicked near its amplitude, then stepped."""
    bench = trim_bench()
    vdd = float(os.environ["SIGNOFF_VDD"])
    nets = {net: f"step_{net}" for bank_nets in BANKS.values() for net in bank_nets}
    step = bench.T_STEP * 1e12
    # the fixture's own trim sources drive its trim nets, which this instance leaves unused
    start = trimstep.bit_levels(START["trim"], 4)
    fine = trimstep.bit_levels(START["fine"], len(BANKS["fine"]))
    return "\n".join([
        "* OPHLO trim-step bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {bench.STDCELL}",
        f".param vdd={vdd}",
        ".param " + " ".join(f"tb{b}={level}" for b, level in enumerate(start)) + " rref=1k",
        "Venc enc 0 dc 1",
        ".include benches/fixture.inc",
        ".param " + " ".join(f"tf{b}={level}" for b, level in enumerate(fine)),
        INSTANCE.format(**nets),
        "",
        "* drive the stepped bits",
        *drive_lines(times),
        "",
        "* near-settled start, as in the trim bench",
        "Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
        "* the gear rule through the steps' edges; no frequency is read here",
        ".option method=gear reltol=1e-4",
        ".save v(x1.tp) v(x1.tn) v(clk)",
        ".control",
        f"tran {step:g}p {t_stop * 1e9:g}n 0 {step:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "let vd = v(x1.tp) - v(x1.tn)",
        "let vclk = v(clk)",
        "wrdata trimstep_wave.txt vd vclk",
        ".endc",
        ".end", ""])


def settled(t, vd, t_end, what):
    """The settled amplitude (V) over the window that ends at t_end."""
    sel = t <= t_end
    try:
        return measure.final_amplitude(t[sel], vd[sel], T_WINDOW)
    except measure.MeasureError as err:
        raise BenchError(f"{what}: {err}") from err


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = trim_bench()
    bench.spiceinit(run_dir)
    times = step_times()
    t_stop = times[-1] + T_SETTLE

    # one transient through every step
    print(f"trimstep: transient of {t_stop * 1e9:g} ns, {len(STEPS)} steps", file=sys.stderr,
          flush=True)
    bench.run_ngspice(run_dir, "trimstep", deck(times, t_stop))
    data = wave.read_wrdata(os.path.join(run_dir, "trimstep_wave.txt"), ["vd", "vclk"])
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * t_stop:
        raise BenchError(f"the transient ended at {t[-1]:.3g} s")
    vd = np.asarray(data["vd"])
    clk = np.asarray(data["vclk"])

    # settled before each step and at the end
    print("trimstep: measuring", file=sys.stderr, flush=True)
    amp_before = settled(t, vd, times[0], "before the first step")
    for k, start in enumerate(times[1:], start=1):
        settled(t, vd, start, f"before step {k + 1}")
    amp_end = settled(t, vd, t[-1], "at the end")
    amp_min = trimstep.least_amplitude(t, vd, times[0])
    phase_min = trimstep.shortest_phase(t, clk, vdd / 2, times[0])

    print(f"amp_before_mv = {amp_before * 1e3:.1f}")
    print(f"amp_min_mv = {amp_min * 1e3:.1f}")
    print(f"amp_end_mv = {amp_end * 1e3:.1f}")
    print(f"clk_min_phase_ps = {phase_min * 1e12:.1f}")
    print(f"step_ps = {bench.T_STEP * 1e12:g}")
    for k, ((bank, old, new), start) in enumerate(zip(STEPS, times), start=1):
        print(f"step{k}_ns = {start * 1e9:g}")
        print(f"step{k}_{bank}_from = {old}")
        print(f"step{k}_{bank}_to = {new}")


if __name__ == "__main__":
    try:
        main()
    # the trim bench's BenchError is a RuntimeError too
    except (RuntimeError, measure.MeasureError, trimstep.StepError, wave.WaveError,
            KeyError, OSError, subprocess.SubprocessError) as err:
        print(f"trimstep: {err}", file=sys.stderr)
        sys.exit(1)
