# OPHLO: 1.2 GHz LC clock oscillator with a regulated centre tap (IHP SG13G2)

OPHLO is a 1.2 GHz LC clock oscillator IP for a crystal-less microcontroller on IHP SG13G2. A
tail-biased cross-coupled NMOS pair drives a 5.76 nH, Q = 10 coil, a 4-bit coarse and a 5-bit fine
MIM trim bank. The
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
 | FTRIM[4:0] ->[ ophlo_fine, drivers on VCT ]-------------------- TP, TN               |    |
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
| ophlo_bank | cells/ophlo_bank.spice | coarse trim: fixed MIM at the centre and 15 MIM-switch-MIM units (8-4-2-1), each with a fast discharge of its switch nodes, drivers on VCT | layout/ophlo_bank.tcl |
| ophlo_fine | cells/ophlo_fine.spice | fine trim: 31 small MIM-switch-MIM units (16-8-4-2-1), under 0.1 % a step, drivers on VCT | layout/ophlo_fine.tcl |
| ophlo_tail | cells/ophlo_tail.spice | reference diode on IBIAS, EN switch, 48:1 tail mirror, NB bus | layout/ophlo_tail.tcl |
| ophlo_buf | cells/ophlo_buf.spice | NMOS pair, AC-coupled self-biased inverters (off with EN), latch, CLK gated by EN | layout/ophlo_buf.tcl |
| ophlo_macro | cells/ophlo_macro.spice | every block but the coil, placed and strapped, with the coil's ports TP, TN and CT | layout/ophlo_macro.tcl |
| ophlo_coil | cells/ophlo_coil.spice | lumped coil: two 2.88 nH halves with their loss (Q = 10 at 1.2 GHz) and the spiral's own 47.7 fF | outside the macro |
| ophlo | cells/ophlo.spice | top level: the macro and the coil | |

## Status

OPHLO is one drawn macro, ophlo_macro (552 um by 236 um), that an integrator places as it is and
lands the coil on. Its six blocks are drawn with the kit's generators, each signed off in its
own configuration (DRC with the kit's whole KLayout deck, LVS, extraction and its rows on that
block; the banks and the core with their wire resistance extracted), and the macro is signed off
in its configuration (DRC, LVS, extraction, its LEF abstract, the regulator's rejection on its
own extraction and fault 5). The whole circuit, every row of the OPHLO specification with the
project's own rows and the model's two rows, is judged by signoff with every block simulated from
its own extraction and the macro's straps from its schematic. The macro's extraction cannot
stand in that run: signoff then holds each bench to the macro alone, and the locked rows about
the regulator, the bank and the buffer could not be judged (a tool row in `signoff/pending`).
The whole circuit fails the regulator's phase margin (phase_margin and its supply-end and
VREF-range rows), which stands in `signoff/pending`.

A part is trimmed once at test, at 27 C and 1.2 V, with a 4-bit coarse and a 5-bit fine code.
The coarse codes cover a real coil from 3 % under to 6 % over its 5.76 nH with the spiral's own
capacitance, the fine code lands within 0.1 % of 1.2 GHz at every corner, and either code may be
stepped while the clock runs. The frequency then drifts with temperature by the figures of the
row drift_one_trim below: no temperature compensation is built yet. The drift split and four
recorded compensation attempts are in doc/notes.md ("Temperature drift and its compensation");
the rows drift_one_trim and accuracy_one_trim stay open in `signoff/pending` with their best
figures. `signoff/pending`, which CI prints, also holds the plan's budget of 3x critical gm for
the pair (1.75x at tt; the core's own row, 1.5x at every corner, is met; attempts in
doc/attempts.md), the tail's headroom at the sf crossing (below, "Outside CI") and the parts of
amendment A2 that belong to the clock-control work (clock control, the coil package's other
sources). The datasheet, doc/datasheet.md, describes the design of commit fcdc447, before the
fine bank; this README's pin table and results are the current ones.

![ophlo_macro layout](doc/layout_ophlo_macro.png)

## Results

