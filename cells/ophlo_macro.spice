* ophlo_macro: OPHLO's drawn macro, every block but the coil
.subckt ophlo_macro VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 FTRIM0 FTRIM1 FTRIM2 FTRIM3
+ FTRIM4 CLK TP TN CT

* regulated centre tap
* CT is the coil's centre tap and the regulator's output; XD and XG are one net here
xfvf VDD VSS EN VREF NB CT XD XD ophlo_fvf

* tank: core and banks on the coil's ports
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 CT VSS ophlo_bank
xfine TP TN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 CT VSS ophlo_fine

* bias and clock output
xtail IBIAS EN TAIL NB VDD VSS ophlo_tail
xbuf TP TN EN NB CLK VDD VSS ophlo_buf
.ends ophlo_macro
