* Ideal-element stand-in for crr_frontend, with the block's ports and the nets that the
* benches probe or force. Every figure of the benches has a hand value on it (README).

.subckt crr_frontend VDD VSS RFP RFN LO0 LO90 LO180 LO270 IBIAS OUT_IP OUT_IN OUT_QP OUT_QN

* supply and reference loads, and a V_LOB net for the benches' settling check
rvdd VDD VLOB 50k noisy=0
rvlob VLOB VSS 50k noisy=0
ribias IBIAS VSS 10k noisy=0

* LNTA: 10 ohm of series noise at each pin, then 30 mS with a cubic term into X. The cube is
* written as a product, because ngspice's ** and pow take the magnitude of a negative base.
rnoise_p RFP G_P 10
rnoise_n RFN G_N 10
blnta_p VSS X_P i = 30m*v(G_P,VSS) - 40*v(G_P,VSS)*v(G_P,VSS)*v(G_P,VSS)
blnta_n VSS X_N i = 30m*v(G_N,VSS) - 40*v(G_N,VSS)*v(G_N,VSS)*v(G_N,VSS)
rx_p X_P VSS 100k noisy=0
rx_n X_N VSS 100k noisy=0
cm_p X_P MP 100p
cm_n X_N MN 100p

* switch-gate nets, fed from the LO pins
rlg0 LO0 LG0 1k noisy=0
rlg90 LO90 LG90 1k noisy=0
rlg180 LO180 LG180 1k noisy=0
rlg270 LO270 LG270 1k noisy=0

* 25 % double-balanced mixer of noiseless 1 ohm switches. ngspice's own sw element is open
* in .ac and .noise whatever its control, so each switch is a conductance with a smooth step
* at 0.5 V on its gate net.
.param gon=1 vturn=0.5 vsoft=0.02
bs_ip0 MP IN_IP i = v(MP,IN_IP)*gon/(1+exp((vturn-v(LG0,VSS))/vsoft))
bs_in180 MP IN_IN i = v(MP,IN_IN)*gon/(1+exp((vturn-v(LG180,VSS))/vsoft))
bs_qp90 MP IN_QP i = v(MP,IN_QP)*gon/(1+exp((vturn-v(LG90,VSS))/vsoft))
bs_qn270 MP IN_QN i = v(MP,IN_QN)*gon/(1+exp((vturn-v(LG270,VSS))/vsoft))
bs_in0 MN IN_IN i = v(MN,IN_IN)*gon/(1+exp((vturn-v(LG0,VSS))/vsoft))
bs_ip180 MN IN_IP i = v(MN,IN_IP)*gon/(1+exp((vturn-v(LG180,VSS))/vsoft))
bs_qn90 MN IN_QN i = v(MN,IN_QN)*gon/(1+exp((vturn-v(LG90,VSS))/vsoft))
bs_qp270 MN IN_QP i = v(MN,IN_QP)*gon/(1+exp((vturn-v(LG270,VSS))/vsoft))

* TIAs: an ideal amplifier with 2 kohm and 1.3263 pF of feedback (a 60 MHz pole), and
* 20 ohm of noise at each input
.subckt ideal_tia in out vss
eamp out vss vss in 1e6
rfb out in 2k
cfb out in 1.3263p
rnoise in vss 20
.ends ideal_tia
xtia_ip IN_IP TIA_IP VSS ideal_tia

* LO leak: 1 % of LO0 is added to OUT_IP behind the TIA's feedback
eleak OUT_IP TIA_IP LO0 VSS 0.01
xtia_in IN_IN OUT_IN VSS ideal_tia
xtia_qp IN_QP OUT_QP VSS ideal_tia
xtia_qn IN_QN OUT_QN VSS ideal_tia
.ends crr_frontend
