* OPHLO psrr bench: rejection from VDD to the centre tap VCT (R3)
* The whole circuit at its DC point in the shared fixture (benches/fixture.inc), code 8, EN high:
* the core is DC-biased and loads VCT through the coil. A 1 V ac source on VDD (EN, TRIM and
* IBIAS's source sit on the same rail and follow it). Prints rejection as positive dB:
* dc_db at 1 kHz and at_10mhz_db at 10 MHz, each = -20 log10 |v(vct) / v(vdd)|.
* A failed measure keeps its old value, so each is zeroed first and printed only when set.
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk ophlo

.control
set noaskquit
alter @vdd[acmag]=1
ac dec 20 100 1g
let rej = -db(v(x1.vct)/v(vdd))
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
op
let vct = v(x1.vct)
let xd = v(x1.xd)
echo "vct_v = $&vct"
echo "xd_v = $&xd"
.endc
.end
