Benches of crr_frontend
=======================

Every bench drives the block as a receiver sees it: VDD from an ideal supply, the reference
current sunk into IBIAS, a differential source behind an ideal balun at RFP and RFN, and a
load capacitor on each output. The frequencies, tone levels, source resistance, load and
reference current are those of the specification. ``sorge design`` writes them into the bench
include build/KIT/bench.inc (sorge/rig.py, from designs/crr/templates/bench.inc.j2), together
with the kit devices that the benches use: the LO buffers, the IBIAS pad's protection diodes
and the reference mirror of the start-up bench. The configuration's ``[spice] include`` puts
that file in every run's header, so a design for another LO is signed off at its own LO, and
``-D bench=FOLDER`` takes another design's include.

=============== ========= ============================================== =========================
Parameter       Default   Meaning                                        From the specification
=============== ========= ============================================== =========================
flo             1.3 GHz   LO frequency                                   signal.lo_hz
frf, frf2       1.31 and  RF tones; frf alone in the noise bench's       signal.rf_hz
                1.311 GHz transient, which reads the IF at frf - flo
rsrc            50 ohm    differential source resistance                 signal.source_ohm
cload           0.5 pF    load on each output                            signal.load_pf
ibias_a         10 uA     reference current into IBIAS                   signal.ibias_ua
ptone_dbm       -60 dBm   each tone of twotone and of the noise          signal.tone_dbm
                          bench's transient
pgrid_dbm       -70 dBm   each tone of the ifbw grid                     signal.grid_tone_dbm
tsettle         300 ns    wait of the LO-driven benches before their     the topology's [benches],
                          window, from the operating point               1 us on sky130A
opsweep         1         the dc and start-up benches' operating point   the topology's [benches],
                          from a sweep of VDD (1) or solved directly (0) 0 on sky130A
=============== ========= ============================================== =========================

benches/rig.inc holds what every bench shares on top of that: the loads, the pad diodes, and
a control block that writes the parameters into bench_setup.txt in each run's folder. A value
given with ``--at`` comes last in a deck and so wins there. The noise bench, a command, writes
its own decks; it gives each value that a row or ``--at`` sets again after the header, and
refuses one that its decks do not use (tests/test_bench_parameters.py runs every bench on a
2 GHz specification, and the noise bench with ``--at ptone_dbm=-66``).
The LO of the transient benches comes from benches/lo_drivers.inc: an ideal 25 % pulse per
phase, buffered by two inverters of kit transistors on a supply of their own, so that their
current stays out of the supply row. Input power is always the available power of the
source, P = A^2 / (8 R_S) for a tone of EMF amplitude A, and the conversion gain is the
differential I output over the differential voltage at the pins.

============ ============================================================ ===========================
Bench        Method                                                       Figures
============ ============================================================ ===========================
dc           operating point at the end of a sweep of VDD from 0, margins idd_ma, sat_margin_mv,
             from probed nets (doc/operating_point.rst), one AC point     headroom_mv, ils_ma,
             at 10 MHz                                                    tia_loop_gain,
                                                                          well_rail_mv,
                                                                          well_fwd_ua
startup      VDD ramp from 0 in 1 or 100 us without LO, from an ideal or  idd_error_pct, fwd_ua,
             a mirror-fed reference, then a DC table of the junctions     state_mv, settle_us,
                                                                          pin_over_vdd_mv
biasstep     one step of IBIAS (+-5 %) or VDD (+-20 mV) from the          overshoot_pct,
             operating point without LO, 42 us transient, four runs       ringing_pct, settle_us
twotone      transient, two -60 dBm tones at frf and frf2, 1 us           gain_db, iip3_dbm,
             window of the I output 300 ns after the operating point      lo_feedthrough_mv
ifbw         transient, 40 tones of -70 dBm at f_LO + k x 5 MHz with      bw_mhz, peaking_db
             Schroeder phases, 200 ns window after 100 ns
noise        command: the NF model of doc/nf_model.rst                    nf_dsb_db,
                                                                          flicker_corner_mhz
============ ============================================================ ===========================

Each deck resamples its vectors onto a 20 ps grid with ``linearize`` and writes them with
``wrdata``, and its post script (sorge/measure/) reads every tone as one DFT bin over the
last whole window. All tones of a bench complete a whole number of periods in its window,
so a rectangular window is leakage-free once the block has settled.

twotone
-------

