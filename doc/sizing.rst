Sizing and predictions
======================

``python3 -m sorge design specs/crr_lband.toml --kit ihp-sg13g2`` (or ``make design``)
reads the specification, the topology and the kit, predicts every figure of the CRR at
each corner of the sign-off configuration from the gm/ID tables (doc/tables.rst), checks
the headroom condition there, and writes into build/ihp-sg13g2/:

==================  =================================================================
File                Contents
==================  =================================================================
sizes.toml          the sizes the netlist takes, each marked with where it came from
predictions.csv     the predicted figures and the terms behind them, one row a corner
crr_frontend.spice  the netlist
mixer_quad.gds      the layout of what is drawn so far
manifest.json       the sha256 of the four files above, and when they were written
==================  =================================================================

The sizer chooses the signal path from the topology's ``[choice]`` entries, the bias
copies follow by rule (below), and every other size is a hand size of the topology with
its reason. A garbled or incomplete specification, topology or kit file stops the command
with the file and the field, and nothing is written. ``sorge netlist`` and ``sorge layout``
take the sizes.toml that ``sorge design`` last wrote, and stop if there is none.

What the sizer chooses
----------------------

The four stack devices are sized by the gm/ID method. Their inversion level and length
are our choice, and the sizer reads from the typical table the current per width at that
g_m/I_D and at the device's own V_DS, so the width is the device's current over that
density, rounded to whole fingers. The V_DS come from the solved stack, so the sizing and
the stack solution take three rounds together. The other choices each trade one thing
against another at every corner of the sign-off, and the sizer takes them in this order:

==============  ===================================  ===============================================
Size            Choice                               What it gives for specs/crr_lband.toml
==============  ===================================  ===============================================
M_LP            g_m/I_D 13, L 0.13 um, 10 um         230 um in 23 fingers at 1 mA
                fingers
M_LN            g_m/I_D 18, L 0.13 um, 8 um fingers  288 um in 36 fingers at 1 mA
M_AI            g_m/I_D 16.5, L 0.3 um, 10 um        240 um in 24 fingers at 0.25 mA
                fingers
M_TIA           g_m/I_D 18.5, L 0.52 um, 20 um       300 um in 15 fingers at 0.5 mA
                fingers
M_SH            the finger count (8 um fingers)      96 um in 12 fingers: its V_GS sets X, and this
                with the best worst-corner           count leaves the worse of M_LP and M_LN
                saturation margin of M_LP and M_LN   62.7 mV at ff_hot_lv_wcs, their tightest
                                                     corner
M_SW            the finger count (2 um fingers)      24 um in 12 fingers: R_on against the
                with the highest worst-corner        switches' capacitance at X
                predicted gain
R_FB            the value on a 0.5 kohm grid with    15 kohm: gain 2.37 dB, NF 3.38 dB, IIP3
                the highest least margin over gain,  2.38 dB, IF bandwidth 8.74 dB at their worst
                NF, IIP3 and IF bandwidth at every   corners
                corner, each candidate with its
                own C_FB
C_FB            the least value on a 0.01 pF grid    0.11 pF, the pole at 96.5 MHz
                that puts the R_FB C_FB pole at or
                under 100 MHz
==============  ===================================  ===============================================

M_LN and M_AI come out at the hand sizes of attempt 3, whose inversion levels the choices
restate. M_LP is 10 um and M_TIA 20 um narrower, the follower is 96 um against 104, the
switch 24 um against 20, and R_FB is 15 kohm against the hand 16 kohm, because at the hand
value the IIP3 margin at ff_hot_lv_wcs (its output-room term) was already under the gain
margin. The follower is sized for its level rather than its inversion, because in weak
inversion g_m/I_D hardly moves with width. The plan's f_T >= 10 f_RF rule is not applied:
it belongs to the thesis's common-gate input, and the hand M_LP (6.9 GHz at g_m/I_D 13)
would fail it while the gate divider already carries its C_gg.

The follower's choice needs X to within a few millivolts, and X depends on the follower's
current. That current comes from IBIAS through three mirrors (M_NREF to M_PREF_SINK, M_PREF
to M_NB_SRC, M_REF to M_SHS) whose copies sit at other V_DS than their references, so the
sizer works it out from the tables (``bias.mirror_chain``): 6.1 to 6.7 uA against the 5 uA
of the ratios. A first cut that took 5 uA chose a 64 um follower, which put X 25 mV under
where the schematic has it at ff_hot_lv_wcs and left M_LP 40.8 mV of margin there,
under the row's 50 mV. The chain's figures at tt against ngspice's operating point of the
block are in tests/test_sizing.py (6.64 against 6.65 uA).

