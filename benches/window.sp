* OPHLO window bench: regulator operating point
.param tb3=1 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

.control
set noaskquit
op

* print the regulator's nodes
let vct_v = v(x1.vct)
let xd_v = v(x1.xmacro.xd)
let dm_v = v(x1.xmacro.xfvf.dm)
let dp_v = v(x1.xmacro.xfvf.dp)
let vc_v = v(x1.xmacro.xfvf.vc)
let sn_v = v(x1.xmacro.xfvf.sn)
let ss_v = v(x1.xmacro.xfvf.ss)
echo "vct_v = $&vct_v"
echo "xd_v = $&xd_v"
echo "dm_v = $&dm_v"
echo "dp_v = $&dp_v"
echo "vc_v = $&vc_v"
echo "sn_v = $&sn_v"
echo "ss_v = $&ss_v"

* print each loop device's Vds beside its vdss
let vds_m1_v = v(x1.vct) - v(x1.xmacro.xfvf.dm)
let vdss_m1_v = @n.x1.xmacro.xfvf.xm1.nsg13_lv_pmos[vdss]
let vds_md_v = v(x1.xmacro.xfvf.dm)
let vdss_md_v = @n.x1.xmacro.xfvf.xmd.nsg13_lv_nmos[vdss]
let vds_mn_v = v(x1.xmacro.xfvf.sn)
let vdss_mn_v = @n.x1.xmacro.xfvf.xmn.nsg13_lv_nmos[vdss]
let vds_mnc_v = v(x1.xmacro.xfvf.dp) - v(x1.xmacro.xfvf.sn)
let vdss_mnc_v = @n.x1.xmacro.xfvf.xmnc.nsg13_lv_nmos[vdss]
let vds_mpd_v = v(vdd) - v(x1.xmacro.xfvf.dp)
let vdss_mpd_v = @n.x1.xmacro.xfvf.xmpd.nsg13_lv_pmos[vdss]
let vds_mpo_v = v(vdd) - v(x1.xmacro.xd)
let vdss_mpo_v = @n.x1.xmacro.xfvf.xmpo.nsg13_lv_pmos[vdss]
let vds_ms_v = v(x1.xmacro.xfvf.ss)
let vdss_ms_v = @n.x1.xmacro.xfvf.xms.nsg13_lv_nmos[vdss]
let vds_msc_v = v(x1.xmacro.xd) - v(x1.xmacro.xfvf.ss)
let vdss_msc_v = @n.x1.xmacro.xfvf.xmsc.nsg13_lv_nmos[vdss]
let vds_mp_v = v(vdd) - v(x1.vct)
let vdss_mp_v = @n.x1.xmacro.xfvf.xmp.nsg13_lv_pmos[vdss]
echo "vds_m1_v = $&vds_m1_v"
echo "vdss_m1_v = $&vdss_m1_v"
echo "vds_md_v = $&vds_md_v"
echo "vdss_md_v = $&vdss_md_v"
echo "vds_mn_v = $&vds_mn_v"
echo "vdss_mn_v = $&vdss_mn_v"
echo "vds_mnc_v = $&vds_mnc_v"
echo "vdss_mnc_v = $&vdss_mnc_v"
echo "vds_mpd_v = $&vds_mpd_v"
echo "vdss_mpd_v = $&vdss_mpd_v"
echo "vds_mpo_v = $&vds_mpo_v"
echo "vdss_mpo_v = $&vdss_mpo_v"
echo "vds_ms_v = $&vds_ms_v"
echo "vdss_ms_v = $&vdss_ms_v"
echo "vds_msc_v = $&vds_msc_v"
echo "vdss_msc_v = $&vdss_msc_v"
echo "vds_mp_v = $&vds_mp_v"
echo "vdss_mp_v = $&vdss_mp_v"

* print the branch currents
let i1_ma = 1e3*@n.x1.xmacro.xfvf.xm1.nsg13_lv_pmos[ids]
let imn_ma = 1e3*@n.x1.xmacro.xfvf.xmn.nsg13_lv_nmos[ids]
let impo_ma = 1e3*@n.x1.xmacro.xfvf.xmpo.nsg13_lv_pmos[ids]
let ibias_ma = 1e3*(@n.x1.xmacro.xfvf.xmb.nsg13_lv_nmos[ids] + @n.x1.xmacro.xfvf.xmc1.nsg13_lv_nmos[ids])
let ipass_ma = 1e3*@n.x1.xmacro.xfvf.xmp.nsg13_lv_pmos[ids]
let ireg_ma = i1_ma + imn_ma + impo_ma + ibias_ma
echo "i1_ma = $&i1_ma"
echo "imn_ma = $&imn_ma"
echo "impo_ma = $&impo_ma"
echo "ibias_ma = $&ibias_ma"
echo "ipass_ma = $&ipass_ma"
echo "ireg_ma = $&ireg_ma"
.endc
.end
