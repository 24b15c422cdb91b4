"""Figures of the ripple bench from its saved waveforms."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import measure, spur, wave  # noqa: E402

F_RIPPLE = 10e6
T_FROM = 300e-9  # 100 ns after the ripple starts, once its start has died away
PERIODS = 8


def figures(t, vd, vct, nb, tail):
    """The bench's figures from the differential tank voltage, VCT, the tail's gate (NB) and
    the pair's source (TAIL)."""
    lower, upper = spur.sidebands(t, vd, F_RIPPLE, T_FROM, PERIODS)
    m, dev, amp, f0 = spur.am_fm(t, vd, F_RIPPLE, T_FROM, PERIODS)
    t_to = T_FROM + PERIODS / F_RIPPLE
    sel = (t >= T_FROM) & (t <= t_to)
    _, vct_tone = spur.tone(t[sel], vct[sel], F_RIPPLE)
    _, nb_tone = spur.tone(t[sel], nb[sel], F_RIPPLE)
    _, tail_tone = spur.tone(t[sel], tail[sel], F_RIPPLE)
    return {
        "spur_dbc": max(lower, upper),
        "lower_dbc": lower,
        "upper_dbc": upper,
        "am_dbc": spur.dbc(m / 2),
        "fm_dbc": spur.dbc(dev / (2 * F_RIPPLE)),
        "vct_ripple_mv": vct_tone * 1e3,
        "nb_ripple_mv": nb_tone * 1e3,
        "tail_ripple_mv": tail_tone * 1e3,
        "amp_mv": amp * 1e3,
        "fout_mhz": f0 * 1e-6,
        "am_pct": m * 100,
        "dev_khz": dev * 1e-3,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    names = ["vd", "v(x1.vct)", "v(x1.xmacro.nb)", "v(x1.xmacro.tail)"]
    data = wave.read_wrdata(os.path.join(run_dir, "ripple_wave.txt"), names)
    t, vd, vct, nb, tail = (np.asarray(data[n]) for n in ["scale"] + names)
    for name, value in figures(t, vd, vct, nb, tail).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, measure.MeasureError, KeyError, ValueError, OSError) as err:
        print(f"ripple_post: {err}", file=sys.stderr)
        sys.exit(1)
