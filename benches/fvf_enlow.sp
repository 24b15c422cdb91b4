* OPHLO regulator bench: current with EN low
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 PWL(0 1 100n 1 100.05n 0)
.include benches/fixture.inc

* copy the top level with the regulator's supply on its own port
.subckt ophlo_enlow VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK VDDR
xfvf VDDR VSS EN VREF NB VCT XD XD ophlo_fvf
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS ophlo_bank
xtail IBIAS EN TAIL NB VDD VSS ophlo_tail
xbuf TP TN EN NB CLK VDD VSS ophlo_buf
xcoil TP TN VCT ophlo_coil
.ends ophlo_enlow

X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk vddr ophlo_enlow
Vreg vdd vddr 0

.option method=gear reltol=1e-4
.save v(en) v(x1.xd) v(x1.vct) v(x1.nb) i(vreg) i(vdd)
.control
set noaskquit
tran 0.1n 2u 0 1n

* running current before EN falls
let ireg_on_ma = -99
meas tran ireg_on_ma avg i(vreg) from=60n to=90n
if ireg_on_ma ne -99
  let ireg_on_ma = 1e3*ireg_on_ma
  echo "ireg_on_ma = $&ireg_on_ma"
end

* regulator current with EN low
let ireg_off_ua = -99
let ireg_off_peak_ua = -99
let idd_off_ua = -99
meas tran ireg_off_ua avg i(vreg) from=1.8u to=2u
meas tran ireg_off_peak_ua max i(vreg) from=1.8u to=2u
meas tran idd_off_ua avg i(vdd) from=1.8u to=2u
if ireg_off_ua ne -99
  let ireg_off_ua = 1e6*ireg_off_ua
  echo "ireg_off_ua = $&ireg_off_ua"
end
if ireg_off_peak_ua ne -99
  let ireg_off_peak_ua = 1e6*ireg_off_peak_ua
  echo "ireg_off_peak_ua = $&ireg_off_peak_ua"
end
if idd_off_ua ne -99
  let idd_off_ua = -1e6*idd_off_ua
  echo "idd_off_ua = $&idd_off_ua"
end

* node levels with EN low
let xd_off_v = -99
let vct_off_v = -99
let nb_off_v = -99
meas tran xd_off_v find v(x1.xd) at=2u
meas tran vct_off_v find v(x1.vct) at=2u
meas tran nb_off_v find v(x1.nb) at=2u
if xd_off_v ne -99
  echo "xd_off_v = $&xd_off_v"
end
if vct_off_v ne -99
  echo "vct_off_v = $&vct_off_v"
end
if nb_off_v ne -99
  echo "nb_off_v = $&nb_off_v"
end
.endc
.end