The follower still sits against a model whose Z is off at ff_hot_lv_wcs. The model holds
VDD - Z at the gate clamp's room at 125 C whatever the supply, while on the schematic the
clamp holds it at 515.6 mV at 1.08 V and 494.1 mV at 1.32 V. So the model's Z reads 10.6 mV
high at ff_hot_lv_wcs, and there it puts M_LN at the bound (62.7 mV against M_LP's
64.4 mV) where the schematic has M_LP at 55.9 mV and M_LN at 83.7 mV. The figures are from
the design review of this page (doc/design_review.rst), whose dc runs of the sized design
gave them; a follower one finger narrower may leave M_LP a few mV more.

Gain rises with R_FB, while IIP3 and the IF bandwidth fall. NF's margin rises at first and
falls beyond about 5 kohm in the model (the design review's sweep, doc/design_review.rst),
so the sizer scans the grid, every fourth step first and then step by step around the best, rather
than bisecting. Where the best value leaves a traded row under the specification's 2 dB
of predicted margin, or lies on an end of R_FB's range, the design stops and names the row.
The follower's and the switch's searches stop the same way when their best finger count
lies on an end of its range.

Bias copies by rule
-------------------

Nineteen sizes of the bias are copies of others at a fixed ratio, and
sorge/sizing/rules.py derives them from their masters, so that a change to a signal device
carries over to the bias that tracks it:

======================================  ===============================================
Devices                                 Rule
======================================  ===============================================
M_LN_REP                                1/100 of M_LN (10 uA for 1 mA a half)
M_AI_REP, R_S_REP                       1/25 of an AI device's current: the replica
                                        1.2 times wider than 1/25, because its lone
                                        finger ran 20 % strong at its own V_SD; R_S 25
                                        times
M_TIA_REP, R_FB_REP, M_LS_REP, M_LSD,   1/16 of the TIA's current: widths 1/16,
R_LSS_REP, R_LSS_D, R_D_REP             resistors 16 times
M_SHS_P and M_SHS_N, M_PREF_SINK,       half, three, four and 0.4 units of the 16 um by
M_AI_SINK, M_NREF, M_SD, M_ROOM_PTAT,   4 um NMOS mirror unit
M_NW_LIM, M_PW_LIM
M_TIA_REP_SRC, M_LOB_SRC                three units and one unit of the 16 um by 2 um
                                        PMOS mirror unit
M_LOB, M_REF_D, M_REF_F                 1/50, 1/100 and 1/25 of M_TIA: the V_LOB replica
                                        at the TIA's density, and the servo's reference
                                        pair at twice and half of it, at 10 uA each
M_CL_TAIL, M_WA_TAIL                    half and a quarter of the servo amplifier's
                                        1.6 um by 2 um tail
======================================  ===============================================

The remaining bias sizes (the amplifiers, their compensation, the well loop and the
room's PTAT cell) are hand sizes. The rules reproduce the hand sizes of attempt 3 but for
two that sat a little off the TIA's density (M_LOB 6.5 um against 6.4, M_REF_F 13 um
against 12.8), and ``rules.departures`` lists them. The fault of the LNTA's width halves
M_LP and M_LN with the bias unchanged, so the sizer predicts it from the chosen sizes with
the copies left where they were.

``python3 -m sorge report specs/crr_lband.toml --kit ihp-sg13g2`` (the last step of
``make check``) then puts the predictions beside the last sign-off run.

How a corner is predicted
-------------------------

One half of the stack is solved first (sorge/sizing/bias.py). Each AI or NC device carries
N times IBIAS, where N is the replica's ratio R_S,replica / R_S = 25, so a half carries
1 mA. M_LN's gate is on VDD, so Z is one V_GS,LN below it, unless the gate clamp pulls
the gate line down to keep VDD - Z over its room. X sits at VDD - V_SG,LP + V_GS,SH,
because M_LP's gate follows X down by the follower's V_GS, at the current that the bias
mirrors give it (above). Each TIA carries two AI or NC currents and its I_LS, and the servo
holds its output 0.1 V over V_DSAT,TIA. The drain voltages and the gate voltages depend on
each other, so the half is solved by twelve rounds of substitution, every device read from
the tables at its own V_DS and V_SB. Where the replica's sink would have less than its
29 mV of room, the well loop is modelled as forward-biasing M_LN and the AI devices by as
much as brings it there, up to the specification's range of 0.5 V.

The figures then follow the plan's design equations, one module a part:

=============  ===========================================================================
Module         What it gives
=============  ===========================================================================
lnta.py        g_m,eff = g_m,p k_IN,p + g_m,n k_IN,n k_Z, the gate dividers
               C_IN / (C_IN + C_gg + (1 + A_X) C_gd), k_Z = 1 / (1 + g_m,n Z_CZ), and the
               LNTA's output impedance at X with C_gd of both devices and the follower's gate
mixer.py       R_on of a switch at the LO's high level (three quarters of the coupled swing
               over V_LOB), and the input impedance at X, R_on + (4/pi^2) Z_in,TIA. Each TIA
               input takes current from both halves, so the reflection is twice a single
               25 % mixer's 2/pi^2. k_X divides the RF current between that and the LNTA
