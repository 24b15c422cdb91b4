# OPHLO design notes: failures met, their causes and fixes

Each entry: what failed, its cause, its fix (or that it stays open). Figures name the run that
showed them; "block bench" means a bench of that block alone with its neighbours as load, run at
one corner with `signoff sim` while designing (not part of CI).

## Tail (ophlo_tail)

- **Tail mirror in triode at 2.0 mA.** First cut: 2 um/1 um units, 44 in the mirror. An operating
  point at tt gave TAIL = 0.29 V against a mirror Vds,sat of ~0.3 V: 1.99 mA instead of 2.2, and
  an output conductance of 1.9 mS. Cause: too little W for the current at the pair's common-source
  level. Fix: 4 um/1 um units, 48 in the mirror: 2.27 mA, TAIL 0.32 V, 0.86 mS (same run).

- **NB settled in 57.7 ns at ss_cold, over the plan's 50 ns.** Tail bench at ss_cold on the
  schematic, EN switches XSN 2 um and XSP 4 um. Cause: the switches' resistance, a few kohm
  between IBIAS and NB, in series with the mirror gates that NB charges. Two scratch variants of
  the schematic at ss_cold: switches four times wider, 20.6 ns with the same tail current
  (2.229 mA); mirror units at half the length and width, 21.1 ns but 2.163 mA and NB 61 mV
  higher. Fix: the first, drawn as two fingers each (XSN 2 x 4 um, XSP 2 x 8 um): NB settles in
  21.0 / 23.8 / 24.3 ns at tt / ss_cold / ff_hot on the extracted tail (tail bench), and the own
  row nb_settling holds it. The cost is on the spur: the wider XSN couples more of EN's ripple
  (EN is logic at VDD) into NB. In the ripple bench NB's 10 MHz ripple at tt rose from 0.038 to
  0.089 mV and the amplitude part from -76.1 to -69.4 dBc, so spur_transistors went from
  -68.1 / -56.6 / -73.1 to -66.2 / -55.6 / -67.8 dBc (CI of commit 317f069 against the local
  `make check` of commit e1408bd), still 9.6 dB inside its -46 dBc at the worst corner.

## Core (ophlo_core)

- **Pair gm below the planned 3x critical.** At 1.1 mA a device, 60 um/0.13 um gave 11 mS
  (1.6x the 7.1 mS critical gm). Cause: the plan's 3x needs gm/Id ~ 19/V, weak inversion, at
  several times the gate capacitance. Fix for the first cut: 96 um (13.4 mS, 1.9x); start-up is
  fast anyway (osc bench in CI: t90 41.5 ns at tt, 71.7 ns at ss_cold), so the margin is kept as it is, to be checked at
  ss 85 C (D10).

## Regulator (ophlo_fvf)

The regulator is now the current-mirror FVF of amendment A1. The entries under "First circuit"
below are the plain FVF's, kept for their causes.

- **MN's three 5 um fingers could not be interdigitated with dummies** while drawing the regulator
  (MD:MN, 8:3). Fix: MD and MN drawn as 2.5 um fingers (ng 16 and 6, widths unchanged), placed
  AABAABAABAA about the centre; whole-circuit DC rejection at ss_cold and 1.14 V moved from
  48.70 to 48.52 dB on the schematic.
