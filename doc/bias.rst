Bias of the CRR stack on ihp-sg13g2, attempt 3
==============================================

This page describes the block's bias as attempt 3 of the corner study builds it. The plan
(../shared/architecture.md, Three limits at the corners and Attempt 3: adaptive well bias)
names the limits and a mechanism for each. Here we say how each mechanism is drawn from kit
devices, what it is set to and where it departs from the plan's words.
doc/operating_point.rst holds the runs, and doc/neg_rail.rst the study of the negative rail
that attempt 3 replaced.

Every node of the block now lies between VSS and VDD. The bench supplies VDD, the 10 uA
into IBIAS and the LO, and everything else is a kit device.

What stays as the plan has it
-----------------------------

The current is set at the AI gates by a replica: M_LN_REP (1/100 of M_LN) with its gate on
M_LN's gate line VG, R_S_REP, the diode-connected M_AI_REP (1/25 of an AI device) and its
sink M_AI_SINK, which carries IBIAS, or a little less near its saturation edge (below). M_LP is self-biased from X through R_B and the
follower M_SH, and the TIAs are diode-connected at DC through R_FB.

The gate chain: the sink's amplifier and the adaptive well bias
---------------------------------------------------------------

The sink's amplifier
~~~~~~~~~~~~~~~~~~~~

IBIAS flows into M_NREF, which is as wide as the sink and shares its gate NG. A PMOS-input
amplifier (M_SA_A on the IBIAS pin, M_SA_B on V_AIB, 1 uA tail) drives NG so that M_NREF's
drain, the IBIAS pin, sits a little above V_AIB, and the two devices see nearly the same V_DS
(review finding 28). Both are 48 um by 4 um, three mirror units, so that their V_DSAT stays
near 100 mV at ss_cold. C_SA (1 pF) across M_NREF makes it the loop's second stage with
Miller compensation. The amplifier's tail comes from VPB, which NG itself sets through
M_PREF_SINK, so the bias has a zero-current state (Start-up and steps below). A first build
gave the tail a second feed from VDD as a start-up path; it was taken out because every
power-up that the start-up bench ran started the bias without it, at every corner.

