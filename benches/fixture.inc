* OPHLO bench fixture, included by every deck that runs the whole `ophlo` (the bench rules of the
* architecture, "Benches"). Hand-written. The including deck sets:
*   .param tb0 tb1 tb2 tb3   trim bits, 0 or 1 (TRIM3 is the MSB)
*   Venc enc 0 ...           EN's control, 0 to 1 (its edge); EN = VDD x v(enc)
*   .param rref              VREF's source impedance (the datasheet's maximum: 1 kohm)
*   X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk ophlo   the IP itself
.include cells/ophlo_coil.spice
.include cells/ophlo.spice

* VDD feeds the IP and its IBIAS source only, so i(Vdd) is OPHLO's supply current.
Vdd vdd 0 {vdd}
* IBIAS: 50 uA from VDD with 10 Mohm in parallel.
Iib vdd ibias 50u
Rib vdd ibias 10meg
* VREF: the bench reference through its source impedance.
Vref vref_s 0 {vref}
Rref vref_s vref {rref}
* EN and TRIM: logic on the same rail as VDD (they follow VDD, also in .ac and when the trim
* bench sweeps VDD: D12), each through 1 kohm.
Ben en_s 0 V = v(vdd) * v(enc)
Ren en_s en 1k
Et3 t3_s 0 vdd 0 {tb3}
Et2 t2_s 0 vdd 0 {tb2}
Et1 t1_s 0 vdd 0 {tb1}
Et0 t0_s 0 vdd 0 {tb0}
Rt3 t3_s trim3 1k
Rt2 t2_s trim2 1k
Rt1 t1_s trim1 1k
Rt0 t0_s trim0 1k
* CLK load: a kit sg13g2_buf_4 on its own supply (not counted in i(Vdd)), and 20 fF of
* estimated wire.
Vload vload 0 {vdd}
Xload clkbuf clk vload 0 sg13g2_buf_4
Cwire clk 0 20f
