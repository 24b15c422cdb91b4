# OPHLO: 1.2 GHz LC clock oscillator with a regulated centre tap (IHP SG13G2)

OPHLO is a 1.2 GHz LC clock oscillator IP for a crystal-less microcontroller on IHP SG13G2. A
tail-biased cross-coupled NMOS pair drives a 5.76 nH, Q = 10 coil and a 4-bit MIM trim bank. The
coil's centre tap VCT is fed by a local flipped-voltage-follower (FVF) regulator instead of VDD,
so that logic noise on the 1.14-1.32 V digital rail stays out of the tank: the OPHLO
specification allows the rail to move the frequency by at most 600 ppm (goal 200 ppm). A
differential-to-CMOS buffer on the raw rail gives the clock CLK.

## Block diagram

```
 VDD VSS (rings)
 +-------------------------------------- ophlo_macro (drawn) ----------------------------------+
 |                                                                                             |
 | VREF -->[ ophlo_fvf  M1 -> MD => MN -> MPD => MPO -> XD = XG -> pass ]-- VCT ----------+----|--> CT
 | EN ---->[           sink and MN cascoded, Cc to VDD                   ]               |    |
 |          ^ NB                                                                         |    |
 | IBIAS ->[ ophlo_tail: ref diode, EN switch, 48:1 mirror ]--NB--> fvf sink, buf tail   |    |
 | EN ---->[                                               ]--TAIL--+                    |    |
 |                                                                  |                    |    |
 |                               TP <------------------------[ ophlo_core ]--------------|----|--> TP
 | TRIM[3:0] -->[ ophlo_bank, drivers on VCT ]-------------------- TP, TN ---------------|----|--> TN
 |                               TN <------------------------[ ophlo_buf  ]--> CLK ------|----|--> CLK
 +-------------------------------------------------------------------------------------------+
                                                      TP ---[ ophlo_coil 2 x 2.88 nH ]--- TN
                                                                      | CT
```

The regulator is the current-mirror FVF: M1 (gate on VREF, source and n-well on VCT) drains into
the diode MD, so its drain no longer moves with VDD; MN mirrors MD into the PMOS diode MPD, and MPO
mirrors that into XD, against a cascoded sink on NB. XD drives the pass device's gate. VCT then
sits at VREF + Vsg(M1), about 0.9 V, whatever VDD does. XD and XG are one net in the top level and
are split only by the loop bench, which places Tian's probe between them.

| block | file | job | drawn |
|---|---|---|---|
| ophlo_fvf | cells/ophlo_fvf.spice | current-mirror FVF: VCT ~ 0.9 V, regulator 0.76-0.81 mA, Cc 2.7 pF to VDD, 1.35 pF on VREF | layout/ophlo_fvf.tcl |
| ophlo_core | cells/ophlo_core.spice | cross-coupled sg13_lv NMOS pair, 96 um/0.13 um each | layout/ophlo_core.tcl |
| ophlo_bank | cells/ophlo_bank.spice | fixed MIM at the centre and 15 MIM-switch-MIM units (8-4-2-1), drivers on VCT | layout/ophlo_bank.tcl |
| ophlo_tail | cells/ophlo_tail.spice | reference diode on IBIAS, EN switch, 48:1 tail mirror, NB bus | layout/ophlo_tail.tcl |
| ophlo_buf | cells/ophlo_buf.spice | NMOS pair, AC-coupled self-biased inverters (off with EN), latch, CLK gated by EN | layout/ophlo_buf.tcl |
| ophlo_macro | cells/ophlo_macro.spice | every block but the coil, placed and strapped, with the coil's ports TP, TN and CT | layout/ophlo_macro.tcl |
| ophlo_coil | cells/ophlo_coil.spice | lumped coil: two 2.88 nH halves with their loss (Q = 10 at 1.2 GHz) | outside the macro |
| ophlo | cells/ophlo.spice | top level: the macro and the coil | |

## Status

Every block is transistors; the core, the bank and the tail are drawn and extracted, and the
whole circuit simulates them from their extracted layouts (parallel fingers merged by
`make netlists`), the regulator, the buffer and the coil from their netlists. Sign-off of the
whole circuit, every row of the OPHLO specification with the project's own rows and the model's
two rows: **SIGNOFF PASS**. The three drawn blocks: **SIGNOFF PASS** each (DRC with the kit's
whole KLayout deck, LVS, extraction and their own rows). One item stays open in
`signoff/pending`, which CI prints: the plan's budget of 3x critical gm for the pair, where the
drawn pair reaches 1.74x at tt; the core's own row, 1.5x at every corner, is met (1.60x at
ff_hot, 1.65x at the ss 85 C crossing). The attempts are in doc/attempts.md. The datasheet is doc/datasheet.md.

