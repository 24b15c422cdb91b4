"""Model spur against the transistors' under the same ripple (make spurcheck)."""

import os
import sys

from headroom_table import read_figures
from window_table import commit

MODEL = ["code", "spur_dbc", "lower_dbc", "upper_dbc", "am_dbc", "fm_dbc", "amp_model_mv",
         "f_model_mhz"]
RIPPLE = ["spur_dbc", "lower_dbc", "upper_dbc", "am_dbc", "fm_dbc", "amp_mv", "fout_mhz"]
# the ripple bench runs code 8
RIPPLE_CODE = 8
AGREE_DB = 3.0


def main(folder, corner):
    model = read_figures(os.path.join(folder, "model", "spec", "model", corner, "command.log"),
                         MODEL)
    ripple = read_figures(os.path.join(folder, "ripple", "spec", "ripple", corner, "post.log"),
                          RIPPLE)
    print(f"spurcheck at {corner}, commit {commit()}: model bench (code {model['code']:.0f}) "
          f"against the ripple bench (code {RIPPLE_CODE})")
    if model["code"] != RIPPLE_CODE:
        print(f"note: the codes differ ({model['code']:.0f} and {RIPPLE_CODE})")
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
    if len(sys.argv) != 3:
        raise SystemExit("usage: spurcheck.py BUILD_FOLDER CORNER")
    main(sys.argv[1], sys.argv[2])
