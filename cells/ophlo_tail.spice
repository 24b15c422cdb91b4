* ophlo_tail: tail mirror and bias distribution of OPHLO (the OPHLO specification, section 2,
* block 4). Hand-written.
*
* Ports: IBIAS (bench current, 50 uA), EN (digital enable at VDD level), TAIL (core pair's
* common source), NB (mirror gate bus for the regulator's sink and the buffer's tail), VDD, VSS.
* Budget (architecture): I(TAIL) 2.0-2.4 mA from IBIAS 50 uA; NB settles <= 50 ns (D10).
* The reference diode is always on IBIAS, so IBIAS's DC path never opens (D11). EN switches NB
* from the diode to the mirrors and grounds NB while EN is low.
*
* Unit device: W = 4 um, L = 1 um (long channel for low gds and good matching). At tt the diode
* sits at Vgs = 0.51 V with 50 uA; every mirror counts in units of the diode.
.subckt ophlo_tail IBIAS EN TAIL NB VDD VSS
* Reference diode: one unit, drain and gate on IBIAS, always connected.
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* Tail mirror: 48 units as 48 fingers of one device. Its drain (TAIL, 0.32 V at tt) sits below
* the diode's 0.51 V, so it carries 2.27 mA rather than 48 x 50 uA (operating point at tt);
* 2 um/1 um units were tried first and left it in triode at 2.0 mA (docs/notes.md).
XMT TAIL NB VSS VSS sg13_lv_nmos w=192u l=1u ng=48
* EN path: transmission gate IBIAS -> NB (small: it carries only NB's charging current; 2 um/
* 0.13 um gives a few kohm against ~1.5 pF of mirror gates, a few ns).
XSN IBIAS EN NB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSP IBIAS ENB NB VDD sg13_lv_pmos w=4u l=0.13u ng=1
* NB pull-down while EN is low: mirrors off, no tank current.
XPD NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* ENB inverter on VDD (EN and ENB are logic at the VDD level).
XIN ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIP ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* Estimated wire loads (not devices; removed once the tail is drawn): NB runs to the
* regulator and the buffer, ~150 um of Metal2 -> 15 fF; TAIL ~ 5 fF.
Cw_nb NB VSS 15f
Cw_tail TAIL VSS 5f
.ends ophlo_tail
