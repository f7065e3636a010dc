The negative rail from the LO: the study of attempt 2
=====================================================

Attempt 2 of the corner study asked for V_NEG to come from a charge pump on the LO pins with
a shunt regulator, instead of a bench source. This page records the candidates tried,
outside the block and outside signoff, and what each showed. No candidate kept its
junctions reverse-biased through the LO edges, so attempt 3 dropped the rail for an
adaptive well bias within the rails (doc/bias.rst, doc/operating_point.rst). The block no
longer has a V_NEG port, and the study's code was removed from the tree after the decision.

All figures on this page come from ``python3 -m study.neg_rail_probe pumps`` and ``python3
-m study.neg_rail_probe rail``, run on 2026-12-23 on this machine. The scripts are in the
history at commit fa93a6d: the runner study/neg_rail_probe.py, the arithmetic of
sorge/measure/rail.py with its tests, and the decks in study/neg_rail/, which are three pump
candidates (cross_cells.inc, inverter_cells.inc, kick_cells.inc), a bench that loads a pump
with a fixed current (load.sp) and the rail candidate (rail.sp). Each run is one ngspice
thread with the kit's models at the point's process, supply and temperature, typical
resistors and capacitors, and the LO drivers of benches/lo_drivers.inc.

What the rail must do
---------------------

From the plan (Feasibility at the slow corner, step 2):

* the LO pins are the pump's drive: four 25 % phases, 0 to VDD;
* V_NEG within 50 mV of its target at the three corners, at (ss, -40 C, 1.1 VDD), at (ff,
  125 C, 0.9 VDD) and at the passive crossings;
* every junction at a negative node reverse-biased, and every terminal voltage of the pump
  and of the devices on V_NEG under 1.1 VDD;
* the replica's sink carries the same current whatever V_NEG is.

The target. The dc bench at commit 3aa9881 (signoff sim, schematic) gives the two nets the
target depends on:

============== ======= =============== ========================================
Point          V_AIB   V_GS of M_NREF  V_AIB - V_GS(M_NREF)
============== ======= =============== ========================================
tt             +0.207  0.300           -0.093
ss_cold        -0.002  0.359           -0.361
ff_hot         +0.413  0.225           +0.188
ff_hot_lv_wcs  +0.164  0.225           -0.061
============== ======= =============== ========================================

Regulating V_NEG so that the sink's V_DS equals its reference diode's (V(IBIAS) = V_AIB)
would make the sink exact with the plainest circuit, but it puts V_NEG at +0.19 V at
ff_hot. A shunt from VSS cannot hold V_NEG above ground, and a shunt from VDD would put
more than 1.1 VDD across it at ss_cold (1.08 V + 0.36 V). So the rail candidate regulates
V_NEG to a target below ground at every point, and cascodes the sinks so that their current
does not follow V_NEG. With the cascode, the sink needs V_AIB - V_NEG of about V_DSAT of
both devices plus two 50 mV margins, about 0.3 V, so V_NEG must reach about -0.35 V at
ss_cold, against -0.18 V for the plain sink of attempt 2 (vneg_max_mv at ss_cold).

Why a 25 % LO makes the pump hard
---------------------------------

Each flying node F_k must be tied to VSS while LO_k is high (the clamp) and must hand its
charge to the rail in another quarter (the transfer). The clamp is a PMOS whose gate must
sit well below VSS in that one quarter and at or above VSS in the other three. No LO pin
gives that waveform: every pin, and every flying node, is high in one quarter and low in
three. A gate taken from another flying node is low in three quarters, and sits at the
rail's level there, so once the rail is deeper than |V_TH,p| the clamp conducts while F_k
is low. Candidate 1 shows it: at ss_cold, with 30 uA of load, the clamp P_0 carried 70 to
100 uA during the quarters in which it should be off. A gate drive that swings more than
the LO step is not available either, because the terminal limit of 1.1 VDD already bounds
the sum of the flying node's swing and the gate's.

Pump candidates with a fixed load
---------------------------------

Each candidate drives a 0.6 pF MIM reservoir on VRAW, loaded by a fixed
current, for 300 ns from rest. VRAW is its mean over the last 20 ns; F_0's highest and
lowest levels are over the same 20 ns (mV).

=================== ======== ====== ======= ========== ==========
Candidate           Point    Load   VRAW    F_0 top    F_0 bottom
=================== ======== ====== ======= ========== ==========
1, cross-gated      ss_cold  30 uA  -759.7  +235.5     -810.8
1, cross-gated      ss_cold  120 uA -662.1  +285.5     -755.6
1, cross-gated      ff_hot   30 uA  -845.2  +405.3     -931.9
1, cross-gated      ff_hot   120 uA -788.0  +428.2     -902.7
2, inverter cell    ss_cold  30 uA  -424.9  +531.5     -573.3
2, inverter cell    ss_cold  120 uA -327.8  +563.8     -517.7
2, inverter cell    ff_hot   30 uA  -571.1  +483.1     -707.1
2, inverter cell    ff_hot   120 uA -515.9  +533.0     -692.6
3, kicked clamp     ss_cold  30 uA  -660.1  +282.1     -749.8
3, kicked clamp     ss_cold  120 uA -521.6  +374.9     -695.6
3, kicked clamp     ff_hot   30 uA  -556.8  +587.8     -759.3
3, kicked clamp     ff_hot   120 uA -489.7  +629.1     -729.2
=================== ======== ====== ======= ========== ==========