tia.py         k_TIA, the loop gain, Z_in at the IF, and the IF response from a two-node
               solution with C_RF, the TIA's own capacitances, C_FB and the 0.5 pF load
ai.py          Z_AI of the thesis's equation 4.5 ("Low-Power Wideband Receiver Front-End
               Design for Short-Range IoT Applications", Chapter 4), for ``make plots``
linearity.py   IIP3, the lowest of the LNTA's g_m3 term, its swing term at X and the
               output-room term
figures.py     gain = (sqrt 2/pi) g_m,eff R_FB k_TIA k_X; NF from the LNTA term of the plan
               plus R_FB, the fixed sink, the I_LS source, the TIA and the AI drains at each
               output, in double-sideband form; the supply current of both stacks, four
               I_LS and the plan's 0.1 mA of bias
headroom.py    the plan's headroom condition with the well range, and the dc bench's three
               terms (sink room, AI margin less 130 mV, inverter window)
=============  ===========================================================================

The command also prints each row's predicted margin at each corner and lists those under
the specification's 2 dB on the gain, NF and IIP3 rows, or under their target on the
others. For the sized design it lists one, the headroom at ff_hot_lv_wcs (21.0 mV under
zero). The schematic meets it with 9.0 mV (table below), so it is the model's miss at the
low-supply hot corner, whose worst-case passives it does not model, not the design's.

The design stops when any part of the headroom condition fails at any corner. With the
well range set to zero (bodies on their sources and V_AIB at or above ground, the plan's
first cut) the gate chain misses by 10.5 mV at ss_cold on the sizes of attempt 3, and
tests/test_sizing.py holds that stop.

Predicted beside measured
-------------------------

The figures below are the predictions of the sized design of commit 2429ed6 against
``signoff run -j 6`` of the same commit on the schematic, predicted / measured. The
prediction check of ``sorge report`` holds only the tt column, to 3 dB for figures in dB
and 30 % for the others.

==================  ===============  ===============  ===============  ===============
Row                 tt               ss_cold          ff_hot           ff_hot_lv_wcs
==================  ===============  ===============  ===============  ===============
gain (dB)           32.64 / 31.08    33.03 / 32.62    31.41 / 29.32    30.37 / 29.44
IF bandwidth (MHz)  56.83 / 46.66    56.13 / 47.65    54.73 / 44.56    56.94 / 41.35
NF DSB (dB)         5.96 / 5.99      5.70 / 4.70      6.43 / 7.73      6.62 / 7.59
IIP3 (dBm)          -22.57 / -21.76  -25.07 / -17.56  -23.27 / -24.41  -29.62 / -24.39
supply (mA)         2.20 / 2.15      2.25 / 2.23      2.15 / 2.09      2.15 / 2.06
sat margin (mV)     67.1 / 75.6      93.6 / 87.2      63.4 / 56.1      62.8 / 55.9
headroom (mV)       49.1 / 52.2      21.6 / 10.4      27.2 / 17.4      -21.0 / 9.0
peaking (dB)        0 / 0            0 / 0            0 / 0            0 / 0
==================  ===============  ===============  ===============  ===============

