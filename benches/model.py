"""OPHLO model bench: parameters from block simulations, model against transistors"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from coil import tank  # noqa: E402
from ophlo import bank, measure, modelfit, spur, trim, wave  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "ophlo_osc.osdi")
COIL = os.path.join(ROOT, "cells", "ophlo_coil.spice")

# C-V and core sweeps: differential bias points, the span of the fits, the small steps
CV_POINTS = np.round(np.arange(-0.8, 0.8001, 0.1), 3)
CV_SPAN = 0.7
CV_FREQ = 1.2e9
CORE_STEP = 0.01
CORE_SPAN = 0.8
STEP_V = 0.01
# the amplitude-to-frequency slope: IBIAS and the model's current limit 10 % either side
IBIAS = 50e-6
AF_STEP = 0.1
# the regulator's transfer: fitted up to three times the ripple frequency
H_FIT_MAX = 30e6

# ripple on VDD, analysed over whole periods as the ripple bench does
F_RIPPLE = 10e6
RIPPLE_V = 0.02
RIPPLE_START = 200e-9
RIPPLE_FROM = 300e-9
RIPPLE_PERIODS = 8
RIPPLE_STEP = 2e-12


class BenchError(RuntimeError):
    """A simulation that failed or printed no result."""


trim_bench = trim.bench_module


def coil_values(path=COIL):
    """The coil's total L, series R, the R's tc1 and its self-capacitance (coil package's
    reader)."""
    try:
        return tank.read_tank(path)
    except tank.TankError as err:
        raise BenchError(str(err)) from err


def printed(log, name):
    """The value of `name = value` as the deck echoed it."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the deck printed {name} {len(found)} times")
    value = float(found[0])
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def tank_deck(tb, vdd, code, fine):
    """A second macro (core, bank, tail and buffer as the whole circuit simulates them) on a
    held VCT, driven differentially about it: .ac C-V and conductance at each bias, DC sweeps
    of the core's current, each again at VCT and VDD 10 mV either side. The whole circuit
    beside it gives VCT's DC value; the second macro's regulator only meets the held VCT."""
    lines = [tb.deck_head(f"OPHLO model bench: tank C-V and core sweeps at code {code}, "
                          f"fine code {fine}", vdd, code, fine),
             "* the tank's blocks on their own bias, VCT held",
             "Iib2 vdd ibias2 50u",
             "Rib2 vdd ibias2 10meg",
             "xtank vdd 0 en vref ibias2 trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk2 "
             "tp tn vct ophlo_macro",
             "Cwire2 clk2 0 20f",
             "Vvct vct 0 dc 0.9",
             "",
             "* drive TP and TN by half the differential voltage each side of VCT",
             "Vd vdiff 0 dc 0 ac 1",
             "Etp tpx vct vdiff 0 0.5",
             "Vmp tpx tp 0",
             "Etn tnx vct vdiff 0 -0.5",
             "Vmn tnx tn 0",
             "",
             ".control",
             "set noaskquit",
             "set numdgt=9",
             "op",
             "let v0 = v(x1.vct)",
             'echo "vct0 = $&v0"',
             "* keep VCT's values in variables, which outlive the plots",
             "let vct_lo = v0 - %g" % STEP_V,
             "let vct_hi = v0 + %g" % STEP_V,
             'set vct_mid = "$&v0"',
             'set vct_lo = "$&vct_lo"',
             'set vct_hi = "$&vct_hi"',
             "alter vvct dc = $vct_mid"]

    def cv_point(label, setup):
        lines.extend(setup)
        lines.extend([f"ac lin 1 {CV_FREQ:g} {CV_FREQ:g}",
                      "let y = (i(vmp) - i(vmn)) / 2",
                      f"let c = imag(y) / (2 * pi * {CV_FREQ:g})",
                      "let g = real(y)",
                      f'echo "c_{label} = $&c"',
                      f'echo "g_{label} = $&g"',
                      "destroy"])

    def sweep(label, setup):
        lines.extend(setup)
        lines.extend([f"dc vd {-CORE_SPAN:g} {CORE_SPAN:g} {CORE_STEP:g}",
                      "let ib = (i(vmp) - i(vmn)) / 2",
                      f"wrdata core_{label}.txt ib",
                      "destroy"])

    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, v in enumerate(CV_POINTS):
        cv_point(f"v{k}", [f"alter vd dc = {v:g}"])
    lines.append("alter vd dc = 0")
    sweep("base", [])
    vdd_lo, vdd_hi = vdd - STEP_V, vdd + STEP_V
    for label, setup in [("ct_lo", ["alter vvct dc = $vct_lo"]),
                         ("ct_hi", ["alter vvct dc = $vct_hi"]),
                         ("dd_lo", ["alter vvct dc = $vct_mid", f"alter vdd dc = {vdd_lo:g}"]),
                         ("dd_hi", [f"alter vdd dc = {vdd_hi:g}"])]:
        cv_point(label, setup)
        sweep(label, [])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_curve(run_dir, label):
    data = wave.read_wrdata(os.path.join(run_dir, f"core_{label}.txt"), ["ib"])
    v = np.asarray(data["scale"])
    if v.size < 2 * CORE_SPAN / CORE_STEP:
        raise BenchError(f"core sweep {label}: {v.size} points")
    return modelfit.core_fit(v, np.asarray(data["ib"]), CORE_SPAN)