* Candidate 1 (cross-gated, four flying nodes, NMOS on a peak-detected VBB) is the deepest,
  but only because its clamps leak: VRAW sits where the leak balances the pump. With a
  regulated rail shallower than |V_TH,p| the leak stops, and with it most of the depth.
* Candidate 2 (one cell per phase; an inverter between VSS and VRAW makes the clamp's gate,
  and the transfer gate is coupled from the next phase and restored to VRAW) starts from
  rest, but its inverter holds the clamp's gate at VSS only while F_k lies a threshold
  below ground, so at ss_cold the clamp stays weak and VRAW stops near -0.33 to -0.42 V.
* Candidate 3 (as 2, with the clamp's gate kicked down by the falling edge of the previous
  phase) is the best at ss_cold, -0.52 V at 120 uA, and weaker than candidate 1 at ff_hot.
  F_0 rises above VSS by 0.28 to 0.63 V at each rising edge before the clamp catches it,
  which forward-biases the clamp's drain junction in its n-well on VSS for some ps, and its
  H node is kicked above VSS once per period in the same way.

Every candidate therefore fails the junction condition as written, during the edges. A
reading of the condition that allows forward bias for some ps while the cycle mean stays
reversed would have to be stated and reviewed; it is not taken here.

The rail candidate
------------------

rail.sp joins candidate 3 to a 1 kohm series resistor R_SER (rhigh) from VRAW to V_NEG, a
2.4 pF reservoir on V_NEG and a shunt regulator: a PMOS-input amplifier (1 uA tail) with
its mirror load on V_NEG compares VDA = V_NEG + V_GS(M_VD) with VSS and drives an NMOS
shunt from VSS into V_NEG, so that V_NEG settles at -V_GS(M_VD). IBIAS enters a wide-swing
cascoded reference on V_NEG (cascode gates at about 0.12 V from 1 uA in 120 kohm), and the
AI-gate replica's sink and the PMOS reference's sink are cascoded copies. V_AIB and VPB are
bench sources at the values above. Figures at 1.45 to 1.5 us (V_NEG also at 0.45 to 0.5
us), slacks as V_DS - V_DSAT, in mV and uA:

============= ====== ====== ====== ===== ===== ===== ========= ========== ======== ======
Point         V_NEG  at     VRAW   error shunt sink  reference reference  sink     F_0
                     0.5 us                          slack     cascode    cascode  top
============= ====== ====== ====== ===== ===== ===== ========= ========== ======== ======
tt            -383.0 -383.0 -536.6 -7.9  115.2 10.4  87.1      -118.7     198.4    +499.7
ss_cold       -445.8 -495.7 -557.1 -4.5  58.5  10.1  146.9     -40.0      100.4    +353.4
ff_hot        -308.0 -308.0 -445.0 -12.1 131.6 11.4  -43.4     -207.0     268.8    +651.2
ff_hot_1.08   -303.4 -303.3 -420.4 -11.1 107.1 11.3  -43.7     -202.3     34.9     +472.6
============= ====== ====== ====== ===== ===== ===== ========= ========== ======== ======

What it shows:

* The loop regulates at all four points: VDA sits 4.5 to 12.1 mV under VSS, and the shunt
  carries 59 to 132 uA, so the pump has room at each.
* The reference branch is wrong. Its cascode is in triode at every point (40 to 207 mV
  under its V_DSAT) and its bottom device at ff (43 mV under), because the bottom device's
  gate sits on IBIAS and its V_GS in weak inversion (about 0.2 V at ff) is less than the
  two V_DS it must cover. The sink then carries 11.3 to 11.4 uA at ff instead of 10 uA,
  which is the 14 % error the cascode was meant to remove. A narrower bottom device or a
  lower cascode bias would have been the next try.
* V_NEG at ss_cold still moved by 50 mV between 0.5 and 1.5 us, so its settling must be
  measured before the power-on rows are sized.
* F_0 rises 0.35 to 0.65 V above VSS at each edge (see candidate 3).
* Not yet measured: terminal voltages, the LO-pin current, the passive crossings and (ss,
  -40 C, 1.32 V).

The decision
------------

Attempt 3 of the corner study dropped the rail. Besides the junctions at the edges, a rail
makes the whole bias depend on the LO, loads the LO pins and needs power-on rows of its own,
and the plan's third step closes the gate chain on SG13G2 with every node inside the rails.
The bench arithmetic that the rail needed (sorge/measure/rail.py, its tests and the
recorded case with V_NEG left unforced) was removed with the study's decks, and stays in the
history at commit fa93a6d. The SKY130 port may still need a rail (review finding 31); it
would start from this page.
