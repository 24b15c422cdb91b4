OPHLO regulator alone: DC rejection from VDD to VCT

* drive VDD with 1 V ac
Vdd vdd 0 dc {vdd} ac 1

* feed VREF through its source resistance
Vref vref_s 0 {vref}
Rref vref_s vref 1k

* bias NB from a 4 um by 1 um diode on 50 uA
Inb 0 nb 50u
Xnb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1

* hold EN high on the VDD rail
Ren vdd en 1k

* load VCT with the core's current and capacitance
Iload vct 0 2.3m
Cload vct 0 1.5p

* tie XD to XG as the top level does
X1 vdd 0 en vref nb vct xd xd ophlo_fvf

.control
set noaskquit
* measure the rejection at 1 kHz
ac dec 5 100 10k
let rej = -db(v(vct)/v(vdd))
let rej_1k = 0
meas ac rej_1k find rej at=1e3
if rej_1k > 0
  echo "rejection_db = $&rej_1k"
else
  echo "rejection_db = none"
end

* report VCT and the regulator's own current
op
let vct_v = v(vct)
let ireg_ma = -i(vdd) * 1e3 - 2.3
if vct_v > 0.3
  echo "vct_v = $&vct_v"
  echo "ireg_ma = $&ireg_ma"
else
  echo "vct_v = none"
  echo "ireg_ma = none"
end
.endc
.end
