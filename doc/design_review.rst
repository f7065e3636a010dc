Design review findings and their covering tests
===============================================

The design review of the SORGE plan found forty-two faults: twelve in the first review
of the plan, five more in the second review after the change of finding 12, ten in the
plan's second round (findings 18 to 27, from cases out of the specification, from attempt 1
of the corner study and from its review), five in its third round (findings 28 to 32,
on the adaptive well bias) and ten in its fourth (findings 33 to 42, on the layout, the CI
budget after extraction and the sizer, with four cases measured on the sized design). This table gives, for each, the test or run that
covers it in this repository and whether that exists yet. "Exists" means the test or run is
committed and is run by ``make check``, or the run was made and its figures are recorded in
the named document. Where a covering test exists only in part, the missing part is said.
The project's own reviews follow the table: the cases of the second review of the plan, the
review of the NF model and bench changes of issue 2, the review of the attempt-2 bias of
issue 3a, the review of the attempt-3 bias of issue 3d, the review of the bias changes of
issue 3e, the review of the sizer of issue 4a, the review of the SKY130 port of issue 4b and
the review of the sink loop of issue R3.

The state is that after issue R1 (the sizer's design on the schematic, with R1's bench include
and start-up cases). Figures are from
the runs of doc/operating_point.rst and doc/bias.rst at commit c935d8a, but where a row names
the sized design's run of doc/sizing.rst (commit 2429ed6).

