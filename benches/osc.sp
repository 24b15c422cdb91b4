* OPHLO osc bench: the whole oscillator from enable
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* enable at 20 ns with a 50 ps edge, from the real disabled state
Venc enc 0 PWL(0 0 20n 0 20.05n 1)
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* seed the tank with its thermal noise
* sigma = sqrt(4kT/Rp / (2 x 100 ps)) = 0.54 uA for Rp = 280 ohm; trnoise cannot be seeded
Inoise x1.tp x1.tn dc 0 trrandom(2 100p 0 0.54u 0)

* tail replica for its headroom
* A copy of the tail device follows NB and TAIL through unity sources, so it loads neither; its
* saturation voltage is the tail's.
Enb_r nb_r 0 x1.xmacro.nb 0 1
Etail_r tail_r 0 x1.xmacro.tail 0 1
Xtail_r tail_r nb_r 0 0 sg13_lv_nmos w=192u l=1u ng=48

.option method=gear
.save v(x1.tp) v(x1.tn) v(clk) v(en) i(vdd) v(x1.vct) v(tail_r) @n.xtail_r.nsg13_lv_nmos[vdss]
.control
* 10 ps largest step keeps the run under a minute
tran 4p 300n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata osc_wave.txt v(en) v(x1.tp) v(x1.tn) v(clk) i(vdd) v(x1.vct) v(tail_r) @n.xtail_r.nsg13_lv_nmos[vdss]
.endc
.end