- **Faults 1 and 2 no longer reached the simulated netlist** once the whole circuit took the
  regulator from its extraction: a patch of the schematic alone changed nothing that was
  simulated. Fix: each patch makes the same slip in the layout script (M1's well ties strapped
  to VDD; Cc's bottom plates strapped to the substrate ring), LVS of the patched copy passes,
  and the fault entries rebuild the netlists. With the extracted regulator at ss_cold and
  1.14 V (psrr bench on a scratch configuration): fault 1 gives 17.1 dB at DC and 16.7 dB at
  10 MHz, fault 2 19.6 dB at 10 MHz, against 48.5 and 31.8 dB clean. Fault 2 misses its row by
  0.4 dB only, and passes at 1.32 V.

- **Mirror ratio wrong by a factor of two.** MN had one finger against MD's eight, so I(M1) was
  1.16 mA, VCT 0.963 V and the regulator drew 1.46 mA (window bench, tt, 1.2 V). Cause: fingers
  not counted against MD's. Fix: 3:8.
- **Short-channel mirror error.** At 0.13 um, MN at 0.15-0.35 V against MD at 0.46-0.64 V gave
  I(MN)/I(M1) of only 0.17-0.22 (window bench, every corner, 1.14 and 1.32 V). Cause: the drain
  voltage's pull on the current (DIBL). Fix: MD and MN at 0.2 um, a wider MNC to lift MN's drain:
  0.28-0.38.
- **Phase margin 43.5 deg** with Cc at 0.6 pF (loop bench, ff_hot, 1.32 V, VREF through 1 ohm;
  crossover 581 MHz). Cause: the diode poles only ~5x above the crossover. Fix: Cc 2.7 pF
  (two 30 um MIMs): crossover at most 236 MHz, margin at least 66.7 deg on the schematics.
- **DC rejection limited by the cascode bias.** VC moved ~0.1 V/V with VDD and reached MN through
  DIBL: worst 40.5 dB (ff_hot, 1.14 V). Holding VC ideal in a scratch copy of the psrr deck cut
  dVCT/dVDD from 0.0046 to 0.0008 (tt) and from 0.0095 to 0.0012 (ff_hot). Fix: MPB and MPC at
  20 um/1 um, MD and MN at 0.2 um: worst 48.7 dB (ss_cold, 1.14 V).
- **Without the VREF capacitor** the phase margin is 44.2 deg (ff_hot, 1.32 V, 1 kohm): kept.
- **Disabled leakage.** The 300 um pass leaks ~0.9 uA at ff_hot with EN low (off bench: 1.28 uA
  for the whole circuit at ff_hot, 0.02 uA at tt). There is no DC path; the row is at typical.

### First circuit (plain FVF)

- **First cut starved.** M1 48 um/0.3 um and a 60 um pass gave VCT = 1.07 V at tt, the sink in
  triode and 3.5 dB of DC rejection (block bench). Cause: the PMOS needs far more Vsg at 0.4 mA
  than planned. Fix: a wide M1 in moderate inversion (384 um/0.25 um) and the pass sized from a
  corner sweep.
- **DC rejection under 30 dB at every corner (open).** 27.5 dB at tt, 21.7 dB at ss_cold and
  21.5 dB at ff_hot (psrr bench of the whole circuit at tt, regulator block bench at ss_cold
  and ff_hot). Cause: rejection is (g_o1 + g_osink)/gm1 x (1 + g_opass/gm_pass)
  and the kit gives gm1/g_o1 ~ 15 where M1 sits at its saturation edge (ff_hot, 1.32 V) and
  gm1/g_osink ~ 30 where the sink sits at its edge (ss_cold, 1.14 V); the pass is in triode at
  ss_cold (g_opass/gm_pass ~ 1). A sweep of about 110 sizings (M1 W 192-768 um, L 0.13-1 um;
  sink 6-12 units; pass 60-160 um) found the best worst corner at 21.5-22.4 dB: widening the pass
  helps ss_cold and hurts ff_hot. Attempts are recorded in doc/attempts.md; the row stays pending.
- **A local low-Vds,sat sink bias lowered the rejection** (attempt 3 (a): 27.5 to 23.7 dB at
  tt, regulator block bench). Cause: the bias branch sees the whole supply swing; the 4/1 um unit
  on NB moved the local bias by 34 mV/V, so the sink drew 156 uA/V more from XD, about 58 % of
  the conductance that sets the rejection. A low-drift version (PMOS mirror) recovered only to
  24.4 dB. Dropped.
- **A longer sink does not lower its output conductance here.** A device check at 0.45 mA (tt)
  gave an NMOS Early voltage of 1.6-3.7 V at Vds 0.2-0.4 V for L = 1, 2 and 4 um; wide
  weak-inversion sinks were worse. Narrowing the pass to use the extra margin then starved
  ss_cold (4-16 dB at 40-60 um). Dropped.
- **One feed-forward injector helps one corner only.** On NB it overcorrects tt and leaves
  ss_cold; on VSS it lifts ss_cold to 28 dB but takes its current from M1 and pushes M1 out of
  saturation at ff_hot. Fix: one of each, with three more sink units to give M1 its current back
  (the design now: 29.5 / 29.2 / 31.3 dB). Left open: the cancellation is tuned at each corner's
  own supply, so at 1.32 V tt and ss_cold fall to 24.0 and 25.2 dB, and M1 is 38 mV out of
  saturation at ff_hot and 1.32 V (window bench).
- **Probe orientation.** Of the four ways to place Tian's probe, three gave a wrong phase margin
  (23, 25 or 106 deg against 49.36 analytic) on the known loop (tests/cases/tian_known.sp). Fix:
  Vx from XD (+) to XG, Ix into XD, as the loop bench has it.
- **10 MHz rejection depends on VREF's source impedance.** 20.2 dB at 1 kohm but 14.0 dB at
  10 kohm at ss_cold (block bench). Cause: VDD reaches VREF through M1's gate-drain capacitance.
  Fix: a 1.35 pF MIM from VREF to VSS inside the regulator, and a datasheet limit of 1 kohm on
  VREF's source impedance (second plan review, case 2).
- **A PMOS sized with 48 um fingers showed Vsg rising with W.** Cause: finger width outside the
  model's range. Fix: fingers of 5 um or less everywhere.

## Capacitor bank (ophlo_bank)

- **Fixed capacitor 1 % high.** 2 x 27 um x 27 um put code 8 at 1211.5 MHz (bank block bench).
  Cause: the core's capacitance was estimated. Fix: 2 x 27.35 um: 1199.7 MHz.
- **The widest step is at wcs, not bcs as the plan says.** ss_cold 1.278 %, ff_hot 1.216 %
  (bank block bench). Cause: the core, buffer and wire capacitance do not scale with the MIM
  corner. No fix needed: under 1.5 % everywhere.

- **Unit Q 27.1 at ss_cold with wire resistance extracted** (design review 3, R11: `parasitics =
  "rc"` on the bank's configuration, bank_unit bench, 27.1-35.6 over the three corners against
  54.4-78.0 with capacitance only). Cause, from a split of the all-on bank's real impedance over
  its resistors at ss_cold (0.490 ohm): half was wiring, and 40 % of it was the 345 um by 7.6 um
  TopMetal2 buses, because the fixed capacitor (62 % of the all-on current) sat at both ends
  while the pins were in the middle; the units' single-row via stacks and straps added about
  3.4 ohm a unit against the switch's ~27 ohm. Shorting the tank wires alone in a copy of the
  netlist gave 48.2. Fix: the fixed capacitor at the centre as two 30 x 21.7 um plates in a Z of
  both top metals, unit top plates joined into TopMetal1 rows under 16 um TopMetal2 halves,
  seven-row via bands (189 cuts a level), pins on TopMetal2 between the fixed plates.
- **The redraw alone left unit Q at 45.1 at ss_cold.** Cause: the 22 ohm switch alone sets Q near
  54 with capacitance only. Fix: switch 72.8 um (15.2 ohm at tt), unit MIMs 10.9 um to hold the
  LSB, fixed plates resized for code 8: unit_q 71.3 / 59.2 / 80.7 (tt / ss_cold / ff_hot) with
  resistance, LSB 63.5 fF at tt, code-8 capacitance within 0.2 % of before (bank_unit bench).
- **Tank pins on TopMetal1 gave unit Q 39.5 against 44.2 on TopMetal2** (an intermediate drawing).
  Cause: the resistance extraction takes a TopMetal1 label through the Vmim-covered plate
  badly. Fix: pins on TopMetal2.
- **Four fixed half-plates sharing one pad read worse (44.3).** Cause: the pad's vias sat far
  from each plate and the block grew by 64 um. Fix: two plates kept.
- **The bench's reference MIMs stayed at 10.5 um** after the units grew, so unit_q read 7.8 %
  low. Fix: the reference pair at the unit's own size.
- **Resistance in the bank's configuration made the whole circuit's netlist resistive** (3046
  resistors, 406 fingers left unmerged, `make netlists`). Fix: tools/fingers.py shorts the
  extracted wire resistors (Rw) back into their nets before it merges fingers; against a true
  capacitance-only extraction the code-8 capacitance agrees within 0.4 fF and the LSB within
  0.05 fF.

- **A trim step while running emptied the tank (R13).** Code 7 to 8 and back with 100 ps edges
  dipped the amplitude to 326 / 359 / 305 mV at tt / ss_cold / ff_hot and 214 mV at ss 85 C
  (trim-step bench, scratch run of the last at 85 C). Cause: a unit turning on had G at VCT while
  A and C still sat at VCT and drained only through 114 kohm, so its switch spent tens of ns in
  lossy partial conduction. Fix: a 2 um NMOS from A and from C to VSS, gated by G, in every unit.
- **The discharge devices alone were not enough.** 421 mV at tt and 305 mV at ss 85 C. Cause: the
  1 um PMOS of G's driver had to charge eight switch gates and the Miller charge as A and C fell,
  so G3 stalled near 0.55 V for about 10 ns. Fix: the first inverter at 2 um / 4 um (G3 at half
  VCT in 1.2 ns): 491 / 615 / 426 mV at tt / ss_cold / ff_hot and 363 mV at ss 85 C.
- **LVS: VCT shorted to G3.** The VCT rail, raised to clear the 2 um NMOS ring, crossed the drain
  strip of the 4 um PMOS. Fix: the rail ends on the left side of the last PMOS ring.
- **The discharge devices cost the regulator's phase margin.** See "The regulator's phase margin
  fell under 50 deg with the accuracy work" below: an on-unit's MIMs now hang from TP and TN to
  ground on the tank's common mode. Open.

## Fine bank (ophlo_fine)

- **LVS: top plates open from TP and TN.** A 1.7 um TopVia2 box over each 4.3 um plate got no
  cut from Magic. Fix: a larger via area, and TopMetal1 rows carried out to the landings.
- **Extracted LSB 14 % under the schematic's, unit Q 62 against 73.** Cause: full-width via
  bands on five metals (about 2 fF each on A and on C), the rhigh bodies' capacitance on A and C,
  and 0.9 fF between the paired resistors' bodies. Fix: smaller A and C metal, the resistors in
  separate rings, and 3.2 um MIMs.
- **Unit Q 50.6 at ss_cold with TopMetal1 buses.** The buses' resistance is shared by all 31
  units and weighs 31 times on one unit's Q, and two-cut via stacks added about 18 ohm. Fix:
  TopMetal2 buses over the array and 8 to 12 cuts a via level.
- **LSB down to 3.96 fF.** The A and C heads sat side by side and A's bias line ran on Metal5
  half a micron from the TN plates (2.45 fF from A to C). Fix: separate rings, A's line on Metal3.
- **LVS: 31 floating source/drain stripes.** The last VSS stripe of the switch row has an odd
  index and was drawn as an A stripe. Fix: an explicit end-stripe test in the stripe loop.
- **DRC Slt.c.TM2, M1.b, M2.b, M2.e.** A 41 um wide TN bus needed slits; notches where the VSS
  pads met the ring; 0.235 um from the G riser to the C bar. Fix: the bus at 29.5 um, the pads
  on the ring's row, the riser at 0.27 um.
- **The widest fine step over 0.1 % at ss_cold.** In the whole circuit the fine step is widest at
  coarse code 15, where the tank is smallest: with 3.2 um MIMs it read 0.1039 % at most at
  ss_cold over 30 mismatch samples (0.0986 % at tt), against the fine bank's own bench on a
  fixed 3.05 pF tank (0.092 %). Fix: 3.1 um MIMs, 0.0950 / 0.0900 / 0.0844 % at ss_cold / tt /
  ff_hot (fine bench, nominal), the fine range still 1.66 times the widest coarse step.
- **The schematic misses the LSB rows at ss_cold.** Without the wiring the schematic's LSB reads
  6.37 fF (0.108 %) at ss_cold against 5.43 fF (0.092 %) drawn. The whole circuit simulates the
  drawn bank's extraction, never its schematic.

## Buffer (ophlo_buf)

All figures in this section are from the buffer block bench (tank nodes driven by a 1.2 GHz
sine through 50 ohm, CLK loaded by a buf_4 and 20 fF).

- **No CLK at ss_cold.** Stage-1 inverters of 0.5/1 um had a gain of ~1.3 at 1.2 GHz, so stage 2
  never crossed its trip point and the latch stuck. Fix: stage 1 at 2 um N, latch weakened to
  0.2/0.3 um at L = 0.26 um.
- **Duty 54-56 % at tt and ss_cold.** Cause: P/N = 2 trips above VDD/2 and a weak NAND PMOS.
  Fix: P/N = 1.5 everywhere (trip within 3 mV of VDD/2 at all three corners), NAND PMOS 5 um.
- **Swing 90.4 % at ss_cold.** Cause: ~80 ps edges of a 2/4 um driver into the buf_4 and 20 fF.
  Fix: a 4/6 um driver: ~35 ps edges, 94 %.
- **128 uA with EN low.** Cause: both stage-1 inputs pulled high fought the latch. Fix: one side
  to VDD, the other to VSS, with dummy switches for equal capacitance: 8-20 uA.
- **Still 12.2 uA at tt with EN low** (design review 2, R3: whole circuit, EN low throughout).
  Cause: each stage-1 inverter's input was pulled to one rail while its output sat at the other,
  so its 200 kohm feedback resistor carried VDD/200 kohm, about 6 uA a side. Fix: stage 1 is
  switched off with EN (a PMOS header and an NMOS footer on each inverter), YA is parked low and
  YB high, and the resistors then carry no current. The off bench gives 0.12 uA at tt (`signoff
  sim signoff/ophlo.toml off --corner tt`, first-cut regulator). The buffer now takes up to
  ~20 ns after EN to toggle at ss_cold (the inputs start from the rails), far inside the tank's own
  start-up.
- **Duty spread under mismatch near the limit at ss_cold.** With the 4 um pair, the bufduty bench
  (250 mV differential peak, 30 samples) gave 46.5-58.2 % at ss_cold (sigma 2.8 %). Doubling
  stage 2 changed nothing (48.5-58.9 %). Cause: the pair's offset, which moves the point where
  the limited input crosses over (duty error ~ Vos / (pi x amplitude)). Fix: pair 8 um/0.13 um:
  48.4-54.5 % (sigma 1.7 %), at ~12 fF of gate per tank node (budget 25 fF).
- **A small-signal input capacitance overstates its change with VDD.** At 100 MHz with the tank
  nodes held at the balance point, the buffer's input capacitance moved 4.1 fF between 1.14 and
  1.32 V (Miller effect of the pair's gain into the AC-coupled inverter). The tank sees the
  large-signal capacitance at the fundamental instead: the bufcap bench drives the tank nodes at
  the typical amplitude and takes the quadrature current at 1.2 GHz, which moves 0.24-0.28 fF
  over the three corners (budget 0.6 fF per node).
- **Load drop near the 0.35 V limit** (0.33 V nominal, 0.354 V in mismatch with a 3.2 um rppd).
  Fix: 3.0 um: 0.29-0.31 V nominal, at most 0.335 V over the samples.
- **Drawn, Z coupled to its complement.** The first drawing ran ZA and ZB on neighbouring
  tracks over 13 um (3.0 fF between them) and gave 45.8 % at ss_cold against 50.4 % on the
  schematic (bufduty, no mismatch). Fix: no track next to Y or Z over its length, the latch next
  to the axis, VSS and VDD over the rows instead of in the band: Z 6.6-6.8 fF and Y 7.3 fF of
  wiring (from 9.4-9.9 and 7.7), 50.7, 51.1 and 50.2 % at tt, ss_cold and ff_hot.
- **Drawn, the duty spread under mismatch widens at ss_cold.** With the drawn buffer (extracted,
  30 samples a corner, scratch copy of `signoff/ophlo_buf.toml` with `samples = 30`): 49.7-52.6 %
  at tt and 49.2-51.5 % at ff_hot, but 44.1-63.7 % at ss_cold with 3 samples above 60 %, against
  48.5-52.0 % on the schematic. Cause: the wiring on Y and Z cuts stage 1's and stage 2's swing
  at 1.2 GHz (Y 0.28-0.84 V, Z not to the rails), so the latch holds part of a cycle. Scaling the
  extracted Y and Z wiring by 0.7 brought the five worst samples of an earlier drawing within
  50-56 %. The whole circuit's row buffer_duty_mismatch then read 39.2 % at ss_cold (sample 23,
  signoff run of commit c5a1647). Fix: stage 2 at stage 1's 2/3 um, so Z reaches the rails at
  ss_cold (0 to 1.13 V against 0.02 to 1.07 V): 49.4-51.5, 47.3-56.0 and 48.9-50.9 % at tt,
  ss_cold and ff_hot (`signoff sim signoff/ophlo.toml bufduty --samples 30` on the extracted
  buffer). Split runs at ss_cold with mismatch in one group at a time put what remains on stage 1
  (sigma 1.54 %) and stage 2 (1.62 %). A latch at minimum width or at L = 0.5 um changed nothing,
  stage 2 at three times no better, and stage 1 at 1.25 times narrowed the worst samples to
  48.6-53.3 % but drew 830 uA at ff_hot, over the 0.8 mA budget. The buffer now draws 569 / 478 /
  776 uA (tt / ss_cold / ff_hot, bufduty circuit), 24 uA under its budget at ff_hot.
- **The 60 um rhigh is drawn as four 15 um segments in series.** One bar would set the block's
  height, and Magic extracts the kit's snake geometry with a shorted terminal and a negative width.
  LVS merges the segments into the schematic's one 60 um device.

## Layout (core, tail, bank)

Each entry names the run that showed it: `make layout` and its Magic log, `signoff extract` on
the block's configuration, or `signoff run --only drc,lvs` on it.

- **Every via refused** ("Via2 width must be at least 0.2um", `make layout` log of the core).
  Cause: the kit's via procedures read the box in internal units and were called in microns.
  Fix: the scripts switch units around the call.
- **TP, TN and TAIL shorted** (`signoff extract` on the core). Cause: the source-tie loop put
  via2 on the drain columns. Fix: the TAIL columns (0, every odd one, the last) are tied instead.
- **Substrate untied** (`signoff extract` on the core). Cause: the VSS label sat 0.01 um off the
  ring's 0.16 um Metal1. Fix: the ring is covered with Metal1 over its whole width.
- **Dummies counted as devices** (3 devices against 2). Cause: dummy gates on VSS with diffusion
  on TAIL, which is no shorted dummy. Fix: each dummy's gate tied to its TAIL column.
- **Metal1 area (M1.d) at two points of the core** (`--only drc`). Cause: the end drain vias fell
  outside the gate bars. Fix: the bars extend over every drain via.
- **VDD shorted to VSS through the substrate in the tail** (`signoff extract` on the tail).
  Cause: the kit's guard-ring procedure paints a substrate marker over the whole inside of the
  ring, which erased the n-well painted before it. Fix: the ring is drawn before the n-well.
- **Tail Metal2/Metal3 area and Metal2 spacing** (M2.d, M3.d at lone via stacks, M2.b 0.17 um at
  the NB risers). Fix: 0.4 um landing pads, and risers that start at their via.
- **Fault 3 needs all the cross-coupling vias of one side.** With one via dropped, the other 23
  still joined the gate bar to the drains and LVS matched. The planted fault drops the one via
  command of the drain loop, so every via from TP's drains to B's gate bar goes; LVS then finds
  TP missing a gate.
- **rhigh without nSD and EXTBlock in Magic's GDS** (layer listing before the first bank DRC).
  Fix: the bank script adds both layers with KLayout after writing the GDS.
- **EXTBlock spacing (EXTB.b, 15 errors) in the bank.** Cause: the two resistors of a unit sit
  0.12 um apart. Fix: EXTBlock closed across each pair.
- **Bank driver Metal2 area and spacing (M2.d 48, M2.b 64), then pSD.i/pSD.j, then M2.c1/V2.c1.**
  Cause: the generator's small Metal2 pads and implant with top contacts off. Fix: drivers drawn
  without the generator's source/drain vias, with the project's own vias and larger pads.
- **A second `make layout` wrote an empty bank GDS.** Cause: saved .mag files were reloaded
  without their generated subcells. Fix: the script saves no .mag and removes its own first.
- **Extracted LSB 51.2 fF against 64.2 fF on the schematic** (bank_unit bench, tt). Cause:
  18.7 fF between the switch's two sides, A and C (12.8 fF of the generator's stacked Metal1 and
  Metal2 stripes). Fix: bare Metal1 stripes with A and C leaving on opposite sides (8.0 fF),
  unit MIMs 10.5 um and a 52 um switch: LSB 62.5 fF at tt, unit Q 67.9 (extracted).
