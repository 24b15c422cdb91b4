"""Model spur against the transistors' under the same ripple (make spurcheck)."""

import glob
import os
import sys

from headroom_table import read_figures
from window_table import commit

MODEL = ["code", "fine_code", "spur_dbc", "lower_dbc", "upper_dbc", "am_dbc", "fm_dbc", "amp_model_mv",
         "f_model_mhz"]
RIPPLE = ["spur_dbc", "lower_dbc", "upper_dbc", "am_dbc", "fm_dbc", "amp_mv", "fout_mhz"]
AGREE_DB = 2.0
FINE_BITS = 5


def ripple_log(folder, corner):
    """The ripple bench's post log of the one run at this corner, which signoff names after the
    corner and the --at values."""
    runs = os.path.join(folder, "ripple", "spec", "ripple")
    found = sorted(glob.glob(os.path.join(runs, f"{corner}_tb*"))
                   + glob.glob(os.path.join(runs, corner)))
    if len(found) != 1:
        raise SystemExit(f"{len(found)} ripple runs at {corner} under {runs}, not one")
    return os.path.join(found[0], "post.log")


def model_codes(folder, corner):
    """The coarse and fine code of the model bench's run."""
    model = read_figures(os.path.join(folder, "model", "spec", "model", corner, "command.log"),
                         ["code", "fine_code"])
    return int(model["code"]), int(model["fine_code"])


def at_arguments(folder, corner):
    """signoff sim's --at arguments that run the ripple bench at the model bench's codes."""
    code, fine = model_codes(folder, corner)
    bits = [f"tb{b}={(code >> b) & 1}" for b in range(4)]
    bits += [f"tf{b}={(fine >> b) & 1}" for b in range(FINE_BITS)]
    return " ".join(f"--at {bit}" for bit in bits)


def main(folder, corner):
    model = read_figures(os.path.join(folder, "model", "spec", "model", corner, "command.log"),
                         MODEL)
    ripple = read_figures(ripple_log(folder, corner), RIPPLE)
    print(f"spurcheck at {corner}, commit {commit()}: model bench against the ripple bench, "
          f"both at code {model['code']:.0f}, fine code {model['fine_code']:.0f}")
    print(f"{'figure':<12}{'model':>10}{'transistors':>14}{'difference':>12}")
    for name in ("spur_dbc", "lower_dbc", "upper_dbc", "am_dbc", "fm_dbc"):
        print(f"{name:<12}{model[name]:>10.2f}{ripple[name]:>14.2f}"
              f"{model[name] - ripple[name]:>12.2f}")
    print(f"{'amp_mv':<12}{model['amp_model_mv']:>10.1f}{ripple['amp_mv']:>14.1f}")
    difference = model["spur_dbc"] - ripple["spur_dbc"]
    verdict = "within" if abs(difference) <= AGREE_DB else "outside"
    print(f"the model's spur lies {verdict} {AGREE_DB:g} dB of the transistors' "
          f"({difference:+.2f} dB)")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--at":
        print(at_arguments(sys.argv[2], sys.argv[3]))
    elif len(sys.argv) == 3:
        main(sys.argv[1], sys.argv[2])
    else:
        raise SystemExit("usage: spurcheck.py [--at] BUILD_FOLDER CORNER")
