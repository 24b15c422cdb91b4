"""benches/noise_post.py on written results with a known Leeson estimate, and on broken ones."""

import math
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "noise_post.py")
K = 1.380649e-23
TEMP = 27.0

# tank: parallel RLC, Rp 500 ohm, 5.76 nH, resonant at 1.25 GHz, so Q = Rp / (omega L) = 11.0524
RP = 500.0
IND = 5.76e-9
F_TANK = 1.25e9
CAP = 1 / ((2 * math.pi * F_TANK) ** 2 * IND)
Q = RP / (2 * math.pi * F_TANK * IND)

# carrier, slower than the bare tank as in the whole circuit
F_OSC = 1.2e9
AMP = 0.5

# noise: four times 4kT/Rp across the tank, seen through a flat 1 kohm
THERMAL = 4 * K * (TEMP + 273.15) / RP
GAIN = 1e3
SHARES = {
    "n.x1.xmacro.xcore.x0.nsg13_lv_nmos": 0.30,
    "n.x1.xmacro.xcore.x2.nsg13_lv_nmos": 0.30,
    "r.x1.xcoil.r1": 0.15,
    "r.x1.xcoil.r2": 0.15,
    "n.x1.xmacro.xbank.x1.nr1": 0.05,
    "n.x1.xmacro.xbuf.xra.nr1": 0.04,
    "rt3": 0.01,
}
# each device's generators, as fractions of its total
GENERATORS = {
    "n.x1.xmacro.xcore.x0.nsg13_lv_nmos": {"idid": 0.9, "flicker": 0.0, "rgate": 0.1},
    "r.x1.xcoil.r1": {"thermal": 1.0, "1overf": 0.0},
    "n.x1.xmacro.xbank.x1.nr1": {"body thermal noise": 1.0, "body 1/f noise": 0.0},
}

# By hand: |Z| = (Rp / Q) f0 / (2 df) = 45.2389 ohm x 600 = 27143 ohm; i_n^2 = 1.3261e-22;
# L = 10 log10(1.3261e-22 x 27143^2 / 0.5^2) = -124.08 dBc/Hz
HAND_DBC = -124.08


def write_wave(path, amp=AMP, f=F_OSC, t_stop=100e-9):
    t = np.arange(0, t_stop + 1e-15, 5e-12)
    vd = amp * np.sin(2 * np.pi * f * t)
    np.savetxt(path, np.column_stack([t, vd]), header=" time vd", comments="", fmt="%.9e")


def write_tank(path, f_tank=F_TANK):
    cap = 1 / ((2 * math.pi * f_tank) ** 2 * IND)
    f = np.linspace(1.0e9, 1.4e9, 601)
    w = 2 * np.pi * f
    yre = np.full_like(f, 1 / RP)
    yim = w * cap - 1 / (w * IND)
    np.savetxt(path, np.column_stack([f, yre, yim]), header=" frequency yre yim", comments="",
               fmt="%.9e")


def raw_columns(factor=4.0, shares=None, generators=None):
    """Names, kinds and columns of a noise1 plot from 1.1 to 1.3 GHz."""
    shares = SHARES if shares is None else shares
    generators = GENERATORS if generators is None else generators
    f = np.linspace(1.1e9, 1.3e9, 21)
    ones = np.ones_like(f)
    inoise = factor * THERMAL * ones
    onoise = inoise * GAIN ** 2
    cols = [("frequency", "frequency", f), ("inoise_spectrum", "current^2-density", inoise)]
    for device, share in shares.items():
        cols.append(("onoise_" + device, "voltage^2-density", share * onoise))
        for name, part in generators.get(device, {}).items():
            cols.append((f"onoise_{device}_{name}", "voltage^2-density", part * share * onoise))
    cols.append(("onoise_spectrum", "voltage^2-density", onoise))
    return cols


def write_raw(path, cols=None, plotname="Noise Spectral Density Curves - (V^2 or A^2)/Hz",
              cut=0, garble=False):
    cols = raw_columns() if cols is None else cols
    points = len(cols[0][2])
    lines = ["Title: * run at tt, 1.2 v, 27 c", "Date: today", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(cols)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(cols)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{cols[0][2][p]:.15e}")
        lines += [f"\t{col[2][p]:.15e}" for col in cols[1:]]
    if cut:
        lines = lines[:-cut]
    if garble:
        lines[-3] = "\t1.2e-1x"
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


# the macro as its schematic names it, and as an extraction names it (numbered devices, nets
# after the blocks' instances)
SCHEMATIC_MACRO = """.subckt ophlo_macro VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK TP TN CT
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 CT VSS ophlo_bank
.ends ophlo_macro
"""
EXTRACTED_MACRO = """.subckt ophlo_macro VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK TP TN CT
X0 TP TN TAIL VSS sg13_lv_nmos w=96u l=0.13u m=1
X72 xbank_xu00_a xbank_b0 VSS rhigh l=35u w=0.5u
X117 VDD xbuf_db VSS rppd l=3u w=0.5u
X9 net_1_2 CT VDD VDD sg13_lv_pmos w=1u l=0.13u
C1 TP VSS 1f
.ends ophlo_macro
"""


def write_all(tmp_path, macro="", **raw):
    write_wave(tmp_path / "noise_wave.txt")
    write_tank(tmp_path / "noise_tank.txt")
    write_raw(tmp_path / "noise.raw", **raw)
    (tmp_path / "cells.spice").write_text("* cells\n" + macro)


def run(tmp_path, temp=TEMP):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP=str(temp))
    return subprocess.run(["python3", POST], env=env, capture_output=True, text=True)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines()
                                     if " = " in line)}


