The NF model of the CRR
=======================

ngspice has no periodic noise analysis, so the mixer cannot be linearised about its LO
trajectory. The nf_dsb row is therefore read from a stated model that splits the receiver
at the mixer. The LNTA is treated as a linear RF two-port, the baseband path (switches, AI
and NC devices, TIAs and their bias) is simulated with the mixer frozen in one phase, and
a short LO-driven transient gives the conversion gain that joins the two. The noise bench
(``python3 -m sorge.measure.noise``, run by signoff as a command) writes the three decks
around ``$SIGNOFF_NETLIST``, so it works on the schematic and on an extracted netlist
alike. It needs only these nets of crr_frontend, which the layout must label: X_P, X_N,
MP, MN, IN_IP, IN_IN, IN_QP, IN_QN and the switch-gate nets LG0, LG90, LG180 and LG270.

The combination
---------------

Take the differential I output at the IF f (10 MHz) and let G be the conversion gain from
the source EMF at f_LO + f to that output, as an amplitude ratio. The source's own noise
reaches the output from both sidebands, f_LO + f and f_LO - f, and we take the gain of the
lower sideband equal to that of the upper one. The output density due to the source is
then

    S_src = 2 G^2 4 k T0 R_S

with R_S = 50 ohm and T0 = 290 K. This is the reference of the double-sideband noise
factor. The LNTA's own noise, referred to its input, passes through the same path from the
same two sidebands, so it adds (F_LNTA - 1) S_src. The baseband devices add their output
density S_BB once. The DSB noise factor is therefore

    F_DSB = (F_LNTA S_src + S_BB) / S_src = F_LNTA + S_BB / (2 G^2 4 k T0 R_S)

and nf_dsb_db = 10 log F_DSB. The mixer's conversion factor enters through G. For ideal
switches, G would be g_m,eff (sqrt 2/pi) R_FB over the input divider, the plan's gain
equation. We measure G instead, because only part of the LNTA's current reaches the mixer
(review finding 27) and the ideal factor would refer the baseband noise to too much gain.

The three parts
---------------

**Conversion gain and gate levels.** A transient from the operating point, with the
bench's LO drivers and one tone of -60 dBm at f_RF = 1.31 GHz, runs 300 ns to settle, as
the other LO-driven benches do, and then one IF period. The bench fails if V_LOB still
moves by more than 5 mV across that period. G is the 10 MHz bin of the I output over the
tone's EMF. The same run gives the high and low level of each switch-gate net (the 90th
and 10th percentiles over the last ten LO periods), which are the levels the two frozen
decks force.

**RF part.** ``.noise`` at f_RF with the output v(X_P, X_N) and the balun's EMF as input
source, every switch held off and the source resistors noiseless (``noisy=0``). The input
noise density is then the added noise referred to the EMF, and

    F_LNTA = 1 + inoise^2 / (4 k T0 R_S)

A single-output two-port's noise factor does not depend on a noiseless load, so the
switches may be off. Holding one phase on instead would count the noise of the conducting
switches and the TIAs twice, once here and once in the baseband part. On the schematic at
tt, F_LNTA - 1 was 2.28 with the switches off and 2.72 with phase 0 on. The same deck then
drives each mixer input (MP, MN) with a test current at f_LO and reads its admittance
G + j 2 pi f_LO C, which the baseband part needs.

**Baseband part.** ``.noise`` of v(OUT_IP, OUT_IN) from 1 kHz to 100 MHz (10 points a
decade, which includes 10 MHz), with phase 0 frozen on and the LO pins at 0 V. S_BB is the
density at 10 MHz. Two things are added to the frozen block, both for AC only and both
noiseless, so that the TIAs see what they see in the running mixer.