.. list-table::
   :header-rows: 1
   :widths: 4 22 44 10

   * - #
     - Finding
     - Covering test or run in this repository
     - Exists
   * - 1
     - gain equation 6 dB high
     - tests/test_benches_ideal.py runs the twotone bench on an ideal-element stand-in
       (30 mS per half, ideal 25 % switches, ideal 2 kohm TIAs) and holds its gain to the
       gain function of sorge/sizing/equations.py, 28.63 dB, within 0.3 dB. It reads
       28.51 dB, 0.12 dB of which is the stand-in's 60 MHz feedback pole.
     - yes
   * - 2
     - stack did not close at the slow corner
     - the dc bench (benches/dc.sp with sorge/measure/dc.py) printing sat_margin_mv and
       headroom_mv, run by signoff at tt, ss_cold and ff_hot in ``make check``, and once
       at (ss, -40 C, 1.32 V) and (ff, 125 C, 1.08 V) with ``signoff sim --at`` and at the
       passive crossings with study/passive_crossings.sh; figures in
       doc/operating_point.rst. Attempt 1 missed at ss_cold and ff_hot; attempt 2 missed
       headroom at (ff, 125 C, 1.08 V) with worst-case resistors; attempt 3 meets both rows
       at all ten points run, within the rails. tests/test_sizing.py holds the sizer's
       stop on the old first-cut point (no well bias) from the ss tables: the gate chain
       misses by 10.5 mV at ss_cold.
     - yes
   * - 3
     - supply current ran away at the fast corner
     - the dc bench's idd_ma at ff_hot and at the crossings, doc/operating_point.rst:
       2.087 mA at ff_hot in attempt 3, at most 2.289 mA over the ten points, with the
       I_LS sources' share printed apart (ils_ma). The current is set by the AI-gate
       replica, whose sink follows IBIAS through the sink's amplifier (finding 28).
     - yes
   * - 4
     - f_T rule made the PMOS infeasible
     - tests/test_sizing.py predicts the sizes of attempt 3 on the sky130A tables and
       takes either a point or a stop that names the failed condition. The sizer applies
       no f_T rule to the CRR's common-source devices (doc/sizing.rst). ``sorge design
       --kit sky130A`` sizes the block on the sky130A tables in ``make check``.
     - in part
   * - 5
     - IIP3 predicted from the wrong stage
     - tests/test_sizing.py takes the lowest of the three IIP3 terms in every order, and
       ``sorge report`` in ``make check`` holds the predicted IIP3 at tt to the twotone
       bench within 3 dB (-22.57 against -21.76 dBm at commit 2429ed6, doc/sizing.rst).
     - yes
   * - 6
     - no test levels were set
     - twotone at -60 and -54 dBm, run once outside CI and recorded in doc/benches.rst.
       Attempt 1: 3.07 and 3.09 dB/dB at ss_cold, but 3.16 and 3.73 dB/dB at tt, where
       the products lay 100 dB under the tones. Attempt 2: 3.14 and 3.18 dB/dB at tt, but
       3.13 and 3.37 dB/dB at ss_cold. ``python3 -m sorge.measure.agree`` in ``make check``
       holds the ifbw gain at 10 MHz to the twotone gain within 0.3 dB at every corner.
     - in part (listed miss at ss_cold, 12 MHz side)
   * - 7
     - IF bandwidth beyond the bench's grid
     - tests/test_ifbw_measure.py: a synthetic one-pole response within 1 % and a
       response whose crossing lies beyond the last tone, which fails; the ifbw bench
       also fails when its grid stops under twice the predicted bandwidth.
     - yes
   * - 8
     - width fault caught only in some forms
     - ``signoff sim`` twotone on the patched copy at the three corners before the
       [[fault]] entry is added. Attempt 2 meets the gain row at every corner (30.22 dB at
       ff_hot, 29.61 dB at ff_hot_lv_wcs), so the fault can now be tried; see the review section of
       issue 3a below for the run. The sizer predicts the faulted gain 0.9 to 1.3 dB
       above the clean design at the four corners (doc/sizing.rst), so the row cannot
       catch it and it stays a listed miss (sorge:fault:lnta_width).
     - in part (listed miss)
   * - 9
     - CI took 95 to 150 minutes
     - one timed ``.ci/run`` on two cores. Sign-off runs once, inside ``make check``.
       doc/ci_budget.rst gives each bench's time per corner on the schematic of
       ihp-sg13g2; a run with both kits and extracted netlists waits for the SKY130
       block and the layout.
     - in part
   * - 10
     - two benches needed handles that extraction removes
     - the noise bench writes its decks from ``$SIGNOFF_NETLIST``, forces the labelled
       switch-gate nets and fails unless MP follows IN_IP alone and MN follows IN_IN alone
       (tests/test_noise_measure.py holds cases with none, two and the wrong TIA input).
       Both benches still wait for the first extracted netlist, and the dc bench does not
       follow the fix yet: it reads V_DSAT by instance name
       (``@n.xdut.xm_lp_p.nsg13_lv_pmos[vdss]``) no longer: it reads V_DSAT from the gm/ID
       tables at the probed net voltages. Its other probes still go by device name
       (sorge:bench:probes_by_name).
     - in part (listed miss)
   * - 11
     - stale or half-written results were trusted
     - tests/test_report.py refuses a GDS touched or rewritten after the run, a PARTIAL
       or FAIL report.json, a report without its drc, lvs or pex item, a run older than
       the manifest and a garbled values.csv; tests/test_tables.py refuses a truncated or
       broken table and a grid one point short, and rebuilds a table whose key changed.
     - yes
   * - 12
     - revised bias still did not close at the slow corner
     - the dc bench at ss_cold attempt by attempt in doc/operating_point.rst. Attempt 1
       (within the rails): sat_margin_mv -3.6, headroom_mv -133.6 at ss_cold. Attempt 2
       with V_NEG held at -0.2 V by a bench source: 102.3 and 54.8. Attempt 3 (adaptive
       well bias, within the rails): 87.9 and 23.4. SKY130 waits for its block.
     - yes on SG13G2
   * - 13
     - bare LO pump cannot reach the rail at ss and overshoots at ff
     - the study of doc/neg_rail.rst ran the pump candidates at ss_cold and ff_hot; no
       candidate kept its junctions reverse-biased, and attempt 3 dropped the rail. The
       finding holds for any later rail (SKY130).
     - not needed while no rail is built
   * - 14
     - operating-point analyses see the pump idle
     - attempt 3 biases from VDD and IBIAS alone, with the LO off, so every operating
       point sees the block's real bias. The check and its case were written for the
       rail and removed with it (commit fa93a6d holds them).
     - not needed while no rail is built
   * - 15
     - letting the pump settle in every bench would take CI past two hours
     - no pump settles in any bench since attempt 3. The start-up bench without LO
       (issue 3e) takes its place and its time goes into doc/ci_budget.rst.
     - not needed while no rail is built
   * - 16
     - a gate boost above VDD would break the fast corner
     - none needed while the boost stays out of the plan; the topology file has no
       boost.
     - not needed
   * - 17
     - the pump's LO current is hidden from the supply row
     - no pump draws from the LO since attempt 3.
     - not needed while no rail is built
   * - 18
     - the transient-noise row always passed
     - a case of one resistor and capacitor whose rms must match kT/C within 10 %, and one
       comparison of the trnoise deck with the switch-frozen ``.noise``. The 1 Mohm and
       1 pF deck was run once (section below), but no trnoise bench exists. Listed as
       sorge:trnoise:device_noise.
     - no
   * - 19
     - a negative rail that never starts could sign off
     - the start-up bench without LO (benches/startup.sp) at the three corners and
       ff_hot_lv_wcs in ``make check``: the settled supply current lies within 0.001 % of
       the operating point's at every corner (row startup_current, at most 5 %), so every
       ramp left the self-biased loops running (their zero-current state is in doc/bias.rst).
     - yes
   * - 20
     - the inverter window closed at the hot corner
     - the dc bench at ff_hot in ``make check`` and at (ff, 125 C, 1.08 V) with
       ``signoff sim --at``: window slack 77.9 and 37.0 mV with the gate clamp of
       attempt 2, against -115.2 and -116.3 mV with the clamp held off
       (``python3 -m study.attempt2_probe window``), doc/operating_point.rst.
     - yes
   * - 21
     - the negative rail does not close the output chain
     - the dc bench at the five points with the servo built from kit devices, and the
       supply row at ss_cold: output slack 54.8 mV and 2.018 mA at ss_cold, at least
       8.1 mV and at most 2.271 mA over the five points, doc/operating_point.rst.
       ``tests/test_bias_hand.py`` holds the servo's level and the I_LS current to hand
       calculations at tt.
     - yes
   * - 22
     - the body tie does not close the window at the low-supply hot crossing
     - the dc bench at (ff, 125 C, 1.08 V) with worst-case passives: the project's corner
       ff_hot_lv_wcs in signoff/crr_sg13g2.toml. The window holds there (92 mV), but the
       output chain misses by 48.4 mV, because the clamp's room is 10 uA through R_ROOM and
       grows with the resistor corner. Listed in signoff/pending under the headroom row.
     - yes (listed miss)
   * - 23
     - V_NEG raised the supply current at the hot corner
     - no V_NEG since attempt 3; the sink's amplifier (finding 28) makes the sink's
       current independent of its V_DS.
     - not needed while no rail is built
   * - 24
     - the power-on row could neither reach nor see the stuck state
     - replaced by the start-up bench without LO, which settles in 5 to 20 us and runs in
       about 40 s of CI time (doc/ci_budget.rst).
     - yes
   * - 25
     - transient-noise sources for the switches were wrong
     - the trnoise deck against the switch-frozen ``.noise`` at tt. Waits for the trnoise
       bench.
     - no
   * - 26
     - the gain sentence was 2.6 dB off
     - tests/test_equations.py: the gain function gives 54.02, or 34.65 dB, at 30 mS and
       4 kohm with every loss factor at one; tests/test_benches_ideal.py holds it at 2 kohm,
       28.63 dB, against the ideal-element stand-in.
     - yes
   * - 27
     - the gain is lost at X, through the TIA's low loop gain
     - the dc bench prints tia_loop_gain at 10 MHz: 12.6 at tt, 13.2 at ss_cold and 11.3 at
       ff_hot with the 0.52 um TIA, against 7.4 for the first cut
       (doc/operating_point.rst); ``tests/test_bias_hand.py`` holds it to
       (g_m - 1/R_FB) / (g_ds,TIA + g_ds,AI + g_ds,NC + 1/R_FB) within 10 %. The conversion
       gain now meets its row at every corner. The sizer's k_X against a transient that
       probes the current into C_M waits for the sizer (issue 4).
     - in part
   * - 28
     - a cascoded sink does not fit under V_AIB
     - the sink's amplifier holds M_NREF's drain at V_AIB (doc/bias.rst): the two drains
       agree within 2 to 5 mV at tt, ss_cold and ff_hot (``tests/test_bias_hand.py`` on
       the recorded runs), and idd_ma holds at 2.046 to 2.289 mA over the ten points with
       the sink on VSS. A mirror's current against IBIAS is not printed yet (listed as
       sorge:bias:mirror_error).
     - yes
   * - 29
     - the hot, low-supply crossing needs forward bias at 125 C
     - with the gate clamp's room no longer growing with the resistor corner, the sink at
       ff_hot_lv_wcs keeps 72 mV without forward bias and the well loop rests there. The
       junction current is the dc bench's well_fwd_ua, held to 5 uA by the project row
       well_forward at every corner (at most 0.012 uA over the points run), and the start-up
       bench's fwd_ua after the ramp by the row startup_forward (at most 2.29 uA). With the
       well loop forced on at 125 C (study/forced_wells.sh) it is 8.0 to 9.0 uA, listed as
       sorge:bias:forced_wells.
     - in part
   * - 30
     - the gate clamp undoes the M_LN well line
     - M_CLX holds the clamp's output low whenever the well loop drives, so the two never
       act together. The row clamp_off_cold at ss_cold, and the passive crossings at
       ss_cold with best-case and worst-case passives (study/passive_crossings.sh), all
       under 0.01 mV.
     - yes
   * - 31
     - the SKY130 budget did not close as stated
     - the SKY130 port's sized probe of the well bias, a bench rail and both, with the dc
       bench at five points and the passive crossings (``sh study/gate_chain_sky130.sh``,
       doc/operating_point.rst, SKY130): the well bias alone leaves the replica's sink at
       least 96.6 mV at every point, with 0.63 V of forward bias on the AI wells at ss_cold
       and 0.14 uA of junction current. SKY130 keeps the well bias, and signoff/crr_sky130.toml
       runs the dc bench's rows at the three locked corners in ``make check-sky130A``, which
       runs outside CI (sorge:ci:sky130).
     - yes
   * - 32
     - the forward-bias limit and the rails disagreed
     - the drivers are MOS switches to the rails, so no line can leave them. The dc bench
       prints each line's voltage and its distance to its rail, and the project row
       well_rail holds the least distance at 0 mV or more: 51 mV at ss_cold, 46 to 67 mV
       at the cold passive crossings, 24 to 30 mV with the loop forced on.
     - yes

   * - 33
     - the extracted benches could not fit the CI budget
     - the folded extracted netlist against Magic's at tt, and the first timed run of the
       whole extracted block (issues 5a and 6a)
     - no
   * - 34
     - a stop on a predicted miss would stop the default flow
     - ``sorge design`` writes the set and exits 0 with the headroom at ff_hot_lv_wcs short
       (the default flow of ``make check`` reaches ``signoff run``); the --strict refusal and
       the marks in predictions.csv and the manifest wait for issue 7
     - in part
   * - 35
     - one transient for several figures cannot serve two benches
     - none needed; each bench settles within its own run
     - yes
   * - 36
     - the replica in the lnta cell's well broke the per-cell LVS
     - LVS of lnta and of bias as their own cells (issues 5a and 5c)
     - no
   * - 37
     - the servo faults would stop working once the block is laid out
     - the fault entries on the laid-out block in CI (issue 6a)
     - no
   * - 38
     - a lower LO breaks the area row
     - the area prediction against signoff's figure of the laid-out block (issues 5c and 7)
     - no
   * - 39
     - the bias-step miss has another cause than the pending list said
     - the held-lines run beside the built one at ss_cold in doc/bias.rst (issue R2)
     - no
   * - 40
     - a slow VDD ramp at the hot crossing did not simulate
     - the cause is the kit's antenna diode, which stood as the IBIAS pad's diode to VSS: its
       soft breakdown is added only beyond 3 n V_T of reverse bias, so at 125 C its current
       steps a hundredfold at 104 mV (doc/benches.rst, startup). The pad now has the kit's
       2 kV pad diodes. The start-up rows run a 100 us ramp beside the 1 us one at the four
       corners in ``make check``.
     - yes
   * - 41
     - IBIAS rises above VDD during the ramp
     - the start-up bench runs the 1 us ramp also with the reference current from a
       kit-device mirror on VDD (ref = 2), at the four corners in ``make check``, and prints
       pin_over_vdd_mv: 561 to 834 mV with the ideal source, under 1e-6 mV with the mirror.
       tests/test_bench_parameters.py holds the ideal case at tt to the pad diode's forward
       voltage at 10 uA by hand (728 mV) within 2 %.
     - yes
   * - 42
     - a frequency set on the command line was dropped by one bench
     - ``sorge design`` writes the specification's bench parameters into build/KIT/bench.inc,
       which every run's header holds; the noise bench gives the values of a row or --at
       again after the header and refuses one it does not use. tests/test_bench_parameters.py
       runs all six benches on a 2 GHz specification and reads 2 GHz in each bench_setup.txt,
       and the noise bench with --at ptone_dbm=-66 and with --at frf2 (refused).
       Signing off two specifications at different LOs on the block waits for issue 7.
     - in part

