* coil case: resistors with no temperature coefficient
.subckt ophlo_coil TP TN CT
L1 TP n1 2.5n
R1 n1 CT 2.0
L2 TN n2 2.5n
R2 n2 CT 2.0
.ends ophlo_coil
