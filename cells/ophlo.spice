* ophlo: top level of the OPHLO 1.2 GHz LC clock oscillator (the OPHLO specification, section 2).
* Hand-written. The five blocks and the coil; decks .include this file and cells/ophlo_coil.spice.
*
* Ports: VDD (raw 1.14-1.32 V digital rail), VSS, EN (enable, logic at VDD level), VREF (bench
* reference near 0.45 V, valid before EN rises), IBIAS (50 uA into the chip, valid before EN),
* TRIM0..TRIM3 (static frequency trim, TRIM3 the MSB, logic at VDD level), CLK (CMOS clock out).
*
* The centre tap VCT is fed by the flipped-voltage-follower regulator, not by VDD: everything that
* touches the tank is supplied from VCT or VSS. XD (M1's drain) and XG (the pass gate) are one net
* here; only the loop bench splits them, with Tian's probe between.
.subckt ophlo VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK
xfvf VDD VSS EN VREF NB VCT XD XD ophlo_fvf
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS ophlo_bank
xtail IBIAS EN TAIL NB VDD VSS ophlo_tail
xbuf TP TN EN NB CLK VDD VSS ophlo_buf
xcoil TP TN VCT ophlo_coil
.ends ophlo
