"""Tests of ophlo.loop (Tian's probe and phase margin), and of the probe in ngspice on a loop of
ideal elements with an analytic phase margin (tests/cases/tian_known.sp)."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from ophlo import loop

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# The two-pole loop of tests/cases/tian_known.sp, by hand arithmetic.
A0 = 1e-3 * 100e3 * 1e-3 * (2e3 * 100e3 / 102e3)
WP1 = 1 / (100e3 * 5e-12)
WP2 = 1 / ((2e3 * 100e3 / 102e3) * 1.5e-12)


def analytic(a0=A0):
    f = np.logspace(3, 10, 701)
    s = 2j * np.pi * f
    return f, a0 / ((1 + s / WP1) * (1 + s / WP2))


def analytic_pm(a0=A0):
    bq = 1 / WP1 ** 2 + 1 / WP2 ** 2
    aq = 1 / (WP1 ** 2 * WP2 ** 2)
    wc = math.sqrt((-bq + math.sqrt(bq ** 2 - 4 * aq * (1 - a0 ** 2))) / (2 * aq))
    return 180 - math.degrees(math.atan(wc / WP1) + math.atan(wc / WP2)), wc / (2 * math.pi)


def test_margins_known_two_pole():
    f, t = analytic()
    m = loop.margins(f, t)
    pm, fc = analytic_pm()
    assert pm == pytest.approx(49.361, abs=0.01)
    assert m["phase_margin_deg"] == pytest.approx(pm, abs=0.05)
    assert m["ugf_mhz"] == pytest.approx(fc * 1e-6, rel=1e-3)
    assert m["dc_gain_db"] == pytest.approx(20 * math.log10(A0), abs=0.01)


def test_margins_tell_double_gain():
    f, t = analytic(2 * A0)
    pm2, _ = analytic_pm(2 * A0)
    m = loop.margins(f, t)
    assert m["phase_margin_deg"] == pytest.approx(pm2, abs=0.05)
    assert m["phase_margin_deg"] < 40  # well below the nominal 49.4


def test_reversed_loop_fails():
    f, t = analytic()
    with pytest.raises(loop.LoopError):
        loop.margins(f, -t)


def test_no_crossing_fails():
    f, t = analytic()
    with pytest.raises(loop.LoopError):
        loop.margins(f, t * 1e-3)
    with pytest.raises(loop.LoopError):
        loop.margins(f[:5], t[:5])


def test_garbled_input_fails():
    f, t = analytic()
    with pytest.raises(loop.LoopError):
        loop.margins(f[::-1], t)
    t = t.copy()
    t[3] = np.nan
    with pytest.raises(loop.LoopError):
        loop.margins(f, t)
    with pytest.raises(loop.LoopError):
        loop.tian_gain([1, 2], [0], [0, 0], [0, 0])


def test_tian_unloaded_break_gives_t():
    # An unloaded break (ideal driver at D, no load at G): run A gives v(D) = T/(1+T) and no
    # probe current; run B's current goes into the driver: v(D) = 0, i(Vx) = 0.
    for t in (100.0, 3.0 - 4.0j, -0.5 + 2.0j):
        va = t / (1 + t)
        got = loop.tian_gain([va], [0.0], [0.0], [0.0])
        assert got[0] == pytest.approx(t)


def test_probe_in_ngspice_on_known_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is required by this test"
    shutil.copy(os.path.join(HERE, "cases", "tian_known.sp"), tmp_path)
    subprocess.run([ngspice, "-b", "tian_known.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    post = os.path.join(ROOT, "benches", "loop_post.py")
    out = subprocess.run(["python3", post], cwd=tmp_path, check=True, capture_output=True,
                         text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path))).stdout
    figs = dict(line.split(" = ") for line in out.strip().splitlines())
    pm, fc = analytic_pm()
    assert float(figs["phase_margin_deg"]) == pytest.approx(pm, abs=0.1)
    assert float(figs["ugf_mhz"]) == pytest.approx(fc * 1e-6, rel=2e-3)
    assert float(figs["dc_gain_db"]) == pytest.approx(20 * math.log10(A0), abs=0.05)
