Operating point of the CRR stack on ihp-sg13g2
==============================================

The CRR carries its whole current through one four-high stack per half: M_LP from VDD to
X, M_LN from X to Z, then R_S and an AI or NC PMOS into the TIA output, and the TIA NMOS
to ground. The mixer is coupled to X through C_M, so it adds no DC drop. Every device in
the stack must stay in saturation at every corner, and the plan's headroom condition says
how much room the gates and the output swing need. This page records the corner study
attempt by attempt. Attempt 1 keeps every bias inside the rails. Attempt 2 adds the three
bias mechanisms of the plan's section Three limits at the corners, with V_NEG from a bench
source, and the study of an LO-driven rail for it (doc/neg_rail.rst). Attempt 3 replaces
V_NEG with an adaptive well bias and keeps every node inside the rails again. Attempt 3 is
the block's bias; doc/bias.rst describes it.

The operating point as measured
-------------------------------

The plan's first-cut operating point was a hand estimate. Attempt 3 measures, on the
schematic (dc bench, signoff sim at commit c935d8a), in mV:

================== ===== ===== ===== ===== ======= =========
Corner             VDD   OUT   Z     X     AI room AI margin
================== ===== ===== ===== ===== ======= =========
tt, 27 C           1200  213   739   958   503     365
ss, -40 C          1080  227   574   854   322     210
ff, 125 C          1320  228   826   1062  576     405
================== ===== ===== ===== ===== ======= =========

AI room is the AI device's V_SD (Z less the R_S drop less OUT), and AI margin that less its
V_DSAT. The attempt-3 section below gives every node at every point run.

How the figures are made
------------------------

The dc bench (benches/dc.sp) solves the operating point with the RF pins held at ground
through 25 ohm each, the LO pins at 0 V and 10 uA into IBIAS. It writes every node voltage
and the V_DSAT of each stack device (the PSP model's ``vdss``) to files, and the post
script ``python3 -m sorge.measure.dc`` turns them into these figures:

============== ====================================================================
Figure         Meaning
============== ====================================================================
idd_ma         current into VDD plus the 10 uA of IBIAS
sat_margin_mv  least V_DS - V_DSAT (V_SD for PMOS) over the sixteen stack devices
headroom_mv    least of the three slacks below
============== ====================================================================

At an operating point the gate chain always adds up to VDD, because the replica sets
V_AIB to whatever the AI gates need. Its slack is therefore read as the room left below
V_AIB before the replica's sink M_AI_SINK leaves saturation, ``V_AIB - V_DSAT(M_AI_SINK)``,
with the sink's source on V_NEG in attempt 2 and on VSS in attempts 1 and 3.
Once that room is gone the replica can no longer hold the stack current, and the block is
starved. The output chain's slack is the AI or NC device's V_SD above its saturation edge
less the plan's 50 mV and an output peak of 80 mV. The 80 mV is the single-ended peak at
30 dB of gain of a tone 10 dB under the -32 dBm IIP3 limit, whose 50 ohm source drives the
high-impedance RF pins with its full 5 mV. The window slack is
``V_GS,LN - V_DSAT,n - V_DSAT,p - 100 mV`` for each half.

Since attempt 2 the window term is the room ``VDD - Z`` that M_LP and M_LN share, less both
V_DSAT and 100 mV. With M_LN's gate on VDD that room equals V_GS,LN, as before; once the
gate clamp pulls the gate line down, the room grows by the same amount.

The bench probes V_DSAT by device name, which is only possible on the schematic. That is
where signoff runs it today, because crr_frontend has no layout yet. Before the block is
laid out the post script must take V_DSAT from the gm/ID tables at the bench's corner
instead, as the plan's bench table says.

The post script's arithmetic is compared with the attempt-2 tt run's own files in
``tests/test_dc_measure.py``: M_LP_P's margin is 1.2 - 0.93781 - 0.16541 = 96.78 mV and the
output-chain slack is 0.64798 - 0.21497 - 0.13797 - 0.05 - 0.08 = 165.04 mV.
``tests/test_bias_hand.py`` holds the bias figures of the same run to hand calculations.

Attempt 1: within the rails
---------------------------

Sizes
~~~~~

The sizes in designs/crr/topology.toml at commit e46bce4 came out of a sweep of M_LN
width, AI length and width, replica width, level-shift follower width, sink length and
I_LS. What each one buys:

* M_LN at 96 um (12 fingers) runs near 10 uA/um, so V_GS,LN stays near 0.43 V at ff_hot.
  Wider devices lower V_GS,LN and close the level-shift window at the hot corners.
* The AI and NC devices at 240 um by 0.3 um, and a replica of 11.5 um. The replica is a
  lone finger at its own V_SD, and at 9.6 um (1/25 of the current) it ran the main
  devices about 20 % high.
* I_LS of 20 uA per TIA input (two 8 um by 1 um PMOS units), so I_LS R_FB is about
  0.08 V. The plan's 0.2 V would push the TIA output below its V_DSAT at ff_hot, where the
  TIA's V_GS falls to about 0.37 V.
* Mirror units 8 um by 2 um (NMOS) and 8 um by 1 um (PMOS), long for a small V_DSAT at the
  V_AIB floor and for output resistance.

Results at the five points
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each point is one run of
``signoff sim signoff/crr_sg13g2.toml dc --corner CORNER [--at vdd=V]`` on the schematic
at commit e46bce4. The three corners are those of the specification, and the two crossings
were run once with ``--at``. Node voltages of the P half and the IP branch, in mV:

================== ===== ==== ===== ===== ===== ====== ===== ====== ===== ===== ====
Point              GLN   Z    X     GLP   SH    S_AI   V_AIB OUT    IN    VPB   VLOB
================== ===== ==== ===== ===== ===== ====== ===== ====== ===== ===== ====
tt, 27 C, 1.20 V   1200  671  975   676   676   645    199   352    445   669   584
ss, -40 C, 1.08 V  1080  524  914   497   497   513    24    415    499   497   676
ff, 125 C, 1.32 V  1320  881  1078  926   926   854    520   237    338   873   455
ss, -40 C, 1.32 V  1320  711  1107  690   690   685    161   441    533   730   695
ff, 125 C, 1.08 V  1080  649  843   693   693   624    294   237    332   639   445
================== ===== ==== ===== ===== ===== ====== ===== ====== ===== ===== ====

GLN is M_LN's gate (on VDD through R_B), GLP is M_LP's gate and SH the level-shift
follower's output, and the AI gate equals V_AIB. The N half and the other three branches
agree with these within 0.1 mV, because the operating point is symmetric.

Margins V_DS / V_DSAT / margin in mV, the headroom slacks in mV, and the supply current:

================== ====== ============ ============ ============ ============ ===== ====== ====== ====== ========
Point              idd mA M_LP         M_LN         AI and NC    TIA          gate  output window sat    headroom
================== ====== ============ ============ ============ ============ ===== ====== ====== ====== ========
tt, 27 C, 1.20 V   2.207  225/168/57   304/165/139  293/140/153  352/138/214  45    23     96     56.9   23.3
ss, -40 C, 1.08 V  0.983  166/118/48   390/115/275  97/101/-4    415/99/316   -100  -134   223    -3.6   -133.6
ff, 125 C, 1.32 V  2.480  242/208/34   196/204/-7   617/176/441  237/175/62   319   311    -73    -7.3   -72.9
ss, -40 C, 1.32 V  2.177  213/140/73   396/140/257  244/115/128  441/109/332  37    -2     229    72.8   -1.5
ff, 125 C, 1.08 V  2.269  237/205/32   194/201/-6   387/174/213  237/174/63   92    83     -75    -6.5   -74.8
================== ====== ============ ============ ============ ============ ===== ====== ====== ====== ========

What attempt 1 shows
~~~~~~~~~~~~~~~~~~~~

At tt every stack device has at least 57 mV of margin and the headroom condition holds
with 23 mV, at 2.21 mA.

At ss_cold the gate chain runs out, as the plan's Feasibility table expects. V_AIB has
fallen to 24 mV, 100 mV under what the replica's sink needs, so the replica can no longer
set the current. The stack is starved to 0.98 mA, the AI and NC devices sit 4 mV under
their saturation edge, and the output chain is 134 mV short. Only a bias below ground
(attempt 2) can bring the current back.

At both hot points the level-shift window closes. PSP's V_DSAT stays at 0.17 V or more at
125 C even in weak inversion, and V_GS,LN is only 0.43 to 0.44 V, so M_LP and M_LN cannot
both keep 50 mV of margin. M_LN misses by 6 to 7 mV of saturation and the window by
73 to 75 mV. Narrowing M_LN raises V_GS,LN but loads the level shift further and
lowers gm. One idea for the next attempts is M_LN's body on VSS instead of Z, which adds
roughly 0.12 V of body effect to V_GS,LN. It departs from the plan's bias (body tied to
source) and must be weighed against the lower gm at the same current.

