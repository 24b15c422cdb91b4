* ophlo_buf: differential-to-CMOS clock buffer of OPHLO on the raw rail (the OPHLO
* specification, section 2, block 5). Hand-written.
*
* Ports: TP TN (tank nodes, VCT ~0.8-1.0 V, +-0.2 V each at 1.2 GHz), EN (digital enable at the
* VDD level), NB (tail block's mirror gate bus, ~0.51 V at tt, grounded while EN is low), CLK
* (CMOS clock, loaded by a sg13g2_buf_4 and ~20 fF of wire), VDD, VSS.
* Budget (architecture): <= 1.2 mA with its tail; <= 25 fF per tank node; input C change
* <= 0.6 fF per node over VDD 1.14-1.32 V (D7); duty 40-60 %, swing >= 90 % of VDD (D8).
*
* Signal path: NMOS pair on TP/TN with rppd loads (drop <= 0.35 V, so the pair stays saturated
* at the crest at 1.14 V: D7) -> MIM coupling -> inverters self-biased at their trip points by
* rhigh feedback (mean out = mean in = trip point, so the duty does not depend on the pair's
* output level: D8) -> second inverters with a weak cross-coupled latch (complementary edges)
* -> third inverters -> NAND with EN -> CLK driver. Side A (from the drain of TP's device)
* makes CLK in phase with TP; side B mirrors side A as a load so both latch nodes see equal
* capacitance. Its block bench (driven tank nodes, tt, ss_cold and ff_hot, and EN low) was run
* while designing; the figures in the comments below come from it.
.subckt ophlo_buf TP TN EN NB CLK VDD VSS
* ---- input pair and tail
* Pair: 4 um/0.13 um, 2 fingers. ~100 uA a side at balance is moderate inversion, so it
* switches fully with ~0.15 V differential (tank gives 0.3-0.45 V) and its gate C (~6 fF)
* stays far inside the 25 fF per node budget. Short L for speed at 1.2 GHz.
XM1 DA TP CS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 DB TN CS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* Tail: 4 of the tail block's 4 um/1 um units (same unit as the NB diode, so it mirrors the
* reference: ~190 uA at tt); its drain (CS) stays >= 0.25 V at every corner (bench), above its
* Vdsat.
XMT CS NB VSS VSS sg13_lv_nmos w=16u l=1u ng=4
* Loads: rppd 0.5 um x 3.0 um (~1.65 kohm): the side that takes the whole tail at the crest
* drops 0.30-0.31 V (bench, all corners; 3.2 um gave 0.33 V nominal and up to 0.354 V under
* mismatch), inside the 0.35 V of D7, so the pair stays saturated at the crest at 1.14 V.
* rppd rather than rhigh for its low TC and spread. ~1.65 kohm x ~15 fF is ~25 ps.
XRA VDD DA VSS rppd w=0.5u l=3.0u
XRB VDD DB VSS rppd w=0.5u l=3.0u
* ---- AC coupling (MIM, 5 um x 5 um = 37.5 fF): several times the inverter's input C, so most
* of the pair's swing reaches it (~0.3 V p-p at the pair, ~0.23 V p-p at XA at ss_cold). Bottom
* plate (MINUS) on the low-impedance pair side; top plate (PLUS) on the high-impedance XA/XB.
XCA XA DA cap_cmim w=5u l=5u
XCB XB DB cap_cmim w=5u l=5u
* ---- stage 1: inverters self-biased at their trip points. P/N = 1.5 puts every inverter's
* trip point within 3 mV of VDD/2 at tt, ss_cold and ff_hot (DC sweep). 2 um N for gain at
* 1.2 GHz: 0.5 um gave 0.36 V p-p at YA at ss_cold (gain ~1.3) and the latch stuck; 1 um gave
* 0.56 V p-p; 2 um gives ~0.8 V p-p.
XN1A YA XA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1A YA XA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN1B YB XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1B YB XB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
* Feedback: rhigh 0.5 um x 60 um (~200 kohm): with ~40 fF at the input the high-pass corner
* (R/(1+A) with A ~ 5) is well below 1.2 GHz, and the bias settles in ~10 ns after EN.
XRFA YA XA VSS rhigh w=0.5u l=60u
XRFB YB XB VSS rhigh w=0.5u l=60u
* EN low: XA pulled to VDD and XB to VSS, so YA/YB and the latch nodes ZA/ZB sit at opposite
* rails (both sides at the same rail made the latch fight stage 2: 128 uA while disabled).
* Minimum-size switches: each only holds a node against the 200 kohm feedback, < 1 fF of
* drain. Each side also carries the other side's switch as an off dummy, so XA and XB see
* the same capacitance when enabled.
XPUA XA EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNDA XA VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNDB XB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPUB XB VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* ENB for the XB pull-down: minimum inverter (static, drives two small gates).
XNEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPEN ENB EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* ---- stage 2: same P/N as stage 1 (same trip point as YA's mean); 1 um N, half of stage 1,
* keeps stage 1's load small.
XN2A ZA YA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2A ZA YA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XN2B ZB YB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2B ZB YB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
* Weak cross-coupled inverters between ZA and ZB: ~1/10 of stage 2's drive (0.2 um, 2x L), so
* they align the two edges without holding the latch against stage 2 (0.3 um/0.6 um held it
* stuck at ss_cold with the first, weaker stage 1).
XNLA ZB ZA VSS VSS sg13_lv_nmos w=0.2u l=0.26u ng=1
XPLA ZB ZA VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XNLB ZA ZB VSS VSS sg13_lv_nmos w=0.2u l=0.26u ng=1
XPLB ZA ZB VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
* ---- stage 3: 2 um N / 3 um P (P/N 1.5), fan-out ~3 into the NAND.
XN3A WA ZA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP3A WA ZA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN3B WB ZB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP3B WB ZB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
* ---- NAND with EN (CLK low while EN is low). Series NMOS 4 um each; PMOS 5 um each puts the
* NAND's trip at 0.56/0.59/0.65 V (ss/tt/ff), near VDD/2 (3 um put it 40-55 mV low and cost
* ~2 % of duty).
XNGA VA WA NGA VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNEA NGA EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPGA VA WA VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
XPEA VA EN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
* Side B: equal NAND as the load of WB (keeps both sides' delays equal); output VB unused.
XNGB VB WB NGB VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNEB NGB EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPGB VB WB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
XPEB VB EN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
* ---- CLK driver: 4 um N / 6 um P (P/N 1.5) into a buf_4 input (~3 fF) + 20 fF of wire:
* ~35 ps edges at ss_cold (2 um/4 um gave ~80 ps and a 90.4 % swing there).
XNO CLK VA VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPO CLK VA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
* Estimated wire loads (not devices; removed once the buffer is drawn): pair drains to the MIMs
* ~20 um of Metal2 -> 2 fF each.
Cw_da DA VSS 2f
Cw_db DB VSS 2f
.ends ophlo_buf