gain_db is read at the 10 MHz tone. iip3_dbm is P_in + (P_fund - P_IM3)/2 for each side
(10 MHz with the 9 MHz product, 11 MHz with the 12 MHz product), and the lower side is
reported. lo_feedthrough_mv is the amplitude of the 1.3 GHz bin of the differential I
output.

The products sit one bin from tones 100 dB larger, so the smallest settling of the block
leaks into them. With 100 ns of settling, the tones' skirt stood at -70 dBc beside the
products, as high as the products themselves, because V_LOB and the switch-gate nets take
about 300 ns to settle from the operating point. The bench therefore waits 300 ns, and the
post script reads the IF bins by a fit rather than by single DFT bins. The tones (10 and
11 MHz) and the third- and fifth-order products (8, 9, 12 and 13 MHz) each get their own
bin, the two tones also get a linear envelope, and a ramp takes up a settling baseline.
The fit works on those bins and on five bins on each side that must be empty (3 to 7 and
14 to 18 MHz), whose leftovers tell how much of the neighbouring content is leakage. Each
product is read with the largest leftover of the nearest empty bins (6, 7, 14 and 15 MHz)
added, and im3_floor_dbc prints it. The run fails when a tone's amplitude changes by more
than 0.01 dB across the window, or when V_LOB moves by more than 5 mV. Content in an empty
bin is partly read as drift, so it can move IIP3 either way: 40 dB under the products by
up to 0.1 dB, 20 dB under them at 6 MHz by 0.37 dB upwards (a listed miss in
tests/test_twotone_measure.py). On the schematic the empty bins lie 28 to 44 dB under the
products.

dc
--

The deck sweeps VDD from 0 to the corner's supply in 5 mV steps, each point solved from the
one before, and takes the last point as the operating point: the one that a slow power-up
reaches. A direct operating point is not reliable here. At ss_cold under the kit's mismatch
ngspice's Newton iteration, gmin stepping and source stepping all failed in 29 of 100 draws,
and its fallback, a transient of 10 us from power-on, returned the circuit before its bias
loops had settled: in draw 27 the supply current 3.4 % under the sweep's, and at the nominal
point itself, with the reference PNP fed through a resistor, 5.4 % under it, with M_LN's gate line
3.7 mV under VDD and the clamp off (``signoff sim signoff/crr_sg13g2.toml dc --corner
ss_cold --samples 100`` on the design of ce645eb, and its decks run again by hand). The
sweep solved all 100 draws. Where the block has two states, the sweep shows the
one it powers up into. On sky130A the sweep stalled in gmin stepping point after point and
passed the bench's 2 minutes at tt, while the direct operating point solves every corner, so
there the deck solves it directly; the bench include's parameter opsweep (1 on ihp-sg13g2, 0
on sky130A, from the topology's [benches]) chooses, and the start-up bench follows it too.
The deck writes the sweep, or the single point, to dc_sweep.txt, and the post script writes
its last point to dc_nodes.txt before it reads it.

The post script takes each device's V_DSAT from the gm/ID tables (doc/tables.rst) at the
device's V_GS, V_DS and V_SB from the node voltages, at the process corner and temperature
that the run's deck names. Device names do not survive extraction, so the margins then need
none. The tables hold one 10 um finger, and the block's devices have other finger widths,
which likely explains why the tables' V_DSAT differs a little from the model's own:
M_TIA (20 um fingers) reads 5 to 6 mV under it, M_LN (8 um fingers) and the replica's sink
1 to 2 mV over it, and M_LP and the AI and NC devices agree to the 0.1 mV printed
(tests/test_dc_measure.py, on the three runs of tests/cases). No figure of the deck needs a
device's name: the I_LS sources' current is read across their source resistors R_LSS (at
the resistors' drawn value, so off by their corner at the resistor corners), and the junction
copies sit in the subcircuit well_copies of the bench include, which benches/wells.inc
instantiates on the junctions' nets. The junction and small-signal currents that the deck
once printed by device name for the hand checks of tests/test_bias_hand.py stay in the
recorded runs of tests/cases.

Besides the margins and headroom of doc/operating_point.rst, the dc post script prints the
bias circuits' figures of doc/bias.rst: ils_ma (the four I_LS sources' current from VDD,
part of idd_ma), servo_level_mv and servo_margin_mv (the servo replica's output and its
height over V_DSAT,TIA) and vg_drop_mv (how far the clamp pulls M_LN's gate line below VDD).
After the sweep the deck solves the operating point directly and, where its supply current
equals the sweep's last point within 0.01 %, runs one AC point at 10 MHz with a test current
into IN_IP and prints tia_loop_gain, the TIA's output over its input (finding 27). Elsewhere
it prints that the figure was not measured. The parameter loopgain = 0 leaves this step out,
which the mismatch row supply_current_mismatch does: a failed direct operating point is an
error of ngspice, which voids the run.

It also prints the well lines' figures:

================ =================================================================
Figure           Meaning
================ =================================================================
nwl_mv, pwl_mv   the n-well line and the p-well line
nwl_rail_mv,     each line's distance to the rail it is pulled towards (VSS for NWL,
pwl_rail_mv      VDD for PWL); well_rail_mv is the least of them
nwl_fwd_mv,      the largest forward bias over the junctions on each line
pwl_fwd_mv
pnp_beta         the current gain of the kit's PNP fed 1 uA at the bench's corner
well_fwd_ua      the forward current of every junction on the lines, from the kit
                 devices of the bench include's well_copies, the parasitic bipolar
                 paths included