- **Extracted code-8 capacitance 106 fF high** (2987 fF against 2881 fF, bank_unit at tt).
  Fix: fixed capacitor 26.28 um.
- **Unit Q measure.** The Q of the code 1 to 0 step read 106/64/316 (the off unit's resistor loss
  is subtracted) and the step susceptance over a fifteenth of the all-on conductance read
  58.6/47.6/66.4 (the LSB is smaller than the on-unit capacitance). Fix: the susceptance of the
  unit's two MIMs in series over a fifteenth of the all-on conductance.
- **Trim on the extracted blocks.** The trim bench in the CI run of 5fb43dc (core, bank and tail
  extracted, the new regulator and buffer) chose code 8 at tt (0.04 %), 12 at ss_cold (0.40 %)
  and 3 at ff_hot (0.25 %), with pushing of 49.8, 105.0 and 32.6 ppm. The first circuit's CI run
  (schematics, plain FVF, 4 um buffer pair) chose codes 7, 11 and 3 with 0.52, 0.39 and 0.26 %
  and pushing of 27.9, 15.2 and 42.8 ppm. The layout alone moved code 8 from 1201.4 to
  1192.5 MHz (bank bench at tt, below). Pushing rose at tt and ss_cold although the rejection
  rose from 29 to 49-55 dB: the split at tt (`make pushsplit` on commit 99e98d7) puts most of it
  on the buffer (+22.6 ppm, its pair now twice as wide) and on VCT (+19.4 ppm); not traced
  further at ss_cold.