At (ss, -40 C, 1.32 V) the extra supply brings the current back to 2.18 mA, and the
output chain is 1.5 mV short.

The rows sat_margin (at least 50 mV) and headroom (at least 0 mV) are therefore missed at
ss_cold and ff_hot, and stand on signoff/pending with these figures. The supply_current
row is met on the schematic at all three corners, at most 2.48 mA (ff_hot).

Not covered yet
~~~~~~~~~~~~~~~

The limits file sets no resistor or capacitor corner, so every run used typical rppd,
rhigh and MIM values, and no mismatch was simulated.

Attempt 2, first part: servoed I_LS, gate clamp, V_NEG from the bench
---------------------------------------------------------------------

What changed
~~~~~~~~~~~~

Attempt 2 keeps the stack and adds the three mechanisms of doc/bias.rst: I_LS from a servo
on a 1/16 TIA replica, with a fixed resistor to ground at each TIA input so that the net
I_LS can go negative at the hot corner; a clamp that pulls M_LN's gate line below VDD once
the room of M_LP and M_LN falls under about 0.55 V; and the replica's sink on V_NEG, a block
port held at -0.2 V by benches/rig.inc. The sizes that moved, at commit caa5c01:

============ ================ ================= =========================================
Device       Attempt 1        Attempt 2         Why
============ ================ ================= =========================================
M_LN         96 um x 0.13     288 um x 0.13     lower V_GS,LN, so Z stays high at ss_cold
M_TIA        160 um x 0.13    320 um x 0.52     loop gain 12.6 instead of 7.4 (finding 27)
R_FB, C_FB   4 kohm, 0.6 pF   16 kohm, 0.1 pF   gain, and less I_LS for the same shift
R_AI         10 kohm rhigh    1 kohm rppd       its noise was 3/4 of the baseband noise
C_RF         1 pF             0.2 pF            the TIA's gate adds 0.7 pF
M_SH sink    10 uA            5 uA              M_SH's lower V_GS gives M_LP more V_SD
mirrors      8 um x 2 (NMOS)  16 um x 4 (NMOS)  the stack current multiplies their error
============ ================ ================= =========================================