def tank_parameters(tb, run_dir, vdd, code, fine):
    """C0, C2, kct, kdd, gp, Gm, Imax and their slopes at this corner and code."""
    log = tb.run_ngspice(run_dir, "tank", tank_deck(tb, vdd, code, fine))
    p = {"vct0": printed(log, "vct0"), "vdd0": vdd}
    c = [printed(log, f"c_v{k}") for k in range(CV_POINTS.size)]
    g = [printed(log, f"g_v{k}") for k in range(CV_POINTS.size)]
    p["c0"], p["c2"] = modelfit.capacitance_fit(CV_POINTS, c, CV_SPAN)
    p["kct"] = modelfit.relative_slope(printed(log, "c_ct_lo"), printed(log, "c_ct_hi"), STEP_V,
                                       p["c0"])
    p["kdd"] = modelfit.relative_slope(printed(log, "c_dd_lo"), printed(log, "c_dd_hi"), STEP_V,
                                       p["c0"])
    fits = {label: core_curve(run_dir, label)
            for label in ("base", "ct_lo", "ct_hi", "dd_lo", "dd_hi")}
    p["gm"], p["imax"] = fits["base"]
    p["gm_ct"] = modelfit.relative_slope(fits["ct_lo"][0], fits["ct_hi"][0], STEP_V, p["gm"])
    p["imax_ct"] = modelfit.relative_slope(fits["ct_lo"][1], fits["ct_hi"][1], STEP_V, p["imax"])
    p["gm_dd"] = modelfit.relative_slope(fits["dd_lo"][0], fits["dd_hi"][0], STEP_V, p["gm"])
    p["imax_dd"] = modelfit.relative_slope(fits["dd_lo"][1], fits["dd_hi"][1], STEP_V, p["imax"])
    # the tank's loss besides the core: the .ac conductance at v = 0 less the core's DC slope
    zero = int(np.argmin(np.abs(CV_POINTS)))
    p["gp"] = g[zero] + p["gm"]
    if not p["gp"] >= 0:
        raise BenchError(f"the tank's loss besides the core is negative ({p['gp']:.3g} S)")
    return p


def regulator_parameters(tb, run_dir, vdd, code, fine):
    """h0, fz, fp of VCT against VDD from the psrr bench's deck (benches/psrr.sp), .ac from
    1 kHz to 1 GHz."""
    with open(os.path.join(ROOT, "benches", "psrr.sp"), encoding="ascii") as handle:
        body = handle.read()
    circuit = body.split(".control", 1)[0].split("\n", 1)[1]
    code_line = ".param tb3=1 tb2=0 tb1=0 tb0=0"
    if circuit.count(code_line) != 1:
        raise BenchError("the psrr deck's code line was not found")
    bits = " ".join(f"tb{b}={(code >> b) & 1}" for b in range(4))
    fine_bits = " ".join(f"tf{b}={(fine >> b) & 1}" for b in range(tb.FINE_BITS))
    text = "\n".join([
        "* OPHLO model bench: the regulator's transfer (the psrr bench's circuit)",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {tb.STDCELL}",
        f".param vdd={vdd}",
        circuit.replace(code_line, f".param {bits}"),
        "* the fine code over the fixture's default",
        f".param {fine_bits}",
        ".control",
        "set noaskquit",
        "alter @vdd[acmag]=1",
        "ac dec 20 1k 1g",
        "let h = v(x1.vct) / v(vdd)",
        "let hr = real(h)",
        "let hi = imag(h)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata regulator.txt hr hi",
        ".endc",
        ".end", ""])
    tb.run_ngspice(run_dir, "regulator", text)
    data = wave.read_wrdata(os.path.join(run_dir, "regulator.txt"), ["hr", "hi"])
    f = np.asarray(data["scale"])
    h = np.asarray(data["hr"]) + 1j * np.asarray(data["hi"])
    h0, fz, fp, worst = modelfit.pole_zero_fit(f, h, H_FIT_MAX)
    k = int(np.argmin(np.abs(f - F_RIPPLE)))
    return {"h0": h0, "fz": fz, "fp": fp, "h_fit_worst_db": worst,
            "h_10mhz_db": 20 * np.log10(abs(h[k])),
            "h_fit_10mhz_db": 20 * np.log10(abs(modelfit.transfer(h0, fz, fp, f[k])))}


