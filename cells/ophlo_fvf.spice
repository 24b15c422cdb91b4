* ophlo_fvf: current-mirror FVF regulator
.subckt ophlo_fvf VDD VSS EN VREF NB VCT XD XG

* sense VCT against VREF
* wide for gm1/I1 near 17 /V; n-well on VCT, never VDD
XM1 DM VREF VCT VCT sg13_lv_pmos w=384u l=0.25u ng=96

* mirror I1 onto XD
* wide: VCT - Vgs >= 0.4 V keeps M1 saturated; short for its pole
XMD DM DM VSS VSS sg13_lv_nmos w=40u l=0.2u ng=16
* 3:8 to MD: 0.28-0.38 of I1; 0.2 um to tame DIBL; 2.5 um fingers for a common centroid
XMN SN DM VSS VSS sg13_lv_nmos w=15u l=0.2u ng=6
* output resistance of MN; wide to lift SN for matching
XMNC DP VC SN VSS sg13_lv_nmos w=25u l=0.13u ng=5
* Vsg near 0.6 V at tt; short for its pole
XMPD DP DP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
* 1:1 to MPD: A = I(MPO)/I1 of 0.28-0.37
XMPO XD DP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4

* sink XD from NB
* three tail units: sets I(MPO), and so I1
XMS SS NB VSS VSS sg13_lv_nmos w=12u l=1u ng=3
* output resistance of the sink; wide for SS headroom
XMSC XD VC SS VSS sg13_lv_nmos w=20u l=0.25u ng=4

* bias the cascode gates
* half a tail unit from NB, off with NB
XMB PB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* wide and long: low vdss, stiff with VDD - VC >= 0.3 V
XMPB PB PB VDD VDD sg13_lv_pmos w=20u l=1u ng=4
* 1:1 to MPB: VC's branch carries MB's current
XMPC VC PB VDD VDD sg13_lv_pmos w=20u l=1u ng=4
* cascode Vgs on top of a triode drop: VC near 0.8 V
XMC1 VC VC SC VSS sg13_lv_nmos w=2u l=0.5u ng=1
* long and narrow: the triode drop under MC1
XMC2 SC VC VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* pass device
* wide: XD keeps sink headroom at ss_cold and 1.14 V
XMP VCT XG VDD VDD sg13_lv_pmos w=300u l=0.13u ng=60

* hold XD at VDD while EN is low
* minimum: holds only leakage
XMU XD EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* compensate the loop
* 2.7 pF: ff_hot crossover <= 240 MHz, a tenth of MD's pole
XCC1 XG VDD cap_cmim w=30u l=30u
* second half: the generator stops at 30 um
XCC2 XG VDD cap_cmim w=30u l=30u

* decouple VREF
* 1.35 pF: holds M1's gate above ~100 MHz with 1 kohm on VREF
XCR VREF VSS cap_cmim w=30u l=30u
.ends ophlo_fvf