- **Code 8 fell to 1192.5 MHz with every drawn block extracted** (bank bench at tt, 1201.4 MHz
  on the schematics). Cause: the core's extracted wiring (42.6 fF from each tank node to TAIL,
  12.2 fF to VSS) is several times its old estimate of 4 fF. Not re-centred: the trim range
  (1104.8-1289.2 MHz at tt) covers every corner, and the trim bench chooses the code.
- **TopMetal2 buses 4.5 um apart beside the bank's fixed capacitor, over 155.6 and 135.4 um**
  (bank and macro; wide-line spacing asks 5 um between lines wider than 5 um that run side by side
  over 50 um). Cause: each bus's edge was set 2 um from the other net's plate tab, and with the
  fixed plates cut to 18 um that put the edges at 16.7 and 21.2 um in place of 16.6 and 21.6.
  signoff's drc passed both GDS in the CI run of 0919609, and the kit's deck run by hand on them
  with its recommended rules (TM2.bR among them) reported nothing. Fix: the buses are held at 16.6
  and 21.6 um (5.0 um apart), and only a tab as wide as a plate (29.6 um) reaches over it, 2.1 and
  2.4 um clear of the other bus; the script stops if a plate brings a tab within 2 um.

## Macro (ophlo_macro)

The macro's script reads the five blocks' GDS read-only, places them and draws the straps; each
entry names the run that showed it (`make layout` and its Magic log, or `signoff run
signoff/ophlo_macro.toml --only drc,lvs`, about 15 s).

- **Two blocks' generated device cells share a name.** Magic warned that sg13_lv_nmos_YE6RLS
  already existed when it read the buffer after the core. Cause: the generators name a device
  cell after its parameters. The two copies are the same (equal size and shapes, a scratch
  KLayout comparison), so Magic keeping the first is harmless; no fix.
- **TopVia1 enclosure (TV1.d, 116 errors) on the core's tank pads.** Cause: the TopMetal1 plates
  began at the Metal3 bus's edge while the via area began 0.2 um inside it; Magic cuts a via
  area into cuts but does not widen the metal round it. Fix: the plates reach 0.3 um past the
  buses, and every TopVia area lies at least 0.5 um inside both metals.
- **TopMetal1 spacing (TM1.b) beside the regulator.** The VCT strap ran 1.6 um from the
  regulator's MIM plates. Fix: moved 2 um away.