def replica_lines():
    """The osc bench's tail replica (benches/osc.sp), from its label to the next blank line."""
    with open(os.path.join(ROOT, "benches", "osc.sp"), encoding="ascii") as handle:
        text = handle.read()
    start = text.find("* tail replica")
    if start < 0:
        raise BenchError("the osc deck's tail replica was not found")
    block = text[start:].split("\n\n", 1)[0]
    if "Xtail_r" not in block:
        raise BenchError("the osc deck's tail replica has no device")
    return block


def tail_parameters(tb, run_dir, vdd, code, fine):
    """it_h0, it_fz, it_fp of the tail current's relative change against VDD: .ac of the osc
    bench's tail replica, which follows NB and TAIL, on the whole circuit at this code, from
    1 kHz to 1 GHz."""
    text = tb.deck_head(f"OPHLO model bench: the tail current against VDD at code {code}, "
                        f"fine code {fine}", vdd, code, fine)
    text += "\n".join([
        replica_lines(),
        "* the replica's current",
        "Vtail_r tail_r tail_rd 0",
        "",
        ".control",
        "set noaskquit",
        "op",
        "let i0 = i(vtail_r)",
        'set i0 = "$&i0"',
        "alter @vdd[acmag]=1",
        "ac dec 20 1k 1g",
        "let h = i(vtail_r) / $i0",
        "let hr = real(h)",
        "let hi = imag(h)",
        'echo "tail_a = $i0"',
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata tail.txt hr hi",
        ".endc",
        ".end", ""])
    # the replica's drain goes through the current probe
    text = text.replace("Xtail_r tail_r ", "Xtail_r tail_rd ", 1)
    log = tb.run_ngspice(run_dir, "tail", text)
    i0 = printed(log, "tail_a")
    if not i0 > 0:
        raise BenchError(f"the tail replica carries {i0:.3g} A")
    data = wave.read_wrdata(os.path.join(run_dir, "tail.txt"), ["hr", "hi"])
    f = np.asarray(data["scale"])
    h = np.asarray(data["hr"]) + 1j * np.asarray(data["hi"])
    h0, fz, fp, worst = modelfit.pole_zero_fit(f, h, H_FIT_MAX)
    k = int(np.argmin(np.abs(f - F_RIPPLE)))
    return {"it_h0": h0, "it_fz": fz, "it_fp": fp, "it_a": i0, "it_fit_worst_db": worst,
            "it_10mhz_pct_per_v": 100 * abs(h[k]),
            "it_fit_10mhz_pct_per_v": 100 * abs(modelfit.transfer(h0, fz, fp, f[k]))}


def transistor_af_slope(tb, run_dir, vdd, code, fine, reference):
    """d(ln f)/d(ln A) of the whole circuit: the trim bench's transient with IBIAS AF_STEP
    either side of its 50 uA, against the reference (f, A) at 50 uA."""
    with open(os.environ["SIGNOFF_HEADER"], encoding="ascii") as handle:
        header = handle.read()
    points = []
    for sign, tag in ((-1, "lo"), (1, "hi")):
        path = os.path.join(run_dir, f"header_ibias_{tag}.spice")
        with open(path, "w", encoding="ascii") as handle:
            handle.write(header + f".param ibias={IBIAS * (1 + sign * AF_STEP):g}\n")
        points.append(tb.transient(run_dir, f"ibias_{tag}", vdd, code, fine, path))
    return modelfit.log_slope(points[0], points[1], reference)


def model_af_slope(tb, run_dir, p, vdd, reference):
    """The model's own d(ln f)/d(ln A), its current limit AF_STEP either side."""
    points = []
    for sign, tag in ((-1, "lo"), (1, "hi")):
        q = dict(p, imax=p["imax"] * (1 + sign * AF_STEP))
        t, vd = model_transient(tb, run_dir, f"model_{tag}", q, vdd, tb.T_STOP, tb.T_STEP, False)
        points.append((measure.frequency(t, vd, 0.0, t_from=tb.T_MEAS, min_cycles=tb.MIN_CYCLES),
                       measure.final_amplitude(t, vd, 20e-9)))
    return modelfit.log_slope(points[0], points[1], reference)


