* OPHLO osc bench: the whole oscillator from EN low (the OPHLO specification, section 3, R5, R6)
*
* Whole `ophlo` at code 8 (TRIM = 1000b), every block as transistors, in the shared fixture
* (benches/fixture.inc). EN rises at 20 ns with a 50 ps edge; before that the IP sits in its real
* disabled state (D11). The tank is started by a seeded random current between TP and TN sized
* from the thermal noise of the planned tank loss (4kT/Rp, Rp = 280 ohm, 300 K, 100 ps samples:
* sigma = sqrt(4kT/Rp / (2 x 100 ps)) = 0.54 uA). 300 ns, largest step 10 ps (100 points a
* cycle). benches/osc_post.py computes
* t90_ns amp_mv fout_mhz duty_pct swing_pct idd_ma from the saved waveforms.
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 PWL(0 0 20n 0 20.05n 1)
.include benches/fixture.inc
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk ophlo
Inoise x1.tp x1.tn dc 0 trrandom(2 100p 0 0.54u 0)

.option method=gear
.save v(x1.tp) v(x1.tn) v(clk) v(en) i(vdd) v(x1.vct)
.control
tran 4p 300n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata osc_wave.txt v(en) v(x1.tp) v(x1.tn) v(clk) i(vdd) v(x1.vct)
.endc
.end
