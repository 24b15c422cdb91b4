"""Figures of the bufduty bench from its saved waveform."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import measure, wave  # noqa: E402

T_STOP = 60e-9
WINDOW = 30e-9
MIN_CYCLES = 30


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = wave.read_wrdata(os.path.join(run_dir, "bufduty_wave.txt"), ["v(clk)"])
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * T_STOP:
        raise measure.MeasureError(f"transient ended at {t[-1]:.3g} s, before {T_STOP} s")
    duty, swing = measure.duty_and_swing(t, data["v(clk)"], vdd, t[-1] - WINDOW, t[-1],
                                         min_cycles=MIN_CYCLES)
    print(f"duty_pct = {duty:.3f}")
    print(f"swing_pct = {swing:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, measure.MeasureError, KeyError, ValueError) as err:
        print(f"bufduty_post: {err}", file=sys.stderr)
        sys.exit(1)
