"""The loop bench wires the blocks exactly as cells/ophlo.spice but for the XD/XG break (D6)."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt_lines(path, name):
    """Instance lines of subcircuit `name` (comments and blanks dropped, case folded) and its
    port list."""
    with open(path, encoding="ascii") as handle:
        text = handle.read()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"no subcircuit {name} in {path}"
    ports = m.group(1).split()
    body = [" ".join(line.split()).lower() for line in m.group(2).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]
    return ports, body


def test_loop_deck_differs_only_at_the_break():
    top_ports, top = subckt_lines(os.path.join(ROOT, "cells", "ophlo.spice"), "ophlo")
    loop_ports, probe = subckt_lines(os.path.join(ROOT, "benches", "loop.sp"), "ophlo_loop")
    assert loop_ports == top_ports + ["XD", "XG"]
    fvf_top = [line for line in top if line.endswith(" ophlo_fvf")]
    fvf_loop = [line for line in probe if line.endswith(" ophlo_fvf")]
    assert len(fvf_top) == 1 and len(fvf_loop) == 1
    assert fvf_top[0].split()[-3:-1] == ["xd", "xd"]
    assert fvf_loop[0].split()[-3:-1] == ["xd", "xg"]
    assert fvf_top[0].split()[:-3] == fvf_loop[0].split()[:-3]
    rest_top = sorted(line for line in top if line not in fvf_top)
    rest_loop = sorted(line for line in probe if line not in fvf_loop)
    assert rest_top == rest_loop


def test_a_changed_line_is_seen(tmp_path):
    # the comparison must notice a block wired differently in the copy
    src = open(os.path.join(ROOT, "benches", "loop.sp"), encoding="ascii").read()
    bad = src.replace("xcore TP TN TAIL VSS ophlo_core", "xcore TN TP TAIL VSS ophlo_core")
    assert bad != src
    path = tmp_path / "loop.sp"
    path.write_text(bad)
    _, top = subckt_lines(os.path.join(ROOT, "cells", "ophlo.spice"), "ophlo")
    _, probe = subckt_lines(str(path), "ophlo_loop")
    assert sorted(top) != sorted(probe)