## Results

All figures in this table are from one run: `.ci/run` on a clean clone of commit 916b310
(2026-12-25, 764 s on 8 cores, empty HOME), `signoff run` of each configuration in `signoff/`.
A local `make check` of commit e1408bd, the same circuit, gave the same figure for every row.
The commits after 916b310 change documents, the datasheet generator, the tempdrift bench, and
the model bench's coil reader and core fit, with no change to the circuit. `.ci/run` on a fresh
clone of commit 6373a3e (2026-12-25, 885 s, empty HOME) gave the same figure in every cell of
this table; the commits after 6373a3e change this README only.
Corners: tt (1.2 V, 27 C), ss_cold (ss, wcs, 1.14 V, -40 C), ff_hot (ff, bcs, 1.32 V, 85 C).
VREF through 1 kohm in every bench. Where a row is judged at both supply ends, the two figures
are given as 1.14 V / 1.32 V.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock_typical: CLK at code 8 | 1140-1260 MHz | 1199.1 | - | - |
| clock_duty | 40-60 % | 50.6 | 51.5 | 50.0 |
| clock_swing | >= 90 % of VDD | 94.6 | 94.0 | 95.2 |
| startup_time (R5): EN to 90 % amplitude | <= 300 ns | 63.3 | 86.1 | 43.5 |
| startup_amplitude (R5): differential peak | >= 250 mV | 635 | 794 | 556 |
| supply_current (R6), buffer and bias included | <= 5 mA | 3.67 | - | - |
| freq_trim (R1): error at the chosen code | <= 1 % | 0.04 (code 8) | 0.48 (code 12) | 0.46 (code 3) |
| pushing (R2): 1.14-1.32 V at that code | <= 600 ppm | 47.6 | 137.4 | 33.8 |
| pushing_goal (S2, stretch) | <= 200 ppm | 47.6 | 137.4 | 33.8 |
| bank_step: largest step, 30 mismatch samples a corner | <= 2 % | 1.15-1.24 over the 90 runs, worst at ss_cold | | |
| psrr_dc (R3) | >= 30 dB | 55.1 | 48.7 | 52.4 |
| psrr_dc_supply_ends (own) | >= 30 dB | 59.4 / 54.5 | 48.7 / 64.1 | 50.5 / 52.4 |
| psrr_dc_mismatch (own), 30 samples, both supply ends | >= 30 dB | 46.9 worst of the 180 runs (ss_cold, 1.14 V) | | |
| psrr_10mhz (R3) | >= 20 dB | 37.9 | 31.8 | 39.8 |
| psrr_10mhz_supply_ends (own) | >= 20 dB | 36.3 / 39.5 | 31.8 / 39.1 | 38.1 / 39.8 |
| psrr_10mhz_vref_range (own), VREF at 1 ohm / 1 kohm | >= 20 dB | 38.0 / 37.9 | 31.8 / 31.8 | 39.8 / 39.8 |
| phase_margin (R4) | >= 50 deg | 67.0 | 74.0 | 63.6 |
| phase_margin_supply_ends (own) | >= 50 deg | 68.5 / 65.6 | 74.0 / 68.6 | 65.0 / 63.6 |
| phase_margin_vref_range (own), VREF at 1 ohm / 1 kohm | >= 50 deg | 70.0 / 67.0 | 78.4 / 74.0 | 66.4 / 63.6 |
| buffer_duty_mismatch (own), 30 samples | 40-60 % | 48.5-52.0 over the 90 runs | | |
| buffer_cin_change (own): input C per tank node, 1.14 to 1.32 V | <= 0.6 fF | 0.24 | 0.27 | 0.26 |
| idd_disabled (own): EN low, IBIAS's 50 uA not counted | <= 1 uA | 0.018 | - | - |
| spur_transistors (own): worse sideband from 20 mV at 10 MHz on VDD, code 8 | <= -46 dBc | -66.2 | -55.6 | -67.8 |
| spur (R7), model at the trimmed code | <= -40 dBc | -69.9 | -66.1 | -73.3 |
| model_agreement: model against transistors at the trimmed code, 4 ps | <= 0.5 % | 0.031 | 0.201 | 0.114 |
| phase_noise (S1, stretch), Leeson estimate at code 8 | <= -95 dBc/Hz | -126.1 | -130.0 | -123.4 |
| core_gm_ratio (own, extracted core) | >= 1.5 x critical | 1.74 | 1.96 | 1.60 |
| tail_current (own, extracted tail) | 2.0-2.4 mA | 2.27 | 2.23 | 2.29 |
| nb_settling (own, extracted tail): NB after EN | <= 50 ns | 21.0 | 23.8 | 24.3 |
| unit_q (own, extracted bank): one unit's Q at 1.2 GHz | >= 50 | 67.9 | 54.4 | 78.0 |

