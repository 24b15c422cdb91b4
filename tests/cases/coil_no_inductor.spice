* coil case: no inductor
.subckt ophlo_coil TP TN CT
R1 TP CT 1.5
R2 TN CT 1.5
.ends ophlo_coil
