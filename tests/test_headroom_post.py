"""benches/headroom_post.py on a made-up cycle with known headroom."""

import numpy as np
import pytest

import importlib.util
import os

from ophlo.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "headroom_post", os.path.join(ROOT, "benches", "headroom_post.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

F = 1.2e9


def cycles(gds=1.5e-3, m1_vdss=0.2):
    t = np.linspace(0, 200e-9, 400001)
    w = 2 * np.pi * F * t
    vd = 0.6 * np.sin(w)
    tp, tn = 0.9 + vd / 2, 0.9 - vd / 2
    # TAIL rises by 80 mV at each peak of the swing (twice a cycle)
    tail = 0.35 + 0.08 * np.sin(w) ** 2
    tail_i = 2.3e-3 + gds * (tail - 0.35)
    # M1 (drain TP, gate TN) carries the tail current while TN is above TP
    m1_i = np.where(tn > tp, tail_i, 0.0)
    n = t.size
    return {
        "scale": t, "v(x1.tp)": tp, "v(x1.tn)": tn, "v(x1.xmacro.tail)": tail,
        "v(x1.vct)": np.full(n, 0.9), "v(x1.xmacro.nb)": np.full(n, 0.55),
        f"{post.TAIL}[vdss]": np.full(n, 0.2), f"{post.TAIL}[ids]": tail_i,
        f"{post.M1}[vdss]": np.full(n, m1_vdss), f"{post.M1}[ids]": m1_i,
        f"{post.M1}[vth]": np.full(n, 0.5),
    }


def test_known_cycle():
    fig = post.figures(cycles())
    assert fig["amp_mv"] == pytest.approx(600, abs=1)
    assert fig["tail_vds_min_v"] == pytest.approx(0.35, abs=1e-3)
    assert fig["tail_vds_max_v"] == pytest.approx(0.43, abs=1e-3)
    assert fig["tail_margin_min_v"] == pytest.approx(0.15, abs=1e-3)
    assert fig["tail_gds_ms"] == pytest.approx(1.5, rel=1e-3)
    assert fig["m1_on_pct"] == pytest.approx(50, abs=0.5)
    # M1's Vds = 0.55 + 0.3 sin - 0.08 sin^2 falls under 0.2 V where sin < -0.9 or so
    assert 0 < fig["m1_triode_pct"] < 20
    assert fig["m1_margin_min_v"] == pytest.approx(0.9 - 0.3 - 0.43 - 0.2, abs=2e-3)


def test_no_triode_with_a_low_vdsat():
    fig = post.figures(cycles(m1_vdss=0.1))
    assert fig["m1_triode_pct"] == 0
    assert fig["m1_margin_min_v"] > 0


def test_gds_sign_and_size():
    assert post.figures(cycles(gds=3e-3))["tail_gds_ms"] == pytest.approx(3.0, rel=1e-3)


def test_short_run_fails():
    data = {k: v[:1000] for k, v in cycles().items()}
    with pytest.raises(MeasureError):
        post.figures(data)