Cases of the second review of the plan
--------------------------------------

A second review of the plan and the specification (issue 9 of the project's tracker,
found by reading; nothing was simulated there) named two cases. Both hold for the plan.

1. A transient-noise bench sees no device noise, so nf_transient would pass a noisy
   block. ngspice adds noise in a transient only from independent sources with a
   TRNOISE function; transistors and resistors are noiseless there. Shown here on
   2026-12-22 with the shortest deck that can show it: 1 Mohm across 1 pF, ``tran 1n
   10u``, gave an rms of exactly 0 V at the node, where kT/C predicts 64 uV. Rule for the
   bench: the trnoise deck places a TRNOISE current source across every resistor and
   every transistor channel of the netlist, sized from its operating point, and is
   compared once with the switch-frozen ``.noise``. Not built yet; listed in
   signoff/pending as sorge:trnoise:device_noise.
2. A block whose negative rail never starts could meet every row: every scored bench
   starts with V_NEG held, and a starved stack draws less current and has smaller
   V_DSAT, so neither idd_ma nor sat_margin_mv catches it. Rule: a binding row at all
   three corners that, after an unaided power-on with the LO present and with it 200 ns
   late, the settled stack current is within 5 % of its value with V_NEG held. Not built
   yet, since no negative rail exists (attempt 2, issue 3); listed in signoff/pending as
   sorge:spec:power_on. Attempt 3 has no rail, and the start-up bench of issue 3e
   (sorge:bench:startup) holds the case for the self-biased loops.

Review of the NF model and bench changes of issue 2
---------------------------------------------------

