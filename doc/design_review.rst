OPHLO review table
==================

Every finding of the reviews of OPHLO in one table: design review 1 (D1-D17, the plan), the second
plan review (P1, P2), design review 2 (R1-R10, the first circuit), the review of amendment A1
(A1-1 to A1-3), review 3 (R11-R17, the specification as built) and the review of amendment A2
(A2-1 to A2-5), one finding on the documents (DOC1) and one on the layout (LAY1). Severity S marks
a serious finding, which needs a test or a run of the project. "CI" means the whole
``signoff run`` of each configuration in signoff/ in the CI run that the README's results table
names; its figures are in that table. Other runs are named where they are cited.

.. list-table::
   :header-rows: 1
   :widths: 6 22 5 22 22 23

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - result
   * - D1
     - The loss budget left out the pair's own gds, so the amplitude could fall under 250 mV at
       ss.
     - S
     - Rp planned at 280 ohm, tail 2.0-2.4 mA.
     - osc bench amp_mv at every corner (row startup_amplitude); osc at the ss 85 C crossing
       (``make crossings``, doc/crossings.md).
     - Met in CI at every corner; the crossing's figure is in doc/crossings.md.
   * - D2
     - The plain FVF had no operating window over 1.14-1.32 V at every corner.
     - S
     - Replaced by amendment A1 (M1's drain fixed by a diode); the window tabulated.
     - Window bench at 1.14, 1.2 and 1.32 V at every corner (``make window``, doc/window.md).
     - Every loop device saturated at every corner and supply, but for the pass at ss_cold and
       1.14 V (15 mV into triode, as planned).
   * - D3
     - 10 MHz rejection was credited to Cc; it comes from loop gain, and a decap on VCT would cost
       stability.
     - S
     - No decap on VCT; Cc sized from the ff_hot crossover; crossover kept above 50 MHz at
       ss_cold.
     - psrr at_10mhz_db and loop phase_margin_deg at every corner (rows psrr_10mhz,
       phase_margin and their supply-end and VREF-range rows).
     - Rejection at 10 MHz met in CI; the phase margin rows miss (the regression listed in
       signoff/pending). The crossover at ss_cold is 127.6 MHz at 1.14 V and 168.9 MHz at
       1.32 V (loop bench ugf_mhz in that run).
   * - D4
     - DC rejection falls where the pass is in triode.
     - S
     - Amendment A1, cascoded sink and MN.
     - psrr dc_db at every corner (row psrr_dc); fault 1 (M1's n-well on VDD) on psrr_dc.
     - Met in CI (48.5 dB worst, ss_cold); fault 1 caught on psrr_dc and psrr_10mhz.
   * - D5
     - The spur row had no budget.
     - S
     - Design number (1/f) df/dVCT <= 2 %/V and >= 20 dB at 10 MHz.
     - The model bench's spur_dbc (row spur), with kct and kdd printed at each corner.
     - Met in CI: -66.0/-58.0/-66.8 dBc (tt/ss_cold/ff_hot). The tank's (1/C) dC/dVCT (model
       bench kct) is -0.36/-0.50/-0.08 %/V, so (1/f) df/dVCT is 0.04-0.25 %/V against the 2 %/V
       design number; rejection at 10 MHz 37.9/31.8/39.7 dB.
   * - D6
     - The loop bench could not break the loop inside the regulator.
     - S
     - Ports XD and XG, tied in the top level; the loop bench splits them.
     - tests/test_loop_wiring.py (the loop deck wires the blocks as the top level but for
       XD/XG); tests/test_loop.py runs the probe on tests/cases/tian_known.sp (analytic
       49.36 deg).
     - Tests pass in CI.
   * - D7
     - The buffer's input pair leaves saturation at the crest at 1.14 V, so its input
       capacitance moves with VDD.
     - S
     - Load drop <= 0.35 V; the buffer's share of pushing is 0.6 fF per tank node.
     - bufcap bench: the large-signal input capacitance at the fundamental at 1.14 and 1.32 V,
       every corner (own row buffer_cin_change); tests/test_bufcap.py on known capacitances.
     - Met in CI: 0.17-0.21 fF.
   * - D8
     - Buffer duty failed at typical.
     - S
     - Inverters AC-coupled and self-biased at their trip points; weak latch.
     - osc duty_pct and swing_pct at every corner (rows clock_duty, clock_swing); bufduty
       under mismatch (own row buffer_duty_mismatch).
     - Met in CI.
   * - D9
     - The model's agreement passed by construction.
     - S
     - C0, kct, C2 from an .ac C-V of the whole tank; the transient as reference only.
     - The model bench (benches/model.py): C0, C2, kct, kdd and the loss from an .ac C-V of the
       core, bank, tail and buffer on a held VCT at the trimmed code; Gm, Imax and their slopes
       from DC sweeps of the core with its tail; H from the psrr circuit's .ac; L, R and tc1
       from the coil's subcircuit. The trim bench's transient is the reference only; no
       parameter is read from it. tests/test_modelfit.py and tests/test_model_va.py.
     - Met in CI: model_agreement 0.007/0.111/0.073 % (tt/ss_cold/ff_hot).
   * - D10
     - Start-up at slow and hot; NB's settling.
     - minor
     - gm >= 1.5x critical at ss 85 C; NB settles <= 50 ns.
     - osc t90_ns at the ss 85 C crossing (doc/crossings.md); tail bench nb settling; core
       bench gneg_ratio (own row core_gm_ratio, extracted).
     - Start-up at ss 85 C and core_gm_ratio there are in doc/crossings.md. NB settled in 57.7 ns
       at ss_cold on the first tail; with the EN switches four times wider it settles in
       21.0/23.8/24.3 ns (tt/ss_cold/ff_hot, extracted tail, own row nb_settling, met in CI).
       From EN the tank reaches 90 % of its amplitude within 53.4 ns at every corner and at
       the ends of VREF's and IBIAS's tolerances in CI.
   * - D11
     - Disabled state and missing inputs.
     - minor
     - Start-up from the real EN-low state; the reference diode never leaves IBIAS.
     - osc starts from EN low at every corner; off bench (own row idd_disabled).
     - Met in CI.
   * - D12
     - The pushing bench must move EN, TRIM and IBIAS's source with VDD.
     - minor
     - benches/fixture.inc hangs them on the swept rail.
     - trim bench.
     - Built.
   * - D13
     - ppm resolution and CI time.
     - minor
     - Pushing as a difference at identical numerics; the step halved once.
     - ``make halfstep`` (doc/attempts.md, "Time step").
     - Recorded on the first circuit; not rerun on this one.
   * - D14
     - The pushing budget summed to exactly 600 ppm.
     - S
     - VCT 200, buffer 100, bank 60, bias 40, reserve 200 ppm.
     - trim pushing_ppm at every corner (row pushing); ``make pushsplit`` (doc/pushing_split.md).
     - Met in CI (17.3-79.7 ppm). Split at tt (``make pushsplit`` on commit 5c6b2eb): VCT
       +21.7, buffer +21.8, bank +0.0, bias -1.5 ppm, all +47.6 ppm (doc/pushing_split.md).
   * - D15
     - Block currents did not add up.
     - minor
     - Budgets restated (4.25 mA).
     - osc idd_ma (row supply_current).
     - Met in CI.
   * - D16
     - The coil's loss lowers resonance by 0.5 %.
     - minor
     - Fixed capacitor sized with the loss.
     - osc fout_mhz at code 8 (row clock_typical).
     - Met in CI.
   * - D17
     - TRIM, EN and VREF have no keepers.
     - minor
     - Not adopted: they are driven by the microcontroller; the README states it.
     - README, "Using the IP".
     - Stated.
   * - P1
     - Pushing was sampled at two supplies only.
     - S
     - The trim bench runs 1.14, 1.18, 1.23, 1.28, 1.32 V and the corner's VDD.
     - trim bench; tests/test_trim.py (0, +700, +50 ppm gives 700).
     - Fixed; tests pass in CI.
   * - P2
     - VREF's source impedance was not bounded.
     - S
     - 1.35 pF MIM on VREF; at most 1 kohm in the datasheet; benches drive VREF through 1 kohm.
     - Own rows phase_margin_vref_range and psrr_10mhz_vref_range at 1 ohm and 1 kohm.
     - psrr_10mhz_vref_range met in CI; phase_margin_vref_range misses (45.2 deg at ff_hot with
       1 kohm), listed in signoff/pending.
   * - R1
     - DC rejection was judged only at each corner's own supply; at 1.32 V it was 24.0 dB (tt).
     - S
     - Amendment A1; own rows at both supply ends.
     - Rows psrr_dc_supply_ends, psrr_10mhz_supply_ends and phase_margin_supply_ends at VDD
       1.14 and 1.32 V, every corner.
     - The two psrr rows met in CI; phase_margin_supply_ends misses (46.9 deg at tt and 45.2 deg
       at ff_hot, both at 1.32 V), listed in signoff/pending.
   * - R2
     - The plain FVF's window was not closed (M1 38 mV out of saturation at ff_hot, 1.32 V).
     - S
     - Amendment A1.
     - Window bench (doc/window.md).
     - M1 at least 255 mV above its saturation voltage everywhere.
   * - R3
     - The disabled state was never run; it drew 12.2 uA at tt.
     - S
     - Buffer stage 1 switched off with EN, its outputs parked (doc/notes.md, Buffer).
     - off bench, own row idd_disabled (<= 1 uA at tt).
     - Met in CI.
   * - R4
     - Mismatch was run only on the bank.
     - S
     - Own rows under 30 fixed-seed samples.
     - Rows buffer_duty_mismatch (every corner) and psrr_dc_mismatch (every corner, both
       supply ends).
     - Met in CI.
   * - R5
     - Two review documents disagreed in form.
     - minor
     - This one table; docs/ folded into doc/.
     - This file.
     - Done.
   * - R6
     - Cells opened with port summaries and cited findings; size comments carried history.
     - minor
     - Cells and benches to the house style; history in doc/notes.md.
     - Reading of cells/ and benches/.
     - Every cell rewritten to the style; the whole-circuit decks rewritten, and every deck opens
       with its title line. The drawn blocks' own bench bodies were not read line by line for
       style.
   * - R7
     - Frequency depends on the time step by 0.12 %.
     - S
     - The model is compared with the transistors at the trim bench's numerics.
     - The model bench: its reference is the trim bench's transient of the trimmed code (4 ps
       largest step), and the model runs at the same step; the datasheet states the step's
       effect (``make halfstep``, doc/attempts.md).
     - Met in CI: 0.007/0.111/0.073 % (tt/ss_cold/ff_hot), against 0.5 %.
   * - R8
     - Frequency drift with temperature at a fixed code is not reported.
     - minor
     - The coil's resistance gets the top metal's temperature coefficient; the datasheet plots
       frequency against temperature.
     - ``make tank`` (cells/ophlo_coil.spice, generated, with TopMetal2's 3800 ppm/K; signoff's
       rebuilt check), tests/test_tank.py, and the datasheet's curve of frequency against
       temperature at the code trimmed at 27 C.
     - Met: the coil carries its temperature coefficient (rebuilt check passes in CI). The drift
       at the code trimmed at 27 C, from -40 to 85 C (``make tempdrift`` on commit fed811b, in
       the datasheet): 4483/5149/3393 ppm at the tt/ss_cold/ff_hot process and supply, within
       0.48 % of 1.2 GHz throughout; doc/notes.md ("Coil") gives -4560 ppm at tt at code 8
       from the osc bench.
   * - R9
     - The 10 MHz spur at the tank is mostly amplitude modulation.
     - S
     - The path that carried VDD into the amplitude was found (doc/notes.md, "Spur from VDD
       ripple") and the A1 regulator had already removed it. The model carries the amplitude
       path.
     - Ripple bench at every corner (benches/ripple.sp, am_dbc and fm_dbc apart); the first
       circuit's ripple and headroom runs named in doc/notes.md; ``make headroom``
       (doc/headroom.md). The model bench for the model's part (Imax and Gm with their VDD and
       VCT slopes), and ``make spurcheck CORNER=tt`` (doc/notes.md, "Model").
     - The envelope moves 0.074/0.124/0.068 % (tt/ss_cold/ff_hot, CI), against 1.66 % at
       ss_cold on the first circuit. ``make spurcheck CORNER=tt`` (commit 731d8e9): the model's
       spur -69.9 dBc against the transistors' -66.2 dBc, 3.6 dB apart, outside the 3 dB aimed
       at. The frequency parts agree within 1.3 dB; the model's amplitude part reads 18 dB low,
       since the remaining path is NB's capacitive coupling to VDD and EN at 10 MHz, which the
       model's DC sweeps do not see (doc/notes.md, "Model").
   * - R10
     - The transistor circuit's spur is 1.3 dB inside the limit at ss_cold.
     - S
     - The cause was NB, not VCT. The plain FVF's sink and injector had their gates on NB and
       put the ripple on the tail's gate. The A1 regulator (no injectors, the sink behind a
       cascode) removed it, and no decap was put on VCT.
     - Ripple bench with its own row spur_transistors (at most -46 dBc) at every corner; the
       ss 85 C crossing in ``make headroom`` (doc/headroom.md).
     - Met in CI: -67.0/-59.9/-67.0 dBc (tt/ss_cold/ff_hot). Before the tail's EN switches were
       widened for NB's settling (D10) the same bench gave -68.1/-56.6/-73.1 dBc (CI of commit
       317f069): the wider switches couple more of EN's ripple into NB. -62.4 dBc at the ss 85 C
       crossing (``make headroom`` on commit 57f945b, before that change), -60.0 dBc after it
       (``make headroom`` on commit fed811b).
   * - A1-1
     - The plan named the wrong mechanism for DC rejection.
     - S
     - Sink and MN cascoded, gates referred to VSS; pass widened 4x (300 um).
     - psrr_dc at both supply ends at every corner and under mismatch; the window table.
     - Met in CI.
   * - A1-2
     - Two diode poles near the crossover would cost 22.6 degrees.
     - S
     - Cc 2.7 pF puts the ff_hot crossover at or under 236 MHz, MD's pole near 2.4 GHz.
     - phase_margin at both supply ends and over VREF's source range at every corner.
     - Missed in CI (45.2 deg at ff_hot; the regression listed in signoff/pending). The diode
       stages took about 7 degrees at the ff_hot crossover (a split of the loop deck in the
       regulator designer's run, before the accuracy work).
   * - A1-3
     - The current budgets contradicted each other.
     - S
     - Mirror branches at 0.28-0.38 of I(M1); regulator <= 1.0 mA.
     - supply_current at tt; the regulator's current in the window table.
     - Regulator 0.76-0.80 mA (doc/window.md); supply current met in CI.
   * - R11
     - Capacitance-only extraction hid the bank's series resistance: unit Q 27.1-35.6 with wire
       resistance against the row's 50.
     - S
     - The bank redrawn (fixed capacitor at the centre, seven-row via bands, TopMetal1 rows
       under wide TopMetal2 halves) and its switch widened to 72.8 um; the bank's and the core's
       own configurations extract with resistance (``parasitics = "rc"``), the whole circuit's
       netlists stay capacitance-only (doc/notes.md, "Capacitor bank").
     - unit_q (bank configuration) and core_gm_ratio (core configuration) at every corner with
       resistance extracted, in CI; ``make tankrc`` (outside/tank.toml): the osc bench at every corner
       and the trim bench at tt with the resistance-extracted bank and core.
     - Met in CI (figures in the README). The tank's resistance in the whole circuit is recorded
       in doc/notes.md, "The tank's wire resistance in the whole circuit".
   * - R12
     - ``make sim CORNER=ss_cold`` failed on a fresh clone: nothing had built the netlists it
       reads.
     - S
     - ``make sim`` builds the drawn cells' netlists first; the README's use opens with the
       commands that set up and run everything from a fresh clone.
     - The README's commands run from a fresh clone with an empty HOME before the closing CI run
       (named in the README).
     - ``make sim CORNER=ss_cold`` ran on a fresh clone (README, "Using the IP").
   * - R13
     - A TRIM change while running empties the tank.
     - S
     - Each coarse and fine unit has a 2 um (coarse) or 1.2 um (fine) NMOS from each switch node
       to VSS gated by G, and the coarse bits' first inverters are 2 um / 4 um, so a unit that
       turns on leaves partial conduction within about a nanosecond (doc/notes.md, "Capacitor
       bank").
     - Trim-step bench (benches/trimstep.py): coarse code 7 to 8 and back, then fine code 15 to
       16 and back, with 100 ps edges; own rows trimstep_amplitude (>= 250 mV) and
       trimstep_phase (>= 320 ps) at every corner, in CI. Before the fix the same coarse steps
       dipped to 326 / 359 / 305 mV at tt / ss_cold / ff_hot and 214 mV at ss 85 C.
     - Met in CI at every corner (README's results table). The discharge devices lowered the
       regulator's phase margin under its 50 deg (they hang each on-unit's MIMs on the tank's
       common mode): open, in signoff/pending (doc/notes.md).
   * - R14
     - The trim range has no margin for a real coil (L 3 % high, self-capacitance).
     - S
     - The coil package estimates the coil's self-capacitance from its geometry and the kit's
       TopMetal2 figures (47.7 fF between TP and TN) and ``make tank`` writes it into the coil's
       subcircuit, with a global inductance scale lscale; the bank's fixed capacitor shrank to
       30 x 18 um, so 1.2 GHz lies near code 7.5 at tt with the fine bank at its middle.
     - Own row freq_trim_coil_range: the coarse code's error at lscale 0.97 and 1.06 at every
       corner (trimrange bench), in CI; tests/test_coil_capacitance.py and tests/test_tank.py.
     - Met in CI (README's results table).
   * - R15
     - The tail's headroom at the process crossings and at the ends of VREF's and IBIAS's
       tolerances was unknown, and neither tolerance was stated.
     - S
     - VREF 0.45 V +-5 % and IBIAS 50 uA +-20 % stated in the datasheet; the osc bench measures
       the tail device's saturation margin over the settled cycle (a replica of the tail device
       driven from NB and TAIL); sf (1.14 V, 85 C) and fs (1.32 V, -40 C) joined ``make
       crossings`` and ``make headroom`` (crossings/corners.toml).
     - Own rows tail_headroom, startup_time, startup_amplitude and tail_headroom at both ends of
       each tolerance (``*_vref_tolerance``, ``*_ibias_tolerance``) at every corner, in CI;
       ``make crossings`` and ``make headroom`` outside CI.
     - Met in CI at every corner; the least margin is 0.4 mV at ff_hot with IBIAS 20 % high.
       Open at the crossings (``make crossings`` and ``make headroom`` on commit fcdc447): the
       tail leaves saturation by 21 mV at sf 85 C (39 mV at the tolerances' ends) and by up to
       1.6 mV at ss 85 C with VREF low or IBIAS high, while start-up and amplitude hold; listed
       in signoff/pending (doc/notes.md, "Tail headroom at the process crossings").
   * - R16
     - CLK is neither glitch-free nor qualified.
     - S
     - Answered by the clock-control work of amendment A2 (ophlo_ctl), not built yet.
     - Listed in signoff/pending.
     - Open.
   * - R17
     - The model's spur lies 10.5 dB under the transistors' at ss_cold.
     - S
     - The model's current limit and gm follow the tail current's transfer from VDD (an .ac of
       the osc bench's tail replica, pole-zero fit) beyond the DC slopes; its capacitance
       follows the stored energy's amplitude with the transistors' amplitude-to-frequency slope
       (two transients at IBIAS 10 % either side) less its own; the coil's self-capacitance is
       in c0 (doc/notes.md, "Model").
     - ``make spurcheck`` at every corner with the ripple bench at the model bench's codes
       (commit 026b009): model against transistors -66.10 / -67.22, -58.12 / -58.72 and
       -67.12 / -67.47 dBc at tt, ss_cold and ff_hot; model tests in tests/test_model_va.py.
     - Met: within 2 dB at every corner, the model now the more pessimistic of the two.
   * - A2-1
     - A 4-bit fine bank cannot meet both of its rows.
     - S
     - ophlo_fine: 5 binary bits of 3.1 um MIM units (31 units), driven like the coarse bank,
       drawn and placed over the coarse bank in the macro.
     - Own rows fine_lsb (widest fine step at coarse code 15 <= 0.1 % at every corner),
       fine_overlap (fine range at coarse code 0 over the widest coarse step >= 1.25 in 30
       mismatch samples at ss_cold, where the coarse step is widest, and ff_hot, where the fine
       range is smallest) and freq_trim_fine (<= 0.1 % after the fine code), in CI; the fine
       bank's own configuration signoff/ophlo_fine.toml.
     - Met in CI (README's results table).
   * - A2-2
     - The analog blocks were to be disabled before the clock gate could close.
     - S
     - Answered by the clock-control work (EN reaches only ophlo_ctl), not built yet.
     - Listed in signoff/pending.
     - Open.
   * - A2-3
     - The drift is bowed, so a linear compensation cannot reach 1000 ppm.
     - S
     - Drift split first (benches/driftsplit.py, ``make driftsplit``): the coil's resistance
       makes 72-84 % of the hot side, the amplitude bends the cold side. The compensation
       attempts are recorded in doc/notes.md ("Temperature drift and its compensation").
     - Own rows drift_one_trim and accuracy_one_trim (accuracy bench, five temperatures and
       three supplies at every corner), in CI.
     - Open: both rows miss and stand in signoff/pending with their best figures and the
       attempts' records.
   * - A2-4
     - Transistor-level logic would slow every whole-circuit transient with no CI budget.
     - S
     - Answered by the clock-control work (one transient timed first), not built yet. The macro's
       own cost was measured the same way before it joined the whole circuit (doc/notes.md,
       "Macro").
     - Listed in signoff/pending.
     - Open.
   * - A2-5
     - The clock control would be timed at the wrong frequency and pulse width.
     - S
     - The trim-step bench's phase floor is 320 ps, the upper end of the 0.20-0.32 ns that this
       finding gives for sg13g2_dfrbp_1's minimum pulse width on the slow Liberty (the Liberty
       itself gives 0.18 ns high and 0.21 ns low on CLK at its fastest input slew, 19 ps); the
       ctl's timing is the clock-control work's.
     - Own row trimstep_phase at every corner, in CI. The ctl's timing: listed in
       signoff/pending (ctl).
     - Met for the trim steps; open for the ctl.
   * - DOC1
     - The datasheet showed fcdc447's pins, size and phase margin; the README called the whole
       circuit signed off.
     - minor
     - Datasheet's opening paragraph and README's status corrected.
     - None (documents).
     - Closed.
   * - LAY1
     - The bank's TopMetal2 buses ran 4.5 um apart over 155.6 and 135.4 um, in the bank and in the
       macro, against the 5 um that wide-line spacing asks over a run of 50 um.
     - S
     - Buses held 5.0 um apart; only a tab as wide as a fixed plate (29.6 um) reaches closer, and
       the layout script stops if a tab comes within 2 um of the other bus.
     - ``make layout`` (the script's stop); signoff's drc in CI, whose deck did not report this
       rule before the fix either; the buses' edges read from the GDS in this finding's work,
       outside CI.
     - Buses at 16.6 and 21.6 um in the GDS; bank and macro pass signoff's drc in CI.
