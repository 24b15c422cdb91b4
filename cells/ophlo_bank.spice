* OPHLO capacitor bank

.subckt ophlo_bank_unit TP TN G B VSS
* tank-side MIMs, top plates outward
* 89 fF in series: a 63.5 fF LSB once the drawn switch's Coff and wiring are taken off
XC1 TP A cap_cmim w=10.9u l=10.9u
* 119 um2 keeps MIM mismatch near 0.1 %
XC2 TN C cap_cmim w=10.9u l=10.9u

* series switch, bulk on VSS
* 15 ohm on at 0.9 V: unit Q above 50 at every corner with the wiring's resistance extracted
XS A G C VSS sg13_lv_nmos w=72.8u l=0.13u ng=26

* bias the switch nodes
* On, B is low and A/C sit at 0 V. Off, B is at VCT and reverse-biases the junctions, so the
* tank's swing on A/C never forward-biases them.
* 114 kohm: 15 off units load the tank at ~15 kohm
XR1 A B VSS rhigh w=0.5u l=35u b=0
XR2 C B VSS rhigh w=0.5u l=35u b=0

* empty the switch nodes as G rises
* Through 114 kohm alone, A and C stay near VCT for tens of ns after G rises, and the switch
* lingers in lossy partial conduction long enough to empty the tank. With the unit on, the two
* devices only parallel the switch. With it off, their gates sit at 0 V.
* 2 um: A and C fall below 0.1 V within 2 ns of the TRIM edge, for 0.5 fF off the LSB
XDA A G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDC C G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends ophlo_bank_unit

.subckt ophlo_bank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS
* fixed capacitor, one plate each way
* 1.2 GHz near code 7.5 at tt with the fine bank at its middle and the coil's own capacitance,
* so the codes reach a coil 6 % high at ss_cold and 3 % low at ff_hot with 1.7 codes to spare
* 30 um wide, 18 um tall: the bottom plate's current crosses the short side to its pad
XCF1 TP TN cap_cmim w=30u l=18u
* two halves: the generator stops at 30 um
XCF2 TN TP cap_cmim w=30u l=18u

* drive each bit from VCT
* TRIM high turns a bit's units off, so the frequency rises with the code. TRIM at VDD sits above
* VCT, so it turns the first PMOS hard off without a level shifter.
* inverter a, 2 um and 4 um: G3 and its eight switch gates reach half of VCT in 1.2 ns
* inverter b, minimum size: its load is the bias resistors alone
XNA0 G0 TRIM0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPA0 G0 TRIM0 VCT VCT sg13_lv_pmos w=4u l=0.13u ng=1
XNB0 B0 G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB0 B0 G0 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA1 G1 TRIM1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPA1 G1 TRIM1 VCT VCT sg13_lv_pmos w=4u l=0.13u ng=1
XNB1 B1 G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1 B1 G1 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA2 G2 TRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPA2 G2 TRIM2 VCT VCT sg13_lv_pmos w=4u l=0.13u ng=1
XNB2 B2 G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB2 B2 G2 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1
XNA3 G3 TRIM3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPA3 G3 TRIM3 VCT VCT sg13_lv_pmos w=4u l=0.13u ng=1
XNB3 B3 G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB3 B3 G3 VCT VCT sg13_lv_pmos w=1u l=0.13u ng=1

* bit 0: one unit
XU00 TP TN G0 B0 VSS ophlo_bank_unit

* bit 1: two units
XU10 TP TN G1 B1 VSS ophlo_bank_unit
XU11 TP TN G1 B1 VSS ophlo_bank_unit

* bit 2: four units
XU20 TP TN G2 B2 VSS ophlo_bank_unit
XU21 TP TN G2 B2 VSS ophlo_bank_unit
XU22 TP TN G2 B2 VSS ophlo_bank_unit
XU23 TP TN G2 B2 VSS ophlo_bank_unit

* bit 3: eight units
XU30 TP TN G3 B3 VSS ophlo_bank_unit
XU31 TP TN G3 B3 VSS ophlo_bank_unit
XU32 TP TN G3 B3 VSS ophlo_bank_unit
XU33 TP TN G3 B3 VSS ophlo_bank_unit
XU34 TP TN G3 B3 VSS ophlo_bank_unit
XU35 TP TN G3 B3 VSS ophlo_bank_unit
XU36 TP TN G3 B3 VSS ophlo_bank_unit
XU37 TP TN G3 B3 VSS ophlo_bank_unit
.ends ophlo_bank
