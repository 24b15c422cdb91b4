# Recorded attempts at rows not met

Each row of the OPHLO specification that was missed keeps its attempts here: what was tried, the
figure it gave, and the run that gave it. A row stays on the pending list (signoff/pending) with
its best figure until it is met. No row is missed now; the record of psrr_dc is kept, and so is
the record of the one plan budget still missed (the pair's gm).

## psrr_dc: rejection from VDD to VCT at DC, at least 30 dB at every corner (R3)

Analysis (architecture, "Regulator"; D4). With the core as a current-source load, the DC
rejection of the FVF is gm1 / ((g_o1 + g_osink)(1 + g_opass/gm_pass)): XD must follow VDD so
that the pass device's Vsg stays put, and the current that XD's conductances then draw must come
from M1, whose gate is held by VREF. The plan budgets gm1/(g_o1 + g_osink) >= 200. The kit gives
far less where the D2 window is tight: M1 sits at its saturation edge at ff_hot and 1.32 V
(gm1/g_o1 ~ 15) and the sink at its edge at ss_cold and 1.14 V (gm1/g_osink ~ 30), with the pass
in triode there (g_opass/gm_pass ~ 1). A device check at 0.45 mA (tt) gave an NMOS Early
voltage of only 1.6-3.7 V at Vds 0.2-0.4 V for L = 1, 2 or 4 um, so a longer sink does not help.

| attempt | what | dc_db tt / ss_cold / ff_hot | run |
|---|---|---|---|
| 1 | first cut: M1 48 um/0.3 um, pass 60 um, sink on NB | 3.5 / - / - (VCT 1.07 V, sink in triode) | regulator block bench, tt |
| 2 | sizing sweep of about 110 points: M1 W 192-768 um and L 0.13-1 um, sink 6-12 units, pass 60-160 um; best: M1 384/0.25 um, sink 9 units, pass 70 um, Cc 1.35 pF, VREF cap 1.35 pF | 27.5 / 21.7 / 21.5 | psrr bench of the whole circuit at tt; regulator block bench at ss_cold and ff_hot |
| 3 | (a) a wide, long sink (180 um/2 um, 720 um/4 um) on a local bias with a lower Vds,sat, pass 40-70 um: 18 + 16 points, best 23.7 / 20.3 / 21.7; (b) feed-forward injectors from VDD into XD with ground-referenced gates (4 um/1 um on VSS, 16 um/1 um on NB), sink 12 units, pass 75 um: best of about 40 points | 29.5 / 29.2 / 31.3 | psrr bench of the whole circuit, each corner |

| 4 | amendment A1: the current-mirror FVF (M1 into a diode, mirrored to XD), sink and MN cascoded, pass 300 um, Cc 2.7 pF | 54.5 / 48.7 / 50.6, the worst of 1.14, 1.2 and 1.32 V at each corner | psrr bench at each corner with `--at vdd=1.14,1.32`, regulator designer's runs; met in CI |

Attempt 4 is the design now. Attempt 3 (b) was the design before it; its costs, from the window bench: rejection at the other end of
the supply range is lower (24.0 dB at tt and 25.2 dB at ss_cold at 1.32 V, against 27.7 and 28.5
for attempt 2), M1 is 38 mV out of saturation at ff_hot and 1.32 V (attempt 2: at its edge), and
M1's current there is 0.335 mA (budget 0.4-0.6 mA). Pushing, which the rejection serves, is far
inside its limit either way: trim bench at ss_cold, 30.8 ppm with attempt 2 and 15.2 ppm with
attempt 3. A mismatch check of attempt 3 at tt (5 samples, regulator block bench) gave 29.4-30.3
dB. What is left to try is outside the plan's allowed means: gain at XD (a cascode on M1 or an
added stage), which the D2 window has no room for at ff_hot and 1.32 V.

## spur_transistors: the transistor circuit's spur at most -46 dBc at every corner (R10)

Met at its first run on the design as it stood (amendment A1), so no attempt was made. The
record of the way there, all from the ripple bench (fixed step, code 8):

| run | circuit | spur (dBc) | envelope | NB ripple |
|---|---|---|---|---|
| designer's run, ss_cold, 8 ps | first circuit (commit 216fe2f, plain FVF) | -41.5 | 1.66 % | 1.85 mV |
| designer's run, ss_cold, 8 ps | first circuit, the regulator's NB pin fed from NB through a unity VCVS (a diagnosis, not a design) | -68.5 | 0.07 % | 0.08 mV |
| CI of commit 317f069, 10 ps | the design (amendment A1) | -68.1 / -56.6 / -73.1 (tt / ss_cold / ff_hot) | 0.031 / 0.056 / 0.024 % | 0.04 / 0.07 / 0.04 mV |
| `make headroom` on commit 57f945b, 10 ps | the design, ss 85 C crossing | -62.4 | 0.046 % | 0.06 mV |
| `make headroom` on commit fed811b, 10 ps | the design with the wider EN switches and the coil's temperature coefficient, ss 85 C crossing | -60.0 | 0.087 % | 0.12 mV |

## Time step of the trim bench (D13)

Not a missed row: the record of the one run with the largest time step halved. `make halfstep
CORNER=tt` (2 ps) against the trim bench of the CI runs of commits 216fe2f and b0d81b7 (4 ps, equal figures), same circuit:

| largest step | code | f at 1.2 V | freq_error_pct | pushing_ppm |
|---|---|---|---|---|
| 4 ps (CI) | 7 | 1193.70 MHz | 0.525 | 27.9 |
| 2 ps | 7 | 1194.0 MHz | 0.503 | 24.3 |

The absolute frequency moves by 0.025 % (the integration error of the larger step), inside the
1 % trim row by far; pushing, a difference at identical numerics, moves by 3.6 ppm.

## Plan budget: the pair's gm at least 3x critical at tt (not a row of the specification)

The architecture budgets the core's gm at 3x critical at tt and 1.5x at ss 85 C, critical being
2/Rp with the plan's Rp of 280 ohm. Only the 1.5x has a row (core_gm_ratio, extracted core); it
is met. The 3x is missed and stays on the pending list under "budgets".

Analysis. 3x is 21.4 mS a device at 1.1 mA, a gm/Id of 19.5 /V: weak inversion, where gm grows
with the width far more slowly than the gate capacitance on the tank does. The runs below show
the ratio growing as about W^0.3. Reaching 3x would take a pair well over 500 um a side, adding
more than half a picofarad to a tank of about 3 pF whose trim range is +-0.5 pF. Against the
tank's own loss (Rp 441 ohm for bank and coil at tt, tank-loss bench in CI) the pair's -6.25 mS
(model bench, tt) is already 2.8x.

| attempt | pair (each device) | gneg_ratio at tt | run |
|---|---|---|---|
| 1 | 60 um / 0.13 um | 1.6 | the core designer's operating point at 1.1 mA (doc/notes.md, Core) |
| 2 (the design) | 96 um / 0.13 um, 48 fingers | 1.74 | core bench, schematic, and CI (extracted) |
| 3 | 144 um / 0.13 um, 72 fingers | 1.95 | core bench, schematic, a scratch copy of commit 686069f |
| 4 | 192 um / 0.13 um, 96 fingers | 2.12 | the same scratch copy |

Best figure: 2.12x on the scratch 192 um pair, which is not adopted, since it doubles the pair's
capacitance for 0.4x of ratio that no row needs. The design keeps 1.74x. Start-up (t90 under 90 ns
at every corner, 300 ns allowed) and core_gm_ratio at ss 85 C (1.65x) are met with it.