def model_card(p):
    names = ["c0", "c2", "kct", "kdd", "gp", "l", "rs", "tc1", "imax", "gm", "imax_dd",
             "imax_ct", "gm_dd", "gm_ct", "vdd0", "vct0", "h0", "fz", "fp", "it_h0", "it_fz",
             "it_fp", "kaf", "a0"]
    return ".model ophlo_model ophlo_osc " + " ".join(f"{n}={p[n]:.9g}" for n in names)


def model_deck(title, p, vdd, stop, step, ripple, wave_name):
    """A transient of the model alone: the trim bench's kick, then, with ripple, 20 mV at 10 MHz
    on VDD from 200 ns at a fixed step."""
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f"Vdd vdd 0 dc {vdd}",
             "N1 tp tn vdd ophlo_model",
             model_card(p),
             "* the tank floats: a high resistance gives it a DC reference",
             "Rref tn 0 1g",
             "Ikick tp tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
             # the ripple bench's numerics under ripple, the trim bench's otherwise
             (".option method=gear reltol=1e-4 trtol=1e6" if ripple
              else f".option method={trim_bench().METHOD} reltol=1e-4"),
             ".control",
             "set noaskquit"]
    if ripple:
        lines.append(f"alter @vdd[sin] = [ {vdd} {RIPPLE_V} {F_RIPPLE:g} {RIPPLE_START:g} ]")
    lines += [f"tran {step * 1e12:g}p {stop * 1e9:g}n 0 {step * 1e12:g}p",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              "let vd = v(tp) - v(tn)",
              f"wrdata {wave_name} vd",
              ".endc", ".end", ""]
    return "\n".join(lines)


