* OPHLO loop bench: regulator loop gain by Tian's probe between XD and XG
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc

* the top level with XD and XG brought out apart
.subckt ophlo_loop VDD VSS EN VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 FTRIM0 FTRIM1 FTRIM2 FTRIM3
+ FTRIM4 CLK XD XG
xfvf VDD VSS EN VREF NB VCT XD XG ophlo_fvf
xcore TP TN TAIL VSS ophlo_core
xbank TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS ophlo_bank
xfine TP TN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 VCT VSS ophlo_fine
xtail IBIAS EN TAIL NB VDD VSS ophlo_tail
xbuf TP TN EN NB CLK VDD VSS ophlo_buf
xcoil TP TN VCT ophlo_coil
.ends ophlo_loop

X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk xd xg ophlo_loop

* Tian's probe: Vx from XD (+) to XG, Ix into XD
Vx xd xg dc 0 ac 1
Ix 0 xd dc 0 ac 0

.control
set noaskquit
* run A injects voltage, run B current
alter @vx[acmag]=1
alter @ix[acmag]=0
ac dec 50 1k 20g
let va = v(xd)
let ia = i(vx)
alter @vx[acmag]=0
alter @ix[acmag]=1
ac dec 50 1k 20g
let va_re = real(ac1.va)
let va_im = imag(ac1.va)
let ia_re = real(ac1.ia)
let ia_im = imag(ac1.ia)
let vb_re = real(v(xd))
let vb_im = imag(v(xd))
let ib_re = real(i(vx))
let ib_im = imag(i(vx))
* save both runs for benches/loop_post.py
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_probe.txt va_re va_im ia_re ia_im vb_re vb_im ib_re ib_im
.endc
.end
