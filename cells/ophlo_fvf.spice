* ophlo_fvf: flipped-voltage-follower regulator of OPHLO (the OPHLO specification, section 2;
* architecture "Regulator (FVF)", D2-D4, D6, D11). Hand-written, first cut.
*
* Ports: VDD VSS; EN (logic at VDD level); VREF (0.45 V reference, source impedance <= 1 kohm);
* NB (tail block's mirror gate bus, 4u/1u units at ~47 uA at tt, grounded while EN is low);
* VCT (regulated centre tap, = VREF + Vsg(M1): 0.90 V tt, 0.97 V ss_cold, 0.82 V ff_hot);
* XD (M1 drain, sink, pull-up) and XG (pass gate, Cc): tied in ophlo.spice, split only by the
* loop bench (D6).
* Loop: VCT -> M1 (common gate) -> XD = XG -> pass -> VCT. Dominant pole at XG (Cc), second at
* VCT (gm1 + g_opass over C(VCT)); no decap on VCT (D3).
* DC rejection is (g_o1 + g_osink)/gm1 x (1 + g_opass/gm_pass): XD must follow VDD, and the
* current that takes from M1 moves VCT. Two small PMOS injectors from VDD into XD, with
* ground-referenced gates, supply part of that current (feed-forward cancellation, attempt 3 in
* docs/attempts.md). Known limits of this cut (psrr and window benches): DC rejection 29.5 dB at
* tt and 29.2 dB at ss_cold against the 30 dB row; M1 38 mV out of saturation at ff_hot 1.32 V,
* with 0.335 mA there (budget 0.4-0.6 mA).
.subckt ophlo_fvf VDD VSS EN VREF NB VCT XD XG
* M1, PMOS follower, n-well on VCT (never VDD: no body effect; fault 1 ties it to VDD).
* W = 384 um as 96 fingers of 4 um: moderate/weak inversion at 0.41 mA, gm1 ~ 7 mS at tt
* (>= 6 mS budget), Vsg = 0.45 V keeps VCT low at ss_cold (0.97 V) for pass headroom.
* L = 0.25 um: best min-over-corners DC rejection of the L sweep (0.13 gives gm1/go1 ~ 15,
* 0.5-1 um raises Vsg and VCT, pushing the pass into deep triode at ss_cold, and adds C(VCT)).
XM1 XD VREF VCT VCT sg13_lv_pmos w=384u l=0.25u ng=96
* Sink: 12 units of the tail's 4u/1u mirror unit on NB (no cascode: D2), 0.56 mA at tt, of which
* the injectors below supply ~0.15 mA, leaving M1 0.41 mA at tt (budget 0.4-0.6 mA).
XMS XD NB VSS VSS sg13_lv_nmos w=48u l=1u ng=12
* Feed-forward injectors, VDD -> XD, gates ground-referenced (their current rises with VDD).
* 4u/1u on VSS: Vsg = VDD, strong inversion, its gm holds up at ss_cold (cold mobility).
* 16u/1u on NB: Vsg = VDD - NB, largest at ff_hot (NB lowest), where go1 needs the most.
* Sizes from a sweep (VSS 1-5 um, NB 4-24 um) for the best worst-corner DC rejection. While EN
* is low both are on and hold XD at VDD with the pull-up; sink and pass are off: no DC path.
XMI0 XD VSS VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMI1 XD NB VDD VDD sg13_lv_pmos w=16u l=1u ng=1
* Pass, PMOS, bulk on VDD: 2.7 mA (tail 2.27 + M1). L minimum: velocity saturation at ff_hot
* needs the largest Vsg for the current, while in triode at ss_cold the full W/L conducts.
* W = 75 um (15 fingers of 5 um): with the injectors, 70-80 um balances ss_cold and ff_hot.
XMP VCT XG VDD VDD sg13_lv_pmos w=75u l=0.13u ng=15
* Pull-up of XD to VDD while EN is low (D11): pass off, no DC path. Minimum size: it only has
* to hold XD against leakage when the sink is off (NB grounded); 1 um keeps its drain load on
* XD and its EN feed-through small.
XMU XD EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Cc from XG to VDD, 30 x 30 um = 1.35 pF (typ): sets the dominant pole; PM at ff_hot 1.32 V
* 67-72 deg with 1 kohm on VREF (loop bench; 0.94 pF gave 53 deg on the first cut). Top plate on XG, bottom plate on VDD so
* its substrate parasitic sits on the supply, not on the loop node. No Rz: PM is met without.
XCC XG VDD cap_cmim w=30u l=30u
* VREF decoupling, 30 x 30 um = 1.35 pF (typ) to VSS: with the reference's source impedance
* (<= 1 kohm) it holds M1's gate against VCT above ~100 MHz, so PM and crossover no longer
* depend on that impedance (first cut, 1 k to 10 kohm: PM 61.9-63.1 deg at ff_hot). Larger
* (2.7-4 pF) was tried: PM 2-4 deg lower, no gain. Bottom plate on VSS.
XCR VREF VSS cap_cmim w=30u l=30u
.ends ophlo_fvf
