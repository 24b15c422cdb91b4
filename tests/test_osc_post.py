"""benches/osc_post.py on a written waveform with known figures, and on broken ones."""

import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "osc_post.py")
VDD = 1.2


def write_wave(path, f=1.2e9, amp=0.35, tau=8e-9, duty=0.45, idd=3.1e-3, t_stop=300e-9,
               drop=None, tail_dip=0.1, tail_vdss=0.2):
    t = np.linspace(0, t_stop, 360001)
    en = np.clip((t - 20e-9) / 50e-12, 0, 1) * VDD
    env = np.where(t > 20e-9, amp * (1 - np.exp(-(t - 20e-9) / tau)), 0.0)
    vd = env * np.sin(2 * np.pi * f * t)
    clk = np.where(((t * f) % 1.0) < duty, VDD, 0.0)
    cols = {"v(en)": en, "v(x1.tp)": 0.9 + vd / 2, "v(x1.tn)": 0.9 - vd / 2, "v(clk)": clk,
            "i(vdd)": -idd * np.ones_like(t), "v(x1.vct)": 0.9 * np.ones_like(t),
            # TAIL dips twice a cycle from 0.4 V by tail_dip, over a fixed saturation voltage
            "v(tail_r)": 0.4 - tail_dip * np.sin(2 * np.pi * f * t) ** 2,
            "@n.xtail_r.nsg13_lv_nmos[vdss]": tail_vdss * np.ones_like(t)}
    if drop:
        del cols[drop]
    names = list(cols)
    data = np.column_stack([t] + [cols[n] for n in names])
    header = " time " + " ".join(names)
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")


def run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run(["python3", POST], env=env, capture_output=True, text=True)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines())}


def test_known_waveform(tmp_path):
    write_wave(tmp_path / "osc_wave.txt")
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert abs(fig["fout_mhz"] - 1200.0) < 0.1
    assert abs(fig["amp_mv"] - 350.0) < 2.0
    assert abs(fig["t90_ns"] - 8.0 * np.log(10)) < 1.0
    assert abs(fig["duty_pct"] - 45.0) < 0.3
    assert abs(fig["swing_pct"] - 100.0) < 0.2
    assert abs(fig["idd_ma"] - 3.1) < 1e-3
    assert abs(fig["tail_margin_mv"] - 100.0) < 0.5


def test_tail_leaving_saturation_reads_negative(tmp_path):
    write_wave(tmp_path / "osc_wave.txt", tail_dip=0.25, tail_vdss=0.2)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert abs(figures(res.stdout)["tail_margin_mv"] + 50.0) < 0.5


def test_missing_tail_replica_fails(tmp_path):
    write_wave(tmp_path / "osc_wave.txt", drop="@n.xtail_r.nsg13_lv_nmos[vdss]")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_missing_vector_fails(tmp_path):
    write_wave(tmp_path / "osc_wave.txt", drop="v(clk)")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_missing_file_fails(tmp_path):
    res = run(tmp_path)
    assert res.returncode != 0
    assert res.stdout == ""


def test_short_run_fails(tmp_path):
    write_wave(tmp_path / "osc_wave.txt", t_stop=200e-9)
    assert run(tmp_path).returncode != 0


def test_no_oscillation_fails(tmp_path):
    write_wave(tmp_path / "osc_wave.txt", amp=0.0)
    assert run(tmp_path).returncode != 0