The NF model of doc/nf_model.rst and the bench details of doc/benches.rst change the
plan's NF model (the RF part with every switch off, the baseband part with X_P tied to
X_N, and G measured by a transient). A fresh reviewer got only the locked limits file
and the plan with its NF model section rewritten to match, worked by reading, hand
calculation and small ngspice decks of its own (a toy single-transistor TIA pair and a
linear mixer, not this block), and reported six faults, each with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - #
     - Finding and failing case
     - Fix
     - Covering test or run
     - State
   * - R1
     - The frozen deck sets the TIAs' source impedance by C_M. In the toy TIA pair the
       baseband term grew 2.7 times for C_M from 8 to 32 pF, though C_M is a short at RF
       and plays no part in the running mixer's baseband path, and its high-pass shaping
       moved the flicker corner from 2.1 to 0.21 MHz.
     - Each mixer input gets R_commute = 1 / (f_LO C + G/4) to AC ground, with G and C
       read at MP and MN at f_LO (doc/nf_model.rst). C_M stays in parallel, so a smaller
       dependence remains: on the schematic at tt, 8 pF more across C_M now raises S_BB by
       a factor of 1.23 (about 0.3 dB of NF).
     - unit tests of ``commuted_resistance``; the NF figures of the three corners in
       doc/benches.rst. The remaining dependence waits for the trnoise comparison.
     - in part (listed miss)
   * - R2
     - The conduction check passed a swapped gate label (LG0 on the Q switches), which
       read the I outputs' noise from idle TIAs, 4.1 dB low in the toy deck.
     - With phase 0 on, MP must follow IN_IP alone and MN must follow IN_IN alone.
     - tests/test_noise_measure.py: a swapped pair, none and two followed TIA inputs
       each fail.
     - yes
   * - R3
     - The guard-bin floor does not bound leakage from a tone still settling, whose skirt
       at the product's bin is larger than at the guard bins. A synthetic IIP3 of
       -33 dBm read up to -31.6 dBm under a 0.05 dB gain drift, and a deck with a rounded
       LO period put a mixer without IM3 at -32.9 dBm.
     - The IF tones, products and guard bins are fitted by least squares with a linear
       envelope on each tone, after the record is low-passed at five times the upper IF
       tone, and the run fails when a tone's amplitude moves by more than 0.01 dB across
       the window. The decks write every period from exact frequencies (1/flo).
     - tests/test_twotone_measure.py and tests/test_spectrum_measure.py: a drifting
       synthetic record with a known IM3, and a record that is not settled, which fails.
     - yes
   * - R4
     - The ifbw grid is fixed at 5 to 150 MHz, so the bench refuses a design whose
       feedback pole lies above 75 MHz (8 kohm and 0.25 pF give 79.6 MHz).
     - The bench fails loudly rather than reading a wrong figure. Attempt 2's feedback
       pole (16 kohm and 0.1 pF, 99.5 MHz) met exactly this, so the grid now has 40 tones
       up to 200 MHz. The grid is to follow the design once the sizer predicts the
       bandwidth (issue 4).
     - tests/test_ifbw_measure.py: a grid under twice the prediction fails.
     - in part
   * - R5
     - The noise transient and ifbw started measuring 100 ns after the operating point,
       while V_LOB needs about 300 ns, so the frozen gates were read up to 34 mV high.
     - Every LO-driven bench waits 300 ns, prints V_LOB's move across its window and
       fails above 5 mV.
     - unit tests of the drift check in the twotone, ifbw and noise post scripts.
     - yes
   * - R6
     - The nets that the noise bench needs do not include V_NEG, so once the negative
       rail exists the frozen decks would sit in an unpumped operating point at ss_cold.
     - The rail was dropped in attempt 3 and the block has no V_NEG port, so the noise
       decks see the block's own bias.
     - none needed
     - not needed

Review of the attempt-2 bias of issue 3a
----------------------------------------

doc/bias.rst changes the plan's Bias section: I_LS from a servo with a sign that changes,
a clamp on M_LN's gate line, V_NEG as a port with the reference diode on it, R_AI at
1 kohm and a longer TIA. A fresh reviewer got only the locked limits file, the plan and
that page, worked by hand and by small ngspice decks of its own with the kit's models
(single devices and a linear model of the clamp loop, not this block), and reported three
faults.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - #
     - Finding and failing case
     - Fix
     - Covering test or run
     - State
   * - B1
     - The clamp holds a room that does not fall with VDD, so at (ff, 125 C, 1.08 V) the
       whole supply drop comes out of the AI. The reviewer's hand sum from single-device
       operating points gave -25 mV of headroom there with 0.53 V of room, and -95 mV and a
       34 mV sat margin with 0.6 V.
     - The room was trimmed (R_ROOM 42.5 kohm) until the crossing closed with typical
       passives: 8.1 mV of output slack and 54.7 mV of sat margin. With worst-case
       resistors the room grows with R_ROOM and the output chain misses by 48.4 mV. A room
       that follows the pair's V_DSAT, or a clamp that pulls only while Z_REP - OUT_R
       exceeds the AI's need, is left to the next attempt.
     - the project's corner ff_hot_lv_wcs in signoff/crr_sg13g2.toml runs every row
       there; the headroom row is listed in signoff/pending with the figure. The dc bench
       at (ff, 125 C, 1.08 V) with typical passives is in doc/operating_point.rst.
     - in part (listed miss)
   * - B2
     - The clamp loop has little phase margin, worse as the pull shrinks: a linear model
       with an assumed 15 uS amplifier and the M_LN gates' load through R_B gave 8 to 34
       degrees at tt and ff_hot.
     - The block's own loop was measured with the loop broken at the clamp amplifier's
       input: DC loop gain 8 to 11, phase margin 49 to 57 degrees wherever it pulls, also
       at tt with 1.14 and 1.26 V, where the pull is smallest. The same run found the
       servo at 38 degrees at (ss, -40 C, 1.32 V); its capacitor went from 4 to 8 pF,
       which gives 52 to 80 degrees.
     - ``python3 -m study.attempt2_probe loops`` and a 30 mV VDD step at tt, ss_cold and
       ff_hot, recorded in doc/bias.rst and doc/operating_point.rst. Not in ``make
       check``: the break needs the netlist edited, which an extracted netlist does not
       allow.
     - in part
   * - B3
     - The clamp's stated threshold (0.55 to 0.6 V of room) lies above V_GS,LN at
       ss_cold (0.547 V), so by its own rule it should pull there, and the page gave the
       amplifier's starvation a backward reason.
     - doc/bias.rst gives the threshold per corner (0.51 V at ss_cold, measured as
       VDD - V(ROOM)) and the right reason for the starvation. The clamp is off at
       ss_cold by its comparison as well.
     - the project row clamp_off_cold: the pull under 5 mV at ss_cold (measured
       0.004 mV).
     - yes

