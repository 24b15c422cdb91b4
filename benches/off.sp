* OPHLO off bench: the whole circuit held disabled
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* EN low throughout, code 8
Venc enc 0 dc 0

* feed the VDD pin apart from IBIAS's source
Vpin vdd vdd_pin 0
X1 vdd_pin 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* 1 Tohm from every node to ground lets the all-off operating point converge when cold (~1 pA a node)
.option method=gear reltol=1e-4 rshunt=1e12
.save i(vpin) v(x1.vct) v(x1.xmacro.xd) v(clk)
.control
set noaskquit
* mean over the last 0.5 us, after VCT has drifted to its disabled level
tran 1n 2u 0 5n
let idd_avg = 0
let vct_end = -1
let xd_end = -1
meas tran idd_avg avg i(vpin) from=1.5u to=2u
meas tran vct_end find v(x1.vct) at=2u
meas tran xd_end find v(x1.xmacro.xd) at=2u
if vct_end > -1
  echo "vct_off_v = $&vct_end"
end
if xd_end > -1
  echo "xd_off_v = $&xd_end"
end
if idd_avg ne 0
  let idd_ua = idd_avg * 1e6
  echo "idd_off_ua = $&idd_ua"
end
.endc
.end
