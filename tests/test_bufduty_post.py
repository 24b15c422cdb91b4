"""benches/bufduty_post.py on written CLK waveforms with known duty, and on broken ones."""

import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "bufduty_post.py")
VDD = 1.14


def write_wave(path, duty=0.45, f=1.2e9, low=0.0, high=VDD, t_stop=60.2e-9, start=20e-9,
               garble=False):
    t = np.linspace(0, t_stop, 120401)
    clk = np.where(((t * f) % 1.0) < duty, high, low)
    clk = np.where(t < start, high, clk)
    en = np.where(t > 2e-9, VDD, 0.0)
    lines = [" time v(clk) v(en)"]
    lines += [f" {a:.12e} {b:.9e} {c:.9e}" for a, b, c in zip(t, clk, en)]
    if garble:
        lines[5000] = " 1.0e-9 x 1.0"
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run(["python3", POST], env=env, capture_output=True, text=True)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines())}


def test_known_duty_both_ways(tmp_path):
    # a duty under and over 50 %, so a swapped edge shows as 100 - duty
    for duty in (0.42, 0.57):
        write_wave(tmp_path / "bufduty_wave.txt", duty=duty)
        res = run(tmp_path)
        assert res.returncode == 0, res.stderr
        fig = figures(res.stdout)
        assert abs(fig["duty_pct"] - 100 * duty) < 0.2
        assert abs(fig["swing_pct"] - 100.0) < 0.2


def test_known_swing(tmp_path):
    write_wave(tmp_path / "bufduty_wave.txt", low=0.1, high=1.0)
    fig = figures(run(tmp_path).stdout)
    assert abs(fig["swing_pct"] - 100 * 0.9 / VDD) < 0.2


def test_missing_file_fails(tmp_path):
    res = run(tmp_path)
    assert res.returncode != 0
    assert res.stdout == ""


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path / "bufduty_wave.txt", garble=True)
    res = run(tmp_path)
    assert res.returncode != 0
    assert res.stdout == ""


def test_short_run_fails(tmp_path):
    write_wave(tmp_path / "bufduty_wave.txt", t_stop=40e-9)
    assert run(tmp_path).returncode != 0


def test_clk_that_starts_too_late_fails(tmp_path):
    # fewer than 30 whole cycles in the last 30 ns
    write_wave(tmp_path / "bufduty_wave.txt", start=40e-9)
    assert run(tmp_path).returncode != 0