The reviewer also checked, with its own decks, the TIA's V_GS at ff_hot (0.180 V), the
output levels over V_DSAT,TIA, the closed-loop TIA's bandwidth (33 to 35 MHz with no
peaking for its own load assumptions) and a plain sink's sensitivity to V_NEG (2.3 % per
100 mV at ff, 125 C), and found them consistent. It could not judge the servo's stability,
the degenerated M_LS's noise or M_LSX's headroom at ss_cold from the page alone.

The width fault of review finding 8 was tried once on this design: M_LP and M_LN halved in
both halves in a copy of the topology, bias unchanged, ``signoff sim`` twotone at the three
corners on 2026-12-22. It read 31.25, 32.20 and 29.72 dB against the clean 31.57, 32.40 and
30.29 dB, so the gain row does not catch it. The dc bench on the same copy read 1.56 mA at
ss_cold against 2.02 mA, so the bias did react; why the gain moves by only 0.2 to 0.6 dB was
not analysed here, and the sizer's prediction is to explain it. It stays a listed miss
(sorge:fault:lnta_width); the design is not made weaker to catch it, and the sizer's
prediction of the faulted gain waits for issue 4.

Review of the attempt-3 bias of issue 3d
----------------------------------------

doc/bias.rst, rewritten for attempt 3, changes the plan's Attempt 3 section in how the
well loop, its limit, the clamp's interlock and room and the forward-current estimate are
built. A fresh reviewer got only the locked limits file, the plan and that page as it stood
at commit dade3e6, built small ngspice decks of its own with the kit's models (single
devices, the target generator and the interlock device, not this block) and reported five
faults. Each was checked against the block before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - #
     - Finding and failing case
     - Fix
     - Covering test or run
     - State
   * - C1
     - The drivers' 1 uA limit bounds the well lines' current, which is a parasitic
       bipolar's base current, not its emitter current. With the kit PNP's gain of 3.2 to
       3.7 at 125 C and the page's NPN factor, both lines at their limit would give 6.4 to
       7.7 uA against the 5 uA row, by the reviewer's hand sum.
     - Checked on the block with the well loop forced on at 125 C (study/forced_wells.sh,
       the estimate of C2 included): 2.25 to 2.52 uA, because the lines stop at 245 to
       294 mV of forward bias, where the junctions and the rest resistors share the
       limit. The limit stays at 1 uA, which the cold corner needs to reach the rails.
     - study/forced_wells.sh at tt, ss_cold, ff_hot and (ff, 125 C, 1.08 V) with both
       passive corners, outside CI, and the start-up bench's row startup_forward in CI. The
       drive later went to 2 uA into 0.25 Mohm lines for the bias-step row, and the forced
       case then gives 8.0 to 9.0 uA at 125 C (sorge:bias:forced_wells).
     - in part
   * - C2
     - The estimate read far below the simulator's own junction current: the kit's
       pnpMPA and dantenna at the same voltage and area carried 1/50 to 1/2 of the PSP
       junction's current at 125 C, because they lack its perimeter terms.
     - benches/wells.inc now holds, for each junction, a copy of its device with that
       junction alone biased and a meter in its well, so the kit's MOS model gives the
       junction current the block carries; the post script multiplies it by one plus the
       PNP's gain (the NPN's estimate for n+). The figure rose from 0.1 nA to 0.1 uA at
       ff_hot.
     - tests/test_bias_hand.py: each copy against the block's own device's junction
       current, printed by name, at ss_cold and ff_hot, within 0.1 %; the sum worked out
       from the ff_hot run. tests/test_wells.py: one junction per copy, meters in the
       wells.
     - yes
   * - C3
     - Start-up is unverified, and the loop probe itself found a second DC solution with
       the servo's output on VSS. At power-up W rises first and turns the clamp off, which
       at the hot corner leaves the window shut (the forced run above: sat_margin -115 mV)
       and drives both lines to their limits.
     - The start-up bench showed both hazards: the bias always starts, but without a
       limit on PWL the wells carried 7 to 10 uA at tt and the hot corners after the ramp.
       M_PWC_P and M_PWC_N now hold PWL within an NMOS threshold of Z, and the drives are
       current-limited. A transient from near the servo's second solution returned to the
       normal one within 20 us at ss_cold, and no start-up run found it.
     - the start-up bench at the three corners and ff_hot_lv_wcs in ``make check``: settled
       current within 0.001 %, wells at most 2.29 uA after the ramp.
     - yes
   * - C4
     - The interlock M_CLX (10 um by 0.5 um) leaked 0.46 uA from the clamp's output at ff,
       125 C with W at rest, where the clamp must pull.
     - Confirmed on the block: 0.43 uA at ff_hot, and without M_CLX the clamp pulled
       50 mV more. M_CLX is 2 um by 2 um now (35 nA at ff_hot), and the room was retrimmed
       (R_ROOM 78 kohm, 83 kohm since the clamp amplifier got half its tail). The same
       check showed that M_CLX is also what keeps the block out of a state with the gate line pulled 0.65 to 0.79 V down, where the clamp's room,
       set by a mirror copy of IBIAS, and the sink's gate feed each other; with M_CLX the
       state does not hold.
     - the dc bench at the five points and the passive crossings (doc/operating_point.rst):
       the window and output slacks, 9 mV at least.
     - yes
   * - C5
     - The target followed the sink's V_DSAT only at the cold corner: from the 90 % edge
       and R_T's 36 mV the target lay 32 to 47 mV under V_DSAT at ff, 125 C.
     - R_T is gone. The well amplifier's V_AIB input is 4.5 times as wide as SE's, so in
       weak inversion the pair balances n kT/q ln 4.5 over SE, which grows with temperature.
     - ``python3 -m study.bias_probe target``: the target lies 13.5 mV over the sink's
       V_DSAT at tt, 29.4 mV at ss_cold and 10.7 mV under it at ff_hot;
       tests/test_bias_hand.py holds the offset at ss_cold to n kT/q ln 4.5.
     - in part (10.7 and 13.7 mV under at 125 C, where the loop rests)

