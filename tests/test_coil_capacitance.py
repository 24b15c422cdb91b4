"""Coil self-capacitance from the kit's TopMetal2 figures."""

import pytest

from coil import capacitance

# the tank's coil: d_out 321 um, 3.75 turns, w 16.5 um, s 1.9 um; d_in 177.6 um, d_avg 249.3 um
COIL = (321.0, 3.75, 16.5, 1.9)


def test_trace_length_of_the_tank_coil():
    # 4 sides x 3.75 turns at 249.3 um
    assert capacitance.trace_length_um(*COIL) == pytest.approx(3739.5, abs=0.1)


def test_substrate_share_by_hand():
    # 3739.5 um x 16.5 um x 3.233 aF/um2 + 2 x 3739.5 um x 31.175 aF/um = 199.5 + 233.2 fF
    assert capacitance.substrate_ff(*COIL) == pytest.approx(432.7, abs=0.2)


def test_turn_to_turn_share_by_hand():
    # 2742.3 um facing x 227.323 aF / (1.9 + 1.893) um
    assert capacitance.turn_to_turn_ff(*COIL) == pytest.approx(164.4, abs=0.2)


def test_differential_weights():
    # 432.7 / 12 + 164.4 / 3.75^2
    assert capacitance.differential_ff(*COIL) == pytest.approx(36.06 + 11.69, abs=0.05)


def test_wider_spacing_couples_the_turns_less():
    tight = capacitance.turn_to_turn_ff(321.0, 3.75, 16.5, 1.9)
    wide = capacitance.turn_to_turn_ff(321.0, 3.75, 16.5, 5.7)
    assert wide < tight
    assert capacitance.substrate_ff(321.0, 3.75, 16.5, 5.7) < capacitance.substrate_ff(*COIL)


def test_one_turn_has_no_turn_to_turn_share():
    assert capacitance.turn_to_turn_ff(200.0, 1.0, 10.0, 2.0) == 0.0
