* OPHLO psrr bench: rejection from VDD to the centre tap
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* enabled at its DC point, code 8
Venc enc 0 dc 1
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

.control
set noaskquit
* 1 V ac on VDD; EN, TRIM and IBIAS follow it
alter @vdd[acmag]=1
ac dec 20 100 1g
let rej = -db(v(x1.vct)/v(vdd))

* measure at 1 kHz and 10 MHz
let r1k = 0
let r10m = 0
meas ac r1k find rej at=1e3
meas ac r10m find rej at=1e7
if r1k ne 0
  echo "dc_db = $&r1k"
end
if r10m ne 0
  echo "at_10mhz_db = $&r10m"
end

* report the operating point
op
let vct = v(x1.vct)
let xd = v(x1.xmacro.xd)
echo "vct_v = $&vct"
echo "xd_v = $&xd"
.endc
.end