The reviewer also found the room's drop consistent with its ratio argument (and 50 mV
sensitive to the mirror error), the sink's V_DSAT of 101 mV at ss_cold, the clamp off at
ss_cold by its own comparison and the well loop's zero near 80 kHz. It noted that breaking
the sink's loop at one amplifier input leaves its other path closed; a break at NG instead
left the driving side without the three gates' load and gave no unity crossing, so the
margin is quoted for the input break, and the bias-step bench of issue 3e measures the whole
loop. It could not judge the noise or the servo's other margins from the page.

Review of the bias changes of issue 3e
--------------------------------------

The start-up and bias-step benches of issue 3e changed the bias further (doc/bias.rst): a
clamp on the p-well line after the start-up bench showed the wells at 7 to 10 uA, well
drives of 2 uA into 0.25 Mohm lines for the step response at ss_cold, and half the tail
current in the gate clamp's amplifier for its step response at the hot corners. A fresh
reviewer got the locked limits file, the plan, doc/bias.rst and doc/benches.rst as they
stood at commit a73227a, without the netlist. It ran ngspice decks of its own with the
kit's models and stand-in sizes for the AI and NC devices (findings 3 and 4), Python on
synthetic responses (finding 2), and reasoned findings 1 and 5 from the page's numbers.
Each finding was checked against the block before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - #
     - Finding and failing case
     - Fix or analysis
     - Covering test or run
     - State
   * - E1
     - The start-up bench cannot see the servo's second state (OTE on VSS, V_LS at VDD,
       every M_LS off) at the hot corners: the supply falls by the M_LS currents only, about
       1.1 % at ff_hot by the reviewer's hand sum, inside the 5 % row, and a net stuck at a
       rail settles at once.
     - Confirmed on the block: with OTE held on VSS through the run, the settled supply
       current is 2.1 % off at ff_hot (7.1 % at tt), so startup_current passes there. The
       bench now also prints each loop net's operating-point value, and the new row
       startup_state holds every loop net's settled value within 5 mV of it. With OTE held
       on VSS until 5 us and then released, the servo returned to its operating point at
       all four points (``sh study/servo_release.sh``), so the state is not reached from
       that start.
     - tests/faults/servo_second_state.patch ([[fault]], must fail spec:startup_state/schematic; by
       ``signoff sim startup`` on a patched copy: 524.5 mV at tt, 203.6 mV at ff_hot);
       tests/test_settle_measure.py: the state row either side of 5 mV, its worst net in
       both orders, an operating point without a net or with one not a number.
     - yes
   * - E2
     - The overshoot passes a ringing loop when a fast path carries part of the net's move:
       a loop at 30 degrees of phase margin reads 42.3 % alone but 26.3 % with a fast share
       of 0.3 and 15.7 % with 0.5; a fast kick with a slow, overdamped return reads 67.8 %.
     - The overshoot row stays as the issue asks. Beside it the new row bias_ringing takes,
       for every loop net, the second swing past the final value against the first, in %.
       A fast path that has finished moving scales both swings alike, so the ratio is the
       loop's own damping, and for a second-order loop it equals the step overshoot. A
       first swing under a tenth of the net's largest excursion is not judged, since on the
       real runs the ratio of such small swings read up to 36 % on a 5 % overshoot at tt
       and 1560 % on a 10 ns coupling glitch at ss_cold. Applied to the waveforms of the
       bias-step runs of the a73227a CI it reads 0 at tt and ff_hot, at most 8.9 % at
       ff_hot_lv_wcs, and at ss_cold 14.4 % on V_LS (VDD +20 mV) and 33.9 % on PWL
       (IBIAS -5 %), where PWL swings 1.4 mV under and 0.49 mV back over its final value
       at about 550 kHz before a slow tail. A run past the final value under 100 ns is a
       coupling glitch and is left out. With R_WZ at 0.25 Mohm (the fix of E3) the row is
       met: 14.9 % at most at the corners (ss_cold, V_LS) and 17.7 % where the well loop
       regulates.
     - tests/test_settle_measure.py: second-order steps at three dampings, the reviewer's
       30-degree loop with a fast share of 0.5 (overshoot under 25 %, ringing 37 %, fails),
       the fast kick with an overdamped return (no ringing), a disturbance ringing back,
       either side of 25 %, the first swing either side of its share, a one-sample glitch,
       a run past final either side of 100 ns, the worst net in both orders. A loop whose fast share keeps its
       first swing under a tenth of the move is not judged: a stated limit of the measure.
     - yes
   * - E3
     - The well loop regulates at none of the checked points, so neither the probe nor the
       bias-step bench ever sees it closed; its only phase margin, 89 to 95 degrees, is from
       the 1 Mohm lines of the first build. With stand-in AI and NC devices the reviewer put
       6 to 20 pF on NWL, a line time constant of 2.3 to 5.3 us on 0.25 Mohm, not the
       "about 1 us" the page gave; the page's own start-up table has NWL last at 20.4 us at
       ss_cold.
     - Confirmed on the block: at ss, -40 C the loop regulates between about 1.1 and
       1.2 V, and there it had 22.4 to 52.9 degrees with R_WZ at 1 Mohm (23.6 at 1.16 V),
       its crossing near 1.2 MHz. R_WZ is 0.25 Mohm now, which lowers W's gain above the
       zero, and the loop has 71.6 to 80.0 degrees at 1.12 to 1.20 V (doc/bias.rst, Loop
       gains). The line capacitance on NWL itself was not measured.
     - ``python3 -m study.bias_probe loops`` with the point ss, -40 C, 1.16 V (outside CI);
       the rows bias_overshoot_well and bias_ringing_well, the bias-step bench at ss_cold
       and 1.16 V, in CI
     - yes, but for the line capacitance (sorge:bias:well_loop_margin)
   * - E4
     - The n-well line has no forward-bias limit that falls with temperature, only a fixed
       2 uA, and the page gave two figures for the same forced-on case, "8 to 9 uA" and
       "2.5 uA". With the kit's pnpMPA and stand-in devices the reviewer found 3.6 to 6.5 uA
       from the n-well alone at ff, 125 C, over 5 uA with the limit 35 % high.
     - The 2.5 uA figure was stale, from the 1 uA build; the study gives 8.0 to 9.0 uA at
       125 C at a73227a and the page now says so. One attempt at a limit that falls with
       temperature: PMOS diodes of 2 um by 1 um from Z_P and Z_N to NWL, in a copy, brought
       the forced-on case to 4.2 to 4.6 uA at 125 C, but they leak at ss_cold and cut the
       cold corner's headroom from 12.5 to 6.0 mV. It was not taken into the block.
     - ``sh study/forced_wells.sh`` (outside CI); sorge:bias:forced_wells in
       signoff/pending with both figures
     - no
   * - E5
     - The cold reach is not the 0.5 V that 2 uA through 0.25 Mohm gives: the driver loses
       current near VSS, and the plan's "the drivers must reach the rails" is not met and
       not listed as a departure. The reach is not reported with best-case passives at the
       ss crossing, and the page still spoke of a 1 Mohm rest and 60 to 85 mV of n-well
       offset at 125 C.
     - doc/bias.rst now states the reach as measured (NWL 106 mV over VSS at ss_cold) and
       lists the rails as a departure from the plan; the offsets at 125 C now come from the
       a73227a CI run (NWL 2.0 to 7.0 mV under Z, PWL 5.6 to 9.6 mV over it). The reach with
       best-case passives at the ss crossing was not run.
     - the dc bench's rows well_rail and headroom in CI; sorge:bias:well_loop_open_cold in
       signoff/pending
     - in part

