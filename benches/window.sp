* OPHLO window bench: the regulator's operating window (design finding D2)
* The whole circuit at its DC point in the shared fixture (benches/fixture.inc), code 8, EN high.
* Prints VCT, XD, and the voltage across the pass device, M1 and the sink, each with its margin
* above the model's own saturation voltage (PSP vdss; a negative margin is triode). Run at
* VDD 1.14 and 1.32 V at every corner by `make window`, which writes docs/window.md.
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk ophlo

.control
set noaskquit
op
let vct_v = v(x1.vct)
let xd_v = v(x1.xd)
let vsd_pass_v = v(vdd) - v(x1.vct)
let vsd_m1_v = v(x1.vct) - v(x1.xd)
let vds_sink_v = v(x1.xd)
let margin_pass_mv = 1e3*(vsd_pass_v - @n.x1.xfvf.xmp.nsg13_lv_pmos[vdss])
let margin_m1_mv = 1e3*(vsd_m1_v - @n.x1.xfvf.xm1.nsg13_lv_pmos[vdss])
let margin_sink_mv = 1e3*(vds_sink_v - @n.x1.xfvf.xms.nsg13_lv_nmos[vdss])
let im1_ma = 1e3*@n.x1.xfvf.xm1.nsg13_lv_pmos[ids]
echo "vct_v = $&vct_v"
echo "xd_v = $&xd_v"
echo "vsd_pass_v = $&vsd_pass_v"
echo "vsd_m1_v = $&vsd_m1_v"
echo "vds_sink_v = $&vds_sink_v"
echo "margin_pass_mv = $&margin_pass_mv"
echo "margin_m1_mv = $&margin_m1_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "im1_ma = $&im1_ma"
.endc
.end