All figures in this table are from one run: `.ci/run` on a clean clone of commit ce942d2
(2026-12-27, empty HOME, ../shared beside the clone, 8 cores), `signoff run` of each configuration
in `signoff/`. The run exited 0 after 3876 s. Every block's configuration and the macro's ended
SIGNOFF PASS; the whole circuit's ended SIGNOFF OPEN, every failure on the pending list: the
regulator's phase margin, which the accuracy work lowered (phase_margin 49.2 / 61.8 / 45.2 deg
against 50, with its supply-end and VREF-range rows), drift_one_trim and accuracy_one_trim. The five
faults were all caught. The run took 65 minutes, over twice the 30 that the accuracy work allows
(doc/notes.md, "CI time"; ci_time in signoff/pending). The commits after ce942d2 change documents
and run the ripple bench on KLU. The CI run of a1afa9c exited 0 after 4863 s with every other figure
of this table unchanged, but the accuracy bench did not finish within signoff's 30 minutes at two
corners, so drift_one_trim and accuracy_one_trim (open) gave no value there, and the ripple bench
ended 13 s inside that limit at ss_cold. Corners: tt (1.2 V, 27 C), ss_cold (ss, wcs, 1.14 V, -40
C), ff_hot (ff, bcs, 1.32 V, 85 C). VREF through 1 kohm in every bench. Where a row is judged at
both ends of a range, the two figures are given as low end / high end (VDD 1.14 / 1.32 V, VREF
0.4275 / 0.4725 V, IBIAS 40 / 60 uA, the coil's inductance 0.97 / 1.06 of 5.76 nH). The trim bench's
codes were 7 / 10 / 2 coarse and 11 / 16 / 23 fine.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock_typical: CLK at code 8 | 1140-1260 MHz | 1215.4 | - | - |
| clock_duty | 40-60 % | 51.9 | 54.9 | 50.3 |
| clock_swing | >= 90 % of VDD | 93.2 | 92.3 | 94.2 |
| startup_time (R5): EN to 90 % amplitude | <= 300 ns | 41.5 | 47.4 | 39.8 |
| startup_amplitude (R5): differential peak | >= 250 mV | 647 | 813 | 562 |
| supply_current (R6), buffer and bias included | <= 5 mA | 3.75 | - | - |
| freq_trim (R1): error at the chosen codes | <= 1 % | 0.009 | 0.023 | 0.026 |
| freq_trim_fine (own): the same, after the fine code | <= 0.1 % | 0.009 | 0.023 | 0.026 |
| freq_trim_coil_range (own): coarse code only, coil 3 % low / 6 % high | <= 1 % | 0.21 / 0.40 | 0.37 / 0.59 | 0.14 / 0.48 |
| pushing (R2): 1.14-1.32 V at those codes | <= 600 ppm | 23.9 | 79.7 | 17.3 |
| pushing_goal (S2, stretch) | <= 200 ppm | 23.9 | 79.7 | 17.3 |
| bank_step: largest coarse step, 30 mismatch samples a corner | <= 2 % | 1.25-1.25 (30 runs) | 1.31-1.31 (30 runs) | 1.18-1.19 (30 runs) |
| fine_lsb (own): widest fine step, at coarse code 15 | <= 0.1 % | 0.0901 | 0.0950 | 0.0845 |
| fine_overlap (own): fine range over widest coarse step, 30 samples | >= 1.25 | - | 1.66-1.66 (30 runs) | 1.67-1.68 (30 runs) |
| trimstep_amplitude (own): least amplitude over the code steps | >= 250 mV | 494 | 606 | 423 |
| trimstep_phase (own): CLK's shortest phase over the code steps | >= 320 ps | 362 | 349 | 364 |
| drift_one_trim (own, open): largest distance from 27 C at 1.2 V | <= 1500 ppm | 3541 | 3885 | 3025 |
| accuracy_one_trim (own, open): largest error from 1.2 GHz, -40..85 C, 1.14-1.32 V | <= 0.25 % | 0.364 | 0.419 | 0.309 |
| psrr_dc (R3) | >= 30 dB | 55.1 | 48.5 | 52.2 |
| psrr_dc_supply_ends (own) | >= 30 dB | 59.4 / 54.4 | 48.5 / 63.9 | 50.4 / 52.2 |
| psrr_dc_mismatch (own), 30 samples, both supply ends | >= 30 dB | 53.4-64.9 (60 runs) | 45.7-69.9 (60 runs) | 49.5-53.3 (60 runs) |
| psrr_10mhz (R3) | >= 20 dB | 37.9 | 31.8 | 39.7 |
| psrr_10mhz_supply_ends (own) | >= 20 dB | 36.3 / 39.4 | 31.8 / 39.0 | 38.1 / 39.7 |
| psrr_10mhz_vref_range (own), VREF at 1 ohm / 1 kohm | >= 20 dB | 38.0 / 37.9 | 31.9 / 31.8 | 39.8 / 39.7 |
| phase_margin (R4) | >= 50 deg | 49.2 | 61.8 | 45.2 |
| phase_margin_supply_ends (own) | >= 50 deg | 51.8 / 46.9 | 61.8 / 50.2 | 47.5 / 45.2 |
| phase_margin_vref_range (own), VREF at 1 ohm / 1 kohm | >= 50 deg | 54.6 / 49.2 | 66.8 / 61.8 | 51.0 / 45.2 |
| buffer_duty_mismatch (own), 30 samples | 40-60 % | 49.4-51.5 (30 runs) | 47.3-56.0 (30 runs) | 48.9-50.9 (30 runs) |
| buffer_cin_change (own): input C per tank node, 1.14 to 1.32 V | <= 0.6 fF | 0.17 | 0.21 | 0.18 |
| idd_disabled (own): EN low, IBIAS's 50 uA not counted | <= 1 uA | 0.018 | - | - |
| spur_transistors (own): worse sideband from 20 mV at 10 MHz on VDD, code 8 | <= -46 dBc | -67.0 | -59.9 | -67.0 |
| tail_headroom (own): tail Vds over Vdsat, least over the settled cycle | >= 0 mV | 76.4 | 126.9 | 21.4 |
| startup_time at VREF's ends (own) | <= 300 ns | 42.3 / 41.5 | 47.4 / 47.4 | 40.6 / 39.8 |
| startup_amplitude at VREF's ends (own) | >= 250 mV | 642 / 651 | 807 / 820 | 558 / 566 |
| tail_headroom at VREF's ends (own) | >= 0 mV | 57.1 / 95.9 | 107.4 / 146.5 | 2.9 / 40.4 |
| startup_time at IBIAS's ends (own) | <= 300 ns | 52.4 / 37.7 | 53.4 / 42.5 | 46.7 / 36.9 |
| startup_amplitude at IBIAS's ends (own) | >= 250 mV | 514 / 771 | 655 / 958 | 444 / 672 |
| tail_headroom at IBIAS's ends (own) | >= 0 mV | 97.0 / 56.8 | 144.9 / 108.9 | 44.3 / 0.4 |
| spur (R7), model at the trimmed coarse code | <= -40 dBc | -66.0 | -58.0 | -66.8 |
| model_agreement: model against transistors at that code | <= 0.5 % | 0.007 | 0.111 | 0.073 |
| phase_noise (S1, stretch), Leeson estimate at code 8 | <= -95 dBc/Hz | -125.7 | -129.6 | -123.0 |
| macro_psrr_dc (own, extracted macro with the coil) | >= 30 dB | 55.1 | 48.5 | 52.2 |
| fvf_dc_rejection (own, extracted regulator alone at its load) | >= 36 dB | 58.9 / 54.0 | 48.3 / 63.0 | 50.1 / 51.8 |
| core_gm_ratio (own, extracted core with wire resistance) | >= 1.5 x critical | 1.75 | 1.97 | 1.61 |
| tail_current (own, extracted tail) | 2.0-2.4 mA | 2.27 | 2.23 | 2.29 |
| nb_settling (own, extracted tail): NB after EN | <= 50 ns | 21.0 | 23.8 | 24.3 |
| unit_q (own, extracted bank with wire resistance) | >= 50 | 75.8 | 62.6 | 85.8 |
| fine_unit_q (own, extracted fine bank with wire resistance) | >= 50 | 86.7 | 69.3 | 99.6 |
| fine_lsb (own, fine bank alone on a 3.05 pF tank) | 3.8-6.0 fF | 4.41 | 5.00 | 3.83 |
| buffer_duty (own, extracted buffer alone at 250 mV) | 40-60 % | 50.5 | 51.5 | 50.0 |

The last nine rows are the macro's and the drawn blocks' own configurations, in the same CI run;
the rows above them simulate every block from its own extraction and the macro's straps from its
schematic.

Outside CI:

- The regulator's window (`make window` on commit fed811b, doc/window.md): every loop device
  saturated at every corner and at 1.14, 1.2 and 1.32 V, but for the pass at ss_cold and
  1.14 V, 15 mV into triode as planned; the regulator draws 0.76-0.80 mA.
- The crossings (`make crossings` on commit fcdc447, doc/crossings.md): every row of the whole
  circuit, the macro and the drawn blocks is met at ss 85 C, ff -40 C, ff 85 C at 1.14 V, ss
  -40 C at 1.32 V, with the passives' corner against the transistors' (ss with bcs, ff with wcs)
  and at fs (1.32 V, -40 C), but for two kinds of row. The disabled current is a typical-only
  row: 1.14 uA at ff 85 C and 1.14 V and 1.28 uA at ff with wcs (leakage of the 300 um pass, no
  DC path). The tail's headroom is missed at sf (1.14 V, 85 C): -21 mV at the nominal inputs and
  -39 mV at the ends of VREF's or IBIAS's tolerance, and -0.6 / -1.6 mV at ss 85 C with VREF 5 %
  low or IBIAS 20 % high, while start-up and amplitude hold there (490 mV and 52 ns at sf). It
  stays open in signoff/pending (doc/notes.md, "Tail headroom at the process crossings").
- The model's spur against the transistors' (`make spurcheck` at every corner on commit
  026b009, the ripple bench at the model bench's codes): -66.10 / -67.22, -58.12 / -58.72 and
  -67.12 / -67.47 dBc (model / transistors) at tt, ss_cold and ff_hot, within the 2 dB aimed for,
  the model the more pessimistic (doc/notes.md, "Model").
- The drift split (`make driftsplit` on branch h-tc, commit a9ffef4, before the fine bank) and
  four compensation attempts are in doc/notes.md ("Temperature drift and its compensation").
- The tail's and the pair's headroom over one cycle, the tank's loss against VCT and the
  ripple bench at the ss 85 C crossing (`make headroom` on commit fcdc447, doc/headroom.md): the
  tail stays saturated over the whole cycle at tt, ss_cold, ss 85 C (least margin 18 mV) and fs
  -40 C, and leaves it by 20 mV at sf 85 C (VCT 0.830 V). Why the first circuit's amplitude
  followed the supply, and what removed it, is in doc/notes.md ("Spur from VDD ripple").
- The whole circuit on the macro's own extraction (`make macrosim` on commit fcdc447,
  outside/macro.toml, doc/notes.md "Macro"): every figure inside its row's limit; CLK at code 8
  1195.7 MHz at tt, trim codes 8 / 12 / 4 with 0.24 / 0.35 / 0.04 % error and 57.6 / 147.1 /
  31.5 ppm of pushing, the transistors' spur -62.5 / -54.3 / -62.4 dBc, DC rejection
  55.1 / 48.5 / 52.2 dB and 37.1 / 31.3 / 38.8 dB at 10 MHz (tt / ss_cold / ff_hot).
- The tank's wire resistance (`make tankrc` on commit c5a1647, its target as committed in
  2096510, doc/notes.md): the bank's and the core's resistance cost about 1 % of amplitude
  (629 against 636 mV at tt) and 250 ppm of frequency, and leave the start-up time where it was.
  The osc bench at ss_cold and the trim bench at tt did not complete on the resistance-extracted
  netlists (a failed operating point; a transient over the trim bench's 600 s limit).
- `make sim CORNER=ss_cold` from a fresh clone of commit 0ca18c2 with an empty HOME, after the
  pip install above: the netlists built and the osc bench ran and met its rows, in 12 min 29 s on
  8 cores shared with a CI run.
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
`make layout` (the macro is 552 um by 236 um; the table below holds its 18 pins as they are now).

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.14-1.32 V | the digital rail; OPHLO draws about 3.7 mA running |
| VSS | supply | 0 V | |
| VREF | input | 0.45 V +-5 % | reference for the regulator, from a source of at most 1 kohm |
| IBIAS | input | 50 uA +-20 % into the pin | bias current; the reference diode holds it even while disabled |
| TP, TN, CT | coil | TopMetal2 at the macro's right edge | the coil's ends and its centre tap; the coil itself is outside the macro |
| EN | input | logic at VDD | high runs the oscillator; low parks it (CLK low, under 1 uA at typical besides IBIAS) |
| TRIM0..TRIM3 | input | logic at VDD | coarse frequency trim, TRIM3 the MSB; a higher code gives a higher frequency, 0.8-1.3 % a step |
| FTRIM0..FTRIM4 | input | logic at VDD | fine frequency trim, FTRIM4 the MSB; a higher code gives a higher frequency, under 0.1 % a step over about 2 % |
| CLK | output | CMOS at VDD | the clock, specified into a sg13g2_buf_4 and 20 fF of wire |

VREF and IBIAS must be valid before EN rises, and EN, TRIM and FTRIM must be driven: they have no
keepers.
Without VREF the centre tap sits at M1's Vsg alone and the core is starved, so CLK stays low.
From EN the tank reaches 90 % of its amplitude within 48 ns at every corner (47.4 ns at ss_cold in
the CI run of ce942d2); CLK follows once the buffer's self-biased inverters have settled.
Choose the codes once per part with a frequency measurement: the coarse code with the fine code at
its middle (16), then the fine code. The trim bench does the same at each corner. You may step
either code while the clock runs (trim-step bench): the amplitude and CLK's phases stay within
their rows.

## Using the model

`model/ophlo_osc.va` is a Verilog-A model of the oscillator for system runs that are too long for
the transistors (long spectra, supply noise, calibration loops). `make model` compiles it with
OpenVAF into `build/model/ophlo_osc.osdi`; load it in ngspice with `pre_osdi` (or an `osdi` line
in `.spiceinit`) and place it as `N1 tp tn vdd ophlo_model` with a `.model ophlo_model ophlo_osc`
card. It describes the tank as a charge q(v) = C0 (1 + kct (VCT - VCT0) + kdd (VDD - VDD0) +
kaf (A / a0 - 1)) v + C2 v^3 / 3, where A is the amplitude of the tank's stored energy, the coil
as L with a series R and its temperature coefficient, the core as -Imax tanh(Gm v / Imax) with
Imax and Gm moving with VDD, VCT and the tail current's coupling to VDD, and the regulator and the
tail current as transfers from VDD with one pole and one zero each. It has no events, so it runs in any
transient. The model is differential: TP and TN float, so give one of them a high resistance to
ground.

The model bench (`benches/model.py`) takes every parameter from block simulations of the same
corner: an .ac C-V of the tank's blocks at the trimmed code (C0, C2, kct, kdd and the loss gp),
DC sweeps of the core with its tail (Gm, Imax and their slopes), the psrr circuit's .ac (the
regulator's transfer), an .ac of the tail current against VDD, two transistor transients with
IBIAS 10 % either side (the amplitude-to-frequency slope kaf) and the coil's subcircuit (L, R,
tc1 and its own capacitance, added to C0). It prints them all, so
`signoff sim signoff/ophlo.toml model --corner tt` gives you a parameter set for your corner. It
then compares the model with the trim bench's transistor transient and runs the model under
20 mV at 10 MHz on VDD for the spur. `make spurcheck` puts the ripple bench's transistors at the
same codes beside it: the model's spur lies within 2 dB of theirs at every corner (doc/notes.md,
"Model").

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
specification), and the spiral's own capacitance between TP and TN (coil/capacitance.py: the
trace's TopMetal2 to substrate over 12 and the turns' coupling over n^2, from the kit's Magic
extraction figures; 47.7 fF for the tank's coil). The halves' inductance carries the global
parameter lscale (1 unless a bench sets it), with which the rows check a real coil from 3 % under
to 6 % over. signoff checks that the committed file equals a fresh build.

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
| `make layout` | draws the six blocks with Magic from the kit's generators, then places and straps them into the macro, with its LEF, into `build/layout/` |
| `make netlists` | signoff's extraction of each drawn cell with its parallel fingers merged, wire resistors shorted, parallel capacitors summed and floating nets folded into their neighbours, for the whole circuit's benches |
| `make sim CORNER=ss_cold` | builds the netlists, then the whole oscillator from enable at one corner (osc bench) |
| `make window` | the regulator's operating window at 1.14, 1.2 and 1.32 V, into `doc/window.md` |
| `make headroom` | the tail's and the pair's headroom over one cycle (with the sf and fs crossings), the tank's loss against VCT and the ripple bench at ss 85 C, into `doc/headroom.md` (not in CI) |
| `make crossings` | each block's shortest bench at the corners' crossings, the process crossings sf and fs included, into `doc/crossings.md` (not in CI) |
| `make tankrc` | the osc bench at every corner and the trim bench at tt with the bank's and the core's wire resistance, against capacitance only (not in CI) |
| `make pictures` | the layout pictures in `doc/` |
| `make halfstep CORNER=tt` | the trim bench with its time step halved |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make spurcheck CORNER=tt` | the model's spur against the ripple bench's transistors at the model bench's codes, at one corner (not in CI) |
| `make coil ...` | a square spiral's inductance by both expressions |
| `make tank` | writes the tank's coil subcircuit from the coil package |
| `make pushsplit CORNER=tt` | the pushing split by path (regulator, buffer, bank, bias), into `doc/pushing_split.md` (not in CI) |
| `make driftsplit CORNER=tt` | the drift split: frequency from -40 to 85 C at the codes trimmed at 27 C, free and with each path held at 27 C (about 40 min a corner, not in CI) |
| `make uncompensated` | the accuracy bench at every corner on the commit you check out, with its source state, for the datasheet's curves without compensation (not in CI) |
| `make datasheet RUN="..."` | runs halfstep, then writes `doc/datasheet.md` and its curves from the sign-off run in `SIGNOFF_RUN` (default `build/signoff/ophlo`), naming it as `RUN` says (not in CI) |

Configurations: `signoff/ophlo.toml` (kind models: the whole circuit on the macro's extraction
and every row of the specification, with the project's own rows), `signoff/ophlo_macro.toml`
(kind analog: DRC, LVS, extraction and the LEF of the macro, its own row and fault 5), and
`signoff/ophlo_fvf.toml`, `ophlo_core.toml`, `ophlo_bank.toml`, `ophlo_fine.toml`,
`ophlo_tail.toml`, `ophlo_buf.toml` (kind analog: DRC, LVS and extraction of each drawn block,
with its rows; the banks and the core with wire resistance). `make check` runs the blocks'
configurations beside the whole circuit's and prints each one's log when all have ended. `crossings/` and `outside/` hold configurations for runs
outside CI. Benches are in `benches/`, measurement code in `ophlo/` and `tools/`, tests in
`tests/`.

Documents: `doc/datasheet.md` (the datasheet, with its curves `doc/datasheet_*.png`),
`doc/design_review.rst` (the review table), `doc/notes.md` (design failures, their causes and
fixes), `doc/attempts.md` (attempts at rows once missed), `doc/window.md`, `doc/crossings.md`,
`doc/headroom.md`, `doc/pushing_split.md`, and the layout pictures `doc/layout_*.png`.
