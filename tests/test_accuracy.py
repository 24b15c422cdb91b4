"""Tests of the accuracy bench's header and of its drift and accuracy figures"""

import importlib.util
import os

import pytest

from ophlo import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


accuracy = load("accuracy", "benches/accuracy.py")

HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_header_sets_the_temperature_alone():
    print("accuracy: header at -40 C")
    text = accuracy.header_at(HEADER, -40)
    assert text == HEADER.replace(".temp 27", ".temp -40")


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""),
                                    HEADER + ".temp 85\n"])
def test_header_needs_exactly_one_temp_line(header):
    with pytest.raises(accuracy.DriftError, match="temp lines"):
        accuracy.header_at(header, 85)


def test_files_are_named_by_temperature_and_supply():
    assert [accuracy.temp_tag(t) for t in accuracy.TEMPS] == ["m40c", "m10c", "27c", "55c", "85c"]
    assert [accuracy.vdd_tag(v) for v in accuracy.VDDS] == ["114", "120", "132"]


def test_the_grid_holds_the_trim_point_and_the_ends():
    assert accuracy.TRIM_TEMP in accuracy.TEMPS and accuracy.TRIM_VDD in accuracy.VDDS
    assert min(accuracy.TEMPS) == -40 and max(accuracy.TEMPS) == 85
    assert min(accuracy.VDDS) == 1.14 and max(accuracy.VDDS) == 1.32
    assert len(accuracy.TEMPS) >= 5


def test_drift_is_the_largest_distance_from_the_trim_point():
    print("accuracy: the larger distance cold, then hot")
    cold_far = {-40: 1201.8e6, 27: 1200.0e6, 85: 1199.4e6}
    hot_far = {-40: 1200.6e6, 27: 1200.0e6, 85: 1198.2e6}
    assert trim.largest_distance_ppm(cold_far, 27) == pytest.approx(1500.0)
    assert trim.largest_distance_ppm(hot_far, 27) == pytest.approx(1500.0)
    # not the spread: 1201.8 and 1199.4 span 2000 ppm
    assert trim.largest_distance_ppm(cold_far, 27) < 1900.0


@pytest.mark.parametrize("points,reference", [
    ({-40: 1.2e9, 85: 1.2e9}, 27),
    ({27: 1.2e9}, 27),
    ({-40: float("nan"), 27: 1.2e9, 85: 1.2e9}, 27),
    ({-40: -1.2e9, 27: 1.2e9}, 27),
])
def test_drift_refuses_what_it_cannot_judge(points, reference):
    with pytest.raises(trim.TrimError):
        trim.largest_distance_ppm(points, reference)


def test_accuracy_is_the_largest_error_from_1_2_ghz():
    print("accuracy: the worst point high, then low")
    high = [1.2e9, 1.203e9, 1.199e9]
    low = [1.2e9, 1.201e9, 1.197e9]
    assert trim.largest_error_pct(high) == pytest.approx(0.25)
    assert trim.largest_error_pct(low) == pytest.approx(0.25)
    assert trim.largest_error_pct(list(reversed(low))) == pytest.approx(0.25)
    with pytest.raises(trim.TrimError):
        trim.largest_error_pct([])
    with pytest.raises(trim.TrimError):
        trim.largest_error_pct([1.2e9, float("inf")])
