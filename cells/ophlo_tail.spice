* OPHLO tail mirror and bias switch
.subckt ophlo_tail IBIAS EN TAIL NB VDD VSS

* reference diode, always on IBIAS
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ long channel: low gds, good matching

* tail mirror of 48 diode units
* TAIL sits below the diode's Vgs, so it carries 2.27 mA rather than 48 x 50 uA
XMT TAIL NB VSS VSS sg13_lv_nmos w=192u l=1u ng=48 $ 4 um units stay saturated at 2.3 mA

* pass IBIAS to NB while EN is high
XSN1 IBIAS EN NB VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ with XSN2 under 1 kohm: NB settles in 24 ns at ss_cold (nb_settling)
XSN2 IBIAS EN NB VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ second finger of XSN1, drawn apart
XSP1 IBIAS ENB NB VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ twice XSN's width for the hole mobility
XSP2 IBIAS ENB NB VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ second finger of XSP1, drawn apart

* ground NB while EN is low
XPD NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the mirrors off, no tank current

* invert EN into ENB
XIN ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ small logic inverter at VDD
XIP ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ 1.5x XIN for a balanced edge
.ends ophlo_tail
