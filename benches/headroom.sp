* OPHLO headroom bench: the tail and the pair over one settled cycle
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
.include benches/fixture.inc

* enabled from its DC point, code 8
Venc enc 0 dc 1
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* near-settled start: a 1 ns, 1 mA differential kick puts ~0.3 V across the tank
Ikick x1.tp x1.tn PWL(0 0 0.1n 1m 1n 1m 1.1n 0)

* device names of the schematics: run with --schematic
.option method=gear reltol=1e-4
.save v(x1.tp) v(x1.tn) v(x1.xmacro.tail) v(x1.vct) v(x1.xmacro.nb)
.save @n.x1.xmacro.xtail.xmt.nsg13_lv_nmos[vdss] @n.x1.xmacro.xtail.xmt.nsg13_lv_nmos[ids]
.save @n.x1.xmacro.xcore.xm1.nsg13_lv_nmos[vdss] @n.x1.xmacro.xcore.xm1.nsg13_lv_nmos[ids]
.save @n.x1.xmacro.xcore.xm1.nsg13_lv_nmos[vth]
.control
set noaskquit
tran 2p 200n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata headroom_wave.txt v(x1.tp) v(x1.tn) v(x1.xmacro.tail) v(x1.vct) v(x1.xmacro.nb) @n.x1.xmacro.xtail.xmt.nsg13_lv_nmos[vdss] @n.x1.xmacro.xtail.xmt.nsg13_lv_nmos[ids] @n.x1.xmacro.xcore.xm1.nsg13_lv_nmos[vdss] @n.x1.xmacro.xcore.xm1.nsg13_lv_nmos[ids] @n.x1.xmacro.xcore.xm1.nsg13_lv_nmos[vth]
.endc
.end
