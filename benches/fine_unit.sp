* OPHLO fine bank unit step at 1.2 GHz

* trim bits: 0 switches a bit's units on
.param fb4=0 fb3=0 fb2=0 fb1=0 fb0=0

* supply the trim logic at VDD through 1 kohm each
Vdd vdd 0 {vdd}
Ef4 f4_s 0 vdd 0 {fb4}
Ef3 f3_s 0 vdd 0 {fb3}
Ef2 f2_s 0 vdd 0 {fb2}
Ef1 f1_s 0 vdd 0 {fb1}
Ef0 f0_s 0 vdd 0 {fb0}
Rf4 f4_s ftrim4 1k
Rf3 f3_s ftrim3 1k
Rf2 f2_s ftrim2 1k
Rf1 f1_s ftrim1 1k
Rf0 f0_s ftrim0 1k

* feed the drivers from a 0.9 V centre tap
Vct vct_s 0 0.9
Rct vct_s vct 10

* hold the tank nodes at VCT for DC only
Rbp tp vct 10meg
Rbn tn vct 10meg

* drive the tank nodes with a differential ac current
Iac tn tp dc 0 ac 1

X1 tp tn ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 vct 0 ophlo_fine

* reference: the unit's two MIMs in series, alone
* Keep them at the unit's MIM size: q_unit divides their susceptance by the unit's loss.
Xref1 rp rm cap_cmim w=3.2u l=3.2u
Xref2 rn rm cap_cmim w=3.2u l=3.2u
Rrm rm 0 10meg
Rrn rn 0 10meg
Rrp rp 0 10meg
Iref rn rp dc 0 ac 1

.control
set noaskquit
set num_threads=1

* admittance with the LSB unit off (code 1), then on (code 0)
echo "fine_unit: code 1"
alterparam fb0 = 1
reset
ac lin 1 1.2g 1.2g
let zoff = v(tp) - v(tn)
echo "fine_unit: code 0"
alterparam fb0 = 0
reset
ac lin 1 1.2g 1.2g
let zon = v(tp) - v(tn)
let step = 1/zon - 1/ac1.zoff

* every unit off, code 31
echo "fine_unit: code 31"
alterparam fb4 = 1
alterparam fb3 = 1
alterparam fb2 = 1
alterparam fb1 = 1
alterparam fb0 = 1
reset
ac lin 1 1.2g 1.2g
let span = 1/ac2.zon - 1/(v(tp) - v(tn))
let yoff = 1/(v(tp) - v(tn))

* unit Q: the MIM pair's susceptance over one 31st of the all-on loss
let omega = 2*pi*1.2e9
let lsb = imag(ac2.step) / omega * 1e15
let range = imag(span) / omega * 1e15
let susceptance = imag(1/(ac2.rp - ac2.rn))
let loss = real(1/ac2.zon) / 31

* the LSB and the range as a share of f, with an assumed tank
* The tank is taken as 3.05 pF differential at the middle fine code at every corner, the typical
* tank at 1.2 GHz on the 5.76 nH coil. The LSB is judged at code 31, where the tank is least, and
* the range from code 0 to code 31. A fixed tank overstates the LSB's share at wcs and
* understates the range's at bcs, so both figures err on the safe side of their bounds.
let tank = 3.05e-12
let tank_low = tank - range * 0.5e-15
let tank_high = tank + range * 0.5e-15
let lsb_share = 100 * (sqrt(tank_low / (tank_low - lsb * 1e-15)) - 1)
let range_share = 100 * (sqrt(tank_high / (tank_high - range * 1e-15)) - 1)

* check each figure before printing it
if lsb > 0
  echo "lsb_ff = $&lsb"
  echo "lsb_pct = $&lsb_share"
else
  echo "lsb_ff = none"
  echo "lsb_pct = none"
end
if loss > 0
  let q = susceptance / loss
  echo "q_unit = $&q"
else
  echo "q_unit = none"
end
if range > 0
  echo "range_ff = $&range"
  echo "range_pct = $&range_share"
else
  echo "range_ff = none"
  echo "range_pct = none"
end

* the bank's parallel loss across the tank, every unit on and every unit off
let gon = real(1/ac2.zon)
let goff = real(yoff)
if gon > 0
  let rpon = 1e-3 / gon
  echo "rp_on_kohm = $&rpon"
else
  echo "rp_on_kohm = none"
end
if goff > 0
  let rpoff = 1e-3 / goff
  echo "rp_off_kohm = $&rpoff"
else
  echo "rp_off_kohm = none"
end
.endc
.end