The first is a tie of X_P to X_N by 1 uF. With one phase frozen, a baseband noise voltage
at X reaches a TIA input through C_M and the on switch. In the running mixer it does not,
because the balanced switching function of each TIA pair has no DC term, so baseband noise
at X is moved to f_LO +/- f, far from the IF. With X_P tied to X_N that noise reaches both
mixer inputs alike and cancels at the differential output. On the schematic at tt the
untied deck read 58 nV/sqrt(Hz) at 10 MHz, 7 times the power of the tied one, and would
have put the NF at 11.4 dB on account of R_B, M_LP and M_SH alone. The LNTA's
low-frequency current that flows down the stack through the AI and NC devices is still
simulated, and it cancels at the differential output by the symmetry of the AI and NC
branches (thesis, Section 3.3.2).

The second is the source impedance of the TIAs. In the running mixer the node behind C_M
(MP, with X through C_M, a short at RF) is joined to each TIA input for a quarter of the
LO period, which is long against R_on C. At the start of each phase the node's charge
moves from the last input's level to the new one's, so each input supplies C f_LO per
volt, and it feeds the node's conductance G for a quarter period. For a differential I
signal each TIA input therefore sees, to its virtual ground,

    R_commute = 1 / (f_LO C + G/4)

with G and C read at MP and MN in the RF part. The baseband deck places R_commute from each
mixer input to ground through 10 uF. On the schematic at tt, G was 2.27 mS and C was
0.41 pF at MP, so R_commute was 911 ohm, and S_BB rose by a factor of 1.28 over the deck
without it (6.91 dB against 6.58 dB of NF).

Before the figures are accepted, the bench drives each TIA input in turn with a 1 kHz test
current and reads |v(MP)/v(IN)| and |v(MN)/v(IN)|. A mixer input follows a TIA input
through a conducting switch (ratio near 1) and not through an open one. With phase 0 on,
the bench fails unless MP follows IN_IP and MN follows IN_IN, and neither follows any
other TIA input. A swapped gate label, which would put the I outputs' noise on idle TIAs,
fails too. On the schematic at tt the ratios were 0.97 and 0.013.

Flicker corner
--------------

flicker_corner_mhz comes from the same baseband sweep. The white floor is the least output
density at or below 10 MHz. Going down in frequency from the floor's point, the corner is
where the density first exceeds the floor by 3 dB, interpolated in log density against
log frequency. When the density never rises 3 dB above the floor on the sweep, the corner
lies below 1 kHz and the bench prints 1 kHz (0.001 MHz) as an upper bound, with a line
saying so.

What the model leaves out
-------------------------

* Noise folded from the LO harmonics (3 f_LO +/- f and above) is not counted, in the
  source nor in the LNTA. It would raise S_src and the LNTA part alike, and lower F_DSB
  slightly.
* R_commute is a first-order picture of the commutated node. C_M is still in the frozen
  deck, in parallel with R_commute, where in the running mixer it is a short at RF and has
  no part in the baseband path. At 10 MHz its 2 kohm still lowers the TIAs' source
  impedance. On the schematic at tt, doubling C_M (8 pF more across it) raised S_BB by a
  factor of 1.23, about 0.3 dB of NF. Without R_commute, the toy TIA pair of the model's
  review (doc/design_review.rst) gave a factor of 2.7 for C_M from 8 to 32 pF. The trnoise bench, the second simulation behind this
  model, must settle how far the model is from the running circuit.
* The frozen switch conducts all the time, where each switch of the running mixer
  conducts for a quarter of the period. Its noise is counted in full.
* Mismatch is not simulated, so the cancellation of the LNTA's low-frequency noise at the
  differential output is taken as exact.

Hand check
----------

tests/test_benches_ideal.py runs the bench on an ideal-element stand-in
(tests/cases/ideal_crr) whose NF can be worked out by hand: 2 x 10 ohm of series noise at
the LNTA input gives F_LNTA = 1 + 0.4 T/T0, and each ideal TIA with 2 kohm of feedback and
20 ohm of noise at its input adds 4 k T R_FB (1 + R_FB/20 ohm) at its output. With
G = (sqrt 2/pi) x 30 mS x 2 kohm, F_DSB = 8.54 dB at 27 C. The bench read 8.545 dB in
the pytest run at commit 5eb9988. Leaving out the 2 of the two sidebands would have read
11.1 dB.
