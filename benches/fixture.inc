* OPHLO bench fixture: supply, references, logic drive and CLK load
* The including deck sets .param tb0..tb3 and rref, the source Venc (EN = VDD x v(enc)) and X1.
.include cells/ophlo_coil.spice
.include cells/ophlo_macro.spice
.include cells/ophlo.spice


* supply
* i(Vdd) is OPHLO's supply current, IBIAS's source included
Vdd vdd 0 {vdd}

* bias current and reference
* the datasheet's 50 uA; the tolerance rows move it by 20 % each way
.param ibias=50u
Iib vdd ibias {ibias}
Rib vdd ibias 10meg
Vref vref_s 0 {vref}
Rref vref_s vref {rref}

* enable and trim logic
* on the VDD rail, so they follow it in .ac and when a bench sweeps VDD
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

* fine trim logic
* the fine bank's middle code 16 unless the deck sets tf0..tf4 after this file
.param tf4=1 tf3=0 tf2=0 tf1=0 tf0=0
Ef4 f4_s 0 vdd 0 {tf4}
Ef3 f3_s 0 vdd 0 {tf3}
Ef2 f2_s 0 vdd 0 {tf2}
Ef1 f1_s 0 vdd 0 {tf1}
Ef0 f0_s 0 vdd 0 {tf0}
Rf4 f4_s ftrim4 1k
Rf3 f3_s ftrim3 1k
Rf2 f2_s ftrim2 1k
Rf1 f1_s ftrim1 1k
Rf0 f0_s ftrim0 1k

* CLK load
* a kit buf_4 on its own supply, not counted in i(Vdd), and 20 fF of estimated wire
Vload vload 0 {vdd}
Xload clkbuf clk vload 0 sg13g2_buf_4
Cwire clk 0 20f
