* OPHLO pushing split fixture
* The including deck sets .param tb0..tb3, tf0..tf4, rref and a level for each path (vvct, vbuf, vbank,
* vbias) and for the rest (vrest), and the source Venc (EN = vrest x v(enc)).
.include cells/ophlo_coil.spice

* the top level with a supply pin a block
* Wired as cells/ophlo.spice but for the VDD pins of the regulator, the tail block and the buffer.
.subckt ophlo_split VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4
+ CLK VDD_FVF VDD_TAIL VDD_BUF
xfvf VDD_FVF VSS EN VREF NB VCT XD XD ophlo_fvf
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS ophlo_bank
xfine TP TN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 VCT VSS ophlo_fine
xtail IBIAS EN TAIL NB VDD_TAIL VSS ophlo_tail
xbuf TP TN EN NB CLK VDD_BUF VSS ophlo_buf
xcoil TP TN VCT ophlo_coil
.ends ophlo_split

* path supplies
* regulator (VCT path), buffer, TRIM level (bank path), IBIAS's source and tail (bias path)
* EN and the CLK load (rest), which move only when every supply moves
Vvct vvct 0 {vvct}
Vbuf vbuf 0 {vbuf}
Vbank vbank 0 {vbank}
Vbias vbias 0 {vbias}
Vrest vrest 0 {vrest}

* bias current and reference
Iib vbias ibias 50u
Rib vbias ibias 10meg
Vref vref_s 0 {vref}
Rref vref_s vref {rref}

* enable and trim logic
* EN on the rest's level, each TRIM bit on the bank path's
Ben en_s 0 V = v(vrest) * v(enc)
Ren en_s en 1k
Et3 t3_s 0 vbank 0 {tb3}
Et2 t2_s 0 vbank 0 {tb2}
Et1 t1_s 0 vbank 0 {tb1}
Et0 t0_s 0 vbank 0 {tb0}
Rt3 t3_s trim3 1k
Rt2 t2_s trim2 1k
Rt1 t1_s trim1 1k
Rt0 t0_s trim0 1k
Ef4 f4_s 0 vbank 0 {tf4}
Ef3 f3_s 0 vbank 0 {tf3}
Ef2 f2_s 0 vbank 0 {tf2}
Ef1 f1_s 0 vbank 0 {tf1}
Ef0 f0_s 0 vbank 0 {tf0}
Rf4 f4_s ftrim4 1k
Rf3 f3_s ftrim3 1k
Rf2 f2_s ftrim2 1k
Rf1 f1_s ftrim1 1k
Rf0 f0_s ftrim0 1k

* CLK load
* a kit buf_4 on the rest's level and 20 fF of estimated wire
Xload clkbuf clk vrest 0 sg13g2_buf_4
Cwire clk 0 20f

* the oscillator
X1 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk vvct vbias vbuf
+ ophlo_split
