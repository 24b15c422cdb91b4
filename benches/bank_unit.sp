* OPHLO bank unit step at 1.2 GHz

* trim bits: 0 switches a bit's units on
.param tb3=0 tb2=0 tb1=0 tb0=0

* supply the trim logic at VDD through 1 kohm each
Vdd vdd 0 {vdd}
Et3 t3_s 0 vdd 0 {tb3}
Et2 t2_s 0 vdd 0 {tb2}
Et1 t1_s 0 vdd 0 {tb1}
Et0 t0_s 0 vdd 0 {tb0}
Rt3 t3_s trim3 1k
Rt2 t2_s trim2 1k
Rt1 t1_s trim1 1k
Rt0 t0_s trim0 1k

* feed the drivers from a 0.9 V centre tap
Vct vct_s 0 0.9
Rct vct_s vct 10

* hold the tank nodes at VCT for DC only
Rbp tp vct 10meg
Rbn tn vct 10meg

* drive the tank nodes with a differential ac current
Iac tn tp dc 0 ac 1

X1 tp tn trim0 trim1 trim2 trim3 vct 0 ophlo_bank

* reference: the unit's two MIMs in series, alone
* Keep them at the unit's MIM size: q_unit divides their susceptance by the unit's loss.
Xref1 rp rm cap_cmim w=10.9u l=10.9u
Xref2 rn rm cap_cmim w=10.9u l=10.9u
Rrm rm 0 10meg
Rrn rn 0 10meg
Rrp rp 0 10meg
Iref rn rp dc 0 ac 1

.control
set noaskquit
set num_threads=1

* admittance with the LSB unit off (code 1), then on (code 0)
alterparam tb0 = 1
reset
ac lin 1 1.2g 1.2g
let zoff = v(tp) - v(tn)
alterparam tb0 = 0
reset
ac lin 1 1.2g 1.2g
let zon = v(tp) - v(tn)
let step = 1/zon - 1/ac1.zoff

* capacitance at the centre code 8
alterparam tb3 = 1
reset
ac lin 1 1.2g 1.2g
let c8 = imag(1/(v(tp) - v(tn))) / (2*pi*1.2e9) * 1e15

* unit Q: the MIM pair's susceptance over one fifteenth of the all-on loss
let omega = 2*pi*1.2e9
let lsb = imag(ac2.step) / omega * 1e15
let susceptance = imag(1/(ac2.rp - ac2.rn))
let loss = real(1/ac2.zon) / 15
if lsb > 0
  echo "lsb_ff = $&lsb"
else
  echo "lsb_ff = none"
end
if loss > 0
  let q = susceptance / loss
  echo "q_unit = $&q"
else
  echo "q_unit = none"
end
if c8 > 0
  echo "c8_ff = $&c8"
else
  echo "c8_ff = none"
end
.endc
.end
