"""OPHLO trim bench: code choice and supply pushing."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ophlo import bank, measure, trim, wave  # noqa: E402

PUSH_VDDS = (1.14, 1.18, 1.23, 1.28, 1.32)
# a 60 ns transient's frequency from 30 ns lies within 0.2 ppm of a 120 ns one's (doc/notes.md)
T_STOP = 60e-9
T_MEAS = 30e-9
MIN_CYCLES = 30
# Largest time step, the same at every supply (D13); halving it is a recorded run, not CI.
# The trapezoidal rule's phase error moved f by 56 ppm when 4 ps was halved (the gear rule's by
# 222 ppm), so about 90 ppm from 5 ps (doc/notes.md; make halfstep measures it).
T_STEP = float(os.environ.get("OPHLO_TRIM_STEP", "5e-12"))
METHOD = "trap"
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


def header_parameters(path):
    """The .param lines of signoff's header: a row's `at` values and the corner's own."""
    with open(path, encoding="ascii") as handle:
        return [line.rstrip() for line in handle if line.lower().startswith(".param ")]


# fine code at which the coarse code is chosen: the fine bank's middle
FINE_BITS = 5
FINE_MID = 1 << (FINE_BITS - 1)


def deck_head(title, vdd, code, fine=FINE_MID, header=None):
    bits = " ".join(f"tb{b}={(code >> b) & 1}" for b in range(4))
    fine_bits = " ".join(f"tf{b}={(fine >> b) & 1}" for b in range(FINE_BITS))
    header = header or os.environ["SIGNOFF_HEADER"]
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {STDCELL}",
        f".param vdd={vdd}",
        f".param {bits} rref=1k",
        "Venc enc 0 dc 1",
        ".include benches/fixture.inc",
        "* the fine code and the header's parameters over the fixture's defaults",
        f".param {fine_bits}",
        *[line for line in header_parameters(header) if not line.startswith(".param vdd=")],
        "X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk "
        "ophlo",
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


def predict_fine(run_dir, vdd, code):
    """Predicted resonance (Hz) of each fine code at coarse code `code`: the bank bench's .ac
    over the fine bits."""
    lines = [deck_head(f"OPHLO trim bench: .ac prediction of the fine codes at code {code}",
                       vdd, code, 0),
             "* 1 A differential ac current into the tank",
             "Iac x1.tn x1.tp dc 0 ac 1",
             ".control",
             "set noaskquit"]
    for fine in range(1 << FINE_BITS):
        lines += [f"alter ef{b} gain = {(fine >> b) & 1}" for b in range(FINE_BITS)]
        lines += ["ac lin 201 0.8g 1.8g",
                  "let yim = imag(1/v(x1.tp,x1.tn))",
                  "let fres = 0",
                  "meas ac fres when yim=0 cross=1",
                  "if fres > 0",
                  "  let fmhz = fres/1e6",
                  f'  echo "f_code{fine} = $&fmhz"',
                  "else",
                  f'  echo "f_code{fine} = none"',
                  "end",
                  "destroy"]
    lines += [".endc", ".end", ""]
    log = run_ngspice(run_dir, f"predict_fine{code}", "\n".join(lines))
    return [f * 1e6 for f in bank.parse_codes(log, count=1 << FINE_BITS)]


def transient(run_dir, name, vdd, code, fine=FINE_MID, header=None):
    """Frequency (Hz) and final differential amplitude (V) of a near-settled transient."""
    text = deck_head(f"OPHLO trim bench: transient at code {code}, fine code {fine}, VDD {vdd} V",
                     vdd, code, fine, header)
    text += "\n".join([
        "* near-settled start: a 1 ns, 1 mA differential kick puts ~0.3 V across the tank",
        "Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
        f".option method={METHOD} reltol=1e-4",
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
    freq = measure.frequency(t, vd, 0.0, t_from=T_MEAS, min_cycles=MIN_CYCLES)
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


def trimmed_fine(run_dir, vdd, code, f_mid, predicted):
    """The fine code at coarse code `code`, whose transient at the fine middle gave `f_mid`:
    chosen from the fine codes' .ac prediction scaled to that transient, then at most two
    transients. Returns the fine code and the frequency and amplitude of each fine code run."""
    scale = f_mid / predicted[FINE_MID]
    fine = trim.choose_code(predicted, scale=scale)
    tried = {}
    for attempt in range(2):
        print(f"trim: transient at code {code}, fine code {fine}", file=sys.stderr, flush=True)
        tried[fine] = transient(run_dir, f"code{code}_fine{fine}", vdd, code, fine)
        new = trim.choose_code(predicted, scale=tried[fine][0] / predicted[fine])
        if new == fine or new in tried:
            break
        fine = new
    fine = min(tried, key=lambda k: (trim.freq_error_pct(tried[k][0]), k))
    return fine, tried


def trim_codes(run_dir, vdd):
    """The coarse and the fine code that the part is trimmed to at this supply, and the
    frequency and amplitude of their transient: the coarse code at the fine middle, then the
    fine code. The fine middle stays when no fine code lies nearer the target."""
    predicted = predict(run_dir, vdd)
    for k, f in enumerate(predicted):
        print(f"f_ac_code{k}_mhz = {f * 1e-6:.4f}")
    code, tried = trimmed_code(run_dir, vdd, predicted)
    f_mid = tried[code]
    predicted = predict_fine(run_dir, vdd, code)
    for fine, f in enumerate(predicted):
        print(f"f_ac_code{code}_fine{fine}_mhz = {f * 1e-6:.4f}")
    fine, tried_fine = trimmed_fine(run_dir, vdd, code, f_mid[0], predicted)
    if trim.freq_error_pct(f_mid[0]) <= trim.freq_error_pct(tried_fine[fine][0]):
        return code, FINE_MID, f_mid
    return code, fine, tried_fine[fine]


def main(argv):
    # predict every code by .ac, then choose by transients
    coarse_only = argv == ["--coarse"]
    if argv and not coarse_only:
        raise BenchError(f"unknown arguments {argv}; the only one is --coarse")
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd_corner = float(os.environ["SIGNOFF_VDD"])
    spiceinit(run_dir)
    if coarse_only:
        code, tried = trimmed_code(run_dir, vdd_corner, predict(run_dir, vdd_corner))
        print(f"code = {code}")
        print(f"freq_error_pct = {trim.freq_error_pct(tried[code][0]):.4f}")
        return
    code, fine, (f_trimmed, _) = trim_codes(run_dir, vdd_corner)
    # pushing: the chosen code at five supplies and the corner's VDD, EN, TRIM and IBIAS's
    # source on the swept rail
    points = sorted(set(PUSH_VDDS) | {vdd_corner})
    # The chosen code's transient at the corner's VDD is already run (the same deck); the other
    # supplies run one at a time: signoff already runs the corners side by side, and more at
    # once overloads the cores (three at a time took up to 127 s a transient in CI).
    freqs = {vdd_corner: f_trimmed}
    for v in points:
        if v != vdd_corner:
            freqs[v] = transient(run_dir, f"push_{v:.2f}", v, code, fine)[0]
    print(f"code = {code}")
    print(f"fine_code = {fine}")
    print(f"freq_error_pct = {trim.freq_error_pct(freqs[vdd_corner]):.4f}")
    print(f"pushing_ppm = {trim.pushing_ppm(freqs, vdd_corner):.2f}")
    for v in points:
        print(f"f_{int(round(v * 100))}_mhz = {freqs[v] * 1e-6:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            KeyError,
            OSError, subprocess.SubprocessError) as err:
        print(f"trim: {err}", file=sys.stderr)
        sys.exit(1)
