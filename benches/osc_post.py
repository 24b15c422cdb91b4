"""Figures of the osc bench from its saved waveforms."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import measure, wave  # noqa: E402

T_STOP = 300e-9
WINDOW = 150e-9  # the last 150 ns (180 cycles at 1.2 GHz) for frequency, duty, swing, current
AMP_WINDOW = 50e-9  # final amplitude: mean cycle amplitude over the last 50 ns
TAIL_VDSS = "@n.xtail_r.nsg13_lv_nmos[vdss]"  # the bench's replica of the tail device


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(en)", "v(x1.tp)", "v(x1.tn)", "v(clk)", "i(vdd)", "v(tail_r)", TAIL_VDSS]
    data = wave.read_wrdata(os.path.join(run_dir, "osc_wave.txt"), names)
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * T_STOP:
        raise measure.MeasureError(f"transient ended at {t[-1]:.3g} s, before {T_STOP} s")
    vdiff = np.asarray(data["v(x1.tp)"]) - np.asarray(data["v(x1.tn)"])
    clk = np.asarray(data["v(clk)"])
    en_rise = measure.crossings(t, data["v(en)"], vdd / 2, "rise")
    if en_rise.size != 1:
        raise measure.MeasureError(f"EN crosses VDD/2 upwards {en_rise.size} times, not once")
    t90, amp = measure.startup_time(t, vdiff, en_rise[0], AMP_WINDOW)
    t_from = t[-1] - WINDOW
    fout = measure.frequency(t, clk, vdd / 2, t_from=t_from)
    duty, swing = measure.duty_and_swing(t, clk, vdd, t_from, t[-1])
    rises = measure.crossings(t, clk, vdd / 2, "rise")
    rises = rises[rises >= t_from]
    idd = -measure.mean_over_cycles(t, data["i(vdd)"], rises)
    settled = t >= t[-1] - AMP_WINDOW
    margin = measure.least_margin(data["v(tail_r)"], data[TAIL_VDSS], settled)
    print(f"t90_ns = {t90 * 1e9:.4f}")
    print(f"amp_mv = {amp * 1e3:.3f}")
    print(f"fout_mhz = {fout * 1e-6:.4f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"swing_pct = {swing:.3f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"tail_margin_mv = {margin * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, measure.MeasureError, KeyError, ValueError) as err:
        print(f"osc_post: {err}", file=sys.stderr)
        sys.exit(1)
