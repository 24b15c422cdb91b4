"""Subcircuit reading for the wiring tests: instance lines, and the top level with its macro
opened."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "ophlo.spice")
MACRO = os.path.join(ROOT, "cells", "ophlo_macro.spice")


def read(path):
    with open(path, encoding="ascii") as handle:
        return handle.read()


def joined(text):
    """A netlist's text with each continuation line ('+') joined to the line it continues."""
    return re.sub(r"\n[ \t]*\+", " ", text)


def subckt_lines(text, name):
    """Port list and instance lines (comments and blanks dropped, case folded) of subcircuit
    `name` in a netlist's text."""
    text = joined(text)
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"no subcircuit {name}"
    ports = [p.lower() for p in m.group(1).split()]
    body = [" ".join(line.split()).lower() for line in m.group(2).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]
    return ports, body


def open_macro(top_text, macro_text):
    """Port list and instance lines of the top level with its one ophlo_macro instance
    replaced by the macro's blocks, each wired to the top level's nets."""
    ports, top = subckt_lines(top_text, "ophlo")
    macro_ports, blocks = subckt_lines(macro_text, "ophlo_macro")
    instances = [line for line in top if line.endswith(" ophlo_macro")]
    assert len(instances) == 1, f"{len(instances)} macro instances in the top level"
    nets = instances[0].split()[1:-1]
    assert len(nets) == len(macro_ports), "the macro instance's pins and ports differ in number"
    outside = dict(zip(macro_ports, nets))
    opened = [line for line in top if line not in instances]
    for line in blocks:
        words = line.split()
        opened.append(" ".join([words[0]] + [outside.get(w, w) for w in words[1:-1]]
                               + [words[-1]]))
    return ports, opened
