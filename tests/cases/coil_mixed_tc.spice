* coil case: the halves disagree on their temperature coefficient
.subckt ophlo_coil TP TN CT
L1 TP n1 3n
R1 n1 CT 1.5 tc1=2e-3
L2 TN n2 3n
R2 n2 CT 1.5
.ends ophlo_coil