================ =================================================================

The gate term of the headroom condition, headroom_gate_mv, is the replica's sink's slack,
V_AIB less its V_DSAT. tests/test_bias_hand.py holds each kind of figure to a hand
calculation, on the tt run or, for the wells, on the ss_cold run.

ifbw
----

The window starts 300 ns after the operating point, and the run fails when V_LOB moves by
more than 5 mV across it. The gain of each tone is its I output over its RF pin voltage.
bw_mhz is the first point at which the gain falls 3 dB under the gain at low IF,
interpolated in dB against log frequency, and peaking_db is how far the greatest gain rises
over the 5 MHz gain. The gain at low IF (gain_low_if_db) comes from a one-pole fit, ``1/|H|^2
= a + b f^2``, of the three lowest tones; where those do not fall like one pole, or the fit lies
under the 5 MHz tone, the 5 MHz tone's gain stands. Against the 5 MHz tone alone a one-pole
response read fp sqrt(10^0.3 (1 + (5 MHz/fp)^2) - 1), 1.3 % high at 40 MHz but 6.6 % high
near 20 MHz, where SKY130's pole sits at ff_hot (design review, SKY130 port, finding K1).
The interpolation between tones 5 MHz apart reads a pole near 20 MHz 0.5 % low. The bench fails when the gain stays above the -3 dB level up to
the last tone, and when the grid stops under twice the predicted bandwidth, for now the
feedback pole 1/(2 pi R_FB C_FB), which the sizer keeps at or under 100 MHz (96.5 MHz on
the sized design). The grid reaches 200 MHz for that reason. The pole is a poor predictor
now that the TIA input's capacitance sets the bandwidth (about 45 MHz measured). It also prints
gain_10mhz_db, which ``python3 -m sorge.measure.agree`` holds to twotone's gain_db within
0.3 dB at every corner after each sign-off run.

Figures on the schematic
------------------------

Run: ``taskset -c 0,1 signoff run signoff/crr_sg13g2.toml -v`` at commit 5eb9988, first-cut
sizes of attempt 1, every resistor and capacitor typical. The last row is printed by
``python3 -m sorge.measure.agree`` on that run.

=========================== ======== ======== ======== ==================
Figure                      tt       ss_cold  ff_hot   Limit
=========================== ======== ======== ======== ==================
conversion gain, dB         24.13    20.21    22.40    at least 28
IF bandwidth, MHz           43.54    40.77    48.75    at least 20
peaking, dB                 0        0        0        at most 1
DSB NF, dB                  6.91     7.88     8.69     at most 10
in-band IIP3, dBm           -10.05   -22.40   -15.23   at least -32
LO feedthrough, mV          5.7e-8   8.1e-8   2.6e-8   at most 10 (stretch)
flicker corner, MHz         0.386    0.397    0.325    at most 1 (stretch)
IM3 at 9 MHz, dBc           -100.2   -75.2    -89.8
empty-bin floor, dBc        -128.5   -119.2   -121.2
ifbw gain at 10 MHz, dB     24.13    20.21    22.40    twotone within 0.3
=========================== ======== ======== ======== ==================

The gain misses its row at every corner, by 3.9 dB at tt. Most of the loss is at X, as
review finding 27 describes. The LO feedthrough is zero to numerical precision, because
the schematic is exactly balanced. It becomes a real figure on the extracted netlist.

Comparisons
-----------

Each figure that these benches print is held, at one point, to a hand value or a second
simulation that would show a factor of 2 or a swapped sense.

