"""Tests of ophlo.driftsplit: held netlists and each path's share."""

import numpy as np
import pytest

from ophlo import driftsplit, measure

NETLIST = """\
.subckt ophlo_core TP TN TAIL VSS
Cw0 TAIL TN 1e-15
X0 TAIL TN TP VSS sg13_lv_nmos w=2u m=48 l=0.13u
.ends ophlo_core
.subckt ophlo_bank TP TN VCT VSS
X1 TP A cap_cmim l=10.9u w=10.9u
X2 A B VSS rhigh l=35u w=0.5u
X3 VCT G B VCT sg13_lv_pmos w=1u l=0.13u
.ends ophlo_bank
.subckt ophlo_buf TP TN VSS
X9 TP TN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends ophlo_buf
"""

MACRO = """\
.subckt ophlo_macro VDD VSS EN VREF NB TP TN CT
xfvf VDD VSS EN VREF NB CT XD XD ophlo_fvf
xbank TP TN CT VSS ophlo_bank
.ends ophlo_macro
"""

COIL = """\
.subckt ophlo_coil TP TN CT
.model coil_tm2 r (tc1=0.0038 tnom=27)
R1 n1 CT 2.1715 coil_tm2
.ends ophlo_coil
"""


def test_hold_devices_only_in_named_cells():
    held = driftsplit.hold_devices(NETLIST, ["ophlo_core"], 85)
    assert "m=48 l=0.13u trise=-58" in held
    # the buffer and the bank stay free
    assert held.count("trise") == 1
    cold = driftsplit.hold_devices(NETLIST, ["ophlo_bank"], -40)
    assert cold.count("trise=67") == 2
    assert "X1 TP A cap_cmim_held l=10.9u w=10.9u" in cold
    assert "cap_cmim_held" not in driftsplit.hold_devices(NETLIST, ["ophlo_core"], 85)


def test_hold_devices_bad_input():
    with pytest.raises(driftsplit.SplitError):
        driftsplit.hold_devices(NETLIST, ["ophlo_tail"], 85)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.hold_devices(NETLIST + NETLIST, ["ophlo_core"], 85)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.hold_devices(".subckt ophlo_core A B\nCw0 A B 1f\n.ends\n", ["ophlo_core"], 85)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.hold_devices(driftsplit.hold_devices(NETLIST, ["ophlo_core"], 85),
                                ["ophlo_core"], 85)


def test_held_mim_offset_sign():
    assert "dtemp=-58" in driftsplit.held_mim_model(85)
    assert "dtemp=67" in driftsplit.held_mim_model(-40)


def test_hold_coil():
    held = driftsplit.hold_coil(COIL)
    assert "tc1=0 tnom=27" in held
    with pytest.raises(driftsplit.SplitError):
        driftsplit.hold_coil(COIL.replace("tnom=27", "tnom=25"))
    with pytest.raises(driftsplit.SplitError):
        driftsplit.hold_coil(COIL.replace("tc1=0.0038 ", ""))


def test_free_centre_tap():
    text = driftsplit.free_centre_tap(MACRO)
    assert "xfvf VDD VSS EN VREF NB CTF XD XD ophlo_fvf" in text
    # the bank keeps CT
    assert "xbank TP TN CT VSS ophlo_bank" in text
    with pytest.raises(driftsplit.SplitError):
        driftsplit.free_centre_tap(MACRO.replace("ophlo_fvf", "ophlo_ldo"))


def test_mean_level():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.9 + 0.05 * np.sin(2 * np.pi * 1.2e9 * t) + np.where(t > 50e-9, 0.01, 0.0)
    assert measure.mean_level(t, v, 20e-9) == pytest.approx(0.91, abs=2e-4)
    with pytest.raises(measure.MeasureError):
        measure.mean_level(t, v, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_level(t[::-1], v, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_level(t, v[:-1], 20e-9)


def test_at_amplitude_both_orders():
    # f falls by 1 MHz for each 100 mV of amplitude
    points = [(0.30, 1.2000e9), (0.40, 1.1990e9)]
    assert driftsplit.at_amplitude(points, 0.35) == pytest.approx(1.1995e9)
    assert driftsplit.at_amplitude(points[::-1], 0.35) == pytest.approx(1.1995e9)
    assert driftsplit.at_amplitude(points, 0.20) == pytest.approx(1.2010e9)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.at_amplitude([(0.3, 1.2e9), (0.3, 1.1e9)], 0.35)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.at_amplitude([(0.3, 1.2e9)], 0.35)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.at_amplitude([(0.3, float("nan")), (0.4, 1.2e9)], 0.35)


def test_share_and_drift():
    free = {-40: 1.2012e9, 27: 1.2000e9, 85: 1.1958e9}
    # holding the path leaves +600 ppm cold and -1000 ppm hot
    held = {-40: 1.20072e9, 27: 1.2000e9, 85: 1.1988e9}
    assert driftsplit.drift_ppm(free, 85) == pytest.approx(-3500)
    assert driftsplit.share_ppm(free, held, 85) == pytest.approx(-2500)
    assert driftsplit.share_ppm(free, held, -40) == pytest.approx(400)
    # a held run offset at 27 C counts from its own reference
    shifted = {k: v + 1e5 for k, v in held.items()}
    assert driftsplit.share_ppm(free, shifted, 85) == pytest.approx(-2500, abs=0.5)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.share_ppm(free, {27: 1.2e9}, 85)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.drift_ppm({27: 0.0, 85: 1.2e9}, 85)


def test_widest_both_orders():
    assert driftsplit.widest_ppm({-40: 1.2012e9, 27: 1.2e9, 85: 1.1958e9}) == pytest.approx(3500)
    assert driftsplit.widest_ppm({-40: 1.1958e9, 27: 1.2e9, 85: 1.2012e9}) == pytest.approx(3500)
    with pytest.raises(driftsplit.SplitError):
        driftsplit.widest_ppm({27: 1.2e9})
    with pytest.raises(driftsplit.SplitError):
        driftsplit.widest_ppm({-40: 1.2e9, 85: 1.2e9})