- **LVS: the buffer's n-well apart from VDD, NB unmatched.** Cause: the buffer was redrawn while
  the macro was written, and the script's table of its pins still had the old lines. Fix: the
  table follows the buffer (its pins in the buffer's own coordinates at the top of the script).
- **The whole circuit's transients on signoff's own extraction of the macro took about 9 min a
  corner** (osc bench in the macro's configuration, 550 s for the three corners side by side),
  against about 60 s before. Cause: 839 fingers as separate PSP instances and every wiring
  capacitor. Fix: `make netlists` merges the macro's fingers too (96 devices, 1205 capacitors):
  about 100 s an osc run (five runs of the osc bench at tt in 1 min 45 s on five cores). The
  macro's own row uses the psrr bench (.ac), so its configuration runs in about 30 s.
- **A listed macro hides its blocks from the locked rows.** With ophlo_macro in
  signoff/ophlo.toml's cells, the first whole run (commit c5a1647) simulated every bench on
  the macro's extraction, but every row whose cell is the regulator, the bank or the buffer
  failed as "bench psrr holds only sg13g2_buf_4, ophlo_macro" (psrr_dc, psrr_10mhz and the
  project's psrr rows, bank_step, spur_transistors, idd_disabled), and faults 1 and 2 then caught
  nothing. Cause: a bench holds the listed cells it instantiates, and the macro's extraction is
  flat. Not fixed in signoff (a tool row in signoff/pending): the whole circuit is judged with
  each block from its own extraction and the macro's straps from its schematic, and the macro's
  extraction by its own configuration and `make macrosim`.
- **Command benches would have simulated the macro's schematic.** The trim, model, pushsplit and
  tempdrift decks include $SIGNOFF_NETLIST and then the fixture, which includes
  cells/ophlo_macro.spice; ngspice keeps the first of two definitions of a subcircuit and
  ignores the second with a warning (a scratch deck). So a bench that lists the macro in its
  cells simulates the extraction; outside/macro.toml does that for the trim bench.
- **The noise bench's shares lost their blocks on the macro's extraction.** The extraction
  numbers its devices (X72), so the post script found "no kit resistor of the bank in the noise
  list" (noise bench at tt, commit 986333d). Fix: the post script reads the macro from the run's
  netlist, when it is there, and gives each device the block whose instance names its nets
  (xbank_b0), the core for devices on TP, TN, TAIL and VSS alone, and the macro for the rest.
- **The whole circuit on the macro's extraction against the blocks alone.** The first whole run
  with the macro listed (commit c5a1647, bank redrawn, the buffer before its stage 2 was
  widened) against the CI run of commit 6373a3e (core, bank and tail extracted, regulator and
  buffer from their schematics), tt / ss_cold / ff_hot:

  | row | CI of 6373a3e | macro, run of c5a1647 |
  |---|---|---|
  | clock_typical (MHz) | 1199.1 | 1195.7 |
  | clock_duty (%) | 50.6 / 51.5 / 50.0 | 52.3 / 53.4 / 50.7 |
  | clock_swing (% of VDD) | 94.6 / 94.0 / 95.2 | 92.8 / 91.9 / 93.8 |
  | startup_time (ns) | 63.3 / 86.1 / 43.5 | 65.6 / 91.8 / 44.3 |
  | startup_amplitude (mV) | 635 / 794 / 556 | 640 / 804 / 559 |
  | supply_current (mA) | 3.67 | 3.74 |
  | freq_trim (%) | 0.04 / 0.48 / 0.46 | 0.24 / 0.35 / 0.04 |
  | pushing (ppm) | 47.6 / 137.4 / 33.8 | 56.3 / 151.4 / 30.7 |
  | phase_margin (deg) | 67.0 / 74.0 / 63.6 | 65.6 / 73.4 / 61.9 |
  | spur, model (dBc) | -69.9 / -66.1 / -73.3 | -62.9 / -67.6 / -69.8 |
  | model_agreement (%) | 0.031 / 0.201 / 0.114 | 0.045 / 0.288 / 0.102 |
  | phase_noise, Leeson (dBc/Hz) | -126.1 / -130.0 / -123.4 | -126.2 / -130.1 / -123.5 |

  The macro's straps lower code 8 by 0.28 % at tt; the drawn buffer's wiring costs 2 % of
  swing and adds 1-2 % of duty; the tail's headroom (own row) is 82.7 / 136.9 / 25.4 mV.
- **The whole circuit on the macro's extraction, as signed off.** `make macrosim` on commit
  fcdc447 (outside/macro.toml: the merged extraction of the macro with the coil) against the CI
  run of the same commit (every block from its own extraction, the straps from the schematic),
  tt / ss_cold / ff_hot:

  | figure | CI of fcdc447, blocks | make macrosim, macro |
  |---|---|---|
  | CLK at code 8 (MHz) | 1197.9 / - / - | 1195.7 / 1150.5 / 1246.2 |
  | duty (%) | 51.8 / 54.7 / 50.3 | 52.1 / 54.5 / 50.5 |
  | swing (% of VDD) | 93.3 / 92.5 / 94.2 | 92.8 / 91.9 / 93.8 |
  | t90 (ns) | 65.6 / 91.8 / 43.4 | 65.6 / 91.8 / 44.3 |
  | amplitude (mV) | 636 / 796 / 557 | 640 / 804 / 559 |
  | supply current at tt (mA) | 3.75 | 3.76 |
  | tail margin (mV) | 78.9 / 130.9 / 23.0 | 82.7 / 137.1 / 25.4 |
  | trim code | 8 / 12 / 4 | 8 / 12 / 4 |
  | freq_trim (%) | 0.055 / 0.57 / 0.26 | 0.24 / 0.35 / 0.04 |
  | pushing (ppm) | 36.3 / 100.7 / 22.2 | 57.6 / 147.1 / 31.5 |
  | psrr at DC / 10 MHz (dB), ss_cold | 48.5 / 31.8 | 48.5 / 31.3 |
  | spur_transistors (dBc) | -66.4 / -57.5 / -67.2 | -62.5 / -54.3 / -62.4 |

  Every figure stays inside its row's limit on the macro's extraction. The straps move the
  frequency by -0.2 to -0.3 %, the trim bench's code absorbs it; pushing rises by 10-47 ppm and
  the transistors' spur by 3-5 dB (the amplitude part; NB's 10 MHz ripple is 0.16-0.21 mV on the
  macro), still 8 dB inside -46 dBc at ss_cold.
- **The macro's own row is blind to its straps at DC.** macro_psrr_dc reads 55.06 / 48.52 /
  52.24 dB on the macro's extraction (CI run of commit fcdc447), exactly the whole circuit's
  psrr_dc with the blocks extracted one by one, because a capacitance-only extraction does not
  move a DC figure. The same runs give 37.1 / 31.3 / 38.8 dB at 10 MHz on the macro against
  37.9 / 31.8 / 39.7 dB with the blocks alone: the straps' capacitance costs up to 0.9 dB of the
  10 MHz rejection, still 11 dB inside the 20 dB of psrr_10mhz. The row itself was kept at DC,
  so it holds the macro's wiring to the regulator's DC operating point and no more.

- **The fine bank's place.** Below the straps it would have needed a TP join of more than
  100 um, across the TN strap, past the tail and across the VCT channel. It sits over the coarse
  bank instead, mirrored so that its TP bus faces the coarse TP bus, 6 um higher than the
  closest fit so that its Metal5 switch plates keep off the coarse bank's Metal3 bit lines. The
  macro grew from 552 x 184 um to 552 x 236 um, and the other blocks stayed where they were. The
  first `make netlists` failed because the macro's configuration did not list ophlo_fine yet.

## The tank's wire resistance in the whole circuit

`make tankrc` (commit c5a1647 with the target as committed in 2096510, the buffer before its
stage 2 was widened) runs the whole circuit twice with every block from its own extraction: once with the bank's and
the core's netlists from their own configurations, wire resistance included and fingers
unmerged, and once with the capacitance-only netlists that CI simulates. Figures are C / RC:

| corner | amplitude (mV) | CLK (MHz) | t90 (ns) | tail margin (mV) |
|---|---|---|---|---|
| tt | 635.6 / 629.2 | 1197.9 / 1197.6 | 65.57 / 65.57 | 78.9 / 77.5 |
| ff_hot | 557.0 / 552.0 | 1249.2 / 1248.9 | 43.44 / 43.44 | 23.0 / 21.7 |

- The redrawn tank's resistance costs about 1 % of amplitude and lowers the frequency by about
  250 ppm; the start-up time does not move. Before the redraw, review 3 measured 6-7 % of
  amplitude (599 against 635 mV at tt).
- The core's gm ratio with its wire resistance (core configuration, `parasitics = "rc"`) is
  1.75 / 1.97 / 1.61 (tt / ss_cold / ff_hot) against 1.74 / 1.96 / 1.60 with capacitance only.
- **The osc bench at ss_cold did not run on the resistance-extracted tank**: the transient's
  operating point failed ("timestep too small"). Not pursued.
- **The trim bench at tt did not finish on it**: its first transient (code 9) passed the trim
  bench's 600 s limit for one ngspice run. With capacitance only the bench chose code 8 at
  0.055 % and 35.7 ppm of pushing; the 250 ppm shift above would move that error by about
  0.025 %, far inside the 1 % of freq_trim.

## Tail headroom at the process crossings (R15)

- **The tail leaves saturation at the sf crossing** (slow NMOS, fast PMOS, 1.14 V, 85 C). `make
  headroom` on commit fcdc447 (schematics, device names): tail Vds 0.268-0.380 V against a
  Vdsat of up to 0.294 V, least margin -20 mV, VCT 0.830 V, amplitude 524 mV, tail current
  2.12-2.36 mA over the cycle. `make crossings` on the same commit (extracted blocks, the osc
  bench's replica of the tail device): -21 mV at the nominal inputs, -39 mV with VREF 5 % low or
  IBIAS 20 % high; at ss 85 C -0.6 mV (VREF low) and -1.6 mV (IBIAS high). Start-up and
  amplitude still hold (490 mV and 52 ns at sf 85 C, 380 mV with IBIAS 20 % low), and fs at
  -40 C keeps 168 mV. Cause: VCT = VREF + Vsg(M1) falls with fast PMOS while the hot, slow pair
  and tail need more Vgs; both ends move the wrong way at sf. Not mended here (in
  signoff/pending): the candidates are a wider tail mirror for a lower Vdsat (the tail's
  current and layout change) or a centre tap referred to an NMOS Vgs (the regulator changes).

## Spur from VDD ripple (whole circuit)

Runs named "ripple bench" are benches/ripple.sp (20 mV at 10 MHz in series with VDD, code 8,
eight ripple periods) run with `signoff sim` while designing; CI's figures are in the README.

- **The first circuit's spur came through the tail's gate, not through VCT.** The ripple bench at
  ss_cold on the first circuit (commit 216fe2f, schematics, 8 ps fixed step) gave -41.5 dBc:
  envelope 1.66 %, VCT ripple 1.78 mV and NB ripple 1.85 mV. The amplitude seemed to follow VCT
  by 5.3 mV per mV, but neither suspect carries it. The headroom bench on the same circuit at
  ss_cold keeps the tail saturated over the whole cycle (least margin over its Vds,sat 108 mV),
  with an output conductance of 1.56 mS, which turns the TAIL ripple into less than 0.1 % of tail
  current; the pair never enters triode. The tank-loss bench (the present bank) moves Rp by 0.07 %
  per 10 mV of VCT. Cause: NB, the tail's gate, was shared with the plain FVF's sink XMS (48 um/1
  um, drain on XD, which follows VDD) and its injector XMI1 (16 um/1 um PMOS, source on VDD);
  their gate capacitances put the ripple on NB, and the tail carried it into the amplitude. VCT
  moved with the same supply at the same phase, so the two only looked linked. Check: the same
  run with the regulator's NB pin fed from NB through a unity VCVS, so that the regulator sees NB
  but cannot drive it: NB ripple 0.08 mV, envelope 0.07 %, spur -68.5 dBc, while VCT still moved
  1.16 mV. Fix: already in the design with amendment A1 (no injectors; the sink's drain behind the
  cascode MSC). The ripple bench at ss_cold on the present circuit: NB ripple 0.07 mV, envelope
  0.056 %, spur -56.7 dBc, now mostly frequency modulation (26.6 kHz). No decap on VCT (D3) and
  no other change. What drives the 26.6 kHz at ss_cold (VCT ripple 0.52 mV, so about 43 ppm per
  mV if VCT carried it all, against the plan's 20) is not split further here; the model issue
  measures kct and the direct VDD term.
- **A transient's step control makes frequency modulation of its own.** With the truncation-error
  step control on, the ripple bench at tt read 47 kHz of deviation (reltol 1e-4, 10 ps largest
  step) or 10 kHz (default reltol): spur -52.6 and -64.9 dBc. Cause: the steps follow the ripple,
  and the transient's frequency error (0.12 % between 10 and 4 ps) moves with them. Fix: a fixed
  step (trtol=1e6 turns the control off): 6.7 kHz and -68.1 dBc at 10, 8 and 4 ps with gear and
  at 8 ps with trap, and -56.7 and -56.65 dBc at ss_cold at 8 and 10 ps. The bench runs at 10 ps,
  4-5 min a corner.

## Model (model/ophlo_osc.va) and its bench

Runs named "model bench" are `signoff sim signoff/ophlo.toml model --corner C` while designing;
CI's figures are in the README.

- **The regulator's transfer has a zero in the right half-plane.** The first fit of VCT/VDD
  (Levy's least squares up to 100 MHz, pole and zero both in the left half-plane) refused the tt
  data of the psrr circuit: -55.1 dB at DC with a phase of 180 degrees that falls to 98.6 degrees
  at 10 MHz while the magnitude rises to -38.5 dB. Cause: at tt and ff_hot VCT falls as VDD rises
  at DC (h0 < 0) and the pass device's feed-through takes over above the zero, so the zero lies
  in the right half-plane (fz -1.45 MHz at tt); at ss_cold h0 is positive and the zero lies in
  the left half-plane (1.44 MHz). Then at ff_hot the same fit put the pole in the right
  half-plane: the phase passes 90 degrees near 100 MHz as the higher poles set in. Fix: the zero
  may lie on either side (a negative fz), the pole is searched on a grid in the left half-plane,
  and the fit stops at 30 MHz, three times the ripple. The fit's error at 10 MHz fell from 0.3 dB
  to 0.03 dB at tt (-38.51 dB against -38.54 dB) and is 0.004 dB at ff_hot (model bench runs).
- **The .ac prediction alone chose another code than the trim bench.** The first model bench at
  tt took code 9 from the .ac prediction (1213.2 MHz on transistors), while the trim bench's
  transients choose code 8. Fix: the model bench repeats the trim bench's choice
  (benches/trim.py, trimmed_code), and its reference transient is the trim bench's transient of
  the chosen code at 4 ps. The model then read 1200.8 MHz against 1200.5 MHz at tt (0.028 %).
- **A vector dies with its plot.** In the first tank deck, `alter vd dc = $&vk` worked once and
  then printed "&vk: no such variable" after each `ac` and `destroy`. Cause: `let` makes a vector
  in the current plot, and every analysis makes a new one. Fix: the deck keeps VCT's values in
  `set` variables, which outlive the plots, and the C-V points are written out one by one.
- **The model's spur lies 3.6 dB under the transistors' at tt.** `make spurcheck CORNER=tt` on
  commit 731d8e9 (the design as it stands) gives -69.9 dBc for the model and -66.2 dBc for the
  ripple bench, both at code 8: outside the 3 dB asked. The frequency parts agree (-70.7 and
  -69.4 dBc, 5.8 and 6.8 kHz of deviation); the amplitude parts do not (-87.6 and -69.4 dBc).
  The same command on commit 686069f, before the tail's EN switches were widened, gave -69.9
  against -68.1 dBc (1.8 dB, amplitude parts -88.1 and -76.1 dBc), so the gap is the amplitude
  path, and it grew with the switches.
  - Amplitude. The path is NB, the tail's gate. The ripple bench puts 0.089 mV of 10 MHz ripple
    on NB at tt (0.038 mV before the switches were widened, -54.5 dB from VDD then). With a gm/I
    near 10 /V in the tail mirror (an estimate, not measured here) that is about 0.09 % of the
    tail current, near the envelope's 0.068 %. Single-supply .ac runs of the pushing-split
    circuit at tt on commit 686069f (a scratch deck, code 8) gave NB's ripple per volt on each
    supply at 10 MHz: 6.2e-4 from the regulator's supply, 6.7e-4 from IBIAS's source and the
    tail block, 6.3e-4 from EN and 1.2e-4 from the buffer's supply. EN reaches NB through the
    channel of the switch XSN, which is why the wider switch added to it. At DC the coupling is
    far weaker: the core and tail sweeps give Imax 0.19 %/V against VDD. The model takes its
    amplitude slopes from DC sweeps, so it leaves this capacitive path out and reads the
    amplitude part 18 dB low. A model that must hold the spur within 3 dB would need Imax's
    slope against VDD at the ripple frequency (an .ac of the tail current), not at DC.
  - Frequency. In the model nearly all of it is kdd, the tank's C-V against VDD at v = 0 with
    VCT held (-0.050 %/V at tt, 5.0 ppm for 20 mV). On transistors the pushing split
    (doc/pushing_split.md, an earlier commit) gives 2.5 ppm for 20 mV through the buffer and
    2.2 ppm through the regulator's supply. The regulator's part does not come through VCT's
    level. A scratch pair of transients (tt, code 8, the regulator's supply alone at 1.14 and
    1.32 V, commit 686069f) moved the frequency by 21.9 ppm while the mean of VCT moved by only
    -0.34 mV (0.5 ppm through kct). The small-signal C-V counts the buffer's direct term about
    twice as large as the large-signal transients do, which happens to cover the regulator's
    part that the model leaves out.
- **Fault 2 (Cc to VSS) moves the model's spur but not past its limit.** With the patch applied
  to a copy, the psrr bench gives 20.7 / 19.7 / 21.0 dB at 10 MHz (tt / ss_cold / ff_hot,
  against 38.5 / 32.1 / 40.6 dB), which fails psrr_10mhz at ss_cold. The model bench at tt gives
  -66.7 dBc against -69.9 dBc, with 1.84 mV of VCT ripple. The limit of -40 dBc is far off, so
  the fault's entries are on psrr_10mhz and its supply-end and VREF-range rows only.

- **The model's spur lay 10.5 dB under the transistors' at ss_cold (R17).** Two paths were
  missing. (1) The tail current's coupling to VDD is 18 times stronger at 10 MHz than at DC
  (5.9 against 0.33 %/V at ss_cold, 3.7 against 0.13 at tt, from an .ac of the osc bench's tail
  replica), through capacitance into NB; the DC sweeps saw only the DC part. With that path the
  model's AM matched (-63.6 against -64.4 dBc) but its FM did not (-71.8 against -63.0 dBc at
  code 15). (2) The transistors turn amplitude into frequency: IBIAS 10 % either side moved f by
  -0.0097 of the amplitude's relative change at ss_cold (-0.0024 at tt, -0.0006 at ff_hot), the
  model itself by +0.0004; 0.12 % of AM then gives the 12 ppm of FM that was missing. Fix: the
  model's current limit and gm follow the tail's fitted transfer beyond its DC part, and its
  capacitance follows the stored energy's amplitude with the transistors' slope less its own.
  An earlier try took the capacitance's slope against the tail current at zero swing (kit,
  0.0022 at ss_cold): eight times too small, since the effect is a large-signal one. `make
  spurcheck` (commit 026b009, both benches at the model bench's codes) then gave model against
  transistors -66.10 / -67.22 dBc at tt (+1.12 dB), -58.12 / -58.72 at ss_cold (+0.61) and
  -67.12 / -67.47 at ff_hot (+0.35): within 2 dB, and the model no longer the optimistic one.
- **The settled amplitude at ss_cold.** After the trim bench's kick the amplitude at ss_cold
  overshoots to 871 mV at 20 ns and falls to 854 mV by 59 ns, still about 1 mV a 10 ns. With
  the slope above, the 30 to 60 ns window reads f about 50 ppm under the settled value there
  (at tt and ff_hot the amplitude is flat to 0.1 % from 30 ns). The same window at every
  temperature and supply, so the drift and pushing figures carry it alike; freq_trim_fine's
  0.1 % is 20 times larger.

## Temperature drift and its compensation (A2-3)

- **The drift split.** benches/driftsplit.py trims at 27 C, runs the oscillator at -40, -10,
  27, 55 and 85 C, then again with one path at a time held at its 27 C state: the coil's
  resistance (tc1 0), VCT (an ideal source at its 27 C mean), the banks' and the core's devices
  (held at 27 C) and the amplitude (an added tail current, interpolated to the 27 C amplitude).
  A path's share is the free drift less the drift left with it held. These runs were made on the
  drawn macro before the fine bank (branch h-tc at commit a9ffef4, gear rule, 4 ps, 120 ns; the
  crossings sf_85c and ss_bcs from crossings/corners.toml), in ppm from each run's 27 C value:

  | corner (code) | T (C) | drift | coil R | VCT | bank | core | amplitude | rest |
  |---|---|---|---|---|---|---|---|---|
  | tt (8) | -40 | +1062 | +465 | +163 | +110 | +777 | -2175 | +1723 |
  | tt (8) | 85 | -3467 | -2676 | -140 | -141 | -550 | +142 | -101 |
  | ss_cold (12) | -40 | +1425 | +900 | +211 | +132 | +665 | -1725 | +1243 |
  | ss_cold (12) | 85 | -3756 | -3009 | -151 | -171 | -516 | -194 | +285 |
  | ff_hot (3) | -40 | +538 | -152 | +90 | +90 | +832 | -2792 | +2470 |
  | ff_hot (3) | 85 | -2960 | -2127 | -106 | -111 | -652 | +703 | -667 |
  | sf_85c (8) | -40 / 85 | +1418 / -3628 | +906 / -2928 | +140 / -94 | +116 / -144 | +728 / -569 | -1698 / -134 | +1226 / +241 |
  | ss_bcs (3) | -40 / 85 | +1615 / -3706 | +1222 / -3123 | +97 / -52 | +94 / -121 | +654 / -507 | -1418 / -277 | +966 / +373 |

  The shares overlap (the coil's resistance sets the amplitude), hence the large rest at
  -40 C. The coil's resistance makes 72 to 84 % of the hot side and the core's devices most of
  the rest; VCT and the bank give 50 to 170 ppm each. The amplitude does not make the hot side:
  it bends the cold side, where it rises (865 mV at -40 C against 638 mV at 27 C at tt) and the
  frequency falls about 1 % per 100 % of amplitude above about 650 mV. With the amplitude held,
  the curves of all five runs nearly coincide and are nearly straight (+3033 to +3330 ppm at
  -40 C, -3429 to -3663 at 85 C): one slope of +53.5 ppm/K would leave at most 560 ppm, while one
  slope on the free drift leaves 1770 ppm at best. So amplitude regulation alone cannot help
  (the amplitude-held run is an ideal one: +3237 / -3609 ppm at tt) and a linear term alone
  cannot reach 1500 ppm; a clamp of the amplitude from above and a linear term together can.
- **Attempt 1: the kit's hv varicap pair on a PTAT well bias.** A weak-inversion 1:8 PTAT cell
  on VCT's rail drove the pair's well through 2 Mohm. At tt: code 11, -607 ppm at -40 C, and the
  55 C transient failed. Cause: the varicap's well-to-substrate diode stops transients above
  50 C ("Timestep too small ... dsubw", reproduced alone with the gear rule and reltol 1e-4).
  Its fixed capacitance would also have pushed ss past code 15.
- **Attempts 2 and 3: a thin-oxide PMOS accumulation pair (40 um / 0.5 um a side) on the same
  PTAT bias, through 2 Mohm, then 300 kohm and a two-pole filter.** Widest 3527 and 3549 ppm at
  tt, no better than without it. Cause: the pair was wired drain to the tank (XV1 TP MID MID
  MID, ports d g s b): it conducted 0.2-0.8 uA from the tank into MID, which rose by up to
  0.24 V and parked the varactor at its flat minimum. These two attempts therefore never tested
  the varactor; wired gate to the tank (XV1 MID TP MID MID) the pair spans 78 to 191 fF a side
  for 0.3 to 1.0 V of well-to-gate bias and leaks 0.1 nA.
- **Attempt 4: the varactor pair wired gate to the tank, on a PTAT well bias with gain, and an
  amplitude clamp into TAIL (branch h-tc2, commit 555ca52, on schematic).** 46 um / 0.5 um a
  side, about 100-115 fF a side at 27 C; the well bias MID runs from about 0.09 V at -40 C to
  0.6 V at 85 C (a PTAT copy off VCT's rail less a constant current from NB, into rhigh); the
  clamp compares detector followers on TP and TN with a replica on VCT and pushes current from
  VCT into TAIL. Drift at 1.2 V from the 27 C point (trim bench's transient): tt +236 / +124 /
  +430 / -406 ppm at -40 / -10 / 55 / 85 C (430 ppm widest, against 3620 without), ss_cold
  +894 / +726 / -503 / -377 (894 ppm), but ff_hot -1638 / -921 / -777 / -2617 (2617 ppm, at code
  8 fine 16 without a trim search). The accuracy bench itself timed out at its 30 minutes at tt
  and ss_cold on the loaded machine; the 85 C points above are its decks rerun by hand. Cause of
  the ff_hot miss: MID is referred to VSS while the varactor's gate sits at VCT, which is lower
  at ff (0.80 V at 85 C) while the resistors' corner lifts MID, so the hot side lies in the
  varactor's flat region. The clamp also regulates at every temperature (its pair left weak
  inversion), which took the amplitude at 27 C from 638 to 539 mV at tt. Untried fix: the bias
  as a drop below VCT (VCT - MID = R I with I falling with temperature, one resistor type for
  both currents). Pushing, spur and phase noise were not measured for it, so it was not kept.
- **A new block breaks the command benches.** A command bench gets only the blocks in its cell
  list, so an ophlo_tc in the macro failed every one of them ("unknown subckt ophlo_tc") until
  it was added to each list as well as to [library].

## Coil (coil/, make tank)

- **The coil had no temperature coefficient, so the drift over temperature was understated.**
  With TopMetal2's 3800 ppm/K (the kit's process specification, section 2.13) the osc bench at tt
  drifts -5.47 MHz from -40 to 85 C (-4560 ppm) against -1.73 MHz (-1443 ppm) without it; the
  amplitude at ff_hot falls from 679 to 557 mV and rises at ss_cold from 585 to 796 mV (osc bench
  runs of the coil's designer, code 8). Cause: Q moves from 13.4 at -40 C to 8.2 at 85 C, and the
  series loss pulls the resonance down by about 1/(2 Q^2). Fix: `make tank` writes the coil with
  its tc1.
- **An instance tc1 follows `.option tnom`.** In a scratch ngspice check, `.option tnom=50` moved
  an instance-tc1 resistor's 27 C value to 1.98 ohm, while a local `.model` with tnom=27 kept
  2.1715 ohm. Fix: the generated coil puts tnom=27 in its own `.model`.
- **The worksheet's resistance estimate counts one turn.** It takes pi d_avg / w squares and so
  ignores the number of turns (its own example gives 0.921 ohm that way). The package prints it
  for ranking coils only; the tank's R comes from Q = 10.

## Noise bench

- **The .noise analysis did not run.** ngspice stopped with "no data saved for Noise analysis".
  Cause: the deck's `.save` list also applied to .noise and left out its vectors. Fix: `save`
  inside `.control` before the transient, and `save all` before .noise.
- **The bench was over its time budget.** The transient took 115 s of a 119 s run at a 4 ps step
  over 120 ns. Fix: a 10 ps step over 100 ns, as the osc bench runs; the amplitude settles 30 ns
  after the kick and is read over the last 50 ns (52-83 s a corner).

## Datasheet runs

- **CLK's first high phase after EN (not fixed).** In the osc bench's waveforms of the sign-off
  run of commit c7cc2b9, CLK rises about 0.3 ns after EN and stays high until the tank has grown:
  its first fall comes 35.6 / 50.9 / 28.6 ns after EN (tt / ss_cold / ff_hot), and its periods are
  regular from 37.4 / 51.9 / 32.6 ns; at ff_hot a 3.3 ns low pulse comes first (48.7-52.0 ns).
  Cause, not investigated: most likely the buffer's latch and self-biased inverters settling high
  before the tank drives them. The datasheet states it, so that a user gates CLK until it is
  regular; holding CLK low until the amplitude is sufficient would remove it.

## Benches

- **Transients five to six times slower on the extracted blocks.** A trim transient took 2-5 min
  instead of ~50 s (trim bench at tt, blocks from signoff's own extraction). Cause: the extraction
  gives every finger as a device, about 600 PSP instances against about 100. Fix: `make netlists`
  merges the parallel fingers into kit devices with m (tools/fingers.py), keeping each net's
  extracted junctions and every extracted capacitor: the same code-8 frequency to 0.1 MHz (bank
  bench at tt) and ~60 s a transient. Merging into ng fingers instead was tried first and moved
  code 8 to 1206.5 MHz: the kit then computes the junctions itself, and the core pair's drain
  read 44.4 fF against 63.3 fF for its extracted fingers (a scratch .ac of one device at tt).

- **Duplicate last sample.** At ss_cold ngspice wrote the stop time twice in the bufduty bench,
  and the measurement refused the waveform (time not increasing). Cause: a breakpoint at the stop
  time. Fix: the wrdata reader keeps the later of two rows at the same time (ophlo.wave), and
  the bench's stop time (60.2 ns) no longer lands on an edge of the drive, where 9 of 30 samples
  had stopped with 'timestep too small' at 60 ns.
- **'Timestep too small' at the stop time on the drawn buffer.** With the extracted buffer at tt
  the bufduty bench stopped at exactly 60.2 ns. Cause: in quiet stretches the steps sit on a 2 ps
  grid, and a stop time on that grid can leave a last step of one rounding error: 3 of 8 stop
  times on the 4 ps grid failed, none of 16 off the 2 ps grid. Fix: stop at 60.201 ns; the
  whole circuit's 90 mismatch runs gave the same 48.5-52.0 % as before.

- **Swing over 100 % of VDD.** The first osc measure took each cycle's maximum minus its minimum:
  107.9 % at tt (a designer's osc run of 300 ns, first-cut regulator), from ringing of CLK above
  VDD and below VSS as the buf_4 load switches. Cause: a peak is not a level. Fix: the high and
  low levels are the time-weighted means of CLK above and below VDD/2
  (ophlo.measure.duty_and_swing): 94.6 % at tt from the same waveform.
- **osc transient over 90 s.** 500 ns at a 4 ps largest step took 3 min 11 s with the whole
  circuit. Cause: the buffer's ~35 ps edges and ~100 PSP devices. Fix: 300 ns (EN at 20 ns,
  t90 ~ 36 ns) and a 10 ps largest step: 57 s; fout moved 0.12 % (1206.5 to 1205.0 MHz at tt).
- **Trim transients over 90 s in CI.** The first CI run (commit 216fe2f) ran three pushing
  transients at a time in each corner's trim bench beside signoff's own parallel runs (and a
  designer's run of `make halfstep`): up to 127 s a transient against about 50-70 s alone.
  Fix: the trim bench runs its transients one at a time (CI of b0d81b7: 40-51 s each), and no
  longer runs the chosen code's transient at the corner's VDD twice.
- **The trim bench's frequency moved 222 ppm with its step.** The gear rule's phase error at a
  4 ps largest step: code 8 at tt read 1199.3395 MHz at 4 ps and 1199.6065 MHz at 2 ps (the code-8
  deck that an earlier `make halfstep` left in build/halfstep, on the netlists of the drawn macro
  before the fine bank, rerun by hand with each rule and step). The trapezoidal rule read 1199.6067 MHz at
  4 ps and 1199.6733 MHz at 2 ps, 56 ppm apart, in the same time (67 s against 70 s). Fix: the
  trim bench and every bench that takes its transient run the trapezoidal rule at 4 ps; the
  ripple benches keep the gear rule at their fixed step. A 60 ns transient read from 30 ns
  gives the frequency of a 120 ns one read from 30 ns to 0.12 ppm (25 to 45 ns: 0.08 ppm, 15 to
  35 ns: 4.9 ppm), so the trim transients stop at 60 ns.
- **The trim bench at 5 ps.** To save CI time the trim transients moved from 4 to 5 ps. Halved to
  2.5 ps by hand (`make halfstep CORNER=tt` on commit 40aae8b, stopped after its first three
  transients, since at 2.5 ps the whole bench outruns signoff's 20 minutes), code 7, fine code 11
  read 1199.79346 MHz at 1.2 V and 1199.78052 MHz at 1.14 V, against 1199.68934 and 1199.67645 MHz
  in the CI run of 0fa4dd9 at 5 ps: 86.8 and 86.7 ppm, under the 100 ppm asked of the step.
- **The whole circuit ran 4.5 times slower with the drawn fine bank.** 100 ns of the ripple deck
  at ss_cold took 177 s against 39 s without the fine bank and 54 s with its schematic. Cause:
  101 floating nets (metal joined to no device, which the extraction ties to ground through
  1e15 ohm) in the two banks. Dropping them took the run to 54 s but moved f by 477 ppm. Fix:
  tools/fingers.py folds each floating net into the nets round it (c_ik c_jk / C_k between each
  pair of its neighbours, exact for a node that only capacitors reach) and sums parallel
  capacitors: 77 s, with the same frequency to 0.005 ppm and the same amplitude.
- **The regulator's phase margin fell under 50 deg with the accuracy work.** The CI run of commit
  0fa4dd9 read 49.2 / 61.8 / 45.2 deg at tt / ss_cold / ff_hot (65.5 / 73.4 / 61.9 deg in the
  CI run of fcdc447), with the unity-gain frequency at 167 MHz at ff_hot. Partial causes, from
  the loop deck of that run at ff_hot rerun by hand: without the fine bank 48.8 deg (the fine
  bank's drivers and bias network hang on VCT), and with the coarse bits' first PMOS back at
  1 um 47.1 deg (the stronger inverters bring the switch gates' capacitance closer to VCT), and
  with the coarse units' discharge devices also left out 54.9 deg, 60.4 deg with neither those
  nor the fine bank. Cause of the largest part: an on-unit's discharge devices tie its switch
  nodes to VSS, so its two MIMs (about 180 fF each) hang from TP and TN to ground, and the
  tank's common mode, which VCT drives through the coil's centre tap, sees about 2.5 pF more at
  code 8. Untried fix: discharge devices that conduct only through the turn-on (a delayed copy of
  G), or long ones whose resistance stays well above the MIMs' 2.7 kohm at the loop's unity-gain
  frequency. Not mended in this issue; the rows stand in signoff/pending.

## CI time

- **The whole run took 60 minutes against 30.** `.ci/run` on a clean clone of 0fa4dd9: 3587 s
  on 8 cores, the whole circuit's configuration 3362 s of it, the blocks' configurations beside
  it done within 10 minutes. Sums of the runs' wall times over that run: accuracy 48 min (three
  corners, 19 transients each), trim 37, bank 27, model 23, trimrange 22, osc 17, the ripple
  bench about 45. The fine bank doubles the whole circuit's devices (113 MOS besides about 100),
  so every whole-circuit transient runs about twice as long as before it. Cuts made before the
  run: parallel capacitors summed and floating nets folded (2.3 times faster, exact), the banks'
  .ac benches on 201 points with their bits' sources altered instead of reset (12.3 against
  16.9 s a sample), a 5 ps step for the trim transients, the fine overlap under mismatch at two
  corners. What is left to cut is a table of runs rebuilt around the accuracy and trim benches,
  which is open.
- **The CI run of ce942d2 took 3876 s** (65 minutes); no cut was made after 0fa4dd9.
- **The ripple bench timed out in CI** (the run of 0ca18c2: ngspice had not finished at tt after
  signoff's 30 minutes, and spur_transistors gave no value). In the run of ce942d2 its three
  corners took 1478-1555 s, so the time-out was near. Cause: 110,000 fixed 10 ps steps of the
  whole circuit on the sparse solver, beside seven other runs. Fix: the bench uses KLU (it runs no
  .noise). `signoff sim signoff/ophlo.toml ripple --corner tt`, the two run side by side on
  commit 0ca18c2: 867 s with KLU against 1274 s with the sparse solver, with the same printed
  figures (spur_dbc -66.952, am_pct 0.074). Not enough: in the CI run of a1afa9c the three ripple
  runs took 1705, 1787 and 1702 s beside the accuracy bench's own three transients a corner (about
  14 ngspice runs on 8 cores), and the accuracy bench did not finish within 30 minutes at two
  corners. Open with ci_time: the table of runs is to be rebuilt so that no run nears the time-out.

