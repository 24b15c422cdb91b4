"""Pushing split bench: its copy of the top level, its fixture and its figures"""

import importlib.util
import math
import os
import re

import numpy as np
import pytest

from ophlo import measure
from wiring import MACRO, TOP, joined, open_macro, read, subckt_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPLIT = os.path.join(ROOT, "benches", "pushsplit_top.spice")
# each block's own supply pin in the copy
SUPPLY_PINS = {"xfvf": "vdd_fvf", "xtail": "vdd_tail", "xbuf": "vdd_buf"}


def load_bench():
    spec = importlib.util.spec_from_file_location(
        "pushsplit", os.path.join(ROOT, "benches", "pushsplit.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pushsplit = load_bench()


def split_differences(top_text, split_text):
    """Every way the copy differs from the top level other than the blocks' own supply pins."""
    top_ports, top = open_macro(top_text, read(MACRO))
    split_ports, split = subckt_lines(split_text, "ophlo_split")
    problems = []
    if split_ports != [p for p in top_ports if p != "vdd"] + list(SUPPLY_PINS.values()):
        problems.append(f"ports {split_ports}")
    top_by_name = {line.split()[0]: line.split() for line in top}
    split_by_name = {line.split()[0]: line.split() for line in split}
    if sorted(top_by_name) != sorted(split_by_name) or len(split) != len(top):
        problems.append(f"instances {sorted(split_by_name)} against {sorted(top_by_name)}")
    for name, words in top_by_name.items():
        copy = split_by_name.get(name)
        if copy is None:
            continue
        # the top level's VDD becomes the block's own supply pin, nothing else changes
        expected = [SUPPLY_PINS[name] if (w == "vdd" and name in SUPPLY_PINS) else w
                    for w in words]
        if copy != expected:
            problems.append(f"{name}: {' '.join(copy)}")
    return problems


# wiring of the copy

def test_copy_differs_only_in_supply_pins():
    print("comparing benches/pushsplit_top.spice with cells/ophlo.spice, its macro opened")
    assert split_differences(read(TOP), read(SPLIT)) == []


def test_no_block_left_on_the_top_levels_vdd():
    _, top = open_macro(read(TOP), read(MACRO))
    users = {line.split()[0] for line in top if "vdd" in line.split()[1:]}
    assert users == set(SUPPLY_PINS)


@pytest.mark.parametrize("old, new", [
    ("xcore TP TN TAIL VSS ophlo_core", "xcore TN TP TAIL VSS ophlo_core"),
    ("xtail IBIAS EN TAIL NB VDD_TAIL VSS", "xtail IBIAS EN TAIL NB VDD_BUF VSS"),
    ("xfvf VDD_FVF VSS EN VREF NB VCT XD XD", "xfvf VDD_FVF VSS EN VREF NB VCT XD XG"),
    ("xcoil TP TN VCT ophlo_coil\n", ""),
])
def test_a_changed_line_is_seen(old, new):
    text = read(SPLIT)
    assert old in text
    assert split_differences(read(TOP), text.replace(old, new)) != []


# wiring of the fixture

def fixture_elements():
    """Element lines of the fixture outside the subcircuit, by name."""
    text = re.sub(r"^\.subckt.*?^\.ends.*?$", "", joined(read(SPLIT)), flags=re.M | re.S | re.I)
    lines = [line.split() for line in text.lower().splitlines()
             if line.strip() and not line.lstrip().startswith(("*", "."))]
    return {words[0]: words for words in lines}


def test_each_supply_feeds_its_path():
    elements = fixture_elements()
    ports, _ = subckt_lines(read(SPLIT), "ophlo_split")
    nets = dict(zip(ports, elements["x1"][1:-1]))
    assert elements["x1"][-1] == "ophlo_split"
    assert nets["vdd_fvf"] == pushsplit.PATH_LEVELS["vct"]
    assert nets["vdd_buf"] == pushsplit.PATH_LEVELS["buffer"]
    assert nets["vdd_tail"] == pushsplit.PATH_LEVELS["bias"]
    # IBIAS's source and its shunt on the bias path's level
    assert elements["iib"][1:3] == [pushsplit.PATH_LEVELS["bias"], nets["ibias"]]
    assert elements["rib"][1:3] == [pushsplit.PATH_LEVELS["bias"], nets["ibias"]]
    # every TRIM and FTRIM bit on the bank path's level
    for bit in range(4):
        assert elements[f"et{bit}"][3] == pushsplit.PATH_LEVELS["bank"]
    for bit in range(5):
        assert elements[f"ef{bit}"][3] == pushsplit.PATH_LEVELS["bank"]


def test_every_level_has_its_own_source():
    elements = fixture_elements()
    # each source is named as its level (Vvct drives vvct)
    for level in pushsplit.ALL_LEVELS:
        assert elements[level][1:4] == [level, "0", "{" + level + "}"]


def test_levels_move_one_path():
    moved = pushsplit.levels(1.2, ("vbuf",), 1.32)
    assert moved == {"vvct": 1.2, "vbuf": 1.32, "vbank": 1.2, "vbias": 1.2, "vrest": 1.2}
    assert set(pushsplit.levels(1.2, pushsplit.ALL_LEVELS, 1.14).values()) == {1.14}
    with pytest.raises(pushsplit.SplitError):
        pushsplit.levels(1.2, ("vdd",), 1.32)


# pushing figure

def test_pushing_known_answer_and_sign():
    f0 = 1.2e9
    assert pushsplit.pushing_ppm(f0, f0 * (1 + 300e-6), f0) == pytest.approx(300, abs=1e-6)
    assert pushsplit.pushing_ppm(f0 * (1 + 300e-6), f0, f0) == pytest.approx(-300, abs=1e-6)
    # the reference, not the low end, divides
    assert pushsplit.pushing_ppm(1.0e9, 1.0001e9, 2.0e9) == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("bad", [0.0, -1.2e9, math.nan, math.inf, None, "1.2e9"])
def test_pushing_bad_input(bad):
    with pytest.raises(pushsplit.SplitError):
        pushsplit.pushing_ppm(1.2e9, bad, 1.2e9)
    with pytest.raises(pushsplit.SplitError):
        pushsplit.pushing_ppm(1.2e9, 1.2e9, bad)


def synthetic_wave(freq, t_stop=120e-9, seed=1):
    """A differential tank voltage at `freq` on an uneven time grid, as a transient writes it."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 4e-12, size=int(t_stop / 2.5e-12) + 1000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= t_stop]
    return t, 0.3 * np.sin(2 * np.pi * freq * t + 0.4)


def test_pushing_from_waves_of_known_frequency():
    print("measuring two synthetic waves 240 ppm apart")
    f0 = 1.2e9
    freqs = {}
    for name, f in (("low", f0 * (1 - 120e-6)), ("high", f0 * (1 + 120e-6))):
        t, v = synthetic_wave(f)
        freqs[name] = measure.frequency(t, v, 0.0, t_from=30e-9)
    assert pushsplit.pushing_ppm(freqs["low"], freqs["high"], f0) == pytest.approx(240, abs=2)


# record of a run

GOOD_LOG = """pushsplit: trim transient at code 9
code = 9
step_ps = 4
f_corner_mhz = 1199.12345
split_vs_top_ppm = 0.40
pushing_vct_ppm = 120.00
pushing_buffer_ppm = -30.50
pushing_bank_ppm = 2.25
pushing_bias_ppm = 8.25
pushing_rest_ppm = 0.50
pushing_all_ppm = 101.00
pushing_sum_ppm = 100.00
pushing_remainder_ppm = 1.00
"""


def test_read_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(GOOD_LOG)
    figures = pushsplit.read_figures(str(path))
    assert figures["pushing_buffer_ppm"] == -30.5
    assert figures["code"] == 9


@pytest.mark.parametrize("old, new", [
    ("pushing_bank_ppm = 2.25\n", ""),
    ("pushing_bank_ppm = 2.25", "pushing_bank_ppm = 2.2.5"),
    ("pushing_bank_ppm = 2.25", "pushing_bank_ppm = nan"),
    ("pushing_sum_ppm = 100.00", "pushing_sum_ppm = 200.00"),
])
def test_read_figures_bad_log(tmp_path, old, new):
    path = tmp_path / "command.log"
    path.write_text(GOOD_LOG.replace(old, new))
    with pytest.raises(pushsplit.SplitError):
        pushsplit.read_figures(str(path))


def test_read_figures_missing_file(tmp_path):
    with pytest.raises(pushsplit.SplitError):
        pushsplit.read_figures(str(tmp_path / "command.log"))


def test_table_rows(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(GOOD_LOG)
    text = pushsplit.table(pushsplit.read_figures(str(path)), "tt", "make pushsplit", "abc1234",
                           [])
    assert text.startswith("<!-- Generated by benches/pushsplit.py")
    assert "| buffer (its VDD) | 100 | -30.5 |" in text
    assert "| VCT (regulator's VDD) | 200 | +120.0 |" in text
    assert "| EN and the CLK load (no budgeted path) | - | +0.5 |" in text
    assert "commit abc1234, by `make pushsplit`" in " ".join(text.split())
    assert "largest time step of 4 ps" in " ".join(text.split())


def test_write_table_from_a_run_folder(tmp_path):
    run = tmp_path / "run" / "spec" / "pushsplit" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(GOOD_LOG)
    out = tmp_path / "pushing_split.md"
    pushsplit.write_table(str(tmp_path / "run"), "tt", "make pushsplit", str(out))
    assert "| bias (IBIAS's source, tail block's VDD) | 40 | +8.2 |" in out.read_text()


def test_write_table_needs_the_corners_run(tmp_path):
    run = tmp_path / "run" / "spec" / "pushsplit" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(GOOD_LOG.replace("pushing_all_ppm", "pushing_al_ppm"))
    out = tmp_path / "pushing_split.md"
    for corner in ("ss_cold", "tt"):
        with pytest.raises(pushsplit.SplitError):
            pushsplit.write_table(str(tmp_path / "run"), corner, "make pushsplit", str(out))
    assert not out.exists()