The last four rows are the drawn blocks' own configurations, in the same CI run. The specification
asks for freq_trim and pushing on the extracted layout: the bank, core and tail are extracted in
those runs, while the regulator and the buffer, which the plan does not draw, stay schematics.
Fault 1 (M1's n-well on VDD) is caught on psrr_dc and on psrr_10mhz, fault 2 (the regulator's
Cc to VSS instead of VDD) on psrr_10mhz and its supply-end and VREF-range rows (19.7 dB at
ss_cold, where the circuit gives 31.8 dB), and fault 3 (a dropped cross-coupling via in the
core's layout script) on LVS, in that run.

Outside CI:

- The regulator's window (`make window` on commit fed811b, doc/window.md): every loop device
  saturated at every corner and at 1.14, 1.2 and 1.32 V, but for the pass at ss_cold and
  1.14 V, 15 mV into triode as planned; the regulator draws 0.76-0.80 mA.
- The crossings (`make crossings` on commit aac2a1e, doc/crossings.md): every row of the whole
  circuit and of the drawn blocks is met at ss 85 C, ff -40 C, ff 85 C at 1.14 V, ss -40 C at
  1.32 V and with the passives' corner against the transistors' (ss with bcs, ff with wcs),
  but for the disabled current, which is a typical-only row: 1.14 uA at ff 85 C and 1.14 V and
  1.28 uA at ff with wcs (leakage of the 300 um pass, no DC path). Start-up at ss 85 C is
  75.4 ns with 449 mV; the pair's gm there is 1.65x critical.
- The model's spur against the transistors' (`make spurcheck CORNER=tt` on commit 731d8e9, the
  circuit as signed off): -69.9 dBc for the model, -66.2 dBc for the ripple bench, 3.6 dB apart,
  outside the 3 dB aimed for. The frequency parts
  agree (-70.7 and -69.4 dBc); the model's amplitude part is 18 dB low, because it takes its
  amplitude slopes from DC sweeps and leaves out the capacitive path from the supplies to NB at
  10 MHz (doc/notes.md, "The model's spur lies 3.6 dB under the transistors' at tt").
- The tail's and the pair's headroom over one cycle, the tank's loss against VCT and the
  ripple bench at the ss 85 C crossing (`make headroom` on commit fed811b, doc/headroom.md):
  the tail stays saturated over the whole cycle at every run (least margin 18 mV at ss 85 C),
  Rp moves by under 0.1 % per 10 mV of VCT, and the spur at ss 85 C is -60.0 dBc. Why the
  first circuit's amplitude followed the supply, and what removed it, is in doc/notes.md
  ("Spur from VDD ripple").
- Frequency against temperature at the code trimmed at 27 C (`make tempdrift` on commit fed811b,
  in doc/datasheet.md): from -40 to 85 C it moves by 4483, 5149 and 3393 ppm at the tt, ss_cold
  and ff_hot process and supply, and stays within 0.48 % of 1.2 GHz. The same bench gave 1449,
  1302 and 1624 ppm on commit 40d0bff, before the coil's resistance had the top metal's
  temperature coefficient.
- Pushing split by path (`make pushsplit CORNER=tt` on commit 5c6b2eb, doc/pushing_split.md,
  core, tail and bank extracted): VCT +21.7, buffer +21.8, bank +0.0, bias -1.5 ppm, all
  together +47.6 ppm, against budgets of 200, 100, 60 and 40 ppm.

## Using the IP

From a fresh clone, with ngspice 45, Magic, KLayout, netgen, OpenVAF, the `signoff` command and
the ihp-sg13g2 kit under `$PDK_ROOT` on your machine, these commands set up and run everything:

```
python3 -m pip install -r requirements.txt   # numpy, pytest, matplotlib, Pillow
make sim CORNER=ss_cold                      # draws and extracts the blocks and the macro, then the osc bench
make test                                    # the project's own tests
make check                                   # the tests, then signoff run on every configuration (CI's command)
```

`make sim` prints the osc bench's figures and where its run folder is; `make check` ends with
each configuration's verdict. The macro's GDS and LEF abstract are in build/layout/ after
`make layout` (the macro is 552 um by 184 um; its pins are in doc/datasheet.md, "Layout").

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.14-1.32 V | the digital rail; OPHLO draws about 3.7 mA running |
| VSS | supply | 0 V | |
| VREF | input | 0.45 V +-5 % | reference for the regulator, from a source of at most 1 kohm |
| IBIAS | input | 50 uA +-20 % into the pin | bias current; the reference diode holds it even while disabled |
| TP, TN, CT | coil | TopMetal2 at the macro's right edge | the coil's ends and its centre tap; the coil itself is outside the macro |
| EN | input | logic at VDD | high runs the oscillator; low parks it (CLK low, under 1 uA at typical besides IBIAS) |
| TRIM0..TRIM3 | input | logic at VDD | static frequency trim, TRIM3 the MSB; a higher code gives a higher frequency, 1.1-1.2 % a step |
| CLK | output | CMOS at VDD | the clock, specified into a sg13g2_buf_4 and 20 fF of wire |

VREF and IBIAS must be valid before EN rises, and EN and TRIM must be driven: they have no keepers.
Without VREF the centre tap sits at M1's Vsg alone and the core is starved, so CLK stays low.
From EN the tank reaches 90 % of its amplitude within 87 ns at every corner (86.1 ns at ss_cold in
CI); CLK follows once the buffer's self-biased inverters have settled (up to ~20 ns at ss_cold,
inside that time).
Choose the trim code once per part and temperature range with a frequency measurement; the trim
bench shows the code that each corner needs.

