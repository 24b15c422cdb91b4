"""Tests of the Verilog-A model on known answers"""

import math
import os
import subprocess

import numpy as np
import pytest

from ophlo import measure, spur, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "ophlo_osc.osdi")

# a parallel tank: its loss all in gp, the core 8x critical
BASE = {"c0": 3e-12, "c2": 0.0, "kct": 0.0, "kdd": 0.0, "gp": 2.5e-3, "l": 5.76e-9, "rs": 0.0,
        "tc1": 0.0, "imax": 1.2e-3, "gm": 20e-3, "imax_dd": 0.0, "imax_ct": 0.0, "gm_dd": 0.0,
        "gm_ct": 0.0, "vdd0": 1.2, "vct0": 0.9, "h0": 0.0, "fz": 1e6, "fp": 1e6,
        "it_h0": 0.0, "it_fz": 1e6, "it_fp": 1e6, "kaf": 0.0, "a0": 0.6}


def run_model(tmp_path, vdd=1.2, ripple=None, stop=150e-9, temp=27, **params):
    """Frequency, amplitude and waveform of the model alone from the bench's kick."""
    p = dict(BASE, **params)
    card = " ".join(f"{k}={v:.9g}" for k, v in p.items())
    source = f"Vdd vdd 0 dc {vdd}"
    if ripple:
        source += f" sin({vdd} {ripple[0]} {ripple[1]} 20n)"
    deck = "\n".join([
        "* model test",
        f".temp {temp}",
        source,
        "N1 tp tn vdd osc",
        f".model osc ophlo_osc {card}",
        "Rref tn 0 1g",
        "Ikick tp tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)",
        ".option method=gear reltol=1e-4" + (" trtol=1e6" if ripple else ""),
        ".control",
        f"pre_osdi {OSDI}",
        f"tran 2p {stop * 1e9:g}n 0 2p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "let vd = v(tp) - v(tn)",
        "wrdata wave.txt vd",
        ".endc", ".end", ""])
    (tmp_path / "model.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    data = wave.read_wrdata(str(tmp_path / "wave.txt"), ["vd"])
    t, vd = np.asarray(data["scale"]), np.asarray(data["vd"])
    return measure.frequency(t, vd, 0.0, t_from=40e-9), measure.final_amplitude(t, vd, 20e-9), t, vd


@pytest.fixture(autouse=True)
def need_model():
    if not os.path.isfile(OSDI):
        pytest.fail("build/model/ophlo_osc.osdi is missing: run make model")


def test_frequency_of_parallel_tank(tmp_path):
    f, _, _, _ = run_model(tmp_path)
    f_lc = 1 / (2 * math.pi * math.sqrt(5.76e-9 * 3e-12))
    assert f == pytest.approx(f_lc, rel=2e-3)


def test_amplitude_follows_current_limit(tmp_path):
    # current-limited: V = (4/pi) Imax / G, with the loss all in gp
    _, a1, _, _ = run_model(tmp_path)
    _, a2, _, _ = run_model(tmp_path, imax=0.6e-3)
    assert a1 == pytest.approx(4 / math.pi * 1.2e-3 / 2.5e-3, rel=0.05)
    assert a2 == pytest.approx(a1 / 2, rel=0.05)


def test_coil_loss_and_its_temperature(tmp_path):
    # series R of 4.34 ohm is Rp = (wL)^2 / R = 434 ohm; tc1 doubles R at 27 + 1/tc1
    _, a27, _, _ = run_model(tmp_path, rs=4.343, gp=0.0)
    _, a_hot, _, _ = run_model(tmp_path, rs=4.343, gp=0.0, tc1=1 / 60, temp=87)
    assert a27 == pytest.approx(4 / math.pi * 1.2e-3 * 434, rel=0.06)
    assert a_hot == pytest.approx(a27 / 2, rel=0.06)


@pytest.mark.parametrize("sign", [1, -1])
def test_centre_tap_moves_capacitance(tmp_path, sign):
    # VDD 0.1 V above vdd0 with h0 = 0.1 puts VCT 10 mV up; kct = 1 /V raises C by 1 %
    f0, _, _, _ = run_model(tmp_path, vdd=1.3, h0=0.1)
    f1, _, _, _ = run_model(tmp_path, vdd=1.3, h0=0.1, kct=sign * 1.0)
    assert (f1 - f0) / f0 == pytest.approx(-sign * 0.005, rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_moves_capacitance(tmp_path, sign):
    f0, _, _, _ = run_model(tmp_path, vdd=1.3)
    f1, _, _, _ = run_model(tmp_path, vdd=1.3, kdd=sign * 0.1)
    assert (f1 - f0) / f0 == pytest.approx(-sign * 0.005, rel=0.05)


def test_zero_sets_ripple_at_high_frequency(tmp_path):
    # h0 (1 + s/wz)/(1 + s/wp) with fz = 1 MHz, fp = 1 GHz is ~10 h0 at 10 MHz: the frequency
    # deviation under ripple follows kct x |H|
    args = dict(kct=1.0, fp=1e9, stop=920e-9)
    _, _, t, vd = run_model(tmp_path, ripple=(0.02, 1e7), h0=0.01, fz=1e6, **args)
    _, dev, _, f_mean = spur.am_fm(t, vd, 1e7, 100e-9, 8)
    h = abs(0.01 * (1 + 1j * 10) / (1 + 1j * 0.01))
    assert dev == pytest.approx(f_mean * 0.5 * 1.0 * h * 0.02, rel=0.1)


def envelope_against_slope(t, vd):
    """Correlation of the envelope with the ripple's slope, cos(2 pi 10 MHz (t - 20 ns))."""
    times, peaks = spur.half_cycle_peaks(t, vd, 100e-9, 900e-9)
    slope = np.cos(2 * np.pi * 1e7 * (times - 20e-9))
    return float(np.corrcoef(peaks, slope)[0, 1])


def test_tail_path_adds_nothing_at_dc(tmp_path):
    # the DC slopes hold the tail's DC part: a 100 mV higher supply leaves the amplitude as is
    _, a0, _, _ = run_model(tmp_path, vdd=1.3)
    _, a1, _, _ = run_model(tmp_path, vdd=1.3, it_h0=0.5, it_fz=1e6, it_fp=1e9)
    assert a1 == pytest.approx(a0, rel=1e-3)


def test_tail_path_modulates_the_amplitude_at_10mhz(tmp_path):
    # 0.1 (1 + s/wz)/(1 + s/wp) less its DC 0.1, fz = 1 MHz, fp = 1 GHz: |H - 0.1| = 1.0 /V at
    # 10 MHz, so 20 mV moves the current limit, and the current-limited amplitude, by 2 %
    args = dict(ripple=(0.02, 1e7), stop=920e-9, it_fz=1e6, it_fp=1e9)
    _, _, t, vd = run_model(tmp_path, it_h0=0.1, **args)
    m, _, _, _ = spur.am_fm(t, vd, 1e7, 100e-9, 8)
    s = 1j * 1e7 / 1e6
    excess = abs(0.1 * (1 + s) / (1 + s / 1e3) - 0.1)
    assert m == pytest.approx(excess * 0.02, rel=0.15)
    # the excess leads the supply by about 90 degrees: the envelope follows d(vdd)/dt
    assert envelope_against_slope(t, vd) > 0.9
    _, _, t, vd = run_model(tmp_path, it_h0=-0.1, **args)
    m_neg, _, _, _ = spur.am_fm(t, vd, 1e7, 100e-9, 8)
    assert m_neg == pytest.approx(m, rel=0.1)
    assert envelope_against_slope(t, vd) < -0.9
    _, _, t, vd = run_model(tmp_path, it_h0=0.0, **args)
    m_none, _, _, _ = spur.am_fm(t, vd, 1e7, 100e-9, 8)
    assert m_none < 0.1 * m


def test_amplitude_moves_the_capacitance(tmp_path):
    # current-limited at (4/pi) 1.2 mA / 2.5 mS = 611 mV; kaf = 0.1 with a0 at 10 % under it
    # adds 1 % to C, so f falls 0.5 %; the stored energy's amplitude carries the harmonics and
    # lies 1.4 % over the peak, so a0 at the peak still moves f by -0.07 %
    f0, a_plain, _, _ = run_model(tmp_path)
    f1, _, _, _ = run_model(tmp_path, kaf=0.1, a0=a_plain / 1.1)
    assert (f1 - f0) / f0 == pytest.approx(-0.005, rel=0.2)
    f2, _, _, _ = run_model(tmp_path, kaf=0.1, a0=a_plain)
    assert -1e-3 < (f2 - f0) / f0 < -3e-4
    f3, _, _, _ = run_model(tmp_path, kaf=-0.1, a0=a_plain / 1.1)
    assert (f3 - f0) / f0 == pytest.approx(0.005, rel=0.2)


def test_amplitude_turns_am_into_fm(tmp_path):
    # the tail path's 2 % AM at 10 MHz (as above) with kaf = 0.5: C moves 1 %, f 0.5 % x 2 %
    args = dict(ripple=(0.02, 1e7), stop=920e-9, it_h0=0.1, it_fz=1e6, it_fp=1e9)
    _, a_plain, _, _ = run_model(tmp_path)
    _, _, t, vd = run_model(tmp_path, kaf=0.5, a0=a_plain, **args)
    m, dev, _, f_mean = spur.am_fm(t, vd, 1e7, 100e-9, 8)
    assert dev == pytest.approx(f_mean * 0.5 * 0.5 * m, rel=0.15)
    _, _, t, vd = run_model(tmp_path, kaf=0.0, a0=a_plain, **args)
    _, dev_none, _, _ = spur.am_fm(t, vd, 1e7, 100e-9, 8)
    assert dev_none < 0.2 * dev
