"""Coil self-capacitance."""

from coil import spiral

# TopMetal2's typical capacitances in the kit's Magic extraction rules (ihp-sg13g2 Magic
# technology file, extraction style ngspice, nominal section, "topmetal2" and "topmetal2->subs"):
# to substrate per area and per edge, and to a parallel TopMetal2 edge, which Magic takes as
# SIDEWALL / (spacing + SIDEWALL_OFFSET) per um of facing length.
AREA_AF_PER_UM2 = 3.233
FRINGE_AF_PER_UM = 31.175
SIDEWALL_AF = 227.323
SIDEWALL_OFFSET_UM = 1.893


def trace_length_um(d_out, n, w, s):
    """Trace length of a square spiral: n turns of four sides at the average diameter."""
    return 4.0 * n * float(spiral.average_diameter(d_out, n, w, s))


def substrate_ff(d_out, n, w, s):
    """Whole trace to substrate: its area and both of its edges, in fF."""
    length = trace_length_um(d_out, n, w, s)
    return (length * w * AREA_AF_PER_UM2 + 2.0 * length * FRINGE_AF_PER_UM) * 1e-3


def turn_to_turn_ff(d_out, n, w, s):
    """Between neighbouring turns, which face each other along all but one turn, in fF."""
    facing = trace_length_um(d_out, n, w, s) * (n - 1.0) / n
    return facing * SIDEWALL_AF / (s + SIDEWALL_OFFSET_UM) * 1e-3


def differential_ff(d_out, n, w, s):
    """Self-capacitance seen between TP and TN, the centre tap at the trace's middle, in fF.

    The voltage runs linearly along the trace from +V/2 at TP to -V/2 at TN, so the substrate
    share stores the energy of C_sub / 12 across V. Neighbouring turns lie one turn apart in
    that run, V / n, so their share is C_turn / n^2."""
    return substrate_ff(d_out, n, w, s) / 12.0 + turn_to_turn_ff(d_out, n, w, s) / n ** 2