================== ================================================== ===========================
Figure             Comparison                                         Where
================== ================================================== ===========================
gain_db            ideal stand-in: (sqrt 2/pi) 30 mS x 2 kohm =       tests/test_benches_ideal.py
                   28.63 dB, the gain function, within 0.3 dB;
                   read 28.51 dB with the 60 MHz pole's 0.12 dB
gain_db            ifbw's gain at 10 MHz, a second simulation with    make check, every corner
                   another stimulus, within 0.3 dB
iip3_dbm           ideal stand-in with a cubic LNTA term: -20.0 dBm   tests/test_benches_ideal.py
                   by hand, read -20.01 dBm
iip3_dbm           IM3 slope of 3 dB/dB between -60 and -54 dBm       recorded runs below
                   at tt and ss_cold
lo_feedthrough_mv  ideal stand-in with 1 % of LO0 on OUT_IP,          tests/test_benches_ideal.py
                   5.40 mV by hand, read 5.50 mV
bw_mhz             ideal stand-in with a 60 MHz pole; synthetic       tests/test_benches_ideal.py
                   one-pole response within 1 %                       and unit tests
peaking_db         ideal stand-in, 0 dB; synthetic responses          as above
nf_dsb_db          ideal stand-in, 8.54 dB by hand, read 8.545 dB     tests/test_benches_ideal.py
flicker_corner_mhz synthetic white-plus-1/f density with a known      unit tests
                   corner
ils_ma             per input (IN - OUT)/R_FB + IN/R_D at tt, 19.69 uA tests/test_bias_hand.py
                   by hand; the four sources within 2 %
servo_margin_mv    V_DSAT,TIA + 95 mV by design, within 15 mV at tt   tests/test_bias_hand.py
tia_loop_gain      (g_m - 1/R_FB) / (sum of g_ds + 1/R_FB) = 13.5 at  tests/test_bias_hand.py
                   tt, read 12.56, within 10 %
vg_drop_mv         VDD - V(VG), with Z_REP within 30 mV of ROOM       tests/test_bias_hand.py
                   while the clamp acts, at tt
================== ================================================== ===========================

IM3 slope
~~~~~~~~~

Run once outside CI on the schematic at commit 5eb9988, with
``signoff sim signoff/crr_sg13g2.toml twotone --corner CORNER --at prf_dbm=LEVEL`` (the
parameter is now ptone_dbm)
(the -60 dBm rows come from runs without ``--at``). The slope is the products' rise in
dB over the input's rise, so 3 dB/dB for third-order products.

======= ========== ======== ============ ============= ============ ========= ===============
Corner  Tone level gain, dB IM3 at 9 MHz IM3 at 12 MHz empty bins   IIP3, dBm slope from the
                                                                              row above, dB/dB
======= ========== ======== ============ ============= ============ ========= ===============
tt      -66 dBm    24.133   -108.2 dBc   -107.7 dBc    -122.3 dBc   -12.91
tt      -60 dBm    24.133   -100.2 dBc   -104.3 dBc    -128.5 dBc   -10.05    2.33 and 1.56
tt      -54 dBm    24.132   -87.3 dBc    -87.9 dBc     -128.2 dBc   -10.39    3.16 and 3.73
tt      -48 dBm    24.129   -74.5 dBc    -74.9 dBc     -131.9 dBc   -10.74    3.13 and 3.18
ss_cold -60 dBm    20.207   -75.2 dBc    -75.5 dBc     -119.2 dBc   -22.40
ss_cold -54 dBm    20.193   -62.8 dBc    -62.9 dBc     -118.6 dBc   -22.59    3.07 and 3.09
======= ========== ======== ============ ============= ============ ========= ===============

At ss_cold, the corner that binds the IIP3 row, the products rise at 3.07 and 3.09 dB/dB
from -60 to -54 dBm, so the bench's level sits in the small-signal range there and its
IIP3 is an extrapolation from third-order products. At tt the design's IIP3 is near
-10 dBm, so at -60 dBm the products lie 100 dB under the tones, where ngspice's
transient is no longer exact. Between -60 and -54 dBm the 9 MHz product rises at
3.16 dB/dB but the 12 MHz product at 3.73 dB/dB, which misses the 3 +/- 0.3 dB/dB of
review finding 6, and below -60 dBm both slopes fall away. From -54 to -48 dBm both are
within it again. This is a listed miss. It costs nothing at tt, where the row has 22 dB
of margin, but it means that the bench's IIP3 is good to a few dB only where the products
lie more than about 90 dB under the tones.

Attempt 2 (the design of commit caa5c01, doc/operating_point.rst), run the same way on
2026-12-22:

======= ========== ======== ============ ============= ============ ========= ===============
Corner  Tone level gain, dB IM3 at 9 MHz IM3 at 12 MHz empty bins   IIP3, dBm slope from the
                                                                              row above, dB/dB
======= ========== ======== ============ ============= ============ ========= ===============
tt      -60 dBm    31.573   -76.6 dBc    -77.0 dBc     -124.9 dBc   -21.72
tt      -54 dBm    31.561   -63.8 dBc    -64.0 dBc     -120.4 dBc   -22.12    3.14 and 3.18
ss_cold -60 dBm    32.399   -82.6 dBc    -84.8 dBc     -113.4 dBc   -18.82
ss_cold -54 dBm    32.393   -69.8 dBc    -70.5 dBc     -112.9 dBc   -19.12    3.13 and 3.37
======= ========== ======== ============ ============= ============ ========= ===============

With the products now 64 to 85 dB under the tones, tt's slopes are within 3 +/- 0.3 dB/dB.
At ss_cold the 12 MHz product rises at 3.37 dB/dB, 0.07 over the tolerance, while the 9 MHz
product rises at 3.13. The 12 MHz product lies 28 dB over the empty bins at -60 dBm, so
leakage is not the cause; it was not traced further. This is a listed miss of review
finding 6 (doc/design_review.rst); the 9 MHz side, which sets the reported IIP3 at both
levels, is within it.