The loop has a path of each sign. Through M_NREF a higher NG pulls the IBIAS pin down, which
is negative feedback. Through the sink it pulls V_AIB down, and V_AIB is the amplifier's
inverting input, so that path is positive feedback. The negative path wins through M_NREF's
output resistance (the loop's DC gain below is 7.2 to 70), but only while M_NREF is
saturated. At ss_cold V_AIB stands only about 12 mV over the sink's V_DSAT. Were the pin
held at V_AIB, a random offset of some 10 mV that put it under V_AIB would put both devices
in triode, and the positive path would win and latch the loop with the sink at about twice
IBIAS.

M_SA_A is therefore twice as wide as M_SA_B. The pair runs in weak inversion, so the loop
settles with the pin n kT/q ln 2 above V_AIB, plus the loads' share, which makes M_NREF the
device with the larger V_DS. As long as the pin stays above V_AIB, the difference of the two
inputs only falls as NG rises, in saturation and in triode alike, and the loop has one
equilibrium. The dc bench gives:

================================== ======== ======== ======== =============
Figure                             tt       ss_cold  ff_hot   ff_hot_lv_wcs
================================== ======== ======== ======== =============
IBIAS pin over V_AIB, mV           29.3     24.2     35.9     36.9
================================== ======== ======== ======== =============

Over 100 mismatch draws at ss_cold the random part of that offset spreads by 2.8 mV (one
sigma). A source in series with M_SA_A's gate latches the loop from a power-up only at
60 mV, over 20 sigma (tests/test_sink_offset.py holds 12 and 40 mV at ss_cold, from the
supply sweep and from a 1 us ramp).

What the sink carries follows from this. M_NREF carries IBIAS. The sink, at a lower V_DS,
carries a little less wherever its output conductance or its saturation edge counts, and
never more: the supply current is 1.3 to 1.8 % under what an equal pair gives at the four
corners (2.193 against 2.230 mA at ss_cold). Under the kit's mismatch the two devices also
differ by their own mismatch, and the replica by its mismatch against the stack. In 100
draws at each corner the pin stays over V_AIB, by 14.8 mV at least (ss_cold; 20.1 mV at tt,
27.0 and 28.0 mV at the hot corners), so the loop keeps its sign, and the supply current
stays within its row:

================================== ======== ======== ======== =============
Supply over 100 draws, mA          tt       ss_cold  ff_hot   ff_hot_lv_wcs
================================== ======== ======== ======== =============
least                              1.906    1.950    1.880    1.851
greatest                           2.366    2.479    2.269    2.231
================================== ======== ======== ======== =============

The greatest is draw 43 at every corner. At ss_cold its replica's Z sits 19 mV under the
stack's, its sink 2.8 mV under its V_DSAT (by the tables), and the pin 25 mV over V_AIB.
The runs are ``signoff sim signoff/crr_sg13g2.toml dc --corner CORNER --at loopgain=0
--samples 100`` on the design of this page. The rows supply_current_mismatch and startup_current_mismatch hold
ss_cold's 100 draws and a 1 us ramp of the first 12 to the supply row in every sign-off.

The other mirrors are copies of M_PREF_SINK's current, whose drain sits at VPB rather than
at V_AIB. With the output conductance of the kit's 4 um devices they run 12 to 35 % above
IBIAS, as in attempt 2. Only the stack current needs IBIAS, and it gets IBIAS less the sink's
share above.

The wells and their loop
~~~~~~~~~~~~~~~~~~~~~~~~

The eight AI and NC devices and M_AI_REP have their bodies on one n-well line, NWL. The two
M_LN and M_LN_REP have theirs on one p-well line, PWL (an isolated p-well in the layout).
Each line rests at Z through two 0.5 Mohm resistors from Z_P and Z_N, so with no drive the
bodies sit at their sources, as in attempt 2. Moving NWL down and PWL up lowers both
thresholds by the body effect, which raises V_AIB.

The loop watches the sink's room. Its reference comes from a copy of the sink's edge: M_SD
is a diode as wide as the sink at one PMOS mirror unit, and M_SS, 10/9 as wide at the same
gate, is fed one unit. M_SS therefore settles where it carries 90 % of its saturated
current, its drain SE at 88 to 93 mV at every corner, about 15 mV under the model's V_DSAT
of the sink at ss_cold. The well amplifier (M_WA_A on SE, M_WA_B on V_AIB, a 0.25 uA tail)
raises its output W while V_AIB is under its target. Its pair runs in weak inversion, and
M_WA_B is 4.5 times as wide, so the pair balances with V_AIB n kT/q ln 4.5 over SE: 38 mV
at -40 C, growing with temperature as the sink's V_DSAT does. With V_AIB forced by a swept
source (``python3 -m study.bias_probe target``) the target lies 29.4 mV over the sink's
V_DSAT at ss_cold, 13.5 mV over it at tt and 10.7 mV under it at ff_hot. An edge and a fixed
lift, as first built, put it 32 to 47 mV under V_DSAT at 125 C (review finding C5).

W drives both lines through current-limited drivers:

* M_NWD pulls NWL towards VSS, in series with M_NW_LIM, which passes at most about 2 uA.
* M_PWX, limited the same way by M_PW_LIM, feeds the mirror M_PWM and M_PWU, which push
  PWL towards VDD.
* M_PWC_P and M_PWC_N, NMOS diodes from PWL to Z_P and Z_N, hold PWL within one threshold of
  Z. That threshold falls with temperature: at ss_cold it holds PWL 0.38 V over Z, a little
  under the 0.45 V the line reached without it, and at 125 C it is about 0.3 V.

A driver is a MOS switch to a rail, so no line leaves the rails. 2 uA through the lines'
0.25 Mohm would be 0.5 V, but the n-well driver loses current as NWL nears VSS: at ss_cold
the line stops 106 mV over VSS and 443 mV under Z (the dc bench's well_rail and nwl_fwd_mv
in the a73227a CI run), and the p-well line stands on its clamp 387 mV over Z. The plan's
drivers reach the rails; these do not, which is a departure from the plan, and it is why the
sink keeps 12.5 mV at ss_cold where its target is 29 mV (sorge:bias:well_loop_open_cold). The clamp matters at start-up. Until the stack
current is up, V_AIB sits near 0 V, the loop drives both lines as hard as it can, and Z is
still low; without the clamp PWL rose 0.65 V over Z, and the NPN under M_LN took the wells'
forward current to 7 to 10 uA at tt and at the hot corners (review finding C3). The n-well
line needs no clamp there, because its forward current stays under 1 uA at start-up. With
the loop forced on at 125 C, however, which no bench run reached, the n-well line's 2 uA
would flow through the AI junctions and give 8.0 to 9.0 uA with the PNPs' gain
(``sh study/forced_wells.sh``, rerun on the design of a73227a). The plan asks for a limit
that falls with temperature; the n-well line has only the fixed 2 uA. One attempt, on a copy
of the block: PMOS diodes of 2 um by 1 um from Z_P and Z_N to NWL, the p-well clamp's
counterpart, brought the forced case to 4.2 to 4.6 uA at 125 C, but they conduct at ss_cold
before the line reaches its cold value and cut the sink's headroom there from 12.5 to
6.0 mV (``signoff sim dc`` on the copy). It was not taken into the block
(sorge:bias:forced_wells).

The limit and the rests were first 1 uA and 2 Mohm. The lines then released so slowly that
a 20 mV step of VDD at ss_cold made V_AIB overshoot its new value by 69 %, the slow lines
correcting a fast path from VDD to Z. The 0.25 Mohm lines are faster; the capacitance on
NWL has not been measured on the block (the review's stand-in devices put 6 to 20 pF on it,
2.3 to 5.3 us with 0.25 Mohm), and NWL is the last net to settle at ss_cold in the start-up
bench, 20.4 us after the ramp.

The loop applies only what the sink needs. At ss_cold the lines stand at their drive limits,
so the loop is open there, and V_AIB sits 12.5 mV over the sink's V_DSAT, short of its
29 mV target. (That is the device's own V_DSAT. Since the dc bench reads V_DSAT from the
gm/ID tables, it prints 10.4 mV there, in the CI run of ed1b8fb.) At the other points run V_AIB is at least 78 mV over its target (at
ff_hot_lv_wcs), W rests within 12 mV of VSS and both lines rest near Z. At 125 C NWL sits 2.0
to 7.0 mV under Z all the same, because the AI drains' reverse leakage flows out of the
n-well through the two rests' 0.25 Mohm, and PWL sits 5.6 to 9.6 mV over Z from the leakage
of its driver; the dc bench reports these as nwl_fwd_mv and pwl_fwd_mv (a73227a CI run, at
ff_hot and ff_hot_lv_wcs).

C_NWF and C_PWF (1 pF each) hold the lines at AC ground. Without them an output couples
through its drains' junctions onto NWL and from there into all eight AI and NC bodies,
which cost the TIA 9 % of its loop gain at tt. The lines still carry common-mode only, as
the plan expects, because each output takes one device from each half.

The clamp and the wells never pull against each other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both the gate clamp and PWL act on Z_REP, in opposite directions (review finding 30).
M_CLX, a 2 um by 2 um device on W, holds the clamp's output CLE at VSS whenever the well
loop drives. So the clamp pulls only while the wells are at rest, and the M_LN wells rise
only while the clamp is off. A first M_CLX of 10 um by 0.5 um leaked 0.43 uA from CLE at
ff_hot with W at rest and cost the clamp 50 mV of pull (review finding C4); the present one
leaks 35 nA.

The interlock also keeps the block out of a second state. The clamp's room is set by a
mirror copy of IBIAS (below), and the mirrors copy M_PREF_SINK, whose gate NG rises when the
sink loses its room. So a clamp that pulls too far lowers Z, V_AIB and the sink's room,
which raises NG, the mirrored current and the room's drop, and the clamp pulls further.
With M_CLX removed, the operating point at tt and at both hot, low-supply points landed
there, with the gate line 0.65 to 0.79 V under VDD. With M_CLX, W rises as soon as V_AIB
falls under its target and switches the clamp off, and the state does not hold.

This departs from the plan in one way. The plan lets the clamp pull while only the n-wells
are driven, which would keep the interlock to PWL alone. Here any drive from the well loop
turns the clamp off, because NWL and PWL share one W. It costs nothing at the points run,
since the well loop drives at the cold points only, where the clamp is off by its own
comparison as well. At start-up W rises first and holds the clamp off, which at the hot
corner leaves the window shut until V_AIB reaches its target; the start-up bench of the
next issue must show that this passes.

Forward current of the wells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dc bench estimates it from net voltages alone, so that the estimate survives
extraction. benches/wells.inc, written by ``python3 -m sorge.wells`` from the topology,
holds for every source and drain junction on a well line a copy of its device in which that
junction alone is biased, at the junction's voltage through an ideal behavioural source,
with a meter in the well alone. The kit's MOS model then gives the copy the junction current
that the block's own device carries. Where the junction is reversed, the copy's channel
conducts (0.81 mA in the copy of M_AI_IP's drain junction in a dc run at tt), but that
current does not pass the well's meter. In a
transient the copies' meters would also carry their capacitances' currents, so the transient
benches use a second include, benches/wells_sweep.inc, which writes the junctions' voltages
and sweeps one copy of each junction kind in DC after the run. That current is the base current of a parasitic bipolar whose collector
current the MOS model leaves out: the vertical PNP of a p+ diffusion in the n-well, and the
NPN of n+ in M_LN's isolated p-well over nBuLay. The post script multiplies a p+ junction's
current by one plus the current gain of the kit's pnpMPA at the bench's corner, which the
include also measures, and an n+ junction's by one plus three times that gain, since the
kit has no model of the NPN and three is the ratio of electron to hole mobility.

The project row well_forward holds the sum to 5 uA. Over the points run it is at most
0.12 uA (ff, 125 C, 1.32 V with worst-case passives), and 8.0 to 9.0 uA with the well loop
forced on at 125 C (``sh study/forced_wells.sh``). The kit's pnpMPA and dantenna at the same voltage
and area, the first estimate, carried 1/50 to 1/2 of the MOS model's junction current at
125 C, because they lack its perimeter terms (review finding C2). tests/test_bias_hand.py
holds each copy to the block's own device's junction current, which the deck prints by name
on the schematic, within 0.1 %.

The output chain: I_LS from a servo
-----------------------------------

Unchanged from attempt 2. Each TIA input gets a PMOS source M_LS (degenerated by R_LSS =
10 kohm) driven by V_LS, and a fixed resistor R_D = 18 kohm to ground. The net current into
the input, I_LS = I(M_LS) - V(IN)/R_D, flows through R_FB, so OUT = V(IN) - I_LS R_FB.

I_LS changes sign. The TIA is 0.52 um long, and a long sg13_lv_nmos has a low V_TH, so at
ff, 125 C its V_GS (0.17 V) lies under the output level that its own V_DSAT needs (0.25 V).
The net I_LS is therefore about +9 uA at ss_cold, +4 uA at tt and -4 uA at ff_hot: OUT sits
above the TIA's gate at the hot corner. R_D is a resistor, not a MOS sink, because a sink
that still works at 0.17 V of V_DS is in weak inversion and adds about four times the noise
current of R_FB.

The servo holds a 1/16 replica of one TIA at a reference level:

* M_TIA_REP (1/16 of the TIA's width at its length, 20 um of 320 um on attempt 3 and
  18.75 um of 300 um on the sized design), R_FB_REP = 16 R_FB, 30 uA
  from M_TIA_REP_SRC, R_D_REP = 16 R_D and M_LS_REP with R_LSS_REP = 16 R_LSS. Its output
  OUT_R stands for the four outputs.
* REF = V_GS(M_REF_D at twice the TIA's density) + I R_REF - V_GS(M_REF_F at half the TIA's
  density). The difference of the two V_GS grows with V_DSAT,TIA, and OUT_R sits at
  V_DSAT,TIA + 67 to 116 mV over the points run (dc bench, servo_margin_mv).
* A PMOS-input amplifier (1 uA tail) compares OUT_R with REF. Its output OTE drives M_LSX,
  whose drain current (degenerated by R_LSX) is the current of the diode M_LSD, which sets
  V_LS. The dominant pole is an 8 pF PMOS gate capacitor on OTE.

The level is V_DSAT,TIA + about 100 mV rather than V_DSAT,TIA + 50 mV + the 80 mV peak,
because at ss_cold the AI's room and the TIA's compete for the same 0.55 V between Z and
ground. The TIA keeps its 50 mV margin (the sat_margin row); the plan's headroom term holds
the 80 mV peak on the AI side, where the dc bench checks it. I_LS is drawn from VDD and
counts in the supply row, and the dc bench prints it as ils_ma.

The inverter window: a clamp on M_LN's gate line
------------------------------------------------

M_LN's gates (through R_B) and M_LN_REP's gate are on one line VG, held at VDD by R_PULLUP
(200 kohm) and pulled down by M_CL_PULL. A PMOS-input amplifier compares Z_REP with ROOM and
turns M_CL_PULL on once Z_REP rises above ROOM, that is once the room VDD - Z that M_LP and
M_LN share falls under VDD - V(ROOM). C_GATE (2 pF) and C_MILLER (0.5 pF, with a 50 kohm
nulling resistor R_MILLER) compensate it, and R_CL_OFF holds its output low when the
amplifier is starved. Its amplifier's tail is half a unit, 0.5 uA: with a full unit the
loop's step response at ff_hot_lv_wcs overshot by 28 to 37 %.

The room now follows temperature and ignores the resistor corner (review finding B1).
M_ROOM_PTAT is four mirror units wide with its gate on NB, the gate of the one-unit diode
M_REF, and its source degenerated by R_ROOM_X (20 kohm). Its current is the difference of
the two V_GS over R_ROOM_X, and all of it flows through R_ROOM (83 kohm), so

    VDD - V(ROOM) = (R_ROOM / R_ROOM_X) x (V_GS(M_REF) - V_GS(M_ROOM_PTAT))

The ratio of two rppd resistors cancels their corner, and the V_GS difference grows with
temperature, as the pair's V_DSAT does. The drop is 0.40 V at ss_cold, 0.47 V at tt and
0.57 V at ff_hot; attempt 2's 10 uA through 42.5 kohm gave 0.51, 0.555 and 0.60 V with
typical resistors and 60 mV more with worst-case ones. The V_GS difference still follows the
mirrored current, by about 50 mV of drop across the mirrors' 12 to 35 % error. With a loop
gain of 6.5 to 6.9 where it pulls, the clamp holds Z_REP 59 to 74 mV over ROOM at the hot
points, and R_ROOM was trimmed with that error in place. At tt it barely pulls.

At ss_cold the clamp is off twice over: the well loop drives, so M_CLX holds its output low,
and the room with VG on VDD, V_GS,LN, lies above its threshold. The project row
clamp_off_cold holds the pull under 5 mV there, also with best-case and worst-case passives.

M_SH, the follower of M_LP's level shift, is 104 um wide (attempt 2: 160 um). Its higher
V_GS takes 18 mV of V_SD from M_LP, which had 30 mV to spare at every point, and gives it to
M_LN at the hot, low-supply points, where the room is tightest.

The AI gate resistor and the TIA's loop gain
--------------------------------------------

R_AI is 1 kohm of rppd: at 10 kohm its noise was three quarters of the baseband output noise
at ss_cold, because each R_AI reaches its TIA output through g_m,AI and does not cancel. The
TIA is 320 um by 0.52 um, whose low g_ds raises its open-loop gain, which sets the mixer's
input impedance at X (review finding 27). The dc bench prints tia_loop_gain at 10 MHz,
12.5 at tt.

Loop gains
----------

``python3 -m study.bias_probe loops`` breaks each loop at an amplifier input with a 1 GH
inductor and drives it through 1 F, at the five points with typical passives. The broken
deck starts its operating point from the closed loop's node voltages, because without them
ngspice found a second solution with the servo's output on VSS; a transient from near that
state returned to the normal one within 20 us. The start-up bench's supply-current row
cannot see that state at the hot corners: with OTE held on VSS through the run the settled
current is only 2.1 % off at ff_hot (7.1 % at tt). The row startup_state therefore holds
every loop net's settled value within 5 mV of its operating-point value, and with OTE held
on VSS through the ramp and released at 5 us the servo returned to its operating point at
all four points (``sh study/servo_release.sh``; review finding E1).

============ ========= ========= ========= ============ ============ ============
Loop         tt        ss_cold   ff_hot    ss, -40 C,   ss, -40 C,   ff, 125 C,
                                           1.16 V       1.32 V       1.08 V
============ ========= ========= ========= ============ ============ ============
clamp        off       off       73.3      off          off          73.2
servo        62.5      68.0      81.1      52.8         53.9         78.8
sink         67.8      67.1      69.3      66.3         66.6         69.2
well         off       open      off       72.2         off          off
============ ========= ========= ========= ============ ============ ============

Phase margins in degrees (``python3 -m study.bias_probe loops`` on the design of this page,
R_WZ at 0.25 Mohm). "off" means the loop's output stage is off at that point, so its gain
is under one; "open" means both well lines stand at their drive limits, which leaves the
loop a gain of 0.72. The DC loop gains are 6.0 to 6.3 (clamp), 8.0 to 62 (servo), 7.2 to
70 (sink) and 21.8 (well, at 1.16 V).

The well loop regulates, with W mid-range, only at ss, -40 C between about 1.1 and 1.2 V;
at the corners' own supplies its lines stand at their limits (1.08 V) or rest at Z. Its
margin was first taken on the 1 Mohm lines of the first build, at ss_cold, where it then
regulated (89 to 95 degrees), and the 3e review found that no point measured it on the
0.25 Mohm lines (review finding E3). Measured there with R_WZ at 1 Mohm, the loop had
43.4, 22.4, 23.6, 33.6 and 52.9 degrees at 1.12, 1.14, 1.16, 1.18 and 1.20 V: W's gain
above the zero of R_WZ and C_W set a crossing near 1.2 MHz, where the lines' poles take the
phase. R_WZ is now 0.25 Mohm, which moves the zero to about 320 kHz and the crossing to
0.29 to 0.50 MHz, and the loop has 71.6 to 80.0 degrees over the same supplies (C_W at 8 pF
with 0.25 Mohm gave 96.5 to 119.8 degrees with crossings at 0.16 to 0.44 MHz, and 20 pF with
0.1 Mohm 111 to 121 degrees at 35 to 83 kHz; the smallest change was taken). The probe's
point at 1.16 V and the bias-step rows bias_overshoot_well and bias_ringing_well at ss_cold
and 1.16 V now hold the loop where it regulates. The line capacitance on NWL itself has not
been measured.

The sink's loop is broken at its amplifier's IBIAS input. Its other path, through the sink
and V_AIB into the amplifier's other input, stays closed inside the measurement, so the
figure is the margin of the whole loop only as far as that inner path is stable by itself.
Broken at NG instead, the driving side loses the three large gates and floats with a few
fF, which gives no unity crossing at all; the bias-step bench below measures the closed
loops directly.

Start-up and steps
------------------

The bias has a zero-current state, because the sink amplifier's tail comes from VPB, which NG
sets. At power-up the rise of the IBIAS pin, coupled onto NG through C_SA, takes the bias out
of it at every ramp run. At the cold corners the bias stays off once NG has been pulled to VSS
with the reference on. The order in which the loops come up after a VDD ramp from 0
(start-up bench, 1 us ramp, no LO, IBIAS on) is the same at every corner:

1. IBIAS lifts NG through the sink's amplifier and its reference M_NREF, and NG sets VPB
   and every mirror, within the ramp.
2. The servo follows within 3 to 10 us (V_LS), once its replica TIA is biased.
3. VG rises with C_GATE through R_PULLUP, and Z and Z_REP with it. Until the stack current
   is up, V_AIB sits near 0 V, so the well loop drives both lines at their limits and holds
   the gate clamp off; the p-well clamp keeps PWL within a threshold of the still low Z.
4. As V_AIB passes its target, W falls, the lines return to Z and, at the hot corners, the
   clamp takes VG down to the room it holds. The last net settles within 5 to 20 us.

The figures below are from ``signoff run -j 6`` on the design of commit 2dfaa1d with R_WZ at
0.25 Mohm, the design of the commit that follows it, run before that commit:

========================== ======== ======== ======== ============= ==========
Figure                     tt       ss_cold  ff_hot   ff_hot_lv_wcs Row
========================== ======== ======== ======== ============= ==========
settled current against    0.0006   0.0005   3e-7     2e-7          at most 5
the operating point, %
forward current after the  0.018    2e-5     1.26     2.39          at most 5
ramp, uA
last net settled, us       12.2     19.4     4.5      6.2
(net)                      (V_AIB)  (NWL)    (V_AIB)  (PWL)
settled loop nets off      0.004    0.035    1e-6     4e-6          at most 5
their operating point, mV
========================== ======== ======== ======== ============= ==========

The last row is the start-up state row, added after the review of the 3e changes (review
finding E1).

The bias-step bench steps IBIAS by +5 % and -5 % and VDD by +20 mV and -20 mV, one run each,
and takes the largest overshoot over V_AIB, V_LS, VG and both well lines. The column
"ss, 1.16 V" is the bias-step bench at ss_cold with VDD at 1.16 V, where the well loop
regulates (rows bias_overshoot_well and bias_ringing_well):

============== ======== ======== ========== ======== ============= ==========
Step           tt       ss_cold  ss, 1.16 V ff_hot   ff_hot_lv_wcs Row
============== ======== ======== ========== ======== ============= ==========
IBIAS +5 %     5.2      47.0     21.7       7.5      21.1          at most 25
IBIAS -5 %     5.2      12.3     17.8       5.7      14.0
VDD +20 mV     8.8      15.1     16.3       8.6      17.1
VDD -20 mV     8.9      10.1     16.4       7.6      17.6
============== ======== ======== ========== ======== ============= ==========

The row holds at tt, at the hot corners and where the well loop regulates. At the hot
corners the gate clamp set the largest overshoot, 28 to 37 % with its amplifier on a full
unit of tail current, and half a unit brought it to 6 to 21 %. At ss_cold it is missed on
V_AIB with IBIAS +5 %. There the well lines stand at their drive limits, so the well loop
is open. A step of IBIAS moves V_AIB at once through the sink, and the lines, which a
limit-bound driver and a rest resistor hold, follow it over a few us, so V_AIB settles past
its new value; at c935d8a, with R_WZ at 1 Mohm, that was 1.5 mV, 42 % of its 3.6 mV step.
Every net settles within 13 us.

The overshoot does not judge damping alone: a fast path that carries part of a net's move
dilutes a ringing loop's overshoot, and a fast kick with a slow return reads as overshoot
without any ringing (review finding E2). The row bias_ringing therefore takes, for every
loop net, its second swing past the final value against its first; a fast path that has
finished moving scales both alike, so the ratio is the loop's own, and for a second-order
loop it equals the step overshoot. A first swing under a tenth of the net's largest
excursion is not judged, nor is a run past the final value shorter than 100 ns, which is a
coupling glitch from the step's edge (PWL at ss_cold on VDD -20 mV, 10 ns).

============== ======== ======== ========== ======== ============= ==========
Step           tt       ss_cold  ss, 1.16 V ff_hot   ff_hot_lv_wcs Row
============== ======== ======== ========== ======== ============= ==========
IBIAS +5 %     0        6.8      17.0       0        7.4           at most 25
IBIAS -5 %     0        1.7      15.9       0        8.6
VDD +20 mV     0        14.9     17.7       0        10.7
VDD -20 mV     0        0        17.6       0        9.3
============== ======== ======== ========== ======== ============= ==========

So the V_AIB overshoot at ss_cold is not ringing. The same measure applied to the waveforms
of the a73227a CI run, with R_WZ at 1 Mohm, found PWL ringing at ss_cold on IBIAS -5 %: it
swung 1.4 mV under its final value and 0.49 mV back over it at about 550 kHz, a ratio of
33.9 %, and its overshoot read 29.7 %. With R_WZ at 0.25 Mohm the same step reads 1.7 %
ringing and 12.3 % overshoot.

Five sizings were run at ss_cold, on working copies that differed from c935d8a in the lines
or in R_WZ alone (``signoff run`` for the first and the last two, ``signoff sim biasstep
--at bstep=3`` for the other two):

========================================== ================ =================
Lines and R_WZ                             VDD +20 mV       worst of the four
========================================== ================ =================
two 2 Mohm rests, 1 uA limit, 1 Mohm       69.3 % (V_AIB)   69.3 %
the same with 0.3 pF filter capacitors     64.9 % (V_AIB)   not run
two 1 Mohm rests, about 1 uA limit         37.0 % (V_AIB)   not run
two 0.5 Mohm rests, 2 uA limit (c935d8a)   22.6 % (PWL)     41.8 % (V_AIB)
the same with R_WZ at 0.25 Mohm            15.1 % (PWL)     47.0 % (V_AIB)
========================================== ================ =================

Faster lines bring the VDD step under the row but leave the IBIAS +5 % step over it, and a
larger limit raises the wells' forward current at start-up and with the loop forced on. The
lower R_WZ, taken for the well loop's margin where it regulates, costs 5 points of this
step's overshoot. The row stays listed in signoff/pending; its best figure, 41.8 % at
c935d8a, came with a well loop of 22 degrees at ss, -40 C, 1.14 V.

The servo's overshoot agrees with its phase margin: 60.9 degrees at tt makes a second-order
loop overshoot by 8.0 %, and V_LS overshoots by 8.8 % on a VDD step at tt
(tests/test_settle_measure.py holds the two within a factor of two).

The benches' reference
----------------------

The benches hold IBIAS with an ideal 10 uA source. With nothing else on the pin, the IBIAS
node has no DC path of its own, and at ss_cold ngspice's first Newton pass, gmin stepping and
source stepping failed and its transient fallback stopped short of the DC solution. The dc
post script caught it by the reference PNP's current gain. benches/rig.inc therefore gives
the pin the pad's protection diodes from the kit (dpantenna to VDD, dantenna to VSS), which
carry under a picoampere at the operating point, and every point then solves directly.
