* ophlo_coil: lumped differential coil of the OPHLO tank (the OPHLO specification, section 2:
* 5.76 nH, Q = 10 at 1.2 GHz, outside the drawn core). Hand-written for now; `make tank` will
* write this file from the coil tool once the tool exists.
*
* Ports: TP TN the tank ends, CT the centre tap (fed by the regulator's VCT).
* Each half: 2.88 nH in series with its loss, R = omega L / Q = 2 pi 1.2 GHz 2.88 nH / 10
* = 2.171 ohm. The two halves are uncoupled here, so the differential inductance is 5.76 nH.
* The kit has no inductor model; this subcircuit is the coil's model, not a kit device.
.subckt ophlo_coil TP TN CT
L1 TP n1 2.88n
R1 n1 CT 2.1715
L2 TN n2 2.88n
R2 n2 CT 2.1715
.ends ophlo_coil
