# OPHLO: 1.2 GHz LC clock oscillator with a regulated centre tap (IHP SG13G2)

OPHLO is a 1.2 GHz LC clock oscillator IP for a crystal-less microcontroller on IHP SG13G2. A
tail-biased cross-coupled NMOS pair drives a 5.76 nH, Q = 10 coil and a 4-bit MIM trim bank. The
coil's centre tap is fed by a local flipped-voltage-follower (FVF) regulator, not by VDD. This
keeps logic noise on the 1.14-1.32 V digital rail out of the tank: the OPHLO specification allows
the rail to move the frequency by at most 600 ppm (goal 200 ppm). A differential-to-CMOS buffer
on the raw rail gives the CMOS clock CLK.

## Status

First cut, every block as transistors, simulated from hand-written schematics; nothing is drawn
yet. Sign-off: **SIGNOFF OPEN** (results below; open items in `signoff/pending`).

## Block diagram

```
 VDD (raw) ---+----------------------------------+----------------------------------+
              |                                  |                                  |
 VREF 0.45 -->[ ophlo_fvf  M1, pass, Cc, VREF cap]|                          [ ophlo_buf ]--> CLK
 EN --------->[  XD = XG, feed-forward injectors ]-- VCT --> coil CT       pair, AC-coupled,
              | NB                               TP --- ophlo_coil --- TN  self-biased inverters
 IBIAS ------>[ ophlo_tail ]--NB--> fvf sink, buf tail  |  2 x 2.88 nH  |
 EN --------->[ ref diode, EN switch, mirror ]          +-[ ophlo_bank ]-+ <-- TRIM[3:0]
              | TAIL                                    |                |
              +--------------------[ ophlo_core ]-------+----------------+
                                    cross-coupled NMOS
```

| block | file | job |
|---|---|---|
| ophlo_fvf | cells/ophlo_fvf.spice | FVF regulator: VCT = VREF + Vsg(M1) ~ 0.9 V; Cc to VDD; 1.35 pF on VREF |
| ophlo_core | cells/ophlo_core.spice | cross-coupled sg13_lv NMOS pair, 96 um/0.13 um |
| ophlo_bank | cells/ophlo_bank.spice | fixed MIM plus 15 MIM-switch-MIM units (8-4-2-1), switches biased from VCT |
| ophlo_tail | cells/ophlo_tail.spice | reference diode on IBIAS, EN switch, 48:1 tail mirror (2.27 mA), NB bus |
| ophlo_buf | cells/ophlo_buf.spice | NMOS pair, AC-coupled self-biased inverters, latch, CLK gated by EN |
| ophlo_coil | cells/ophlo_coil.spice | lumped coil: two 2.88 nH halves with their loss (Q = 10 at 1.2 GHz) |
| ophlo | cells/ophlo.spice | top level |

## Results

All figures below are from one run: `.ci/run` on a clean clone of commit fd53f5a
(2026-12-25, `signoff run signoff/ophlo.toml`, 377 s on 8 cores, no transient over 67 s; the
earlier runs of commits 216fe2f and b0d81b7 gave the same figures), every block as transistors on
its schematic (no layout yet), at the three locked corners: tt (1.2 V, 27 C), ss_cold (ss, wcs,
1.14 V, -40 C) and ff_hot (ff, bcs, 1.32 V, 85 C). VREF through 1 kohm in every bench.

