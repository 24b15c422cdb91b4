* coil case: resistors with a .model temperature coefficient
.subckt ophlo_coil TP TN CT
.model coil_r r (tc1=0.0038 tnom=27)
L1 TP n1 2.5n $ half
R1 n1 CT 2.0 coil_r $ half
L2 TN n2 2.5n
R2 n2 CT 2.0 coil_r
.ends ophlo_coil