def model_transient(tb, run_dir, name, p, vdd, stop, step, ripple):
    wave_name = f"{name}_wave.txt"
    tb.run_ngspice(run_dir, name, model_deck(f"OPHLO model bench: {name}", p, vdd, stop, step,
                                             ripple, wave_name))
    data = wave.read_wrdata(os.path.join(run_dir, wave_name), ["vd"])
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * stop:
        raise BenchError(f"{name}: transient ended at {t[-1]:.3g} s")
    return t, np.asarray(data["vd"])


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not os.path.isfile(OSDI):
        raise BenchError(f"{os.path.relpath(OSDI, ROOT)} is missing: run make model")
    tb = trim_bench()
    tb.spiceinit(run_dir)
    with open(os.path.join(run_dir, ".spiceinit"), "a", encoding="ascii") as handle:
        handle.write(f"osdi {OSDI}\n")

    # the trim bench's code; its transient is the reference, at the trim bench's numerics
    print("model: the trim bench's code and transient", file=sys.stderr)
    # the coarse code at the fine middle: the model follows the tank at any code
    code, tried = tb.trimmed_code(run_dir, vdd, tb.predict(run_dir, vdd))
    fine = tb.FINE_MID
    f_transistors, a_transistors = tried[code]

    # parameters from the blocks at this corner
    print("model: tank C-V and core sweeps", file=sys.stderr)
    p = tank_parameters(tb, run_dir, vdd, code, fine)
    print("model: regulator transfer", file=sys.stderr)
    p.update(regulator_parameters(tb, run_dir, vdd, code, fine))
    print("model: tail current against VDD", file=sys.stderr)
    p.update(tail_parameters(tb, run_dir, vdd, code, fine))
    p["l"], p["rs"], p["tc1"], p["c_coil"] = coil_values()
    # the coil's self-capacitance lies across the tank with the blocks' c0
    p["c0"] += p["c_coil"]

    # amplitude to frequency: the transistors' slope less the model's own, at the model's
    # amplitude
    print("model: amplitude to frequency", file=sys.stderr)
    p["kaf"], p["a0"] = 0.0, 1.0
    p["k_transistors"] = transistor_af_slope(tb, run_dir, vdd, code, fine,
                                             (f_transistors, a_transistors))
    t, vd = model_transient(tb, run_dir, "model_plain", p, vdd, tb.T_STOP, tb.T_STEP, False)
    plain = (measure.frequency(t, vd, 0.0, t_from=tb.T_MEAS, min_cycles=tb.MIN_CYCLES),
             measure.final_amplitude(t, vd, 20e-9))
    p["k_model"] = model_af_slope(tb, run_dir, p, vdd, plain)
    # f moves by -1/2 of C's relative change
    p["kaf"] = -2.0 * (p["k_transistors"] - p["k_model"])
    # a0 is the stored energy's amplitude, which the harmonics put a little over the peak: take
    # it where the model's frequency stays at the plain model's
    p["a0"] = plain[1]
    if p["kaf"] != 0.0:
        t, vd = model_transient(tb, run_dir, "model_a0", p, vdd, tb.T_STOP, tb.T_STEP, False)
        shift = measure.frequency(t, vd, 0.0, t_from=tb.T_MEAS, min_cycles=tb.MIN_CYCLES) / plain[0]
        p["a0"] = plain[1] * (1.0 - 2.0 * (shift - 1.0) / p["kaf"])

    # the model at the same numerics
    print("model: model transients", file=sys.stderr)
    t, vd = model_transient(tb, run_dir, "model", p, vdd, tb.T_STOP, tb.T_STEP, False)
    f_model = measure.frequency(t, vd, 0.0, t_from=tb.T_MEAS, min_cycles=tb.MIN_CYCLES)
    a_model = measure.final_amplitude(t, vd, 20e-9)

    # spur from the model under ripple
    t_stop = RIPPLE_FROM + RIPPLE_PERIODS / F_RIPPLE
    t, vd = model_transient(tb, run_dir, "model_ripple", p, vdd, t_stop, RIPPLE_STEP, True)
    lower, upper = spur.sidebands(t, vd, F_RIPPLE, RIPPLE_FROM, RIPPLE_PERIODS)
    m, dev, _, _ = spur.am_fm(t, vd, F_RIPPLE, RIPPLE_FROM, RIPPLE_PERIODS)

    print(f"code = {code}")
    print(f"fine_code = {fine}")
    scaled = {"c0": ("c0_pf", 1e12), "c2": ("c2_pf_per_v2", 1e12), "kct": ("kct_pct_per_v", 100),
              "kdd": ("kdd_pct_per_v", 100), "gp": ("gp_ms", 1e3), "gm": ("gm_ms", 1e3),
              "imax": ("imax_ma", 1e3), "gm_ct": ("gm_ct_pct_per_v", 100),
              "gm_dd": ("gm_dd_pct_per_v", 100), "imax_ct": ("imax_ct_pct_per_v", 100),
              "imax_dd": ("imax_dd_pct_per_v", 100), "vct0": ("vct0_v", 1),
              "h0": ("h0", 1), "fz": ("fz_mhz", 1e-6), "fp": ("fp_mhz", 1e-6),
              "h_10mhz_db": ("h_10mhz_db", 1), "h_fit_10mhz_db": ("h_fit_10mhz_db", 1),
              "h_fit_worst_db": ("h_fit_worst_db", 1), "l": ("l_nh", 1e9), "rs": ("rs_ohm", 1),
              "tc1": ("tc1_per_k", 1), "c_coil": ("c_coil_ff", 1e15),
              "it_h0": ("it_h0_pct_per_v", 100), "kaf": ("kaf", 1), "a0": ("a0_mv", 1e3),
              "k_transistors": ("af_transistors", 1), "k_model": ("af_model", 1), "it_fz": ("it_fz_mhz", 1e-6),
              "it_fp": ("it_fp_mhz", 1e-6), "it_a": ("it_ua", 1e6),
              "it_10mhz_pct_per_v": ("it_10mhz_pct_per_v", 1),
              "it_fit_10mhz_pct_per_v": ("it_fit_10mhz_pct_per_v", 1),
              "it_fit_worst_db": ("it_fit_worst_db", 1)}
    for key, (name, scale) in scaled.items():
        print(f"{name} = {p[key] * scale:.6g}")
    print(f"f_transistors_mhz = {f_transistors * 1e-6:.5f}")
    print(f"f_model_mhz = {f_model * 1e-6:.5f}")
    print(f"amp_transistors_mv = {a_transistors * 1e3:.2f}")
    print(f"amp_model_mv = {a_model * 1e3:.2f}")
    print(f"freq_error_pct = {100 * abs(f_model - f_transistors) / f_transistors:.4f}")
    print(f"spur_dbc = {max(lower, upper):.3f}")
    print(f"lower_dbc = {lower:.3f}")
    print(f"upper_dbc = {upper:.3f}")
    print(f"am_dbc = {spur.dbc(m / 2):.3f}")
    print(f"fm_dbc = {spur.dbc(dev / (2 * F_RIPPLE)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bank.BankError, measure.MeasureError, wave.WaveError, trim.TrimError,
            modelfit.FitError, KeyError, ValueError, OSError, subprocess.SubprocessError,
            RuntimeError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