## Using the model

`model/ophlo_osc.va` is a Verilog-A model of the oscillator for system runs that are too long for
the transistors (long spectra, supply noise, calibration loops). `make model` compiles it with
OpenVAF into `build/model/ophlo_osc.osdi`; load it in ngspice with `pre_osdi` (or an `osdi` line
in `.spiceinit`) and place it as `N1 tp tn vdd ophlo_model` with a `.model ophlo_model ophlo_osc`
card. It describes the tank as a charge q(v) = C0 (1 + kct (VCT - VCT0) + kdd (VDD - VDD0)) v +
C2 v^3 / 3, the coil as L with a series R and its temperature coefficient, the core as
-Imax tanh(Gm v / Imax) with Imax and Gm moving with VDD and VCT, and the regulator as
VCT = VCT0 + H(s) (VDD - VDD0) with one pole and one zero. It has no events, so it runs in any
transient. The model is differential: TP and TN float, so give one of them a high resistance to
ground.

The model bench (`benches/model.py`) takes every parameter from block simulations of the same
corner: an .ac C-V of the tank's blocks at the trimmed code (C0, C2, kct, kdd and the loss gp),
DC sweeps of the core with its tail (Gm, Imax and their slopes), the psrr circuit's .ac (H) and
the coil's subcircuit (L, R, tc1). It prints them all, so
`signoff sim signoff/ophlo.toml model --corner tt` gives you a parameter set for your corner. It
then compares the model with the trim bench's transistor transient (4 ps step) and runs the model
under 20 mV at 10 MHz on VDD for the spur. The model carries the supply's direct and regulated
paths into the frequency, but not the capacitive coupling of VDD and EN into the tail's gate at
10 MHz, so at tt its amplitude modulation reads 18 dB low and its spur 3.6 dB under the
transistors' (`make spurcheck CORNER=tt`); see doc/notes.md ("Model").

## Using the coil package

`coil/` computes square spirals by the modified Wheeler and current-sheet expressions of Mohan
et al., "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State
Circuits, October 1999):

```
make coil SHAPE=square DOUT=321 N=3.75 W=16.5 S=1.9
```

