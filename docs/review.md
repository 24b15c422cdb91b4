# OPHLO review table

The project's own record of the findings of design review 1 (D1-D17) and of the second plan
review's cases, each with what in the project covers it and its result now. Results name the run
that made them: "CI" is the whole `signoff run signoff/ophlo.toml` of the last CI run (figures in
README, "Results": `.ci/run` on a clean clone of commit fd53f5a); "block bench" is a designer's run of one block at one corner, not in CI.

| finding | what covers it | result now |
|---|---|---|
| D1 (S) loss budget without the pair's gds | osc bench amp_mv at every corner (row startup_amplitude); ss 85 C crossing | CI: 630 / 575 / 680 mV at tt / ss_cold / ff_hot (limit 250): met. The ss 85 C crossing is not run yet (pending: crossings) |
| D2 (S) no single FVF window | window bench at VDD 1.14 and 1.32 V at every corner (`make window`, docs/window.md) | `make window` run: the window is not closed. M1 is 38 mV out of saturation at ff_hot/1.32 V (0.335 mA); the sink is 22 mV above its edge at ss_cold/1.14 V; the pass is in triode at 1.14 V at tt and ss_cold, as planned (docs/window.md; pending: budgets) |
| D3 (S) 10 MHz rejection comes from loop gain | psrr at_10mhz_db and loop phase_margin_deg at every corner in CI (rows psrr_10mhz, phase_margin); no decap on VCT | CI: 10 MHz rejection 27.9 / 21.9 / 25.2 dB, phase margin 73.5 / 93.9 / 71.9 deg at tt / ss_cold / ff_hot: met |
| D4 (S) DC rejection falls in triode | psrr dc_db at every corner (row psrr_dc); fault 1 (M1's n-well on VDD) | CI: 29.5 / 29.2 / 31.3 dB at tt / ss_cold / ff_hot: missed at tt and ss_cold (pending, three recorded attempts in docs/attempts.md). Fault 1 is caught on psrr_10mhz in CI; its psrr_dc entry is pending |
| D5 (S) spur row without budget | the model bench's spur_dbc (issue 3) | not built yet (pending: model) |
| D6 (S) loop bench could not break the loop | ports XD/XG; benches/loop.sp; tests/test_loop_wiring.py (same wiring as cells/ophlo.spice but for XD/XG); tests/test_loop.py runs the probe on tests/cases/tian_known.sp (analytic PM 49.36 deg) | tests pass: the probe gives 49.36 deg |
| D7 (S) buffer input C moves with VDD | buffer block bench: input C per tank node at VDD 1.14 and 1.32 V, every corner | block bench: change at most 0.25 fF per node (budget 0.6 fF). A bench of the whole tank's C at both supplies with VCT held (the model's kdd) is not built yet (pending: model) |
| D8 (S) buffer duty fails at typical | osc duty_pct and swing_pct at every corner (rows clock_duty, clock_swing) | CI: duty 50.1-51.1 %, swing 94.0-95.2 % of VDD over the three corners: met |
| D9 (S) model agreement passed by construction | the model bench (issue 3): C0, kct, C2 from an .ac C-V of the whole tank, the transient only as reference | not built yet (pending: model) |
| D10 start-up at slow and hot | osc t90_ns at the ss 85 C crossing, outside CI | not run yet (pending: crossings) |
| D11 disabled state and missing inputs | osc starts from the real EN-low state; buffer block bench with EN low (CLK low, 8-20 uA); the reference diode never leaves IBIAS (cells/ophlo_tail.spice) | osc: start from EN low at every corner (CI). A disabled-state run of the whole circuit (idd, VCT with EN low) is not built yet (pending) |
| D12 pushing bench must move EN, TRIM, IBIAS with VDD | benches/fixture.inc: EN and TRIM are VDD x their bit, IBIAS's source hangs from VDD; the trim bench sweeps the fixture's VDD | built: every trim transient runs EN, TRIM and IBIAS on the swept rail |
| D13 ppm resolution and CI time | trim transients at identical numerics (largest step 4 ps) from a near-settled start; `make halfstep` halves the step once | run at tt: pushing 27.9 ppm at 4 ps, 24.3 ppm at 2 ps; frequency 0.025 % apart (docs/attempts.md, "Time step"). CI of fd53f5a: 377 s in all; each transient 46-67 s |
| D14 (S) pushing budget summed to 600 ppm | trim pushing_ppm at every corner (row pushing); the per-path split | CI: 27.9 / 15.2 / 42.8 ppm at tt / ss_cold / ff_hot (limit 600): met on schematics. The per-path split is not recorded yet (pending: pushing_split) |
| D15 block currents | osc idd_ma (row supply_current) | CI: 3.47 mA at tt (limit 5, plan 4.2): met |
| D16 coil loss lowers resonance | osc fout_mhz at code 8 (row clock_typical) | CI: 1205.1 MHz at tt: met |
| D17 no keepers on TRIM, EN, VREF (not adopted) | datasheet statement: TRIM, EN and VREF must be driven; VREF and IBIAS valid before EN (README, "Using the IP") | stated |

## Second plan review

The cases of the second review, entered in doc/design_review.rst where they held for the plan.

| case | what covers it | result now |
|---|---|---|
| 1 pushing sampled at two supplies only | the trim bench runs 1.14, 1.18, 1.23, 1.28, 1.32 V and the corner's VDD and prints the highest minus the lowest frequency; tests/test_trim.py holds the review's example (0, +700, +50 ppm gives 700) | fixed |
| 2 VREF's source impedance | a 1.35 pF MIM from VREF to VSS in ophlo_fvf; the datasheet's limit of 1 kohm; every bench drives VREF through 1 kohm; own rows phase_margin_vref_range and psrr_10mhz_vref_range at 1 ohm and 1 kohm | fixed; CI: phase margin 63.5-93.9 deg and 10 MHz rejection 21.9-29.9 dB over the corners at 1 ohm and 1 kohm: met |
