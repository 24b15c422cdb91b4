Second plan review: cases that held for the plan
================================================

Read from the plan and the specification; each was checked by a simulation or a test of the
project, as the review table (docs/review.md) says.

1. Pushing sampled at two supplies only
---------------------------------------

The plan's trim bench measured pushing at 1.14 V, the corner's VDD and 1.32 V. At ss_cold and
ff_hot the corner's VDD is one of the ends, so only two supplies were seen, and a shift that peaks
mid-range (the pass device leaving triode, M1 nearing triode) would be missed. The trim bench now
runs the trimmed code at 1.14, 1.18, 1.23, 1.28 and 1.32 V and at the corner's VDD, and prints the
highest minus the lowest frequency over all of them, in ppm of the frequency at the corner's VDD.

2. VREF's source impedance
--------------------------

VREF drives M1's gate directly, and the plan gave it no source impedance, so the benches used an
ideal source. A real reference's impedance lets the gate follow VCT and VDD. Simulation showed the
10 MHz rejection falling to 14 dB with 10 kohm at ss_cold; the phase margin did not fall (it is
lowest with an ideal source). The regulator now holds a 1.35 pF MIM from VREF to VSS, the
datasheet allows at most 1 kohm, every bench drives VREF through 1 kohm, and two rows of the
project's own check hold the margin and the 10 MHz rejection at 1 ohm and at 1 kohm.
