* ophlo_bank: 4-bit binary cap_cmim bank of the OPHLO tank (the OPHLO specification, section 2,
* block 3). Hand-written.
*
* Ports: TP TN tank nodes, TRIM0..TRIM3 static trim logic at VDD level (TRIM3 = MSB, 8 units),
* VCT centre-tap supply (the bank's only supply), VSS.
* Code = TRIM3..TRIM0. A TRIM bit high switches its units OFF, so the frequency rises with the
* code; code 8 has 7 units on. The largest step dC/(2C) is then at the highest code (smallest
* tank) at cap bcs, as the architecture plans.
*
* Budget (architecture): LSB 60-70 fF differential; step <= 1.5 % at bcs nominal; unit Q >= 50
* at 1.2 GHz with the switch on; code 8 gives ~1.2 GHz at tt with the 5.76 nH coil.
*
* Unit (ophlo_bank_unit): TP - MIM - A - NMOS switch - C - MIM - TN. The switch's own nodes A/C
* are biased through rhigh resistors from bias net B; its gate is G. Both G and B come from
* inverters supplied by VCT, never from VDD:
*   on : G = VCT, B = VSS -> Vgs = VCT (0.8-1.0 V), A/C at 0 V DC.
*   off: G = VSS, B = VCT -> Vgs = -VCT, junctions reverse-biased by VCT (smallest Coff, no
*        forward bias with the tank's swing on A/C).
* TRIM (at VDD) only reaches the gates of the first inverter of each bit, whose output is a
* static VCT/VSS level: the gate and the switch nodes see no VDD level, so the bank adds no
* direct VDD term to the pushing (budget 60 ppm); its VCT dependence (Ron, Coff) belongs to the
* VCT path.

.subckt ophlo_bank_unit TP TN G B VSS
* MIMs: 10 um x 10 um = 150 fF each; in series (on) 75 fF differential. With the switch's
* Coff (~11 fF diff) this gives dC = 64 fF, the LSB (60-70 fF). 100 um2 keeps MIM mismatch at
* 0.1 % (1 %/sqrt(area)); PLUS (top plate) on the tank side, bottom plate on the switch node.
XC1 TP A cap_cmim w=10u l=10u
XC2 TN C cap_cmim w=10u l=10u
* Switch: W = 48 um as 24 fingers of 2 um, L = 0.13 um (minimum, least Ron x C).
* Ron ~ 1150 ohm um / 48 um = 24 ohm at Vgs = 0.9 V, tt: Q = 1/(omega 75 fF Ron) ~ 73 at
* 1.2 GHz (>= 50 with margin for ff_hot's VCT = 0.8 V). Wider raises Coff and cuts the LSB.
* Bulk on VSS (p-substrate).
XS A G C VSS sg13_lv_nmos w=48u l=0.13u ng=24
* Bias resistors: rhigh 0.5 um x 35 um ~ 114 kohm at tt. Off, A follows TP almost fully, so each
* resistor loads the tank like 2R differential a unit: 15 units off -> ~15 kohm, against the
* planned Rp of 280 ohm (< 2 % of the tank's loss). On, A/C sit at the switch's virtual ground
* and the resistors carry no signal.
XR1 A B VSS rhigh w=0.5u l=35u b=0
XR2 C B VSS rhigh w=0.5u l=35u b=0
.ends ophlo_bank_unit

.subckt ophlo_bank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS
* Fixed capacitor TP-TN: two equal instances in parallel (30 um generator limit), one with its
* top plate on TP and one on TN so that the plates' parasitics load both sides alike.
* Sized by hand so that code 8 gives ~1.2 GHz at tt in the bank bench (.ac: 1201.4 MHz with the
* whole circuit; the osc transient runs 0.4 % higher, 1205-1206.5 MHz).
XCF1 TP TN cap_cmim w=27.35u l=27.35u
XCF2 TN TP cap_cmim w=27.35u l=27.35u

* Per-bit drivers, all on VCT. INVa: TRIMk -> Gk (on-gate). Its PMOS source is VCT below the
* TRIM high level (VDD 1.14-1.32 V), so TRIM high turns it hard off: no level shifter needed.
* INVb: Gk -> Bk (switch-node bias, the complement). Loads are static (gates of the switches
* and the rhigh resistors), so minimum-size inverters do: 0.5 um/0.13 um N, 1 um/0.13 um P.
* n-wells on VCT (their source), never on VDD.
XNA0 G0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA0 G0 TRIM0 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB0 B0 G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB0 B0 G0 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA1 G1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 G1 TRIM1 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB1 B1 G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1 B1 G1 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA2 G2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA2 G2 TRIM2 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB2 B2 G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB2 B2 G2 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA3 G3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA3 G3 TRIM3 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB3 B3 G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB3 B3 G3 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1

* Units: 15 identical instances (no m=), 8-4-2-1. Equal units keep every step one LSB.
* bit 0 (1 unit)
XU00 TP TN G0 B0 VSS ophlo_bank_unit
* bit 1 (2 units)
XU10 TP TN G1 B1 VSS ophlo_bank_unit
XU11 TP TN G1 B1 VSS ophlo_bank_unit
* bit 2 (4 units)
XU20 TP TN G2 B2 VSS ophlo_bank_unit
XU21 TP TN G2 B2 VSS ophlo_bank_unit
XU22 TP TN G2 B2 VSS ophlo_bank_unit
XU23 TP TN G2 B2 VSS ophlo_bank_unit
* bit 3 (8 units, MSB)
XU30 TP TN G3 B3 VSS ophlo_bank_unit
XU31 TP TN G3 B3 VSS ophlo_bank_unit
XU32 TP TN G3 B3 VSS ophlo_bank_unit
XU33 TP TN G3 B3 VSS ophlo_bank_unit
XU34 TP TN G3 B3 VSS ophlo_bank_unit
XU35 TP TN G3 B3 VSS ophlo_bank_unit
XU36 TP TN G3 B3 VSS ophlo_bank_unit
XU37 TP TN G3 B3 VSS ophlo_bank_unit

* Estimated wire loads (not devices; removed once the bank is drawn): TP/TN buses along the
* ~100 um unit array, Metal3-Metal5 at ~0.1 fF/um -> 10 fF per side.
Cw_tp TP VSS 10f
Cw_tn TN VSS 10f
.ends ophlo_bank
