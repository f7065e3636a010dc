Benches of crr_frontend
=======================

Every bench drives the block as a receiver sees it: VDD from an ideal supply, 10 uA sunk
into IBIAS, a 50 ohm differential source behind an ideal balun at RFP and RFN, and 0.5 pF
on each output. benches/rig.inc holds what the benches share (f_LO = 1.3 GHz,
f_RF = 1.31 GHz, R_S = 50 ohm and the loads). The LO of the transient benches comes from
benches/lo_drivers.inc: an ideal 25 % pulse per phase, buffered by two inverters of kit
transistors on a supply of their own, so that their current stays out of the supply row.
Input power is always the available power of the source, P = A^2 / (8 R_S) for a tone of
EMF amplitude A, and the conversion gain is the differential I output over the
differential voltage at the pins.

============ ============================================================ ===========================
Bench        Method                                                       Figures
============ ============================================================ ===========================
dc           operating point, margins from probed nets                    idd_ma, sat_margin_mv,
             (doc/operating_point.rst)                                    headroom_mv
twotone      transient, two -60 dBm tones at 1.31 and 1.311 GHz, 1 us     gain_db, iip3_dbm,
             window of the I output 300 ns after the operating point      lo_feedthrough_mv
ifbw         transient, 30 tones of -70 dBm at f_LO + k x 5 MHz with      bw_mhz, peaking_db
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
reported. Before the 1 us window starts, V_LOB and the switch-gate nets must settle from
the operating point, which takes about 300 ns. With 100 ns of settling the skirt of the
tones stood at -70 dBc in the empty bins beside the products, as high as the products
themselves. With 300 ns it fell to -116 dBc, 17 dB under the products at tt. To keep a
residual floor from ever raising IIP3, each product is read together with the largest of
the empty bins two and three spacings beyond it (6, 7, 14 and 15 MHz), and im3_floor_dbc
prints that floor. lo_feedthrough_mv is the amplitude of the 1.3 GHz bin of the
differential I output.

ifbw
----

The gain of each tone is its I output over its RF pin voltage. bw_mhz is the first point
at which the gain falls 3 dB under that of the 5 MHz tone, interpolated in dB against log
frequency, and peaking_db is how far the greatest gain rises over the 5 MHz gain. Because
the reference is the 5 MHz tone rather than DC, a one-pole response at 40 MHz reads 1.3 %
high (0.45 % at 60 MHz). The bench fails when the gain stays above the -3 dB level up to
the last tone, and when the grid stops under twice the predicted bandwidth, for now the
feedback pole 1/(2 pi R_FB C_FB) = 66.3 MHz of the first-cut sizes. It also prints
gain_10mhz_db, which ``python3 -m sorge.measure.agree`` holds to twotone's gain_db within
0.3 dB at every corner after each sign-off run.

Figures on the schematic
------------------------

Run: ``taskset -c 0,1 signoff run signoff/crr_sg13g2.toml -v`` at commit 94a8166, first-cut
sizes of attempt 1, every resistor and capacitor typical.

=========================== ======== ======== ======== ==================
Figure                      tt       ss_cold  ff_hot   Limit
=========================== ======== ======== ======== ==================
conversion gain, dB         24.13    20.21    22.40    at least 28
IF bandwidth, MHz           43.56    40.72    48.73    at least 20
peaking, dB                 0        0        0        at most 1
DSB NF, dB                  6.58     7.79     8.23     at most 10
in-band IIP3, dBm           -11.20   -22.70   -14.98   at least -32
LO feedthrough, mV          5.7e-8   8.1e-8   2.6e-8   at most 10 (stretch)
flicker corner, MHz         0.165    0.169    0.150    at most 1 (stretch)
ifbw gain at 10 MHz, dB     24.13    20.21    22.40    twotone within 0.3
=========================== ======== ======== ======== ==================

The gain misses its row at every corner, by 3.9 dB at tt. Most of the loss is at X, as
review finding 27 describes. The LO feedthrough is zero to numerical precision, because
the schematic is exactly balanced. It becomes a real figure on the extracted netlist.

Comparisons
-----------

Each figure that these benches print is held, at one point, to a hand value or a second
simulation that would show a factor of 2 or a swapped sense.

================== ================================================== =====================
Figure             Comparison                                         Where
================== ================================================== =====================
gain_db            ideal stand-in: (sqrt 2/pi) 30 mS x 2 kohm =       tests/test_benches_
                   28.63 dB, the gain function, within 0.3 dB;        ideal.py
                   read 28.51 dB with the 60 MHz pole's 0.12 dB
gain_db            ifbw's gain at 10 MHz, a second simulation with    make check, every
                   another stimulus, within 0.3 dB                    corner
iip3_dbm           ideal stand-in with a cubic LNTA term: -20.0 dBm   tests/test_benches_
                   by hand, read -20.01 dBm                           ideal.py
iip3_dbm           IM3 slope of 3 dB/dB between -60 and -54 dBm       recorded run below
lo_feedthrough_mv  ideal stand-in with 1 % of LO0 on OUT_IP,          tests/test_benches_
                   5.40 mV by hand                                    ideal.py
bw_mhz             ideal stand-in with a 60 MHz pole; synthetic       tests/test_benches_
                   one-pole response within 1 %                       ideal.py and unit tests
peaking_db         ideal stand-in, 0 dB; synthetic responses          as above
nf_dsb_db          ideal stand-in, 8.54 dB by hand (doc/nf_model.rst) tests/test_benches_
                                                                      ideal.py
flicker_corner_mhz synthetic white-plus-1/f density with a known      unit tests
                   corner
================== ================================================== =====================

IM3 slope
~~~~~~~~~

Run once outside CI, on the schematic at tt:
``signoff sim signoff/crr_sg13g2.toml twotone --corner tt`` and the same with
``--at prf_dbm=-54``.

========== ========== ============ ============ =============
Tone level gain, dB   IM3 at 9 MHz IM3 at 12 MHz IIP3, dBm
========== ========== ============ ============ =============
-60 dBm    24.133     -98.69 dBc   -99.13 dBc   -11.20
-54 dBm    24.132     -86.47 dBc   -86.69 dBc   -10.90
========== ========== ============ ============ =============

The products rose by 18.2 and 18.4 dB for 6 dB more input, a slope of 3.04 and
3.07 dB/dB, so -60 dBm sits in the small-signal range and the bench's IIP3 is an
extrapolation from third-order products, as intended.
