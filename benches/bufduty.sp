* OPHLO bufduty bench: the buffer alone at the tank's least amplitude

* supply, bias and enable
Vdd vdd 0 {vdd}
Iib vdd ibias 50u
Rib vdd ibias 10meg
* enable at 2 ns with a 50 ps edge
Venc enc 0 PWL(0 0 2n 0 2.05n 1)
Ben en_s 0 V = v(vdd) * v(enc)
Ren en_s en 1k

* tail block for NB, its output at the core's common-source level
Vtail tail 0 0.32
Xtail ibias en tail nb vdd 0 ophlo_tail

* tank drive at 250 mV differential peak, 50 ohm a side
Vtp tp_s 0 sin(0.9 0.125 1.2g)
Vtn tn_s 0 sin(0.9 -0.125 1.2g)
Rtp tp_s tp 50
Rtn tn_s tn 50

* buffer and its load
Xbuf tp tn en nb clk vdd 0 ophlo_buf
Vload vload 0 {vdd}
Xload clkbuf clk vload 0 sg13g2_buf_4
Cwire clk 0 20f

.option method=gear reltol=1e-4
.save v(clk) v(en)
.control
* the self-biased inverters settle within ~20 ns at ss_cold
* The stop time lies off the 2 ps grid of the time steps: a stop on it can leave a last step of
* one rounding error, which ngspice refuses as too small.
tran 2p 60.201n 0 4p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bufduty_wave.txt v(clk) v(en)
.endc
.end
