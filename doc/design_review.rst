Design review findings and their covering tests
===============================================

The design review of the SORGE plan found seventeen faults: twelve in the first review
of the plan, five more in the second review after the change of finding 12. This table
gives, for each, the test or run that covers it in this repository and whether that
exists yet. "Exists" means the test or run is committed and is run by ``make check``,
or the run was made and its figures are recorded in the named document. Where a
covering test exists only in part, the missing part is said. Findings 18 to 27 of the
plan's second round are covered by the corner study (issues 3a to 3c) and the trnoise
bench, and are not in this table yet. The review of the NF model and bench changes of
issue 2 follows the table.

The state is that after issue 2 (the twotone, ifbw and noise benches on the schematic).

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
       at (ss, -40 C, 1.32 V) and (ff, 125 C, 1.08 V) with ``signoff sim --at``; figures
       in doc/operating_point.rst, attempt 1. The sizing test that rejects the old
       first-cut point from the ss tables waits for the sizer (issue 4).
     - in part
   * - 3
     - supply current ran away at the fast corner
     - the dc bench's idd_ma at ff_hot (2.480 mA) and at both crossings (2.177 and
       2.269 mA), attempt 1 in doc/operating_point.rst. The current is set by the
       AI-gate replica, as the fix asks.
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
     - twotone at -60 and -54 dBm, run once outside CI and recorded in doc/benches.rst:
       3.07 and 3.09 dB/dB at ss_cold, the corner that binds IIP3, but 3.16 and
       3.73 dB/dB at tt, where the products lie 100 dB under the tones and ngspice is no
       longer exact. ``python3 -m sorge.measure.agree`` in ``make check`` holds the ifbw
       gain at 10 MHz to the twotone gain within 0.3 dB at every corner.
     - in part (listed miss at tt)
   * - 7
     - IF bandwidth beyond the bench's grid
     - tests/test_ifbw_measure.py: a synthetic one-pole response within 1 % and a
       response whose crossing lies beyond the last tone, which fails; the ifbw bench
       also fails when its grid stops under twice the predicted bandwidth.
     - yes
   * - 8
     - width fault caught only in some forms
     - ``signoff sim`` twotone on the patched copy at the three corners before the
       [[fault]] entry is added. The twotone bench exists, but the clean schematic misses
       the gain row at every corner (24.1 dB at tt), so no fault can turn the row from
       met to missed yet. Listed in signoff/pending as sorge:fault:lnta_width.
     - no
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
       (within the rails) is recorded: sat_margin_mv -3.6, headroom_mv -133.6 at
       ss_cold. Attempts 2 and 3 are issue 3; SKY130 waits for its block.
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
     - The bench fails loudly rather than reading a wrong figure. The grid is to follow
       the design once the sizer predicts the bandwidth (issue 4).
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
       average and checks the supply current against the transient within 2 %.
     - waits for the rail (issue 3b)
     - no