def failed(res):
    return res.returncode != 0 and " = " not in res.stdout


def test_known_case(tmp_path):
    print("post script on a tank of Q 11.05, four times 4kT/Rp and 0.5 V at 1.2 GHz")
    write_all(tmp_path)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert abs(fig["pn_1mhz_dbc"] - HAND_DBC) < 0.05
    assert abs(fig["noise_factor"] - 4.0) < 1e-3
    assert abs(fig["in_pa_rthz"] - math.sqrt(4 * THERMAL) * 1e12) < 1e-3
    assert abs(fig["q_tank"] - Q) < 0.01
    assert abs(fig["rp_ohm"] - RP) < 0.01
    assert abs(fig["amp_mv"] - 500.0) < 0.5
    assert abs(fig["fout_mhz"] - 1200.0) < 0.1
    assert abs(fig["f_tank_mhz"] - 1250.0) < 0.01
    assert abs(fig["share_core_pct"] - 60.0) < 1e-3
    assert abs(fig["share_coil_pct"] - 30.0) < 1e-3
    assert abs(fig["share_bank_pct"] - 5.0) < 1e-3
    assert abs(fig["share_buf_pct"] - 4.0) < 1e-3
    assert "estimate" in res.stdout
    listing = (tmp_path / "noise_devices.txt").read_text().splitlines()
    assert "n.x1.xmacro.xcore.x0.nsg13_lv_nmos" in listing[1]
    assert len(listing) == 1 + len(SHARES)


def test_factor_of_two_in_amplitude_and_noise(tmp_path):
    write_all(tmp_path)
    base = figures(run(tmp_path).stdout)["pn_1mhz_dbc"]
    write_wave(tmp_path / "noise_wave.txt", amp=2 * AMP)
    assert abs(figures(run(tmp_path).stdout)["pn_1mhz_dbc"] - (base - 6.02)) < 0.02
    write_wave(tmp_path / "noise_wave.txt")
    write_raw(tmp_path / "noise.raw", cols=raw_columns(factor=8.0))
    assert abs(figures(run(tmp_path).stdout)["pn_1mhz_dbc"] - (base + 3.01)) < 0.02


def test_missing_files_fail(tmp_path):
    for name in ("noise_wave.txt", "noise_tank.txt", "noise.raw", "cells.spice"):
        write_all(tmp_path)
        (tmp_path / name).unlink()
        assert failed(run(tmp_path)), name


