Operating point of the CRR stack on ihp-sg13g2
==============================================

The CRR carries its whole current through one four-high stack per half: M_LP from VDD to
X, M_LN from X to Z, then R_S and an AI or NC PMOS into the TIA output, and the TIA NMOS
to ground. The mixer is coupled to X through C_M, so it adds no DC drop. Every device in
the stack must stay in saturation at every corner, and the plan's headroom condition says
how much room the gates and the output swing need. This page records the slow-corner study
attempt by attempt. Attempt 1 keeps every bias inside the rails.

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
V_AIB before the replica's sink M_AI_SINK leaves saturation, ``V_AIB - V_DSAT(M_AI_SINK)``.
Once that room is gone the replica can no longer hold the stack current, and the block is
starved. The output chain's slack is the AI or NC device's V_SD above its saturation edge
less the plan's 50 mV and an output peak of 80 mV. The 80 mV is the single-ended peak at
30 dB of gain of a tone 10 dB under the -32 dBm IIP3 limit, whose 50 ohm source drives the
high-impedance RF pins with its full 5 mV. The window slack is
``V_GS,LN - V_DSAT,n - V_DSAT,p - 100 mV`` for each half.

The bench probes V_DSAT by device name, which is only possible on the schematic. That is
where signoff runs it today, because crr_frontend has no layout yet. Before the block is
laid out the post script must take V_DSAT from the gm/ID tables at the bench's corner
instead, as the plan's bench table says.

The post script's arithmetic was compared with the tt run's own files in
``tests/test_dc_measure.py``: M_LP_P's margin is 1.2 - 0.97505 - 0.16802 = 56.93 mV and the
output-chain slack is 0.64546 - 0.35205 - 0.14014 - 0.05 - 0.08 = 23.27 mV.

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
