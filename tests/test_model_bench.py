"""Tests of the model bench's readers"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def bench():
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_coil_with_model_tc():
    l, r, tc1, c_self = bench().coil_values(os.path.join(CASES, "coil_model_tc.spice"))
    assert (l, r, tc1, c_self) == pytest.approx((5.0e-9, 4.0, 0.0038, 0.0))


def test_coil_with_inline_tc():
    l, r, tc1, c_self = bench().coil_values(os.path.join(CASES, "coil_inline_tc.spice"))
    assert (l, r, tc1, c_self) == pytest.approx((6.0e-9, 3.0, 2e-3, 0.0))


@pytest.mark.parametrize("case", ["coil_mixed_tc.spice", "coil_no_inductor.spice",
                                  "no_such_coil.spice"])
def test_coil_refused(case):
    module = bench()
    with pytest.raises((module.BenchError, OSError)):
        module.coil_values(os.path.join(CASES, case))


def test_tail_replica_is_the_osc_benchs():
    block = bench().replica_lines()
    assert block.startswith("* tail replica")
    assert "Xtail_r tail_r nb_r 0 0 sg13_lv_nmos" in block
    assert "Enb_r" in block and "Etail_r" in block


def test_printed_value_once():
    module = bench()
    assert module.printed("vct0 = 0.8935\nc_v0 = 3e-12\n", "vct0") == pytest.approx(0.8935)
    with pytest.raises(module.BenchError):
        module.printed("vct0 = 0.1\nvct0 = 0.2\n", "vct0")
    with pytest.raises(module.BenchError):
        module.printed("c_v0 = 3e-12\n", "vct0")
    with pytest.raises((module.BenchError, ValueError)):
        module.printed("vct0 = nan\n", "vct0")


def test_ripple_and_window_match_the_ripple_bench():
    # make spurcheck compares the model's spur with the ripple bench's: same tone, start and
    # FFT window in both
    import re
    import sys
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import ripple_post
    module = bench()
    assert module.F_RIPPLE == ripple_post.F_RIPPLE
    assert module.RIPPLE_FROM == ripple_post.T_FROM
    assert module.RIPPLE_PERIODS == ripple_post.PERIODS
    with open(os.path.join(ROOT, "benches", "ripple.sp"), encoding="ascii") as handle:
        found = re.search(r"alter @vdd\[sin\] = \[ \$&v0 (\S+) (\S+) (\S+) \]", handle.read())
    assert found
    amplitude, freq, start = (float(x) for x in found.groups())
    assert (amplitude, freq, start) == (module.RIPPLE_V, module.F_RIPPLE, module.RIPPLE_START)