def test_missing_temperature_fails(tmp_path):
    write_all(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_TEMP", None)
    res = subprocess.run(["python3", POST], env=env, capture_output=True, text=True)
    assert failed(res)


def test_garbled_raw_fails(tmp_path):
    write_all(tmp_path, garble=True)
    assert failed(run(tmp_path))


def test_truncated_raw_fails(tmp_path):
    write_all(tmp_path, cut=3)
    assert failed(run(tmp_path))


def test_wrong_plot_fails(tmp_path):
    write_all(tmp_path, plotname="AC Analysis")
    assert failed(run(tmp_path))


def test_raw_without_sqrnoise_fails(tmp_path):
    cols = [(n, k.replace("^2", ""), v) for n, k, v in raw_columns()]
    write_all(tmp_path, cols=cols)
    assert failed(run(tmp_path))


def test_negative_generator_fails(tmp_path):
    generators = dict(GENERATORS)
    generators["n.x1.xmacro.xcore.x0.nsg13_lv_nmos"] = {"idid": 1.1, "rgate": -0.1}
    write_all(tmp_path, cols=raw_columns(generators=generators))
    res = run(tmp_path)
    assert failed(res)
    assert "negative" in res.stderr


def test_silent_coil_resistor_fails(tmp_path):
    shares = dict(SHARES)
    shares["r.x1.xcoil.r2"] = 0.0
    shares["n.x1.xmacro.xcore.x2.nsg13_lv_nmos"] = 0.45
    write_all(tmp_path, cols=raw_columns(shares=shares))
    res = run(tmp_path)
    assert failed(res)
    assert "r.x1.xcoil.r2" in res.stderr


def test_silent_kit_resistor_fails(tmp_path):
    for device in ("n.x1.xmacro.xbank.x1.nr1", "n.x1.xmacro.xbuf.xra.nr1"):
        shares = dict(SHARES)
        shares["n.x1.xmacro.xcore.x2.nsg13_lv_nmos"] += shares[device]
        shares[device] = 0.0
        write_all(tmp_path, cols=raw_columns(shares=shares))
        assert failed(run(tmp_path)), device


def test_missing_resistors_fail(tmp_path):
    for device in ("r.x1.xcoil.r2", "n.x1.xmacro.xbank.x1.nr1", "n.x1.xmacro.xbuf.xra.nr1"):
        shares = dict(SHARES)
        shares["n.x1.xmacro.xcore.x2.nsg13_lv_nmos"] += shares.pop(device)
        write_all(tmp_path, cols=raw_columns(shares=shares))
        assert failed(run(tmp_path)), device


def test_devices_not_adding_up_fail(tmp_path):
    shares = dict(SHARES)
    shares["n.x1.xmacro.xcore.x2.nsg13_lv_nmos"] = 0.20
    write_all(tmp_path, cols=raw_columns(shares=shares))
    assert failed(run(tmp_path))


def test_short_transient_fails(tmp_path):
    write_all(tmp_path)
    write_wave(tmp_path / "noise_wave.txt", t_stop=60e-9)
    assert failed(run(tmp_path))


def test_no_oscillation_fails(tmp_path):
    write_all(tmp_path)
    write_wave(tmp_path / "noise_wave.txt", amp=0.0)
    assert failed(run(tmp_path))


def test_carrier_outside_noise_sweep_fails(tmp_path):
    write_all(tmp_path)
    write_wave(tmp_path / "noise_wave.txt", f=1.35e9)
    assert failed(run(tmp_path))


def test_tank_without_resonance_fails(tmp_path):
    write_all(tmp_path)
    write_tank(tmp_path / "noise_tank.txt", f_tank=1.5e9)
    assert failed(run(tmp_path))


def test_extracted_macro_by_its_nets(tmp_path):
    print("post script on an extracted macro: blocks from the nets its numbered devices touch")
    shares = {"n.x1.xmacro.x0.nsg13_lv_nmos": 0.60, "r.x1.xcoil.r1": 0.15, "r.x1.xcoil.r2": 0.15,
              "n.x1.xmacro.x72.nr1": 0.05, "n.x1.xmacro.x117.nr1": 0.04,
              "n.x1.xmacro.x9.nsg13_lv_pmos": 0.01}
    generators = {"n.x1.xmacro.x0.nsg13_lv_nmos": {"idid": 1.0},
                  "r.x1.xcoil.r1": {"thermal": 1.0}, "r.x1.xcoil.r2": {"thermal": 1.0},
                  "n.x1.xmacro.x72.nr1": {"body thermal noise": 1.0},
                  "n.x1.xmacro.x117.nr1": {"body thermal noise": 1.0},
                  "n.x1.xmacro.x9.nsg13_lv_pmos": {"idid": 1.0}}
    write_all(tmp_path, macro=EXTRACTED_MACRO,
              cols=raw_columns(shares=shares, generators=generators))
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert abs(fig["share_core_pct"] - 60.0) < 1e-3
    assert abs(fig["share_bank_pct"] - 5.0) < 1e-3
    assert abs(fig["share_buf_pct"] - 4.0) < 1e-3
    assert abs(fig["share_macro_pct"] - 1.0) < 1e-3


def test_schematic_macro_in_the_netlist_keeps_the_names(tmp_path):
    # the schematic's instances are named after their blocks, whatever the netlist holds
    write_all(tmp_path, macro=SCHEMATIC_MACRO)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert abs(figures(res.stdout)["share_core_pct"] - 60.0) < 1e-3


def test_extracted_names_without_their_netlist_fail(tmp_path):
    # numbered devices with no macro to place them: no bank resistor is found, so it fails
    shares = {"n.x1.xmacro.x0.nsg13_lv_nmos": 0.70, "r.x1.xcoil.r1": 0.10, "r.x1.xcoil.r2": 0.10,
              "n.x1.xmacro.x72.nr1": 0.05, "n.x1.xmacro.x117.nr1": 0.05}
    generators = {name: {"thermal": 1.0} for name in shares}
    write_all(tmp_path, macro=".subckt other a b\nR1 a b 1k\n.ends other\n",
              cols=raw_columns(shares=shares, generators=generators))
    res = run(tmp_path)
    assert failed(res)
    assert "no kit resistor of the bank" in res.stderr
