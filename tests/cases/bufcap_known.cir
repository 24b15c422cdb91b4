* bufcap_known: the bufcap bench's measure on an input of known capacitance
* 10 fF at VDD 1.14 V rising linearly to 20 fF at 1.32 V, in parallel with 100 kohm (an in-phase
* current the measure must ignore). tests/test_bufcap.py appends the bench's .control block.
.param vdd=1.2
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
.csparam vside=0.315
.param vside=0.315
Vtp tp 0 dc 0.9 sin(0.9 {vside} 1.2g)
Cfix tp 0 10f
* the far plate follows TP fully at 1.14 V and not at all at 1.32 V
Cvar tp far 10f
Bfar far 0 V = v(tp) * (1.32 - v(vdd)) / 0.18
Rloss tp 0 100k
