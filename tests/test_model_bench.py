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
    l, r, tc1 = bench().coil_values(os.path.join(CASES, "coil_model_tc.spice"))
    assert (l, r, tc1) == pytest.approx((5.0e-9, 4.0, 0.0038))


def test_coil_with_inline_tc():
    l, r, tc1 = bench().coil_values(os.path.join(CASES, "coil_inline_tc.spice"))
    assert (l, r, tc1) == pytest.approx((6.0e-9, 3.0, 2e-3))


@pytest.mark.parametrize("case", ["coil_mixed_tc.spice", "coil_no_inductor.spice",
                                  "no_such_coil.spice"])
def test_coil_refused(case):
    module = bench()
    with pytest.raises((module.BenchError, OSError)):
        module.coil_values(os.path.join(CASES, case))


@pytest.mark.parametrize("text,value", [("2.88n", 2.88e-9), ("3000p", 3e-9), ("10meg", 1e7),
                                        ("1.5", 1.5), ("2e-3", 2e-3), ("4.7k", 4.7e3),
                                        ("1m", 1e-3)])
def test_spice_number(text, value):
    assert bench().spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3n"])
def test_spice_number_refused(text):
    module = bench()
    with pytest.raises(module.BenchError):
        module.spice_number(text)


def test_printed_value_once():
    module = bench()
    assert module.printed("vct0 = 0.8935\nc_v0 = 3e-12\n", "vct0") == pytest.approx(0.8935)
    with pytest.raises(module.BenchError):
        module.printed("vct0 = 0.1\nvct0 = 0.2\n", "vct0")
    with pytest.raises(module.BenchError):
        module.printed("c_v0 = 3e-12\n", "vct0")
    with pytest.raises((module.BenchError, ValueError)):
        module.printed("vct0 = nan\n", "vct0")
