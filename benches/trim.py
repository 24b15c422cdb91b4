"""OPHLO trim bench: code choice and supply pushing."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import bank, measure, trim, wave  # noqa: E402

PUSH_VDDS = (1.14, 1.18, 1.23, 1.28, 1.32)
T_STOP = 120e-9
T_MEAS = 30e-9
# Largest time step, the same at every supply (D13); halving it is a recorded run, not CI.
T_STEP = float(os.environ.get("OPHLO_TRIM_STEP", "4e-12"))
PDK_ROOT = os.environ["PDK_ROOT"]
# the CLK load (sg13g2_buf_4): the kit's cell netlist, which $SIGNOFF_NETLIST does not carry
STDCELL = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    """A simulation that failed or printed no result."""


def spiceinit(run_dir):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(run_dir, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def deck_head(title, vdd, code):
    bits = " ".join(f"tb{b}={(code >> b) & 1}" for b in range(4))
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {STDCELL}",
        f".param vdd={vdd}",
        f".param {bits} rref=1k",
        "Venc enc 0 dc 1",
        ".include benches/fixture.inc",
        "X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk ophlo",
        "",
    ])


def run_ngspice(run_dir, name, text):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w", encoding="ascii") as out:
        proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT, timeout=600, check=False)
    with open(log, encoding="ascii", errors="replace") as handle:
        text_log = handle.read()
    if proc.returncode != 0 or "Error" in text_log or "error:" in text_log.lower():
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}); see {log}")
    return text_log


def predict(run_dir, vdd):
    """Predicted resonance (Hz) of each code: the bank bench's deck (benches/bank.sp) at this
    supply."""
    with open(os.path.join(ROOT, "benches", "bank.sp"), encoding="ascii") as handle:
        body = handle.read().split("\n", 1)[1]
    text = "\n".join([
        "* OPHLO trim bench: .ac prediction of the 16 codes (the bank bench's deck)",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {STDCELL}",
        f".param vdd={vdd}",
        body])
    log = run_ngspice(run_dir, "predict", text)
    return [f * 1e6 for f in bank.parse_codes(log)]


def transient(run_dir, name, vdd, code):
    """Frequency (Hz) and final differential amplitude (V) of a near-settled transient."""
    text = deck_head(f"OPHLO trim bench: transient at code {code}, VDD {vdd} V", vdd, code)
    text += "\n".join([
        "* near-settled start: a 1 ns, 1 mA differential kick puts ~0.3 V across the tank",
        "Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
        ".option method=gear reltol=1e-4",
        ".save v(x1.tp) v(x1.tn)",
        ".control",
        f"tran {T_STEP * 1e12:g}p {T_STOP * 1e9:g}n 0 {T_STEP * 1e12:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "let vd = v(x1.tp) - v(x1.tn)",
        f"wrdata {name}_wave.txt vd",
        ".endc",
        ".end", ""])
    run_ngspice(run_dir, name, text)
    data = wave.read_wrdata(os.path.join(run_dir, f"{name}_wave.txt"), ["vd"])
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * T_STOP:
        raise BenchError(f"{name}: transient ended at {t[-1]:.3g} s")
    vd = np.asarray(data["vd"])
    freq = measure.frequency(t, vd, 0.0, t_from=T_MEAS)
    amp = measure.final_amplitude(t, vd, 20e-9)
    return freq, amp


def trimmed_code(run_dir, vdd, predicted):
    """The code chosen from the .ac prediction and at most three transients, and the frequency
    and amplitude of each code's transient."""
    code = trim.choose_code(predicted)
    tried = {}
    for attempt in range(3):
        print(f"trim: transient at code {code}", file=sys.stderr, flush=True)
        tried[code] = transient(run_dir, f"code{code}", vdd, code)
        scale = tried[code][0] / predicted[code]
        new = trim.choose_code(predicted, scale=scale)
        if new == code or new in tried:
            break
        code = new
    # Of the codes run, the one whose measured frequency lies nearest the target.
    code = min(tried, key=lambda k: (trim.freq_error_pct(tried[k][0]), k))
    return code, tried


def main():
    # predict every code by .ac, then choose by transients (at most three)
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd_corner = float(os.environ["SIGNOFF_VDD"])
    spiceinit(run_dir)
    predicted = predict(run_dir, vdd_corner)
    for code, f in enumerate(predicted):
        print(f"f_ac_code{code}_mhz = {f * 1e-6:.4f}")
    code, tried = trimmed_code(run_dir, vdd_corner, predicted)
    # pushing: the chosen code at five supplies and the corner's VDD, EN, TRIM and IBIAS's
    # source on the swept rail
    points = sorted(set(PUSH_VDDS) | {vdd_corner})
    # The chosen code's transient at the corner's VDD is already run (the same deck); the other
    # supplies run one at a time: signoff already runs the corners side by side, and more at
    # once overloads the cores (three at a time took up to 127 s a transient in CI).
    freqs = {vdd_corner: tried[code][0]}
    for v in points:
        if v != vdd_corner:
            freqs[v] = transient(run_dir, f"push_{v:.2f}", v, code)[0]
    print(f"code = {code}")
    print(f"freq_error_pct = {trim.freq_error_pct(freqs[vdd_corner]):.4f}")
    print(f"pushing_ppm = {trim.pushing_ppm(freqs, vdd_corner):.2f}")
    for v in points:
        print(f"f_{int(round(v * 100))}_mhz = {freqs[v] * 1e-6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            KeyError,
            OSError, subprocess.SubprocessError) as err:
        print(f"trim: {err}", file=sys.stderr)
        sys.exit(1)