A tighter tolerance does not help. The same two tt runs with ``reltol=1e-4`` (a copy of
each run's deck, run with ngspice outside signoff) raised the empty bins to -103 and -101 dBc and read the
9 MHz product at -83.3 dBc at -60 dBm and -90.0 dBc at -54 dBm, which is no third-order
product at all. The empty-bin floor caught it, and IIP3 read -18.8 dBm, low rather than
high.

startup
-------

VDD ramps from 0 to the corner's value, with the reference current into IBIAS from the
start and the LO pins at 0 V, and the run goes on 29 us past the ramp. Before the ramp the
deck takes the operating point at the full supply for the supply current and the loop nets'
values, as the dc bench does, from the last point of a sweep of VDD from 0, with the
mirror's supply already up. Solved directly, 9 of 100 mismatch draws at ss_cold fell to
ngspice's transient fallback with the bias not yet started. Two parameters choose the case. The rows startup_current, startup_forward and
startup_state take both ramps with the ideal source, and the rows of the same names with
_mirror the 1 us ramp with the mirror, so signoff runs the bench three times at every corner:

======= ===================================================================================
tramp   the ramp's length, 1 us or 100 us
ref     where the reference current comes from: 1, an ideal source; 2, a kit-device mirror
        (an NMOS and then a PMOS mirror, 4 um by 8 um and 8 um by 4 um, fed the specification's
        current) on a supply of its own that ramps with VDD, so that the pin can never rise
        above VDD, as with a chip's own reference
======= ===================================================================================

The ideal source drives the pin through the pad's diode to VDD until the block can sink the
current, and the mirror cannot. The supply current is VDD's current plus the pin's, each run
against its own operating point. Run: the ``signoff run`` inside the CI run of commit
bcd24ca (doc/ci_budget.rst), on the schematic of the sized design, when the rows still took
all four cases:

============== ======= =========== ============= ============== ============ ==========
Corner         ramp    pin over    reference     settled        largest      settling
               (ref)   VDD, mV     current, uA   current error  junction     after the
                                                 %              current, uA  ramp, us
============== ======= =========== ============= ============== ============ ==========
tt             1 us    728.5 (1)   10 (1)        0.0006         0.018        12.2
                       0 (2)       10.007 (2)    0.0007         0.022        12.2
tt             100 us  728.5 (1)   10 (1)        0.003          3.5e-10      4.2
                       0 (2)       10.007 (2)    0.003          3.5e-10      4.2
ss_cold        1 us    834.1 (1)   10 (1)        0.0005         1.7e-5       19.4
                       0 (2)       9.750 (2)     0.0006         1.7e-5       19.8
ss_cold        100 us  834.1 (1)   10 (1)        1.4e-5         1.4e-5       10.4
                       0 (2)       9.750 (2)     1.5e-5         1.3e-5       10.8
ff_hot         1 us    561.6 (1)   10 (1)        7.6e-7         1.26         4.5
                       0 (2)       10.175 (2)    8.3e-8         1.69         4.5
ff_hot         100 us  561.6 (1)   10 (1)        7.2e-7         0.012        0.4
                       0 (2)       10.175 (2)    1.9e-7         0.011        0.4
ff_hot_lv_wcs  1 us    561.6 (1)   10 (1)        4.8e-7         2.40         6.2
                       0 (2)       9.931 (2)     1.9e-7         2.79         6.3
ff_hot_lv_wcs  100 us  561.6 (1)   10 (1)        2.9e-7         0.0069       0.5
                       0 (2)       9.931 (2)     2.5e-7         0.0068       0.5
============== ======= =========== ============= ============== ============ ==========

Every state error was under 0.031 mV. With the ideal source the pin's largest rise over VDD is the pad diode's forward voltage at
10 uA while VDD is still 0 (728 mV at 27 C by hand from diodevdd_mod).

The 100 us ramp first stalled at ff_hot_lv_wcs when V(IBIAS) passed 104 mV. The pad diode to
VSS was then the kit's antenna diode (dantenna, 10 um by 10 um), whose area model carries a
soft breakdown (ibv = 0.35 uA, nbv = 48.9) that ngspice's diode model adds only beyond
3 n V_T of reverse bias. At 125 C that is 104 mV, and there the diode's current steps from
3.6 pA to 380 pA (a lone diode swept in ngspice). Without that diode, or with the kit's 2 kV
pad diodes (diodevdd_2kv and diodevss_2kv) in place of both antenna diodes, the same run
settles in 11 s. The pad now has the kit's pad diodes, whose breakdown terms leave no such
step.

================ =================================================================
Figure           Meaning
================ =================================================================
idd_error_pct    the supply current over the last 1 us against the operating point's,
                 in % (project row startup_current, at most 5)
fwd_ua           the largest forward current of the biased wells after the ramp ends,
                 the parasitic bipolars included (project row startup_forward, at most 5)
pin_over_vdd_mv  the largest voltage of IBIAS over VDD during the run
ibias_op_ua      the reference's current into IBIAS at the operating point
settle_NET_us    each loop net's settling time after the ramp, to 1 % of its final
                 value or 1 mV: V_AIB, V_LS, VG, NWL and PWL
state_mv         the largest distance of a loop net's value over the last 1 us from its
                 operating-point value, in mV, with state_NET_mv for each (project row
                 startup_state, at most 5): a loop resting in a second state settles
                 too, and the servo's second state moves the supply current by only 2 %
                 at ff_hot
================ =================================================================

The wells' current comes from benches/wells_sweep.inc, which the deck includes after its own
control block, and the bench include's junction_kinds, one copy of each junction kind. In a transient the junction copies of the dc bench would carry their
capacitances' currents through their meters, so this include writes the junctions' nets
from the transient and then sweeps one copy of each junction kind in DC; the post script
reads each junction's current off that table at every instant. A net still outside its band
in the last 4 us fails the run rather than giving a settling time.

biasstep
--------

Each run steps the block once from its operating point, IBIAS by +5 % or -5 % or VDD by
+20 mV or -20 mV, at 2 us, chosen by the parameter bstep (1 to 4), and runs to 42 us. The
row bias_overshoot lists all four values of bstep, so signoff runs the bench four times at
every corner. For V_AIB, V_LS (the servo's output), VG and both well lines the post script
prints the step, the overshoot and the settling time to 1 % of the net's largest swing
(sorge/measure/settle.py).

The overshoot is the largest swing past the final value that follows a net's largest
excursion from it, in % of that excursion. For a net that steps to a new value that is the
usual overshoot; for a net that a loop holds, which a disturbance kicks and the loop brings
back, it is the swing back past the final value against the kick. Both follow the same
damping law in a second-order loop, about 25 % near 45 degrees of phase margin. A net whose
largest excursion is under 1 mV is printed as not judged, and a run in which no net moved
by 1 mV, or a net is still moving in its last 4 us, fails.

The ringing is the net's second swing past the final value against its first, in %
(project row bias_ringing, at most 25). The first swing is the largest run back past the
final value after the net's largest excursion, and the second the largest run on the far
side after it, so that a small wiggle between them stands for neither. A fast path that carries part of a net's move and
has finished moving scales both swings alike, so the ratio is the loop's own damping where
the overshoot would be diluted, and for a second-order loop it equals the step overshoot. A
net without a first swing past its final value, or with one under a tenth of its largest
excursion, reads 0; such a first swing is too small for its ratio to say anything of the
loop, and a 10 ns coupling glitch on a VDD step crosses the final value by 5 % of the move.
