Design review findings and their covering tests
===============================================

The design review of the SORGE plan found twenty-seven faults: twelve in the first review
of the plan, five more in the second review after the change of finding 12, and ten in the
plan's second round (findings 18 to 27, from cases out of the specification, from attempt 1
of the corner study and from its review). This table gives, for each, the test or run that
covers it in this repository and whether that exists yet. "Exists" means the test or run is
committed and is run by ``make check``, or the run was made and its figures are recorded in
the named document. Where a covering test exists only in part, the missing part is said.
The project's own reviews follow the table: the cases of the second review of the plan, the
review of the NF model and bench changes of issue 2, and the review of the attempt-2 bias
of issue 3a.

The state is that after issue 3a (attempt 2 of the corner study, first part, on the
schematic).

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
       doc/operating_point.rst. Attempt 1 missed at ss_cold and ff_hot; attempt 2 meets
       both rows at eight of the nine points and misses headroom at (ff, 125 C, 1.08 V)
       with worst-case resistors, which is a corner of its own (finding 22). The sizing test that rejects the old first-cut point
       from the ss tables waits for the sizer (issue 4).
     - in part
   * - 3
     - supply current ran away at the fast corner
     - the dc bench's idd_ma at ff_hot and at the crossings, doc/operating_point.rst:
       2.254 mA at ff_hot in attempt 2, at most 2.292 mA over the nine points, with the
       I_LS sources' share printed apart (ils_ma). The current is set by the AI-gate
       replica, whose reference now sits on V_NEG beside its sink, so that one mirror
       ratio rather than three sets it.
     - yes
   * - 4
     - f_T rule made the PMOS infeasible
     - sizing test on both kits' tables that returns a feasible point or a stop naming
       the failed condition. Waits for the tables and the sizer (issue 4) and the SKY130
       kit file.
     - no
   * - 5
     - IIP3 predicted from the wrong stage
     - predictor tests with each term limiting, in both orders, and the prediction check
       against the twotone bench at tt. The twotone bench exists; the predictor waits
       for the sizer (issue 4).
     - in part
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
       issue 3a below for the run. The sizer's prediction of the faulted gain waits for
       issue 4.
     - in part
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
       (``@n.xdut.xm_lp_p.nsg13_lv_pmos[vdss]``), which works on the schematic only, until
       the tables' V_DSAT arrive (issue 4).
     - in part (listed miss)
   * - 11
     - stale or half-written results were trusted
     - cases in tests/cases that must each fail: a GDS touched after the run, a PARTIAL
       report.json, a report without its lvs item, a garbled values.csv, a truncated
       table and a changed sweep grid. Wait for ``sorge report`` and the tables.
     - no
   * - 12
     - revised bias still did not close at the slow corner
     - the dc bench at ss_cold attempt by attempt in doc/operating_point.rst. Attempt 1
       (within the rails): sat_margin_mv -3.6, headroom_mv -133.6 at ss_cold. Attempt 2
       with V_NEG held at -0.2 V by a bench source: 102.3 and 54.8. The rail itself is
       issue 3b, attempt 3 issue 3c; SKY130 waits for its block.
     - in part
   * - 13
     - bare LO pump cannot reach the rail at ss and overshoots at ff
     - the dc bench as a transient at ss_cold, ff_hot and both crossings printing
       v_neg_mv and the largest terminal voltage; a sizing test that rejects a pump
       that cannot reach its target at ss. No pump is built yet (attempt 2, issue 3).
     - no
   * - 14
     - operating-point analyses see the pump idle
     - a case in tests/cases that leaves V_NEG unforced and must fail the noise bench's
       current-match check; the noise bench on the first extracted netlists. The noise
       bench exists; the pump and the check wait for issue 3b.
     - no
   * - 15
     - letting the pump settle in every bench would take CI past two hours
     - the project row holding V_AIB's drift under 2 mV, and per-bench times of the
       first timed two-core CI run. Wait for the pump and the transient benches.
       Listed in signoff/pending as sorge:spec:power_on for the power-on case.
     - no
   * - 16
     - a gate boost above VDD would break the fast corner
     - none needed while the boost stays out of the plan; the topology file has no
       boost.
     - not needed
   * - 17
     - the pump's LO current is hidden from the supply row
     - unit test of the post script on a synthetic LO waveform with a known mean, and
       the dc bench at tt on each kit's first extracted netlist printing lo_pump_ua.
       Wait for the pump.
     - no
   * - 18
     - the transient-noise row always passed
     - a case of one resistor and capacitor whose rms must match kT/C within 10 %, and one
       comparison of the trnoise deck with the switch-frozen ``.noise``. The 1 Mohm and
       1 pF deck was run once (section below), but no trnoise bench exists. Listed as
       sorge:trnoise:device_noise.
     - no
   * - 19
     - a negative rail that never starts could sign off
     - the power-on bench at the three corners, and a case with the pump's drive removed
       that must fail it. V_NEG is still a bench source (issue 3b builds the rail).
       Listed as sorge:spec:power_on.
     - no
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
     - idd_ma at ff_hot with the rail built, against the same run with V_NEG at ground.
       Waits for the rail (issue 3b); the sink is not cascoded yet.
     - no
   * - 24
     - the power-on row could neither reach nor see the stuck state
     - the power-on bench at the three corners and its time in doc/ci_budget.rst. Waits
       for the rail (issue 3b).
     - no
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
   sorge:spec:power_on.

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
     - Part of issue 3b, which adds the rail: the noise bench forces V_NEG at its cycle
       average and checks the supply current against the transient within 2 %. Until
       then V_NEG is a block port held by benches/rig.inc, which the noise decks include.
     - waits for the rail (issue 3b)
     - no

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