The ideal-source prototype
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the kit-device circuits were drawn, each mechanism was an ideal source on the same
schematic: a behavioural current into each TIA input that holds the outputs' common mode
at a target (V_DSAT,TIA + 95 to 130 mV), a behavioural source that holds the replica's Z at
or under VDD - 0.55 V, and an ideal 10 uA sink under V_AIB. That run chose the TIA length,
R_FB and M_LN's width. With the TIA at 0.13, 0.26 and 0.52 um (same current density),
R_FB = 8 kohm and an ideal LO, the TIA's loop gain at tt was 7.4, 8.9 and 10.6 and the
conversion gain 27.3, 28.4 and 29.2 dB; at R_FB = 16 kohm and 0.52 um it was 31.5 dB. M_LN
at 96, 192 and 288 um gave the AI an output slack of -44, 9 and 35 mV at ss_cold (the
prototype's own figures, made with a harness in /tmp that is not kept).

``python3 -m study.attempt2_probe ideal`` (study/attempt2_probe.py at commit fa93a6d)
repeated the prototype on attempt 2's sizes, with the
servo, the clamp and the sink replaced by their ideal sources (the gate slack of that run
means nothing, because its sink is ideal, and the current is VDD's alone, without IBIAS):

================== ======= ========== ====== ====== ======
Point              VDD mA  sat mV     gate   output window
================== ======= ========== ====== ====== ======
tt, 27 C, 1.20 V   2.011   95.1       \-     117.7  138.6
ss, -40 C, 1.08 V  2.063   104.5      \-     39.8   198.1
ff, 125 C, 1.32 V  2.028   78.6       \-     170.0  68.1
ss, -40 C, 1.32 V  2.146   102.4      \-     278.0  197.9
ff, 125 C, 1.08 V  1.959   66.0       \-     -64.0  67.7
================== ======= ========== ====== ====== ======

With a fixed 0.55 V of room, (ff, 125 C, 1.08 V) is 64 mV short on the output chain, so the
kit-device clamp leaves the pair about 0.5 V at that point instead (R_ROOM = 42.5 kohm).

Candidates for the window
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m study.attempt2_probe window`` (at commit fa93a6d) ran the stack with each
candidate that the plan names, with the clamp held off except in the first row, slacks in
mV:

==================== ============== ============== ============ ===============
Candidate            window at      window at      output at    gate at
                     ff_hot, 1.32   ff_hot, 1.08   ss_cold      ss_cold
==================== ============== ============== ============ ===============
gate clamp           77.9           37.0           54.8         73.5
none                 -115.2         -116.3         54.8         73.5
M_LN body on VSS     -35.0          -53.5          16.6         33.6
M_LN 0.26 um long    -194.2         -194.6         174.9        193.6
==================== ============== ============== ============ ===============

The body tie raises V_GS,LN by 80 mV at the hot corner, which is not enough, and costs
40 mV of the cold corner's output and gate slack. The longer M_LN (twice as wide for the same
current density) has a lower V_GS at every corner, because a longer sg13_lv_nmos has a lower
threshold, and fails the window even at tt. The clamp is kept.

Results at the five points and the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each point is one run of ``signoff sim signoff/crr_sg13g2.toml dc --corner CORNER
[--at vdd=V]`` at commit b4c0102, whose design differs from caa5c01 only by the servo's
8 pF capacitor. The passive crossings are ``sh study/passive_crossings.sh`` at the same
commit: the dc deck that signoff wrote for ff devices at 125 C with res_wcs and cap_wcs, and
for ss devices at -40 C with res_bcs and cap_bcs, each at both supplies. The crossing
(ff, 125 C, 1.08 V, wcs) is also the project's corner ff_hot_lv_wcs, and signoff's own run
of it gives the same figures. Node voltages of the P half and the IP branch, in mV
(VG is M_LN's gate line, OUT_R and REF the servo's replica output and level):

====================== ==== === ==== === ==== ===== === === ===== === ====
Point                  VG   Z   X    GLP S_AI V_AIB OUT IN  OUT_R REF VLS
====================== ==== === ==== === ==== ===== === === ===== === ====
tt, 27 C, 1.20 V       1129 672 938  683 648  207   215 281 230   225 558
ss, -40 C, 1.08 V      1080 537 843  461 514  -2    217 364 209   201 216
ff, 125 C, 1.32 V      1102 765 1034 939 741  413   241 170 243   257 1010
ss, -40 C, 1.32 V      1319 770 1078 693 743  225   232 369 220   214 464
ff, 125 C, 1.08 V      904  568 797  705 546  220   235 166 241   246 774
ff, 125 C, 1.32 V, wcs 1036 705 1033 939 680  351   243 171 251   268 1033
ff, 125 C, 1.08 V, wcs 845  514 797  706 491  164   236 166 249   256 798
ss, -40 C, 1.08 V, bcs 1080 537 843  462 515  -0    184 365 201   192 192
ss, -40 C, 1.32 V, bcs 1320 771 1078 694 746  228   199 370 211   203 438
====================== ==== === ==== === ==== ===== === === ===== === ====

Margins V_DS / V_DSAT / margin in mV, the headroom slacks in mV, the supply current with
the I_LS sources' share (ils) apart, the TIA's loop gain at 10 MHz and the highest V_NEG at
which the replica's sink keeps 50 mV (vneg_max):

====================== ===== ===== =========== =========== =========== =========== ==== ====== ====== ===== ======== ==== ========
Point                  idd   ils   M_LP        M_LN        AI and NC   TIA         gate output window sat   headroom A    vneg_max
                       mA    mA                                                                                           mV
====================== ===== ===== =========== =========== =========== =========== ==== ====== ====== ===== ======== ==== ========
tt, 27 C, 1.20 V       2.171 0.079 262/165/97  266/140/126 433/138/295 215/130/85  253  165.0  122.6  85.2  122.6    12.6 3
ss, -40 C, 1.08 V      2.018 0.106 237/135/102 306/110/196 297/112/185 217/103/114 74   54.8   198.0  102.3 54.8     13.2 -176
ff, 125 C, 1.32 V      2.254 0.030 286/203/83  269/174/95  500/174/326 241/167/73  411  196.1  77.9   73.5  77.9     11.3 161
ss, -40 C, 1.32 V      2.271 0.105 242/139/103 308/113/196 512/113/399 232/105/127 301  268.5  198.9  103.2 198.9    14.4 51
ff, 125 C, 1.08 V      2.099 0.029 283/201/82  228/174/55  311/173/138 235/166/69  219  8.1    37.0   54.7  8.1      10.5 -31
ff, 125 C, 1.32 V, wcs 2.250 0.022 287/203/83  328/173/156 437/174/264 243/167/75  350  133.6  138.6  75.1  133.6    11.4 100
ff, 125 C, 1.08 V, wcs 2.086 0.021 283/201/82  283/173/110 255/173/82  236/166/70  163  -48.4  92.1   70.4  -48.4    10.3 -87
ss, -40 C, 1.08 V, bcs 2.046 0.143 237/135/102 306/110/196 331/111/219 184/104/80  76   89.4   198.0  80.1  75.6     12.9 -174
ss, -40 C, 1.32 V, bcs 2.292 0.142 242/139/103 307/112/195 547/113/434 199/105/93  304  304.2  197.9  93.2  197.9    13.9 54
====================== ===== ===== =========== =========== =========== =========== ==== ====== ====== ===== ======== ==== ========

Every point but one meets sat_margin (at least 50 mV), headroom (at least 0 mV) and the
supply row (at most 2.5 mA). At (ff, 125 C, 1.08 V) with typical passives the output chain
has 8.1 mV and M_LN 4.7 mV over its 50 mV: at 125 C every device's V_DSAT is 0.17 to 0.2 V,
and four of them with their margins, R_S and the 80 mV output peak need 1.06 V of the
1.08 V. With worst-case resistors the same point misses headroom by 48.4 mV. The clamp's
room is a mirrored 10 uA through R_ROOM, so it grows with the resistor corner, and VG falls
another 60 mV, which the output chain cannot spare (review finding B1). That crossing is the
project's corner ff_hot_lv_wcs and a listed row in signoff/pending.

The servo's 8 pF PMOS gate capacitor leaks at 125 C into the amplifier's high-impedance
output, where the loop gain is only about 8, so OUT sits 7 mV lower at ff_hot than with
4 pF (the TIA's margin 73.5 instead of 82.6 mV).

V_NEG's target is the most negative vneg_max: -176 mV at ss_cold, so the bench's -0.2 V
leaves the sink 24 mV over its 50 mV there. At (ff, 125 C, 1.08 V) V_NEG must be under
-31 mV (-87 mV with worst-case resistors), and at tt under +3 mV; at ff_hot 0 V would do.

The benches at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the benches come from the signoff run inside ``.ci/run`` on a fresh clone of
commit b4c0102 (``taskset -c 0,1``, 2026-12-22), on the schematic, at the three corners and
the crossing corner ff_hot_lv_wcs:

=========================== ======= ======= ======= ============= =========== ====================
Figure                      tt      ss_cold ff_hot  ff_hot_lv_wcs Attempt 1   Row
                                                                  (tt)
=========================== ======= ======= ======= ============= =========== ====================
conversion gain, dB         31.57   32.40   30.22   29.61         24.13       at least 28
IF bandwidth, MHz           45.69   45.88   43.94   41.17         43.54       at least 20
peaking, dB                 0       0       0       0             0           at most 1
IIP3, dBm                   -21.77  -18.82  -23.36  -25.38        -10.05      at least -32
DSB NF, dB                  5.87    4.85    7.40    7.45          6.91        at most 10
flicker corner, MHz         0.36    0.45    0.30    0.28          0.39        at most 1 (stretch)
LO feedthrough, mV          3.5e-7  5.1e-7  3.1e-7  3.6e-7        5.7e-8      at most 10 (stretch)
supply current, mA          2.171   2.018   2.254   2.086         2.21        at most 2.5
=========================== ======= ======= ======= ============= =========== ====================

Before the servo's capacitor went from 4 to 8 pF, ``signoff sim`` gave the same figures at
commit caa5c01 within 0.1 dB, 0.3 MHz and 1.1 dBm, and twotone ran once at the two voltage
crossings: 33.51 dB and -14.98 dBm at (ss, -40 C, 1.32 V), 29.27 dB and -23.33 dBm at
(ff, 125 C, 1.08 V).

IIP3 fell by 12 dB at tt and 8 dB at ff_hot, with 7 to 8 dB more gain in front of the same
output room, and rose by 4 dB at ss_cold, where attempt 1's starved stack was the limit. It
keeps 8.6 to 13.2 dB over its row at the three corners and 6.6 dB at ff_hot_lv_wcs.

What each mechanism bought
~~~~~~~~~~~~~~~~~~~~~~~~~~

* V_NEG at -0.2 V: the gate slack at ss_cold went from -100 mV to +74 mV, and with it the
  stack current from 0.98 to 2.02 mA.
* M_LN three times wider: Z at ss_cold 13 mV higher than attempt 1 at a current twice as
  large; in the prototype, 80 mV more output slack at ss_cold than the first-cut width.
* The servoed I_LS: OUT sits 69 to 127 mV over V_DSAT,TIA at every point, where a fixed I_LS
  cannot serve both ends (I_LS R_FB is +0.15 V at ss_cold and -0.08 V at ff_hot).
* The gate clamp: 193 mV of window at ff_hot and 153 mV at (ff, 125 C, 1.08 V) over the same
  stack with the clamp held off; at ss_cold it stays off (VG = VDD).
* The longer TIA and R_FB: the loop gain from 7.4 to 12.6 and, with R_AI at 1 kohm, the
  conversion gain from 24.1 to 31.6 dB at tt.

What attempt 2 left open
~~~~~~~~~~~~~~~~~~~~~~~~

V_NEG stayed a bench source. The study of an LO-driven pump with a shunt regulator found no
candidate whose junctions stay reverse-biased through the LO edges (doc/neg_rail.rst), so
attempt 3 dropped the rail. The servo's and the clamp's loops were checked by one transient
each at tt, ss_cold and ff_hot (a 30 mV step on VDD, settling within 2 us with one overshoot
of under 9 mV on V_LS and 15 mV on the clamp's output), outside signoff.

Attempt 3: adaptive well bias within the rails
----------------------------------------------

What changed
~~~~~~~~~~~~

Attempt 3 removes V_NEG and puts the replica's sink and its reference on VSS. These changes
close the gate chain and the hot corners' budget without it (doc/bias.rst):

* an amplifier on the reference M_NREF's drain and V_AIB drives the shared gate of M_NREF and
  the sink, so that both see nearly one V_DS (review finding 28); what the sink carries is in
  doc/bias.rst;
* a loop moves the AI and NC n-wells down and M_LN's p-wells up, with current-limited
  drivers and a clamp on the p-well line, only while V_AIB sits under its target, a copy of
  the sink's saturation edge plus a PTAT offset (findings 29 and 32), and holds the gate
  clamp off while it drives (finding 30);
* the clamp's room is a PTAT voltage times a resistor ratio, so it grows with temperature
  and ignores the resistor corner (review finding B1);
* M_SH is narrower (104 um against 160 um), which gives M_LN 18 mV of M_LP's spare V_SD.

The sizes that moved, at commit c935d8a:

================ ================== ================= ======================================
Device           Attempt 2          Attempt 3         Why
================ ================== ================= ======================================
M_NREF, M_AI\_   16 um x 4 um       48 um x 4 um      V_DSAT near 100 mV at ss_cold, under
SINK                                                  V_AIB of 0.12 V
M_SH             160 um x 0.13      104 um x 0.13     18 mV from M_LP's room to M_LN's
R_ROOM           42.5 kohm, 10 uA   83 kohm, PTAT     room follows temperature, not the
                                    current           resistor corner
clamp tail       1 uA               0.5 uA            the clamp's step response at the hot
                                                      corners
================ ================== ================= ======================================

Results at the five points and the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each point is one run of ``signoff sim signoff/crr_sg13g2.toml dc --corner CORNER [--at
vdd=V]`` on the schematic at commit c935d8a, and the passive crossings are
``sh study/passive_crossings.sh`` at the same commit, which now also runs ss devices at
-40 C and 1.08 V with worst-case passives. Every point solved its operating point directly,
without ngspice's transient fallback. Node voltages of the P half and the IP branch, in mV
(NWL and PWL are the well lines, W the well loop's output):

====================== ==== === ==== === ==== ===== === === ===== === ==== ==== ==== ===
Point                  VG   Z   X    GLP S_AI V_AIB OUT IN  OUT_R REF VLS  NWL  PWL  W
====================== ==== === ==== === ==== ===== === === ===== === ==== ==== ==== ===
tt, 27 C, 1.20 V       1200 739 958  683 716  273   213 280 231   226 558  739  740  1
ss, -40 C, 1.08 V      1080 574 854  454 549  115   227 367 221   214 220  106  953  480
ff, 125 C, 1.32 V      1159 826 1062 945 804  485   228 165 233   248 1008 797  831  0
ss, -40 C, 1.32 V      1320 772 1095 693 746  224   234 368 229   223 467  772  772  1
ff, 125 C, 1.08 V      928  595 823  707 573  251   230 163 240   245 774  575  601  8
ff, 125 C, 1.32 V, wcs 1124 793 1061 944 770  451   231 166 242   260 1031 760  800  0
ff, 125 C, 1.08 V, wcs 895  565 822  706 542  219   234 164 249   257 798  540  573  17
ss, -40 C, 1.08 V, bcs 1080 573 855  455 549  107   194 369 213   204 195  152  940  489
ss, -40 C, 1.32 V, bcs 1320 773 1096 693 748  227   200 369 219   211 441  773  773  1
ss, -40 C, 1.08 V, wcs 1080 574 853  453 548  119   250 367 230   224 241  82   959  473
====================== ==== === ==== === ==== ===== === === ===== === ==== ==== ==== ===

Margins V_DS / V_DSAT / margin in mV (the AI and TIA columns give the least device of their
group), the headroom slacks in mV, the supply current with the I_LS sources' share apart,
the TIA's loop gain at 10 MHz, the clamp's pull in mV and the wells' forward current in uA:

====================== ===== ===== =========== =========== =========== =========== ==== ====== ====== ===== ======== ==== ===== =======
Point                  idd   ils   M_LP        M_LN        AI and NC   TIA         gate output window sat   headroom A    VG    wells
                       mA    mA                                                                                           drop  uA
====================== ===== ===== =========== =========== =========== =========== ==== ====== ====== ===== ======== ==== ===== =======
tt, 27 C, 1.20 V       2.144 0.079 242/165/77  219/140/78  503/137/365 213/129/84  147  235.4  54.9   76.5  54.9     12.5 0.5   3.4e-10
ss, -40 C, 1.08 V      2.226 0.105 226/138/88  280/113/167 322/112/210 227/104/123 13   80.2   154.9  87.8  12.5     13.3 0.0   1.2e-05
ff, 125 C, 1.32 V      2.082 0.031 258/201/57  236/173/62  576/171/405 228/166/62  322  275.0  19.7   57.3  19.7     11.0 160.6 0.0081
ss, -40 C, 1.32 V      2.270 0.104 225/139/86  323/112/211 513/113/400 234/105/129 122  269.7  196.9  86.0  122.0    14.1 0.0   1.0e-13
ff, 125 C, 1.08 V      2.041 0.029 257/200/57  228/173/54  344/171/172 230/165/64  86   42.3   11.3   54.4  11.3     10.4 152.0 2.5e-05
ff, 125 C, 1.32 V, wcs 2.104 0.023 259/201/58  268/173/95  539/172/367 231/166/65  287  237.3  52.2   57.7  52.2     11.3 195.6 0.012
ff, 125 C, 1.08 V, wcs 2.060 0.021 258/201/57  258/173/85  308/172/136 234/166/68  53   6.2    41.9   57.1  6.2      10.6 185.2 0.0023
ss, -40 C, 1.08 V, bcs 2.244 0.142 225/138/87  282/112/169 355/112/244 194/105/89  4    113.7  156.4  87.2  3.5      12.9 0.0   4.3e-06
ss, -40 C, 1.32 V, bcs 2.287 0.141 224/139/86  323/112/211 548/113/435 200/105/95  125  305.2  196.9  85.7  124.8    13.5 0.0   1.1e-13
ss, -40 C, 1.08 V, wcs 2.225 0.083 227/139/88  279/113/166 298/112/186 250/104/146 16   56.4   154.1  88.2  15.9     13.6 0.0   2.2e-05
====================== ===== ===== =========== =========== =========== =========== ==== ====== ====== ===== ======== ==== ===== =======

Every point meets sat_margin (at least 50 mV, least 54.4 mV at (ff, 125 C, 1.08 V)),
headroom (at least 0 mV, least 3.5 mV at ss_cold with best-case passives), the supply row
(at most 2.5 mA, greatest 2.287 mA), clamp_off_cold at ss_cold with all three resistor
corners (under 0.01 mV), well_rail (least 82 mV) and well_forward (at most 0.012 uA against
5 uA). The gate term is the sink's slack against VSS now, so it is smaller than attempt 2's
against V_NEG: 12.5 mV at ss_cold, 3.5 to 15.9 mV with the other two resistor corners. The
well lines stand at their drive limits at ss_cold, so the well loop is open there and the
sink gets what the limits give rather than its target.

The tightest budget is still (ff, 125 C, 1.08 V). Its 1.08 V holds four devices at V_DSAT of
0.17 to 0.2 V with their margins, R_S, the 80 mV output peak and the window's 100 mV. What
the clamp's room gives M_LN there it takes from the AI's output slack. The room was trimmed
(R_ROOM 83 kohm) until that point kept 11.3 mV of window and 54 mV of M_LN margin with
typical passives and 6.2 mV of output slack with worst-case ones. The crossing with
worst-case passives stays a corner of the project's configuration.

Junction currents
~~~~~~~~~~~~~~~~~

The wells' forward current at every point is in the table above: 1e-13 to 0.012 uA. At the
cold points the lines are forward-biased by 0.38 to 0.47 V, but a junction at -40 C carries
picoamperes there. At the hot points the loop rests, and the tens of mV of forward bias that
leakage leaves on the lines draw at most 0.012 uA. The start-up bench (doc/bias.rst) finds
at most 2.3 uA after the ramp. With the well loop forced on (``sh study/forced_wells.sh``),
a state no bench reached, the figure is 8.0 to 9.0 uA at 125 C, 2.3 uA at tt and under 1 nA
at ss_cold; doc/bias.rst and signoff/pending say why. The reference PNP's gain is 0.51 at
-40 C, 1.09 at 27 C and 2.18 at 125 C.

The benches at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``signoff run signoff/crr_sg13g2.toml`` on the schematic at commit
c935d8a, at the three corners and the crossing corner ff_hot_lv_wcs:

=========================== ======= ======= ======= ============= ====================
Figure                      tt      ss_cold ff_hot  ff_hot_lv_wcs Row
=========================== ======= ======= ======= ============= ====================
conversion gain, dB         31.35   32.88   29.64   29.72         at least 28
IF bandwidth, MHz           45.60   46.42   43.45   40.53         at least 20
peaking, dB                 0       0       0       0             at most 1
IIP3, dBm                   -21.29  -17.56  -24.06  -24.16        at least -32
DSB NF, dB                  5.97    4.68    7.69    7.56          at most 10
flicker corner, MHz         0.36    0.45    0.28    0.28          at most 1 (stretch)
LO feedthrough, mV          5.0e-7  5.9e-7  7.0e-7  7.6e-7        at most 10 (stretch)
supply current, mA          2.144   2.226   2.082   2.060         at most 2.5
=========================== ======= ======= ======= ============= ====================

twotone ran once at the two voltage crossings with ``signoff sim --at vdd=V`` at commit
c16c7a0, whose bias differs from this page's in the well drivers, the p-well clamp and the
gate clamp's amplifier: 33.37 dB and -12.86 dBm at (ss, -40 C, 1.32 V), and 29.15 dB and
-23.52 dBm at (ff, 125 C, 1.08 V), both inside their rows. Attempt 2 read 33.51 dB and
-14.98 dBm, and 29.27 dB and -23.33 dBm there. It was not run again at c935d8a.

The three attempts side by side
-------------------------------

The same figures for each attempt at the three corners and at ff_hot_lv_wcs. Attempt 1 is
the e46bce4 run (dc at three corners, benches at tt only, on the ideal-LO first cut),
attempt 2 the b4c0102 runs and attempt 3 the c935d8a runs of this page. Every stack node of
each attempt is in its own section above. A dash marks what was not run.

================== ======= ======= ====== ====== ====== ======== ===== ===== ====== =====
Point, attempt     idd mA  sat mV  gate   output window headroom gain  BW    IIP3   NF
                                   mV     mV     mV     mV       dB    MHz   dBm    dB
================== ======= ======= ====== ====== ====== ======== ===== ===== ====== =====
tt, 1              2.207   56.9    45     23     96     23.3     24.13 43.54 -10.05 6.91
tt, 2              2.171   85.2    253    165.0  122.6  122.6    31.57 45.69 -21.77 5.87
tt, 3              2.144   76.5    147    235.4  54.9   54.9     31.35 45.60 -21.29 5.97
ss_cold, 1         0.983   -3.6    -100   -134   223    -133.6   \-    \-    \-     \-
ss_cold, 2         2.018   102.3   74     54.8   198.0  54.8     32.40 45.88 -18.82 4.85
ss_cold, 3         2.226   87.8    13     80.2   154.9  12.5     32.88 46.42 -17.56 4.68
ff_hot, 1          2.480   -7.3    319    311    -73    -72.9    \-    \-    \-     \-
ff_hot, 2          2.254   73.5    411    196.1  77.9   77.9     30.22 43.94 -23.36 7.40
ff_hot, 3          2.082   57.3    322    275.0  19.7   19.7     29.64 43.45 -24.06 7.69
ff_hot_lv_wcs, 2   2.086   70.4    163    -48.4  92.1   -48.4    29.61 41.17 -25.38 7.45
ff_hot_lv_wcs, 3   2.060   57.1    53     6.2    41.9   6.2      29.72 40.53 -24.16 7.56
================== ======= ======= ====== ====== ====== ======== ===== ===== ====== =====

Attempt 2's gate term is measured against V_NEG at -0.2 V, the others' against VSS.

Attempt 3 is the block's bias. Attempt 1 misses sat_margin and headroom at ss_cold and
ff_hot. Attempt 2 meets them at the three corners but needs a V_NEG that no LO-driven pump
delivered with its junctions reverse-biased (doc/neg_rail.rst), makes the bias depend on the
LO, and misses headroom at ff_hot_lv_wcs. Attempt 3 meets every row at every point run, with
every node inside the rails and no dependence on the LO. It pays at ff_hot, where the pair's
window is held at 20 mV rather than 78 mV: the gain is 0.58 dB lower and the NF 0.29 dB
higher than attempt 2's there, still 1.64 dB and 2.31 dB inside their rows. The cause of the
0.58 dB was not analysed. Its bias-step row is missed at ss_cold (doc/bias.rst).

Not covered yet
~~~~~~~~~~~~~~~

No mismatch was simulated, and the dc bench still reads V_DSAT by device name. The passive
crossings ran with typical models for the HBT and diode sections, and at the crossings only
dc ran, with twotone at the two voltage crossings. The loops' phase margins come from
``python3 -m study.bias_probe loops`` at the five points with typical passives (doc/bias.rst);
their start-up and their response to a step are in doc/bias.rst.

SKY130, a first look by the sizer
---------------------------------

Nothing of the block has been simulated on SKY130 yet. As a first look at the gate chain
there, ``python3 -m study.sky130_first_cut`` runs the sizer on the sky130A tables with the
SG13G2 choices' lengths moved to the nearest lengths of those tables (0.15, 0.35 and
0.5 um), every hand size raised to SKY130's least length and finger width, and the
follower's range widened to 80 fingers, at the locked corners (tt at 1.8 V, ss at -40 C and
1.62 V, ff at 125 C and 1.98 V). These are the model's predictions by the sizer of the
commit that holds this section, not measurements:

================================  =============  =============
Figure at ss_cold                 0.5 V range    0.6 V range
================================  =============  =============
forward bias of the wells (mV)    500 (limit)    565
replica sink's room (mV)          -40.3          29.0 (target)
plan's gate chain slack (mV)      81.1           170.6
least saturation margin (mV)      98.0           82.7
supply current (mA)               2.44           2.47
================================  =============  =============

The stack devices come out alike for both ranges: M_AI 1510 um (g_m/I_D 16.5 at L 0.35 um
takes a wide SKY130 PMOS), M_LP 500 um, M_LN 560 um, M_TIA 420 um, and the follower 448 um
and 288 um. With the attempt-3 range of 0.5 V the replica's sink has no room at ss_cold, so
the well bias alone does not close the chain with these sizes, while 0.56 V of forward bias
would, if the junctions carry little enough current at -40 C. This agrees in kind with
review finding 31. The probe of a rail, and of the well bias with the wells' junction
current, waits for the SKY130 benches (sorge:sky130).

SKY130: the gate chain's mechanism
----------------------------------

Review finding 31 left open whether the adaptive well bias alone closes the gate chain on
SKY130, or whether the replica's sink needs a negative rail V_NEG, alone or with the well
bias. We settled it with the dc bench on the sized sky130A schematic at commit e5460ef, run
by ``sh study/gate_chain_sky130.sh`` in about a minute and a half on four cores. The study
configuration ``study/crossings_sky130.toml`` adds the two supply crossings and the passive
crossings to the three locked corners. The well bias is the block as built. For the rail,
a copy of the block ties the gates of M_NWD, M_PWX and M_CLX to VSS, so that both well lines
rest at Z, and puts the sources of every NMOS on the mirror gate NG on an ideal bench source
V_NEG, with their bodies left on VSS. Besides M_AI_SINK and M_NREF this moves M_PREF_SINK
and the start-up's sense M_SUD, because they share NG. With only the first two moved, NG
falls with V_NEG, M_PREF_SINK starves and the start-up device holds the PMOS gate VPB in
place of the reference (at ss_cold and -0.3 V we saw VPB at 0.15 V against 0.31 V as built).
The post script refused that run because the bench's reference PNP came out with a negative
collector current. The post script takes the sink's slack against V_NEG. An operating point
solved from zero with V_NEG in place settled at 14 of the 15 rail points, and at 4 of the 5
combined ones, in a second state with VPB far below its built level. So every rail point
starts from the built operating point, and a slow transient lowers V_NEG and then turns the well drivers off. The end of
that transient seeds the operating point we measure. The rail's aim was 30 mV of sink slack
at ss_cold. The combined case keeps the well loop as built and adds the least V_NEG that
met that aim.

The well bias as built:

========================  =======  ==========  ========  ==========  ===========  ==========  ========  ========
Point                     idd mA   sink slack  headroom  sat margin  well fwd uA  well rail   NWL mV    PWL mV
                                   mV          mV        mV                       mV
========================  =======  ==========  ========  ==========  ===========  ==========  ========  ========
tt, 27 C, 1.80 V          2.21     132.6       132.6     96.6        1.0e-10      662.6       1137      1137
ss_cold, -40 C, 1.62 V    2.13     97.0        97.0      93.1        0.138        100.8       364       1519
ff_hot, 125 C, 1.98 V     2.28     608.1       252.7     49.2        0.0050       562.6       1415      1417
ss, -40 C, 1.98 V         2.25     99.5        99.5      112.5       3.7e-07      716.5       1215      1264
ff, 125 C, 1.62 V         2.22     247.0       247.0     49.8        0.0050       560.5       1057      1060
========================  =======  ==========  ========  ==========  ===========  ==========  ========  ========

The rail alone, with the well loop held off. The last column is the current into V_NEG.

========  ===========  =======  ==========  ========  ==========  ===========  ==========  ======  ======  =======
V_NEG V   Point        idd mA   sink slack  headroom  sat margin  well fwd uA  well rail   NWL mV  PWL mV  rail uA
                                mV          mV        mV                       mV
========  ===========  =======  ==========  ========  ==========  ===========  ==========  ======  ======  =======
-0.2      tt           2.21     335.5       335.5     96.6        9.4e-11      662.6       1137    1137    30.8
-0.2      ss_cold      1.49     -397.9      -397.9    -24.0       6.4e-09      500.0       500     500     140.8
-0.2      ff_hot       2.28     811.2       252.7     49.2        0.0050       562.6       1415    1417    31.0
-0.2      ss, 1.98 V   2.24     291.1       291.1     112.2       5.8e-13      744.7       1235    1235    31.2
-0.2      ff, 1.62 V   2.22     450.3       252.6     49.8        0.0050       560.5       1057    1060    30.6
-0.3      tt           2.21     437.2       396.7     96.6        9.4e-11      662.6       1137    1137    30.8
-0.3      ss_cold      2.01     29.4        29.4      229.7       1.5e-12      741.4       879     879     31.5
-0.3      ff_hot       2.28     913.2       252.7     49.2        0.0050       562.6       1415    1417    31.7
-0.3      ss, 1.98 V   2.24     392.5       392.5     112.1       5.8e-13      744.7       1235    1235    31.2
-0.3      ff, 1.62 V   2.22     552.2       252.6     49.8        0.0050       560.5       1057    1060    31.3
-0.4      tt           2.21     539.1       396.7     96.7        9.4e-11      662.6       1137    1137    30.8
-0.4      ss_cold      1.99     133.1       133.1     228.4       1.5e-12      741.1       879     879     30.8
-0.4      ff_hot       2.29     1014.8      252.7     49.4        0.0050       562.8       1415    1417    38.3
-0.4      ss, 1.98 V   2.24     494.2       494.2     112.1       5.8e-13      744.7       1235    1235    31.2
-0.4      ff, 1.62 V   2.23     653.9       252.6     50.0        0.0050       560.7       1057    1059    38.0
========  ===========  =======  ==========  ========  ==========  ===========  ==========  ======  ======  =======

At ss_cold the replica puts V_AIB near -0.21 V, so -0.3 V falls just short of the aim and
-0.4 V is the least of the three that meets it. At -0.2 V the sink cannot saturate at all,
and the block settles with the gate clamp pulling M_LN's gate down and Z near half a volt.

The well bias and the rail at -0.4 V together:

===========  =======  ==========  ========  ==========  ===========  ==========  ======  ======  =======
Point        idd mA   sink slack  headroom  sat margin  well fwd uA  well rail   NWL mV  PWL mV  rail uA
                      mV          mV        mV                       mV
===========  =======  ==========  ========  ==========  ===========  ==========  ======  ======  =======
tt           2.21     539.1       396.7     96.7        1.0e-10      662.6       1137    1137    30.8
ss_cold      2.13     502.5       328.8     92.8        0.137        100.9       364     1519    30.4
ff_hot       2.29     1014.8      252.7     49.4        0.0050       562.8       1415    1417    38.3
ss, 1.98 V   2.24     505.0       501.0     112.1       3.6e-07      717.0       1215    1263    31.2
ff, 1.62 V   2.23     653.9       252.6     50.0        0.0050       560.7       1057    1059    38.0
===========  =======  ==========  ========  ==========  ===========  ==========  ======  ======  =======

The well bias at the passive crossings:

==================================  =======  ==========  ========  ==========  ===========  ==========  ======  ======
Point                               idd mA   sink slack  headroom  sat margin  well fwd uA  well rail   NWL mV  PWL mV
                                             mV          mV        mV                       mV
==================================  =======  ==========  ========  ==========  ===========  ==========  ======  ======
ff, 125 C, 1.98 V, passives high    2.25     602.9       252.7     61.6        0.0058       562.4       1415    1418
ff, 125 C, 1.62 V, passives high    2.19     241.8       241.8     58.7        0.0058       560.4       1057    1060
ss, -40 C, 1.62 V, passives low     2.15     96.6        96.6      95.1        0.135        107.9       368     1512
ss, -40 C, 1.98 V, passives low     2.29     99.6        99.6      108.1       2.1e-07      726.0       1222    1254
==================================  =======  ==========  ========  ==========  ===========  ==========  ======  ======

At ss, -40 C, 1.62 V with low passives the deck's own operating point is not physical. The
servo's TIA replica solved with its input IN_R hundreds of volts below VSS and the
switch-gate bias line thousands of volts below, at a supply current of 0.75 mA, and
``signoff sim`` and the post script passed it without complaint. The row above comes from the
same deck with IN_R and OUT_R started at the levels of the TIA they copy.

The figures favour the well bias alone. It gives the replica's sink more than three times
the rail's aim at every point and at every passive crossing. The wells stay inside the rails,
their forward current stays far under the 5 uA row, and the block needs nothing but VDD and
IBIAS. The rail alone needs -0.4 V for the same aim at ss_cold, and that from an ideal bench
source. The plan asks a real rail to meet its own rows (a regulated pump with its junctions
reverse-biased, every terminal under 1.1 VDD, and the sink's current independent of V_NEG),
and this probe shows none of that. The rail runs also show costs of their own. The sink's
amplifier holds the IBIAS pin at V_AIB, which puts the pin below VSS. The moved sources sit
below their bodies on VSS. At 125 C the rail draws more current as V_NEG falls, while at tt
it draws only the three mirror branches' share. Most of all, the block with V_NEG in place mostly has a
second operating point. Adding the rail to the well bias only adds slack where
there is already plenty. It does not relieve the wells, because the well loop's sense copy
M_SD and M_SS stays on VSS, so at ss_cold both well lines stand where they stand without
the rail. We therefore keep the well bias as SKY130's mechanism and drop the rail as
the first candidate. Whatever the mechanism, the sat_margin row still misses its 50 mV at
ff_hot and at the low-supply hot crossing, at M_TIA, which is outside the gate chain.

SKY130: the design
------------------

The SKY130 block is the same topology, sized by ``sorge design --kit sky130A`` on the
sky130A tables. Where the kit needs something else, a table named sky130A inside the entry
of designs/crr/topology.toml says so, with its reason:

=========================  =========================================  ====================================================
Entry                      On sky130A                                 Why
=========================  =========================================  ====================================================
M_LP, M_LN, follower,      L 0.15 um                                  SKY130's least length
switch
M_AI                       L 0.35 um                                  the tables' length nearest SG13G2's 0.3 um
M_TIA                      L 1 um (SG13G2 0.52 um)                    the TIA's loop gain, below
follower, switch ranges    up to 80 and 60 fingers                    the weaker devices' best counts lay at the old ends
AI replica                 no trim (SG13G2 11.5/9.6)                  with the trim the AI devices carried 0.20 mA at tt
R_LSS, R_D                 5 and 36 kohm (SG13G2 10 and 18)           M_LS needs about 1.2 V of V_SG at ss_cold
R_REF                      14 kohm (SG13G2 10)                        the TIA outputs stood 49 mV over V_DSAT at ff_hot
amplifiers' tail unit      1.68 um wide                               the well amplifier's quarter keeps the least 0.42 um
start-up M_SU, M_SUP,      drawn on sky130A alone                     the operating point solved with the loop dead
M_SUD
LO benches' wait           1 us (SG13G2 300 ns)                       V_AIB takes about 0.6 us to return as the LO starts
=========================  =========================================  ====================================================

The reference loop (the sink's amplifier, M_NREF, M_PREF_SINK and the PMOS mirror) biases
itself. On SG13G2 ngspice finds it running, but on SKY130 it solved tt and ss_cold with NG
near 0 V, every PMOS unit off and the IBIAS pin above VDD. Three devices start it: while NG
is low, M_SUD is off, the weak M_SUP (0.42 um by 20 um) pulls the gate SUG high and M_SU
draws current out of the PMOS diode; once NG is up, M_SUD holds SUG low. It costs 0.3 to
0.8 uA. The bench include's IBIAS pad on SKY130 is a pair of MOS clamps, because the kit's
pd2nw and pw2nd diodes gave 0.51 to 0.73 V at 10 uA in small decks that differed only in
how the reversed diode was written.

The gain row binds at ff_hot, where the TIA's loop gain, and with it the share of the
LNTA's current that reaches the mixer (finding 27), is lowest. The attempts, each with
``sorge design`` and the ifbw bench at the three corners (gain at 10 MHz, IF bandwidth):

=======================================  ==============  ==============  ==============  ====================
M_TIA                                    tt              ss_cold         ff_hot          ff_hot loop gain
=======================================  ==============  ==============  ==============  ====================
L 0.5 um, g_m/I_D 18.5 (R_FB 12 kohm)    29.1 dB, 31.4   30.6 dB, 28.2   24.6 dB, 34.6   9.9
L 1 um, g_m/I_D 18.5 (R_FB 9.5 kohm)     29.8 dB, 22.9   28.8 dB, 27.1   26.2 dB, 20.5   14.2
L 1 um, g_m/I_D 14 (R_FB 9.5 kohm)       29.2 dB, 26.6   30.1 dB, 26.0   24.9 dB, 28.7   9.9
=======================================  ==============  ==============  ==============  ====================

Bandwidths are in MHz. A larger R_FB buys the missing 1.8 dB at ff_hot only by taking the IF
bandwidth there under its 20 MHz, and g_m/I_D of 14.5 or 16 on M_LP, for more g_m,eff at the
hot corner, left the sizer's model without a point (the stack without room, or the follower
at the end of its range). The second row is the design; its gain at ff_hot stays listed in
signoff/pending with these attempts, and NF there (10.006 dB against 10 dB) follows it. The
bandwidths of this table are read against the 5 MHz tone, as the bench then did.

The design's figures on the schematic, from ``signoff run signoff/crr_sky130.toml`` on six
cores on the tree of the commit that follows e5460ef, beside SG13G2's from the CI run of
bcd24ca:

========================  ==================================  ==================================
Row (limit)               sky130A: tt / ss_cold / ff_hot      ihp-sg13g2: tt / ss_cold / ff_hot
========================  ==================================  ==================================
gain, dB (28)             29.78 / 28.82 / 26.19               31.08 / 32.62 / 29.32
IF bandwidth, MHz (20)    22.9 / 27.1 / 20.5 (see below)      46.7 / 47.6 / 44.6
NF DSB, dB (10)           7.43 / 6.96 / 10.01                 5.99 / 4.70 / 7.73
IIP3, dBm (-32)           -26.45 / -15.09 / -27.74            -21.77 / -17.56 / -24.42
supply, mA (2.5)          2.150 / 2.084 / 2.231               2.148 / 2.230 / 2.085
sat margin, mV (50)       131.2 / 94.2 / 74.5                 75.6 / 87.2 / 56.1
headroom, mV (0)          136.4 / 97.0 / 252.5                52.2 / 10.4 / 17.4
========================  ==================================  ==================================

``sh study/gate_chain_sky130.sh`` run again at commit c5a5e9a, with the design of this
section, gives the well bias at the two supply crossings and the passive crossings (the
locked corners read as in the table above):

==================================  =======  ==========  ==========  ===========  ==========
Point                               idd mA   sink slack  sat margin  well fwd uA  well rail
                                             mV          mV                       mV
==================================  =======  ==========  ==========  ===========  ==========
ss, -40 C, 1.98 V                   2.184    99.7        148.6       1.9e-07      724.2
ff, 125 C, 1.62 V                   2.170    250.9       75.9        0.0050       558.5
ff, 125 C, 1.98 V, passives high    2.195    606.7       93.1        0.0058       560.5
ff, 125 C, 1.62 V, passives high    2.137    245.6       90.7        0.0058       558.5
ss, -40 C, 1.62 V, passives low     2.098    96.6        96.2        0.126        108.6
ss, -40 C, 1.98 V, passives low     2.218    99.9        153.0       8.5e-08      733.3
==================================  =======  ==========  ==========  ===========  ==========

The IF bandwidth in that table is read against the 5 MHz tone. The review of the port
(doc/design_review.rst, finding K1) showed that this reads SKY130's pole at ff_hot 1.3 MHz
high, and the bench now reads it against the gain at low IF: 21.83, 26.28 and 19.21 MHz at
the three corners (``signoff sim signoff/crr_sky130.toml ifbw`` on the tree after c5a5e9a),
so the row misses at ff_hot with the gain and NF rows.

SG13G2's fourth corner, ff_hot_lv_wcs, is left out of this table (doc/sizing.rst). On SKY130
the start-up and bias-step rows still miss (signoff/pending), and so do the gain and NF at
ff_hot.
