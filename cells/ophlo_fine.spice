* OPHLO fine trim bank

.subckt ophlo_fine_unit TP TN G B VSS
* tank-side MIMs, top plates outward
* 3.1 um square: the widest step, at coarse code 15 and ss_cold, under 0.1 % of f once the
* switch's Coff and the wiring are taken off
XC1 TP A cap_cmim w=3.1u l=3.1u
* 10 um2 keeps MIM mismatch near 0.3 %, far under the LSB's tolerance
XC2 TN C cap_cmim w=3.1u l=3.1u

* series switch, bulk on VSS
* 6 um in five fingers: 190 ohm on, unit Q above 60 at every corner with the wiring extracted
XS A G C VSS sg13_lv_nmos w=6u l=0.13u ng=5

* discharge the switch nodes as the unit turns on
* G rises while A and C still sit at VCT, which leaves the series switch at zero Vgs until the
* 114 kohm resistors drain them. These pull A and C to VSS at once, so a unit passes quickly
* through partial conduction and a code step barely dips the amplitude.
* one finger each at the ends of the switch's row: 0.3 fF off the LSB, more Q when on
XD1 A G VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XD2 C G VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* bias the switch nodes
* Off, B is at VCT and reverse-biases the junctions against the tank's swing on A and C.
* 114 kohm: 31 off units load the tank at 15 kohm or more
XR1 A B VSS rhigh w=0.5u l=35u b=0
XR2 C B VSS rhigh w=0.5u l=35u b=0
.ends ophlo_fine_unit

.subckt ophlo_fine TP TN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 VCT VSS
* drive each bit from VCT
* FTRIM high turns a bit's units off, so the frequency rises with the code. FTRIM at VDD sits
* above VCT, so it turns the first PMOS hard off without a level shifter.
* static loads: minimum size
XNA0 G0 FTRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA0 G0 FTRIM0 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB0 B0 G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB0 B0 G0 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA1 G1 FTRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 G1 FTRIM1 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB1 B1 G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1 B1 G1 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA2 G2 FTRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA2 G2 FTRIM2 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB2 B2 G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB2 B2 G2 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA3 G3 FTRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA3 G3 FTRIM3 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB3 B3 G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB3 B3 G3 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA4 G4 FTRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA4 G4 FTRIM4 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNB4 B4 G4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB4 B4 G4 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1

* bit 0: one unit
XU00 TP TN G0 B0 VSS ophlo_fine_unit

* bit 1: two units
XU10 TP TN G1 B1 VSS ophlo_fine_unit
XU11 TP TN G1 B1 VSS ophlo_fine_unit

* bit 2: four units
XU20 TP TN G2 B2 VSS ophlo_fine_unit
XU21 TP TN G2 B2 VSS ophlo_fine_unit
XU22 TP TN G2 B2 VSS ophlo_fine_unit
XU23 TP TN G2 B2 VSS ophlo_fine_unit

* bit 3: eight units
XU30 TP TN G3 B3 VSS ophlo_fine_unit
XU31 TP TN G3 B3 VSS ophlo_fine_unit
XU32 TP TN G3 B3 VSS ophlo_fine_unit
XU33 TP TN G3 B3 VSS ophlo_fine_unit
XU34 TP TN G3 B3 VSS ophlo_fine_unit
XU35 TP TN G3 B3 VSS ophlo_fine_unit
XU36 TP TN G3 B3 VSS ophlo_fine_unit
XU37 TP TN G3 B3 VSS ophlo_fine_unit

* bit 4: sixteen units
XU40 TP TN G4 B4 VSS ophlo_fine_unit
XU41 TP TN G4 B4 VSS ophlo_fine_unit
XU42 TP TN G4 B4 VSS ophlo_fine_unit
XU43 TP TN G4 B4 VSS ophlo_fine_unit
XU44 TP TN G4 B4 VSS ophlo_fine_unit
XU45 TP TN G4 B4 VSS ophlo_fine_unit
XU46 TP TN G4 B4 VSS ophlo_fine_unit
XU47 TP TN G4 B4 VSS ophlo_fine_unit
XU48 TP TN G4 B4 VSS ophlo_fine_unit
XU49 TP TN G4 B4 VSS ophlo_fine_unit
XU410 TP TN G4 B4 VSS ophlo_fine_unit
XU411 TP TN G4 B4 VSS ophlo_fine_unit
XU412 TP TN G4 B4 VSS ophlo_fine_unit
XU413 TP TN G4 B4 VSS ophlo_fine_unit
XU414 TP TN G4 B4 VSS ophlo_fine_unit
XU415 TP TN G4 B4 VSS ophlo_fine_unit
.ends ophlo_fine
