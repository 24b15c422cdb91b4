* OPHLO core pair
.subckt ophlo_core TP TN TAIL VSS

* cross-coupled pair
* 48 fingers of 2 um at minimum length: most gm per fF of gate, 1.7x critical at tt
XM1 TP TN TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 TN TP TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=48
.ends ophlo_core
