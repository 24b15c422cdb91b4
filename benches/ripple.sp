* OPHLO ripple bench: 20 mV at 10 MHz in series with VDD, the whole circuit at code 8
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* enabled from its DC point
Venc enc 0 dc 1
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* near-settled start: a 1 ns, 1 mA differential kick puts ~0.3 V across the tank
Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)

* a fixed 10 ps step: trtol=1e6 turns off the truncation-error step control, whose steps follow
* the ripple and move the transient's frequency error with it
* KLU: the same figures as the sparse solver at tt in 867 s against 1274 s (no .noise here)
.option method=gear reltol=1e-4 trtol=1e6 klu
.save v(x1.tp) v(x1.tn) v(x1.vct) v(x1.xmacro.nb) v(x1.xmacro.tail)
.control
set noaskquit
* ripple from 200 ns, once the amplitude has settled; EN, TRIM and IBIAS follow VDD
let v0 = @vdd[dc]
alter @vdd[sin] = [ $&v0 0.02 1e7 2e-7 ]
* the post script reads 8 whole ripple periods, 300-1100 ns
tran 10p 1100n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=9
let vd = v(x1.tp) - v(x1.tn)
wrdata ripple_wave.txt vd v(x1.vct) v(x1.xmacro.nb) v(x1.xmacro.tail)
.endc
.end
