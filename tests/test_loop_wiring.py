"""The loop bench wires the blocks exactly as cells/ophlo.spice (with its macro opened) but for
the XD/XG break (D6)."""

import os

from wiring import MACRO, ROOT, TOP, open_macro, read, subckt_lines

LOOP = os.path.join(ROOT, "benches", "loop.sp")


def test_loop_deck_differs_only_at_the_break():
    top_ports, top = open_macro(read(TOP), read(MACRO))
    loop_ports, probe = subckt_lines(read(LOOP), "ophlo_loop")
    assert loop_ports == top_ports + ["xd", "xg"]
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
    src = read(LOOP)
    bad = src.replace("xcore TP TN TAIL VSS ophlo_core", "xcore TN TP TAIL VSS ophlo_core")
    assert bad != src
    _, top = open_macro(read(TOP), read(MACRO))
    _, probe = subckt_lines(bad, "ophlo_loop")
    assert sorted(top) != sorted(probe)


def test_a_macro_wired_apart_is_seen():
    # a block of the macro on another net must show in the opened top level
    macro = read(MACRO)
    bad = macro.replace("xtail IBIAS EN TAIL NB VDD VSS", "xtail IBIAS EN TAIL XD VDD VSS")
    assert bad != macro
    _, good_top = open_macro(read(TOP), macro)
    _, bad_top = open_macro(read(TOP), bad)
    assert sorted(good_top) != sorted(bad_top)
