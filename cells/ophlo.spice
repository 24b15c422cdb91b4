* ophlo: OPHLO top level
.subckt ophlo VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK

* regulated centre tap
* XD and XG are one net here; only the loop bench splits them
xfvf VDD VSS EN VREF NB VCT XD XD ophlo_fvf

* tank: core, bank and coil on VCT
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS ophlo_bank
xcoil TP TN VCT ophlo_coil

* bias and clock output
xtail IBIAS EN TAIL NB VDD VSS ophlo_tail
xbuf TP TN EN NB CLK VDD VSS ophlo_buf
.ends ophlo
