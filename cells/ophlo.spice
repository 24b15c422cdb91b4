* ophlo: OPHLO top level
.subckt ophlo VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4
+ CLK

* drawn macro
xmacro VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 CLK
+ TP TN VCT ophlo_macro

* coil on the macro's TP, TN and CT
xcoil TP TN VCT ophlo_coil
.ends ophlo
