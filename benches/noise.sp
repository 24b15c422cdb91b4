* OPHLO noise bench: tank noise, Q and amplitude for a Leeson estimate, code 8
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* enabled from its DC point
Venc enc 0 dc 1
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* near-settled start: a 1 ns, 1 mA differential kick puts ~0.3 V across the tank
Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)

* the .noise input: 1 A ac across the tank
Iin x1.tn x1.tp dc 0 ac 1

* a copy of the bank and coil on an ideal VCT, with 1 A ac into it
* Its own trim levels keep it apart from X1, so none of its noise reaches the tank.
xbank2 tp2 tn2 c0 c1 c2 c3 vct2 0 ophlo_bank
xcoil2 tp2 tn2 vct2 ophlo_coil
Vvct2 vct2 0 dc 0.9
Iac tn2 tp2 dc 0 ac 1
Ec3 c3 0 vdd 0 {tb3}
Ec2 c2 0 vdd 0 {tb2}
Ec1 c1 0 vdd 0 {tb1}
Ec0 c0 0 vdd 0 {tb0}

* sparse, never KLU: KLU breaks .noise
.option method=gear reltol=1e-4 sparse
.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9

* amplitude and frequency of the running oscillator
* the post script reads the last 50 ns
save v(x1.tp) v(x1.tn)
tran 4p 100n 0 10p
let vd = v(x1.tp) - v(x1.tn)
wrdata noise_wave.txt vd
destroy all
save all

* put the copy's VCT where the whole circuit holds it
op
let v0 = v(x1.vct)
if v0 < 0.5
  echo "noise: VCT is $&v0 V at the DC point"
  quit 1
end
echo "vct_v = $&v0"
alter vvct2 dc = $&v0

* noise of the biased tank, every generator kept
* sqrnoise gives powers, so a negative generator shows as negative rather than as nan
set sqrnoise
set filetype=ascii
noise v(x1.tp,x1.tn) iin lin 21 1.0g 1.4g 1
setplot noise1
write noise.raw all
destroy all
unset sqrnoise

* admittance of the bank and coil
ac lin 601 1.0g 1.4g
let yre = real(1/v(tp2,tn2))
let yim = imag(1/v(tp2,tn2))
wrdata noise_tank.txt yre yim
.endc
.end