The reviewer also found the p-well clamp consistent on its own decks (0.387 V at ss_cold,
0.22 to 0.29 V at 125 C, about 1 nA in the M_LN junctions at start-up), the clamp's cost at
ss_cold near the plan's 7 mV, and the page's arithmetic (0.25 Mohm for the two rests, the
80 kHz zero, the 38 mV offset of the well pair, 42 % as 1.5 mV over 3.6 mV, 8.0 % for 60.9
degrees). It could not judge without the netlist whether the halved clamp tail starves its
amplifier or moves the nulling zero into the right half-plane, whether the self-biased sink
amplifier needs a start-up path when IBIAS comes from a reference of limited compliance,
or the NPN factor of 1 + 3 beta; none of the three was run here either.

Review of the sizer of issue 4a
-------------------------------

The sizer's choices (doc/sizing.rst) and the change of the bias-step bench's ringing
measure are a change to the plan's sizing, so they had a review of their own. A fresh
reviewer got the locked limits file, the default specification, the project's rows of
signoff/crr_sg13g2.toml, doc/sizing.rst and the ringing measure's description as they stood
at commit 6f06731. It ran ``sorge design`` and Python on the sizer's modules in a clone, with
the tables copied in, three ``signoff sim`` dc runs of the sized design (tt, ff_hot,
ff_hot_lv_wcs), and Python on synthetic step responses. Its cases were not rerun here
before the fixes. S1's case was run after its fix, S4's figures are those of the design's
own predictions.csv, and the tests below encode S1 to S4 and S6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 24 12

   * - #
     - Finding
     - Fix
     - Covering test
     - Exists
   * - S1
     - R_FB was found by bisection on the least rising margin (gain, NF) less the least
       falling one (IIP3, IF bandwidth), but in the model NF's margin falls with R_FB from
       about 5 kohm. With NF's target at 8.7 dB the balance ran to the top of the range,
       60 kohm, and the sizer stopped with "nf_dsb keeps -1.08 dB" although 14 and 15 kohm
       meet every traded row by 2 dB.
     - R_FB is the grid value with the highest least margin over the four rows, found by
       a coarse scan and a fine one around its best, and a best on an end of the range
       stops with its row. The case now gives 14 kohm with NF at 2.14 dB.
     - tests/test_sizing.py: an NF margin that falls, both orders of two corners, a crossing
       exactly on a grid step, and both ends of the range
     - yes
   * - S2
     - The R_FB search held C_FB at its value for the 16 kohm start, so the margins
       printed, stored and checked against 2 dB were those of a design with 0.10 pF, not the
       written 0.11 pF (IF bandwidth 9.07 against 8.89 dB).
     - each R_FB candidate carries the C_FB of its pole rule, and the margins reported and
       checked are those of the written sizes
     - tests/test_sizing.py: a candidate at 15 kohm carries 0.11 pF and its replica
     - yes
   * - S3
     - The ringing measure's change, which left out runs within the settling band's least
       width (0.1 mV), hid real ringing whose swings are small: a 2 mV kick with a loop
       ringing at 36 % (first swing 0.26 mV) read 0 %, and so did one at 60 %.
     - the least width is gone; the first swing is now the largest run back past the final
       value and the second the largest on the far side after it, so a small wiggle stands
       for neither. The bias-step figures of the 2429ed6 and ed1b8fb runs read the same as
       before this fix (38.6 and 42.4 % worst).
     - tests/test_settle_measure.py: loops ringing at 36 and 60 % under a kick, a wiggle
       after and one before the first swing
     - yes
   * - S4
     - The page said the model's well loop regulates at ss_cold, where in fact its forward
       bias stands at the end of its 0.5 V range with the sink at 21.6 mV under the 29 mV
       target, and the range end was taken silently.
     - the page now says both loops are open there; ``sorge design`` prints each corner
       where the well bias stands at its limit
     - tests/test_design.py: the default design names ss_cold and only it
     - yes
   * - S5
     - The follower is chosen against a model whose Z is 10.6 mV high at ff_hot_lv_wcs,
       because it holds VDD - Z at the clamp's room whatever the supply (515.6 mV at 1.08 V
       and 494.1 mV at 1.32 V on the schematic). The model binds on M_LN there (62.7 mV)
       where the schematic binds on M_LP (55.9 mV, M_LN 83.7 mV). The page also gave
       62.7 mV as 62.8.
     - stated on the page and in signoff/pending (sorge:sizing:model_inputs); the clamp's
       hold against the supply is not modelled, and the neighbouring finger counts were not
       run through the dc bench
     - none
     - no
   * - S6
     - The IF bandwidth was the first point of the 400-point grid past -3 dB, so it read
       up to 2 % high and moved the IF margin in 0.175 dB steps.
     - the -3 dB point is interpolated between the grid's neighbours (tt 56.83 MHz where it
       read 57.96)
     - tests/test_sizing.py: a strong TIA's bandwidth within 0.5 % of its feedback pole
     - yes

