"""Trim-step bench: its instance, its trim drive and its deck"""

import importlib.util
import os
import re

import numpy as np
import pytest

from wiring import TOP, read, subckt_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(name="bench")
def load_bench(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/kit"))
    spec = importlib.util.spec_from_file_location(
        "trimstep", os.path.join(ROOT, "benches", "trimstep.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_points(line):
    """(time in s, level) pairs of a PWL source line written in ns."""
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    return [(float(t.rstrip("n")) * 1e-9, float(v)) for t, v in zip(body[::2], body[1::2])]


def test_instance_matches_the_top_level(bench):
    ports, _ = subckt_lines(read(TOP), "ophlo")
    nets = {net: f"step_{net}" for nets in bench.BANKS.values() for net in nets}
    words = bench.INSTANCE.format(**nets).split()
    assert words[-1] == "ophlo"
    assert len(words) - 2 == len(ports)
    # each stepped bit sits on its own pin
    for net in nets:
        assert words[1 + ports.index(net)] == f"step_{net}"


def test_drive_steps_the_right_bits(bench):
    times = bench.step_times()
    lines = bench.drive_lines(times)
    sources = {line.split()[0]: line for line in lines}
    # code 7 to 8 and back: the top bit rises at the first step and falls at the second
    top = pwl_points(sources["Vlevel_trim3"])
    assert top[0] == (0.0, 0.0)
    expected = [(times[0], 0), (times[0] + bench.T_EDGE, 1), (times[1], 1),
                (times[1] + bench.T_EDGE, 0)]
    assert np.allclose(top[1:], expected, rtol=0, atol=1e-13)
    low = pwl_points(sources["Vlevel_trim0"])
    assert low[0] == (0.0, 1.0)
    assert np.allclose(low[-1], (times[1] + bench.T_EDGE, 1), rtol=0, atol=1e-13)
    # fine code 15 to 16 and back: the fine bank's top bit rises at the third step, its lowest
    # bit falls there and rises again at the fourth
    fine_top = pwl_points(sources["Vlevel_ftrim4"])
    assert fine_top[0] == (0.0, 0.0)
    assert np.allclose(fine_top[1:], [(times[2], 0), (times[2] + bench.T_EDGE, 1), (times[3], 1),
                                      (times[3] + bench.T_EDGE, 0)], rtol=0, atol=1e-13)
    fine_low = pwl_points(sources["Vlevel_ftrim0"])
    assert fine_low[0] == (0.0, 1.0)
    assert np.allclose(fine_low[1:3], [(times[2], 1), (times[2] + bench.T_EDGE, 0)], rtol=0,
                       atol=1e-13)
    # VDD-referred, through 1 kohm to the pin
    assert sources["Bdrive_trim2"].endswith("V = v(vdd) * v(level_trim2)")
    assert sources["Rdrive_trim2"].split()[1:] == ["drive_trim2", "step_trim2", "1k"]


def test_deck_reads_the_signoff_files(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    times = bench.step_times()
    text = bench.deck(times, times[-1] + bench.T_SETTLE)
    assert text.startswith("* ")
    for include in ("header.spice", "cells.spice", "sg13g2_stdcell.spice",
                    "benches/fixture.inc"):
        assert re.search(rf"^\.include .*{re.escape(include)}$", text, re.M)
    assert ".param vdd=1.14" in text
    assert "method=gear reltol=1e-4" in text
    step = f"{bench.trim_bench().T_STEP * 1e12:g}p"
    assert re.search(rf"^tran {step} \S+n 0 {step}$", text, re.M)


def test_deck_needs_the_supply(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(KeyError):
        bench.deck(bench.step_times(), 1e-7)
