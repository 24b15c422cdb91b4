"""Coil package against the published square spirals, and its command line."""

import os
import subprocess
import sys

import pytest

from coil import spiral

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# square coils #10, #15 and #14 (d_out, n, w, s in um) with the worksheet's printed inductances in
# nH by modified Wheeler and by current sheet, and the tolerance of each printed figure's rounding
COIL_10 = (321.0, 3.75, 16.5, 1.9)
COIL_15 = (339.0, 5.75, 10.0, 1.9)
COIL_14 = (400.0, 3.75, 31.6, 1.9)
PUBLISHED = [
    ("#10", COIL_10, 5.76, 0.005, 5.7, 0.05),
    ("#15", COIL_15, 15.33, 0.005, 15.2, 0.05),
    ("#14", COIL_14, 4.7, 0.05, 4.67, 0.005),
]


def run_coil(args, cwd):
    """python3 -m coil from a scratch folder, with the project on the path."""
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "coil"] + args, cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def geometry_args(d_out, n, w, s):
    return ["--dout", str(d_out), "--turns", str(n), "--width", str(w), "--spacing", str(s)]


# geometry

def test_inner_diameter_of_the_worksheet_examples():
    assert float(spiral.inner_diameter(11.0, 2.25, 1.0, 1.0)) == pytest.approx(3.0, abs=1e-9)
    assert float(spiral.inner_diameter(300.0, 2.25, 20.0, 10.0)) == pytest.approx(170.0, abs=1e-9)


def test_named_coil_counts_four_traces_a_side():
    assert float(spiral.half_turns(3.75)) == 6
    assert float(spiral.inner_diameter(*COIL_10)) == pytest.approx(177.6, abs=1e-9)
    assert float(spiral.average_diameter(*COIL_10)) == pytest.approx(249.3, abs=1e-9)
    assert float(spiral.fill_ratio(*COIL_10)) == pytest.approx(0.288, abs=0.0005)


def test_trace_resistance_of_the_worksheet_example():
    ohm = float(spiral.trace_resistance_ohm(339.0, 3.75, 10.0, 1.9))
    assert ohm == pytest.approx(0.921, abs=0.0005)


# inductance

@pytest.mark.parametrize("name, coil, wheeler, wheeler_tol, sheet, sheet_tol", PUBLISHED)
def test_published_square_coils(name, coil, wheeler, wheeler_tol, sheet, sheet_tol):
    print(f"coil {name}: d_out, n, w, s = {coil}")
    assert float(spiral.wheeler_nh(*coil)) == pytest.approx(wheeler, abs=wheeler_tol)
    assert float(spiral.current_sheet_nh(*coil)) == pytest.approx(sheet, abs=sheet_tol)


def test_a_wrong_coefficient_is_seen(monkeypatch):
    # swap K1 and K2: the named coil's figure must leave the published rounding
    monkeypatch.setattr(spiral, "WHEELER_K1", 2.75)
    monkeypatch.setattr(spiral, "WHEELER_K2", 2.34)
    assert float(spiral.wheeler_nh(*COIL_10)) != pytest.approx(5.76, abs=0.005)


def test_expressions_take_arrays():
    turns = [2.75, 3.75, 4.75]
    values = spiral.wheeler_nh(321.0, turns, 16.5, 1.9)
    assert values.shape == (3,)
    assert float(values[1]) == pytest.approx(float(spiral.wheeler_nh(*COIL_10)))
    assert values[0] < values[1] < values[2]


# command line

def test_command_line_prints_the_named_coil(tmp_path):
    result = run_coil(["square"] + geometry_args(321, 3.75, 16.5, 1.9), tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "d_in                   177.6 um" in result.stdout
    assert "fill ratio             0.288" in result.stdout
    assert "L (modified Wheeler)   5.76 nH" in result.stdout
    assert "L (current sheet)      5.70 nH" in result.stdout
    assert "the two agree within 3 %" in result.stdout
    assert list(tmp_path.iterdir()) == []


def test_spacing_below_the_fit_warns_and_goes_on(tmp_path):
    result = run_coil(["square"] + geometry_args(321, 3.75, 16.5, 1.9), tmp_path)
    assert result.returncode == 0
    assert "warning: s = 1.9 um lies outside" in result.stderr


@pytest.mark.parametrize("coil, word", [
    ((321, 3.75, 1.5, 2), "w = 1.5 um"),
    ((321, 1, 100, 2), "w = 100 um"),
    ((321, 3.75, 10, 31), "s = 31 um"),
    ((300, 1, 10, 2), "d_in = 280 um"),
])
def test_other_fit_ranges_warn(tmp_path, coil, word):
    result = run_coil(["square"] + geometry_args(*coil), tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"warning: {word}" in result.stderr


def test_coil_inside_every_range_gives_no_warning(tmp_path):
    result = run_coil(["square"] + geometry_args(321, 3.75, 16.5, 2.0), tmp_path)
    assert result.returncode == 0
    assert "warning" not in result.stderr


# bad input

BAD = [
    ("d_out below 100 um", ["square"] + geometry_args(99, 2.25, 5, 2), "d_out = 99 um"),
    ("d_out above 480 um", ["square"] + geometry_args(481, 3.75, 16.5, 2), "d_out = 481 um"),
    ("hexagonal", ["hexagonal"] + geometry_args(346, 4, 18, 2), "hexagonal spirals are not built"),
    ("unknown shape", ["oval"] + geometry_args(321, 3.75, 16.5, 2), "unknown shape 'oval'"),
    ("no shape", geometry_args(321, 3.75, 16.5, 2), "the shape is missing"),
    ("missing d_out", ["square", "--turns", "3.75", "--width", "16.5", "--spacing", "2"],
     "d_out is missing"),
    ("empty spacing", ["square"] + geometry_args(321, 3.75, 16.5, ""), "s is missing"),
    ("text for n", ["square"] + geometry_args(321, "many", 16.5, 2), "n = 'many' is not a number"),
    ("zero width", ["square"] + geometry_args(321, 3.75, 0, 2), "w = 0 must be"),
    ("negative spacing", ["square"] + geometry_args(321, 3.75, 16.5, -2), "s = -2 must be"),
    ("infinite n", ["square"] + geometry_args(321, "inf", 16.5, 2), "n = inf must be"),
    ("too few turns", ["square"] + geometry_args(321, 0.5, 16.5, 2), "negative half-turn"),
    ("no inner diameter", ["square"] + geometry_args(120, 5.75, 16.5, 2),
     "inner diameter of -98 um"),
]


@pytest.mark.parametrize("name, args, message", BAD, ids=[b[0] for b in BAD])
def test_bad_input_is_refused(tmp_path, name, args, message):
    out = tmp_path / "tank" / "ophlo_coil.spice"
    result = run_coil(args + ["--spice", str(out)], tmp_path)
    print(f"{name}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []
