Design review findings and their covering tests
===============================================

The design review of the SORGE plan found seventeen faults: twelve in the first review
of the plan, five more in the second review after the change of finding 12. This table
gives, for each, the test or run that covers it in this repository and whether that
exists yet. "Exists" means the test or run is committed and is run by ``make check``,
or the run was made and its figures are recorded in the named document. Where a
covering test exists only in part, the missing part is said.

The state is that after issue 1 (schematic, dc bench, mixer_quad layout, sign-off in CI).

.. list-table::
   :header-rows: 1
   :widths: 4 22 44 10

   * - #
     - Finding
     - Covering test or run in this repository
     - Exists
   * - 1
     - gain equation 6 dB high
     - unit test of the gain function against an ideal-element ngspice bench (30 mS per
       half, ideal 25 % switches, ideal 2 kohm TIA), 28.6 dB within 0.3 dB. Waits for the
       twotone bench (issue 2) and the gain function of the sizer (issue 4).
     - no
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
       against the twotone bench at tt. Wait for issues 2 and 4.
     - no
   * - 6
     - no test levels were set
     - once outside CI, twotone at two levels 6 dB apart shows an IM3 slope of 3 dB/dB
       within 0.3; the ifbw gain at 10 MHz agrees with the twotone gain within 0.3 dB.
       Wait for the benches (issue 2).
     - no
   * - 7
     - IF bandwidth beyond the bench's grid
     - unit test of the -3 dB crossing on a synthetic one-pole response, and a case whose
       crossing lies beyond the last tone, which must fail. Wait for the ifbw bench
       (issue 2).
     - no
   * - 8
     - width fault caught only in some forms
     - ``signoff sim`` twotone on the patched copy at the three corners before the
       [[fault]] entry is added. Listed in signoff/pending as sorge:fault:lnta_width; it
       waits for the twotone bench.
     - no
   * - 9
     - CI took 95 to 150 minutes
     - one timed ``.ci/run`` on two cores. Sign-off runs once, inside ``make check``. The
       time of this issue's run, on ihp-sg13g2 alone, is in the closing note of issue 1;
       a run with both kits waits for the SKY130 block.
     - in part
   * - 10
     - two benches needed handles that extraction removes
     - both benches on the first extracted netlist of each kit, and a test that fails
       when the frozen operating point shows more than one conducting switch on an X
       node. Not covered yet, and the present dc bench does not follow the fix: it reads
       V_DSAT of the stack devices from the model by instance name
       (``@n.xdut.xm_lp_p.nsg13_lv_pmos[vdss]``), which works on the schematic only. The
       margins must move to probed net voltages and the tables' V_DSAT (issue 4) before
       the bench meets an extracted netlist.
     - no (listed miss)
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
       current-match check; the noise bench on the first extracted netlists. Wait for
       the pump and the noise bench.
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