At tt every row is within its bar. The IF bandwidth reads 18 to 38 % high and the gain
0.4 to 2.1 dB high. What is still left out is likely the mixer's harmonic shunting and the
capacitances of M_LS, R_D and the MIM bottom plates. The saturation margin reads 7 mV high
at the hot corners. Two known errors there both put the model's X a few mV low: the
half carries 0.95 mA rather than 1 mA, because the AI replica's lone finger does not
behave as the tables' scaled 10 um finger (the replica was trimmed for that on the
schematic), and the follower's 8 um fingers read about 5 mV over the tables' 10 um finger.
ff_hot_lv_wcs runs with worst-case resistors and capacitors, which the predictions do not
model, so its output term reads negative where the bench finds 9.0 mV. At ss_cold the
model's well bias stands at the end of its 0.5 V range, as the schematic's lines stand at
their drive limits (sorge:bias:well_loop_open_cold), so neither loop regulates there, and
the two open loops leave the sink 21.6 and 10.4 mV. ``sorge design`` prints each corner
where the well bias stands at its limit.

IIP3 has three terms. The LNTA's g_m3 term reads +4 dBm and never limits. The swing term
takes IP3 where the RF swing at X reaches the room between M_LP's and M_LN's saturation
edges (the mean of their margins), and the output-room term takes it 10 dB above the point
where the output swing reaches the room over the AI's saturation edge, the plan's form of
the output limit. The swing term was added after reading the ed1b8fb run of the hand
design: its measured IIP3 (-24.1, -21.3 and -17.8 dBm at ff_hot, tt and ss_cold) follows
the LNTA's margins (M_LP's 57, 77 and 88 mV) and not the AI's room (405, 365 and 210 mV),
so IIP3 at tt is not a blind prediction. On the sized design the swing term gives -22.6,
-19.7, -23.3 and -23.5 dBm at the four corners against -21.8, -17.6, -24.4 and -24.4 dBm.
The output-room term limits at ss_cold and ff_hot_lv_wcs (-25.1 and -29.6 dBm), 7.5 and
5.2 dB under the measured figures, so the output room does not limit IIP3 the way its
10 dB rule assumes. R_FB's choice is struck against that term, so it leaves R_FB lower,
and the gain lower, than an exact IIP3 prediction would.

Three inputs of the model are measured rather than predicted: the gate clamp's room
against temperature (0.40, 0.47 and 0.57 V at -40, 27 and 125 C, less the 65 mV it holds
Z over it, doc/bias.rst), the well loop's 29 mV target, and the plan's 0.1 mA bias budget.

The sized design against attempt 3
----------------------------------

The same sign-off run against the CI run of commit ed1b8fb on the hand sizes of attempt 3,
sized / hand, at the corner where each row is tightest:

==================  ==============  ================  ==========================================
Row                 Corner          Sized / hand      Note
==================  ==============  ================  ==========================================
gain (dB)           ff_hot          29.32 / 29.64     0.26 to 0.32 dB lower at every corner,
                                                      mostly R_FB's 15 against 16 kohm
IF bandwidth (MHz)  ff_hot_lv_wcs   41.35 / 40.53     wider at every corner
NF DSB (dB)         ff_hot          7.73 / 7.69       0.01 to 0.04 dB higher
IIP3 (dBm)          ff_hot          -24.41 / -24.06   0.2 to 0.5 dB lower but at ss_cold
supply (mA)         ss_cold         2.230 / 2.226     up to 5 uA more
sat margin (mV)     ff_hot_lv_wcs   55.9 / 57.1       0.6 to 1.2 mV less at every corner
headroom (mV)       ff_hot_lv_wcs   9.0 / 6.2         better there, 1.3 mV less at tt and ff_hot
bias ringing (%)    ss_cold         38.6 / 42.4       both over the row's 25 %, on the p-well
                                                      line with VDD +20 mV
==================  ==============  ================  ==========================================

The rows that read worse are listed in signoff/pending (sorge:sizing:against_hand) with
both figures. The hand design's bias-ringing figure is from its ed1b8fb waveforms read by
the present measure. That run printed 2.5 % there, because a 30 uV wiggle of the p-well
line, lasting a few hundred ns, followed its first swing (1.14 mV) and stood for the
second (0.48 mV). The measure now takes the largest swing back past the final value as the
first and the largest on the far side after it as the second (sorge/measure/settle.py),
and read that way the hand design misses the row at ss_cold with VDD +20 mV too.

The width fault
---------------

The width fault (M_LP and M_LN halved in both halves, bias unchanged) is predicted at
33.73, 34.29, 32.22 and 31.28 dB at the four corners, 0.9 to 1.3 dB above the clean
design: in the model, halving the devices at the same current costs less g_m than it
saves in gate divider and X-node loss. The gain row cannot catch it, as signoff/pending
records for attempt 2's measurement (sorge:fault:lnta_width).
