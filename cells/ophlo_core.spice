* ophlo_core: cross-coupled sg13_lv NMOS pair of the OPHLO tank (the OPHLO specification,
* section 2, block 2). Hand-written.
*
* Ports: TP TN tank nodes (DC at VCT through the coil), TAIL to the tail mirror, VSS.
* Sizing (architecture, "Tank, loss and amplitude"): Rp(total) ~ 280 ohm differential gives a
* critical gm of 2/Rp = 7.1 mS per device. At 1.1 mA a device (half of the 2.2 mA tail) the
* target is gm >= 3x critical at tt and >= 1.5x at ss 85 C.
*  - L = 0.13 um (minimum): highest gm per fF of gate; gds is counted in Rp (D1).
*  - W = 96 um as 48 fingers of 2 um: gm = 13.4 mS at 1.13 mA (gm/Id ~ 12/V, moderate
*    inversion; 1.9x critical) from an operating point at tt with the tail below. 3x critical
*    would need gm/Id ~ 19/V, i.e. weak inversion and several times the gate capacitance;
*    1.9x is kept for the first cut and amplitude is set by the tail current (D1).
*  - Even finger count: both sources inside, drains shared (as/ad computed by the kit model).
.subckt ophlo_core TP TN TAIL VSS
* M1/M2: the pair, gates crossed (TP's device is gated by TN and the reverse).
XM1 TP TN TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 TN TP TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=48
* Estimated wire loads (not devices; removed once the core is drawn and extracted):
* ~40 um of Metal2-Metal5 per tank node at ~0.1 fF/um -> 4 fF each; TAIL ~ 3 fF.
Cw_tp TP VSS 4f
Cw_tn TN VSS 4f
Cw_tail TAIL VSS 3f
.ends ophlo_core
