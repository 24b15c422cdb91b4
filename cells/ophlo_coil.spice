* ophlo_coil: lumped differential coil of the tank
.subckt ophlo_coil TP TN CT

* two uncoupled halves, 5.76 nH differential
* R = omega L / Q = 2 pi 1.2 GHz 2.88 nH / 10 each, so Q = 10 at 1.2 GHz
L1 TP n1 2.88n
R1 n1 CT 2.1715
L2 TN n2 2.88n
R2 n2 CT 2.1715
.ends ophlo_coil
