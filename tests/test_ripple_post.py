"""benches/ripple_post.py on a written waveform with known sidebands, and on broken ones."""

import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "ripple_post.py")
FC = 1.1994e9
FM = 10e6


def write_wave(path, m=0.004, dev=30e3, t_stop=1100e-9, drop=None, garble=False):
    # 0.4 % AM (-54.0 dBc) and 30 kHz FM (-56.5 dBc) in step: the upper sideband holds their
    # sum and the lower their difference (a negative deviation swaps the two)
    t = np.arange(0, t_stop + 4e-12, 8e-12)
    on = t > 200e-9
    ripple = np.where(on, np.sin(2 * np.pi * FM * (t - 200e-9)), 0.0)
    ripple_q = np.where(on, np.cos(2 * np.pi * FM * (t - 200e-9)), 0.0)
    phase = 2 * np.pi * FC * t - (dev / FM) * ripple_q
    vd = 0.6 * (1 + m * ripple) * np.sin(phase)
    cols = {"vd": vd, "v(x1.vct)": 0.9 + 0.5e-3 * ripple, "v(x1.xmacro.nb)": 0.55 + 0.1e-3 * ripple,
            "v(x1.xmacro.tail)": 0.35 + 0.4e-3 * ripple}
    if drop:
        del cols[drop]
    names = list(cols)
    data = np.column_stack([t] + [cols[n] for n in names])
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in data]
    if garble:
        lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(["python3", POST], env=env, capture_output=True, text=True)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines())}


def known(tmp_path, dev):
    write_wave(tmp_path / "ripple_wave.txt", dev=dev)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    am = 20 * np.log10(0.004 / 2)
    fm = 20 * np.log10(30e3 / (2 * FM))
    assert abs(fig["am_dbc"] - am) < 0.2
    assert abs(fig["fm_dbc"] - fm) < 0.2
    big = 20 * np.log10(0.004 / 2 + 30e3 / (2 * FM))
    small = 20 * np.log10(abs(0.004 / 2 - 30e3 / (2 * FM)))
    assert fig["spur_dbc"] == max(fig["lower_dbc"], fig["upper_dbc"])
    assert abs(fig["spur_dbc"] - big) < 0.3
    return fig, big, small


def test_known_waveform(tmp_path):
    fig, big, small = known(tmp_path, 30e3)
    assert abs(fig["upper_dbc"] - big) < 0.3
    assert abs(fig["lower_dbc"] - small) < 1.0
    assert abs(fig["vct_ripple_mv"] - 0.5) < 0.01
    assert abs(fig["nb_ripple_mv"] - 0.1) < 0.01
    assert abs(fig["tail_ripple_mv"] - 0.4) < 0.01
    assert abs(fig["amp_mv"] - 600) < 1


def test_worse_sideband_on_the_lower_side(tmp_path):
    fig, big, small = known(tmp_path, -30e3)
    assert abs(fig["lower_dbc"] - big) < 0.3
    assert abs(fig["upper_dbc"] - small) < 1.0


def test_missing_vector_fails(tmp_path):
    write_wave(tmp_path / "ripple_wave.txt", drop="v(x1.vct)")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_short_run_fails(tmp_path):
    write_wave(tmp_path / "ripple_wave.txt", t_stop=900e-9)
    res = run(tmp_path)
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_garbled_line_fails(tmp_path):
    write_wave(tmp_path / "ripple_wave.txt", garble=True)
    res = run(tmp_path)
    assert res.returncode != 0


def test_missing_file_fails(tmp_path):
    res = run(tmp_path)
    assert res.returncode != 0
