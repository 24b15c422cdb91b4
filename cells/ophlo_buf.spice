* ophlo_buf: differential-to-CMOS clock buffer
.subckt ophlo_buf TP TN EN NB CLK VDD VSS

* input pair
* 8 um: offset sets the duty's spread at the least amplitude; ~12 fF of gate on each tank node
XM1 DA TP CS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 DB TN CS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* four tail units of 4 um/1 um: mirrors NB, ~190 uA at tt
XMT CS NB VSS VSS sg13_lv_nmos w=16u l=1u ng=4

* pair loads
* rppd ~1.65 kohm: 0.30-0.31 V drop with the whole tail, so the pair stays saturated at the crest
XRA VDD DA VSS rppd w=0.5u l=3.0u
XRB VDD DB VSS rppd w=0.5u l=3.0u

* AC coupling
* 37.5 fF, several times the inverter's input; top plate on the high-impedance side
XCA XA DA cap_cmim w=5u l=5u
XCB XB DB cap_cmim w=5u l=5u

* stage 1, self-biased
* P/N 1.5 puts the trip point within 3 mV of VDD/2 at all corners; 2 um N for gain at 1.2 GHz
XN1A YA XA FA VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1A YA XA HA VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN1B YB XB FB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1B YB XB HB VDD sg13_lv_pmos w=3u l=0.13u ng=1
* rhigh ~200 kohm: feedback pole far below 1.2 GHz, bias settles in ~10 ns
XRFA YA XA VSS rhigh w=0.5u l=60u
XRFB YB XB VSS rhigh w=0.5u l=60u

* stage 1 supply switches
* 3x the inverter's devices, so they add little to its output resistance
XHA HA ENB VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3
XFA FA EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHB HB ENB VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3
XFB FB EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* park stage 1 while disabled
* YA low and YB high put the latch in a stable state; each side carries the other's as a dummy
XPKA YA ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDKA YA VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPKB YB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XDKB YB VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* enable inverter
* drives four switch gates
XNEN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPEN ENB EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1

* stage 2
* same P/N and width as stage 1, to pull Z's ~8 fF of wiring to the rails past the latch
XN2A ZA YA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP2A ZA YA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN2B ZB YB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP2B ZB YB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

* weak latch
* ~1/20 of stage 2's drive: aligns the edges without holding the latch
XNLA ZB ZA VSS VSS sg13_lv_nmos w=0.2u l=0.26u ng=1
XPLA ZB ZA VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XNLB ZA ZB VSS VSS sg13_lv_nmos w=0.2u l=0.26u ng=1
XPLB ZA ZB VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1

* stage 3
* fan-out ~3 into the NAND
XN3A WA ZA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP3A WA ZA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN3B WB ZB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP3B WB ZB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

* gate with EN
* 5 um PMOS puts the NAND's trip near VDD/2 (0.56-0.65 V over corners)
XNGA VA WA NGA VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNEA NGA EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPGA VA WA VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
XPEA VA EN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
* equal NAND as the load of WB keeps both sides' delays equal; VB is unused
XNGB VB WB NGB VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNEB NGB EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPGB VB WB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
XPEB VB EN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1

* output driver
* ~35 ps edges into a buf_4 and 20 fF at ss_cold
XNO CLK VA VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPO CLK VA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
.ends ophlo_buf