| row (the OPHLO specification) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| clock_typical: CLK at code 8 | 1140-1260 MHz | 1205.1 | - | - | met |
| clock_duty | 40-60 % | 50.6 | 51.1 | 50.1 | met |
| clock_swing | >= 90 % of VDD | 94.6 | 94.0 | 95.2 | met |
| startup_time (R5): EN to 90 % amplitude | <= 300 ns | 41.5 | 71.7 | 40.0 | met |
| startup_amplitude (R5): differential peak | >= 250 mV | 630 | 575 | 680 | met |
| supply_current (R6), buffer and bias included | <= 5 mA | 3.47 | - | - | met |
| freq_trim (R1): error at the chosen code | <= 1 % | 0.52 (code 7) | 0.39 (code 11) | 0.26 (code 3) | met (schematic; R1 asks extracted) |
| pushing (R2): 1.14-1.32 V at that code | <= 600 ppm | 27.9 | 15.2 | 42.8 | met (schematic; R2 asks extracted) |
| pushing_goal (S2, stretch) | <= 200 ppm | 27.9 | 15.2 | 42.8 | met |
| bank_step: largest step, 30 mismatch samples | <= 2 % | 1.212-1.286 over the 90 runs, worst at ss_cold | | | met |
| psrr_dc (R3) | >= 30 dB | 29.5 | 29.2 | 31.3 | **missed** (pending, three attempts) |
| psrr_10mhz (R3) | >= 20 dB | 27.9 | 21.9 | 25.2 | met |
| phase_margin (R4) | >= 50 deg | 73.5 | 93.9 | 71.9 | met |
| phase_margin_vref_range (own row), VREF at 1 ohm / 1 kohm | >= 50 deg | 67.7 / 73.5 | 87.8 / 93.9 | 63.5 / 71.9 | met |
| psrr_10mhz_vref_range (own row), VREF at 1 ohm / 1 kohm | >= 20 dB | 29.9 / 27.9 | 22.7 / 21.9 | 26.6 / 25.2 | met |
| spur (R7), model | <= -40 dBc | not built yet | | | pending |
| model_agreement, model | <= 0.5 % | not built yet | | | pending |
| phase_noise (S1, stretch) | <= -95 dBc/Hz | not built yet | | | - |

Fault 1 (M1's n-well on VDD) is caught on psrr_10mhz in that run; its entry on psrr_dc waits
for that row to be met. The time step of the trim bench, halved once (`make halfstep` at tt, run on
the same circuit files): the frequency at the chosen code moved by 0.025 % (1194.0 against 1193.7 MHz)
and pushing from 27.9 to 24.3 ppm.

## Using the IP

- Pins: VDD (1.14-1.32 V), VSS, EN, VREF, IBIAS, TRIM0..TRIM3 (TRIM3 the MSB), CLK.
- VREF: 0.45 V from a source of at most 1 kohm (a 1.35 pF MIM inside holds it at high
  frequency). IBIAS: 50 uA into the pin. Both must be valid before EN rises. Without VREF the
  centre tap sits at M1's Vsg alone and the core is starved: CLK stays low.
- EN, TRIM: logic at the VDD level; they must be driven (no keepers: design review, D17). EN low:
  the tail and regulator are off, CLK is low.
- TRIM: a higher code gives a higher frequency (about 1.1 % a step); code 8 is the centre at tt.

## Tools and commands

Required: `signoff`, the project's sign-off command, whose last line is the verdict: only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the pending list). Also
ngspice 45, the ihp-sg13g2 kit under `$PDK_ROOT`, make, python3 with numpy and pytest
(`requirements.txt`).

- `make test`: the project's own tests (measurement code, the loop bench's wiring, Tian's probe
  on a loop with a known phase margin).
- `make check`: the tests, then `signoff run` on each configuration in `signoff/`. This is the
  test command that CI (`.ci/run`) calls, after installing what it needs.
- `make sim CORNER=ss_cold`: the whole oscillator from enable at one corner (osc bench).
- `make window`: the regulator's operating window at both supply ends, into docs/window.md.
- `make halfstep CORNER=tt`: the trim bench with its time step halved (D13).

Benches (`benches/`): osc (start-up, amplitude, frequency, duty, swing, supply current), psrr,
loop (Tian's probe between XD and XG), bank (16 codes), trim (code choice and pushing over five
supplies), window. All run the whole circuit through `benches/fixture.inc`. Measurements written
for the project are in `ophlo/` with tests in `tests/`.

Docs: `docs/review.md` (the review table), `docs/notes.md` (design failures), `docs/attempts.md`
(recorded attempts at unmet rows), `docs/window.md` (regulator window), `doc/design_review.rst`
(cases of the second plan review).
