"""Figures of the headroom bench: the tail device and pair device M1 over the last whole cycle."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import measure, wave  # noqa: E402

T_STOP = 200e-9
PHASES = 12  # table points over the cycle
TAIL = "@n.x1.xmacro.xtail.xmt.nsg13_lv_nmos"
M1 = "@n.x1.xmacro.xcore.xm1.nsg13_lv_nmos"
NAMES = ["v(x1.tp)", "v(x1.tn)", "v(x1.xmacro.tail)", "v(x1.vct)", "v(x1.xmacro.nb)", f"{TAIL}[vdss]",
         f"{TAIL}[ids]", f"{M1}[vdss]", f"{M1}[ids]", f"{M1}[vth]"]


def last_cycle(t, vd):
    """Sample indices of the last whole cycle, between two rising zero crossings of vd."""
    rises = measure.crossings(t, vd, 0.0, "rise")
    if rises.size < 2:
        raise measure.MeasureError("fewer than two rising zero crossings")
    a, b = np.searchsorted(t, rises[-2:])
    return int(a), int(b)


def figures(data):
    """Summary and phase table of the last cycle. M1 has its drain on TP, its gate on TN and
    its source on TAIL; the tail device has its drain on TAIL."""
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * T_STOP:
        raise measure.MeasureError(f"transient ended at {t[-1]:.3g} s, before {T_STOP} s")
    tp, tn, tail = (np.asarray(data[n]) for n in ("v(x1.tp)", "v(x1.tn)", "v(x1.xmacro.tail)"))
    vd = tp - tn
    a, b = last_cycle(t, vd)
    sl = slice(a, b)
    tail_vdss = np.asarray(data[f"{TAIL}[vdss]"])[sl]
    tail_i = np.asarray(data[f"{TAIL}[ids]"])[sl]
    m1_vds = (tp - tail)[sl]
    m1_vov = (tn - tail)[sl] - np.asarray(data[f"{M1}[vth]"])[sl]
    m1_vdss = np.asarray(data[f"{M1}[vdss]"])[sl]
    m1_i = np.asarray(data[f"{M1}[ids]"])[sl]
    on = m1_i > 0.1 * tail_i.mean()
    if not on.any():
        raise measure.MeasureError("M1 never conducts in the last cycle")
    triode = on & (m1_vds < m1_vdss)
    dt = np.gradient(t[sl])
    # the tail's output conductance over the cycle: slope of its current against its Vds
    gds = np.polyfit(tail[sl], tail_i, 1)[0]
    fig = {
        "amp_mv": 500 * (vd[sl].max() - vd[sl].min()),
        "vct_v": float(np.mean(np.asarray(data["v(x1.vct)"])[sl])),
        "nb_v": float(np.mean(np.asarray(data["v(x1.xmacro.nb)"])[sl])),
        "tail_vds_min_v": float(tail[sl].min()),
        "tail_vds_max_v": float(tail[sl].max()),
        "tail_vdss_max_v": float(tail_vdss.max()),
        "tail_margin_min_v": float(np.min(tail[sl] - tail_vdss)),
        "tail_i_min_ma": 1e3 * float(tail_i.min()),
        "tail_i_max_ma": 1e3 * float(tail_i.max()),
        "tail_i_mean_ma": 1e3 * float(np.sum(tail_i * dt) / np.sum(dt)),
        "tail_gds_ms": 1e3 * gds,
        "m1_on_pct": 100 * float(np.sum(dt[on]) / np.sum(dt)),
        "m1_triode_pct": 100 * float(np.sum(dt[triode]) / np.sum(dt)),
        "m1_margin_min_v": float(np.min((m1_vds - m1_vdss)[on])),
    }
    t0, t1 = t[a], t[b - 1]
    for k in range(PHASES):
        tk = t0 + (t1 - t0) * k / PHASES
        i = a + int(np.searchsorted(t[sl], tk))
        fig[f"ph{k:02d}_vd_v"] = float(vd[i])
        fig[f"ph{k:02d}_tail_vds_v"] = float(tail[i])
        fig[f"ph{k:02d}_tail_vdss_v"] = float(data[f"{TAIL}[vdss]"][i])
        fig[f"ph{k:02d}_tail_ma"] = 1e3 * float(data[f"{TAIL}[ids]"][i])
        fig[f"ph{k:02d}_m1_vds_v"] = float(tp[i] - tail[i])
        fig[f"ph{k:02d}_m1_vdss_v"] = float(data[f"{M1}[vdss]"][i])
        fig[f"ph{k:02d}_m1_vov_v"] = float(tn[i] - tail[i] - data[f"{M1}[vth]"][i])
        fig[f"ph{k:02d}_m1_ma"] = 1e3 * float(data[f"{M1}[ids]"][i])
    return fig


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    data = wave.read_wrdata(os.path.join(run_dir, "headroom_wave.txt"), NAMES)
    data = {k: np.asarray(v) for k, v in data.items()}
    for name, value in figures(data).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, measure.MeasureError, KeyError, ValueError, OSError) as err:
        print(f"headroom_post: {err}", file=sys.stderr)
        sys.exit(1)
