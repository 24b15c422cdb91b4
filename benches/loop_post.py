"""Figures of a Tian-probe deck from its saved probe vectors."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import loop, wave  # noqa: E402

NAMES = ["va_re", "va_im", "ia_re", "ia_im", "vb_re", "vb_im", "ib_re", "ib_im"]


def figures(path):
    data = wave.read_wrdata(path, NAMES)
    c = {k: np.asarray(data[k + "_re"]) + 1j * np.asarray(data[k + "_im"])
         for k in ("va", "ia", "vb", "ib")}
    gain = loop.tian_gain(c["va"], c["ia"], c["vb"], c["ib"])
    return loop.margins(np.asarray(data["scale"]), gain)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(os.path.join(run_dir, "loop_probe.txt")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, loop.LoopError) as err:
        print(f"loop_post: {err}", file=sys.stderr)
        sys.exit(1)