prints the inner diameter (177.6 um), the fill ratio (0.288), 5.76 nH by modified Wheeler and
5.70 nH by current sheet, and whether the two agree within 3 %. It refuses an outer diameter
outside 100-480 um, another shape, a missing, non-numeric or non-positive value and a geometry
with no inner diameter, and warns outside the expressions' other fit ranges (the tank's own coil
has s = 1.9 um, under the 2 um of the fit). `make tank` writes the chosen coil into
`cells/ophlo_coil.spice` as two halves and the centre tap, each half with the series R for Q = 10
at 1.2 GHz and 27 C and TopMetal2's temperature coefficient (3800 ppm/K, from the kit's process
specification); signoff checks that the committed file equals a fresh build.

## Tools and commands

Required: `signoff`, the project's sign-off command. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failure is on the pending list
(`signoff/pending`). Also ngspice 45, Magic, KLayout and netgen, the ihp-sg13g2 kit under
`$PDK_ROOT`, make, OpenVAF, and python3 with numpy, pytest, matplotlib and Pillow
(`requirements.txt`).

| command | what it does |
|---|---|
| `make check` | the project's tests, then `signoff run` on each configuration in `signoff/`; the test command that CI (`.ci/run`) calls |
| `make test` | the project's own tests (measurements, the finger merge, the loop bench's wiring, Tian's probe on a known loop) |
| `make layout` | draws the five blocks with Magic from the kit's generators, then places and straps them into the macro, with its LEF, into `build/layout/` |
| `make netlists` | signoff's extraction of each drawn cell with its parallel fingers merged (wire resistors shorted), for the whole circuit's benches |
| `make sim CORNER=ss_cold` | builds the netlists, then the whole oscillator from enable at one corner (osc bench) |
| `make window` | the regulator's operating window at 1.14, 1.2 and 1.32 V, into `doc/window.md` |
| `make headroom` | the tail's and the pair's headroom over one cycle (with the sf and fs crossings), the tank's loss against VCT and the ripple bench at ss 85 C, into `doc/headroom.md` (not in CI) |
| `make crossings` | each block's shortest bench at the corners' crossings, the process crossings sf and fs included, into `doc/crossings.md` (not in CI) |
| `make tankrc` | the osc bench at every corner and the trim bench at tt with the bank's and the core's wire resistance, against capacitance only (not in CI) |
| `make pictures` | the layout pictures in `doc/` |
| `make halfstep CORNER=tt` | the trim bench with its time step halved |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make spurcheck CORNER=tt` | the model's spur against the ripple bench's transistors at one corner (not in CI) |
| `make coil ...` | a square spiral's inductance by both expressions |
| `make tank` | writes the tank's coil subcircuit from the coil package |
| `make pushsplit CORNER=tt` | the pushing split by path (regulator, buffer, bank, bias), into `doc/pushing_split.md` (not in CI) |
| `make tempdrift` | the whole oscillator from -40 to 85 C at the code trimmed at 27 C, at three corners (not in CI) |
| `make datasheet RUN="..."` | runs tempdrift and halfstep, then writes `doc/datasheet.md` and its curves from the sign-off run in `SIGNOFF_RUN` (default `build/signoff/ophlo`), naming it as `RUN` says (not in CI) |

Configurations: `signoff/ophlo.toml` (kind models: the whole circuit on the macro's extraction
and every row of the specification, with the project's own rows), `signoff/ophlo_macro.toml`
(kind analog: DRC, LVS, extraction and the LEF of the macro, its own row and fault 5), and
`signoff/ophlo_fvf.toml`, `ophlo_core.toml`, `ophlo_bank.toml`, `ophlo_tail.toml`,
`ophlo_buf.toml` (kind analog: DRC, LVS and extraction of each drawn block, with one row on it;
the bank and the core with wire resistance). `crossings/` and `outside/` hold configurations for runs
outside CI. Benches are in `benches/`, measurement code in `ophlo/` and `tools/`, tests in
`tests/`.

Documents: `doc/datasheet.md` (the datasheet, with its curves `doc/datasheet_*.png`),
`doc/design_review.rst` (the review table), `doc/notes.md` (design failures, their causes and
fixes), `doc/attempts.md` (attempts at rows once missed), `doc/window.md`, `doc/crossings.md`,
`doc/headroom.md`, `doc/pushing_split.md`, and the layout pictures `doc/layout_*.png`.