After the review the follower's and the switch's searches got the same stop at an end of
their range as R_FB's (tests/test_sizing.py, both ends), and the mirror chain a stop when it
does not settle. The SKY130 first look of doc/operating_point.rst had its follower at the
end of its range, 30 fingers, which the stop now catches.

The reviewer also found consistent the gm/ID sizes, the C_FB rule, the follower's and the
switch's sweeps (their best inside their ranges, ties kept at the lower count), the nineteen
rules, the mirror chain's currents and topology, every predicted figure of the page's
table but the 62.8 mV, the IIP3 statements and the measured dc figures of the sized design.
It did not run the sized design's transient benches, the hand design's runs, the mirror
chain at other corners than tt, the width-fault predictions or the layout.

Review of the SKY130 port of issue 4b
-------------------------------------

The port changed the architecture on SKY130 (a start-up of the reference loop drawn on that
kit alone, MOS clamps on the bench's IBIAS pad, the well bias kept as the gate chain's
mechanism, a 1 um TIA and the LO benches' longer wait), so it had a review of its own. A
fresh reviewer got the locked SKY130 limits, the default specification, the SKY130 sections
of doc/operating_point.rst and the kit-specific entries of the topology, at commit c5a5e9a,
and ran ``signoff sim`` and ngspice on copies of the decks in a clone of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 24 12

   * - #
     - Finding
     - Fix
     - Covering test
     - Exists
   * - K1
     - The IF bandwidth row, listed as met at ff_hot with 20.50 MHz, misses there. The
       ifbw post script read the -3 dB point against the 5 MHz tone, which sits 0.28 dB
       down on SKY130's pole at ff_hot. A one-pole fit of the run's own tones gives
       19.33 MHz, and a copy of the deck with a 1 MHz grid reads 19.29 MHz against its 1 MHz
       tone (20.60 MHz against its 5 MHz tone).
     - the bandwidth is read against the gain at low IF from a one-pole fit of the three
       lowest tones, and the row is listed as missed on SKY130; the gain, NF and bandwidth
       rows at ff_hot bind together there
     - tests/test_ifbw_measure.py: one-pole responses at 60 and 19.33 MHz read at the pole
       within 1 %, and the fit's fall-backs for a flat, a rising and a steep response
     - yes

The reviewer also found consistent the dc figures of the doc's table at the three corners,
the saturation margin of 75.9 mV at ff, 125 C, 1.62 V, the wells' forward current from -40
to 125 C at ss and 1.62 V (1.12 uA at most, at 27 to 40 C), the pad clamps' leakage (0.5 nA
at most at ff_hot over 0 to 2 V on the pad) and the start-up gate SUG held at 9 to 34 mV
while the bias runs. Seeded with the reference loop dead, the operating point found the
running state at tt and ss_cold, and at ff_hot a point with a node at -503 V, which the dc
post script's check of the rails now refuses. It could not judge whether the block starts
from a VDD ramp at ss_cold, where the start-up bench does not finish (signoff/pending),
or whether the 1 us wait suffices for ifbw at the other corners.

Review of the sink loop of issue R3
-----------------------------------

The sink amplifier's pair was made unequal, so that M_NREF's drain settles above V_AIB rather
than at it, and the dc bench now takes its operating point from a supply sweep (doc/bias.rst,
doc/benches.rst). Both change the plan's words. A fresh reviewer got the locked SG13G2 limits,
the default specification and a description of the changed plan, and ran ``signoff sim`` and
ngspice on a copy of the built design, with the old pair in copies of the same decks for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 24 12

   * - #
     - Finding
     - Fix
     - Covering test
     - Exists
   * - S0
     - The sink's loop latched at twice its current, 4.19 mA, in draw 12 of 100 at ss_cold,
       with M_NREF and the sink in triode.
     - M_SA_A twice as wide as M_SA_B
     - rows supply_current_mismatch and startup_current_mismatch; tests/test_sink_offset.py
     - yes
   * - S1
     - The change makes the missed bias_overshoot row worse at ss_cold with IBIAS +5 %:
       65.3 % against 46.4 % with the old pair (25 % allowed). V_AIB's fast dip through the
       sink stays about the same (5.1 against 5.3 mV), but its final move shrinks (3.07
       against 3.59 mV).
     - none in this change; the row stays listed in signoff/pending with these figures
     - the bias-step bench's bias_overshoot row in every sign-off
     - yes, failing
   * - S2
     - The plan's argument for one equilibrium leaves out the zero-current state. At
       ss_cold, with NG held at VSS for 5 us after a 1 us ramp and then released, the block
       draws 0.080 mA and is still off 2 ms later; the old pair does the same, and every
       power-up tried reaches the running state.
     - doc/bias.rst states the zero-current state (Start-up and steps); no start-up aid is
       added
     - none; listed in signoff/pending (sorge:bias:startup_path_fault)
     - no

The reviewer also ran these cases, and found nothing faulty in them. Draw 12 draws 2.137 mA,
and 100 further draws of another seed draw 1.918 to 2.428 mA, with the pin at least 17.8 mV
over V_AIB. The loop returned to its operating point within 0.01 % at the four corners and
in draw 12, after each of these was forced for 5 us and released: NG at 0.6 V (the old
latch), V_AIB at 0 and 0.6 V, IBIAS at 0 and VDD, VPB at VDD, VG at 0.35 V and W at 0 and
VDD. At thirteen more points of supply, temperature and passive corner, the direct operating
point equalled the sweep's last point. The start-up bench passed with 100 us and 1 ms ramps
from both references, and the block recovered from VDD dips to 0.3 V.

Two points outside the specification's corners and the plan's crossings miss the saturation
rows. At ff, 125 C, 1.08 V with best-case passives, M_LN has 5.2 mV of margin and the
window -39.5 mV; the pair of ce645eb gives 8.6 and -35.8 mV there (run here). At ss,
125 C, 1.08 V, the margin is 24.2 mV; that point was not run with the old pair.

By reasoning alone, the reviewer noted that the dc bench compares the direct operating point
with the sweep's by supply current only. A second state with the same current would pass
that comparison, but no such case was found.

The reviewer did not run twotone, ifbw or noise with the changed pair, mismatch at the
passive corners, more than 200 draws, or extracted netlists. The sign-off run of this commit
ran the first three at the four corners (signoff/pending).

