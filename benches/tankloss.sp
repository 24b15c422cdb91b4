* OPHLO tank loss bench: the bank and coil's parallel resistance against VCT, code 8
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* the whole circuit sets VCT and drives TRIM
Venc enc 0 dc 1
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* a copy of the bank and coil on an ideal VCT, with 1 A ac into it
xbank2 tp2 tn2 trim0 trim1 trim2 trim3 vct2 0 ophlo_bank
xcoil2 tp2 tn2 vct2 ophlo_coil
Vvct2 vct2 0 dc 0.9
Iac tn2 tp2 dc 0 ac 1

.control
set noaskquit
set numdgt=9
op
let v0 = v(x1.vct)
echo "vct_v = $&v0"
* Rp where the tank's susceptance crosses zero, at VCT and 10 mV above it
let k = 0
while k < 2
  let vk = v0 + 0.01 * k
  set kk = "$&k"
  alter vvct2 dc = $&vk
  ac lin 2001 0.9g 1.5g
  let yim = imag(1/v(tp2,tn2))
  let yre = real(1/v(tp2,tn2))
  let fres = 0
  let gres = 0
  meas ac fres when yim=0 cross=1
  meas ac gres find yre when yim=0 cross=1
  if fres > 0
    let rp = 1/gres
    echo "rp_$kk = $&rp"
    let f_$kk = fres/1e6
    print f_$kk
  end
  destroy
  let k = k + 1
end
.endc
.end
