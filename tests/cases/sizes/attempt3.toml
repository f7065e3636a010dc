# The sizes of attempt 3 of the corner study (hand sizes, and the bias copies by the rules of
# sorge/sizing/rules.py), as sorge design's sizes.toml lays them out; generated from the
# topology file of commit 43f5c2d by sorge.design.sizes_text. A test input that keeps the
# netlist, layout and well tests on a fixed design.

[m_lp]
w_um = 240
l_um = 0.13
ng = 24
source = 'hand, attempt 3'

[m_ln]
w_um = 288
l_um = 0.13
ng = 36
source = 'hand, attempt 3'

[m_ln_replica]
w_um = 2.88
l_um = 0.13
ng = 1
source = "rule: 0.01 x m_ln, a copy of M_LN at the replica's 10 uA for 1 mA a half"

[m_ai]
w_um = 240
l_um = 0.3
ng = 24
source = 'hand, attempt 3'

[m_ai_replica]
w_um = 11.5
l_um = 0.3
ng = 1
# the trim that the rule then held as a constant, written here since the rule reads it from the size
trim = 1.1979166666666667
source = 'rule: 0.0479167 x m_ai, a copy of one AI device at 1/25 of its current'

[m_tia]
w_um = 320
l_um = 0.52
ng = 16
source = 'hand, attempt 3'

[m_shift]
w_um = 104
l_um = 0.13
ng = 13
source = 'hand, attempt 3'

[m_switch]
w_um = 20
l_um = 0.13
ng = 10
source = 'hand, attempt 3'

[m_sink]
w_um = 16
l_um = 4.0
ng = 2
source = 'hand, attempt 3'

[m_sink_half]
w_um = 8
l_um = 4.0
ng = 1
source = 'rule: 0.5 x m_sink, half a mirror unit'

[m_pbias]
w_um = 16
l_um = 2.0
ng = 2
source = 'hand, attempt 3'

[m_ls]
w_um = 64
l_um = 1.0
ng = 16
source = 'hand, attempt 3'

[m_lob_source]
w_um = 16
l_um = 2.0
ng = 2
source = 'rule: 1 x m_pbias, one PMOS mirror unit'

[m_lob]
w_um = 6.5
l_um = 0.52
ng = 1
source = 'hand, attempt 3'

[r_b]
r_ohm = 20000
source = 'hand, attempt 3'

[r_s]
r_ohm = 100
source = 'hand, attempt 3'

[r_s_replica]
r_ohm = 2500
source = 'rule: 25 x r_s, R_S at 1/25 of the current'

[r_ai]
r_ohm = 1000
source = 'hand, attempt 3'

[r_fb]
r_ohm = 16000
source = 'hand, attempt 3'

[r_lo]
r_ohm = 20000
source = 'hand, attempt 3'

[r_lift]
r_ohm = 10000
source = 'hand, attempt 3'

[c_in]
c_pf = 4
source = 'hand, attempt 3'

[c_z]
c_pf = 4
source = 'hand, attempt 3'

[c_m]
c_pf = 8
source = 'hand, attempt 3'

[c_ai]
c_pf = 1
source = 'hand, attempt 3'

[c_fb]
c_pf = 0.1
source = 'hand, attempt 3'

[c_rf]
c_pf = 0.2
source = 'hand, attempt 3'

[c_lo]
c_pf = 0.3
source = 'hand, attempt 3'

[c_bias]
c_pf = 1
source = 'hand, attempt 3'

[r_ls_source]
r_ohm = 10000
source = 'hand, attempt 3'

[r_ls_source_replica]
r_ohm = 160000
source = 'rule: 16 x r_ls_source, R_LSS at 1/16 of the current'

[r_sink]
r_ohm = 18000
source = 'hand, attempt 3'

[r_sink_replica]
r_ohm = 288000
source = 'rule: 16 x r_sink, R_D at 1/16 of the current'

[m_tia_replica]
w_um = 20
l_um = 0.52
ng = 1
source = 'rule: 0.0625 x m_tia, a copy of M_TIA at 1/16 of its current'

[m_ls_replica]
w_um = 4
l_um = 1.0
ng = 1
source = 'rule: 0.0625 x m_ls, a copy of M_LS at 1/16 of its current'

[r_fb_replica]
r_ohm = 256000
source = 'rule: 16 x r_fb, R_FB at 1/16 of the current'

[m_pbias3]
w_um = 48
l_um = 2.0
ng = 6
source = 'rule: 3 x m_pbias, three PMOS mirror units'

[m_ota_tail]
w_um = 1.6
l_um = 2.0
ng = 1
source = 'hand, attempt 3'

[m_ota_in]
w_um = 4
l_um = 1.0
ng = 1
source = 'hand, attempt 3'

# the sink amplifier's IBIAS side has had a size of its own since the pair was made unequal;
# in attempt 3 it was m_ota_in
[m_sink_pair_ref]
w_um = 4
l_um = 1.0
ng = 1
source = 'hand, attempt 3'

[m_ota_load]
w_um = 2
l_um = 2.0
ng = 1
source = 'hand, attempt 3'

[m_cap_servo]
w_um = 80
l_um = 8.0
ng = 8
source = 'hand, attempt 3'

[m_ref_diode]
w_um = 3.2
l_um = 0.52
ng = 1
source = 'hand, attempt 3'

[m_ref_follower]
w_um = 13
l_um = 0.52
ng = 1
source = 'hand, attempt 3'

[r_ref]
r_ohm = 10000
source = 'hand, attempt 3'

[m_ls_drive]
w_um = 1
l_um = 2.0
ng = 1
source = 'hand, attempt 3'

[r_ls_drive]
r_ohm = 50000
source = 'hand, attempt 3'

[r_clamp_off]
r_ohm = 1000000
source = 'hand, attempt 3'

[m_clamp_tail]
w_um = 0.8
l_um = 2.0
ng = 1
source = "rule: 0.5 x m_ota_tail, half the amplifiers' tail, for the gate clamp's slower loop"

[m_clamp_pair]
w_um = 4
l_um = 1.0
ng = 1
source = 'hand, attempt 3'

[m_clamp_load]
w_um = 2
l_um = 2.0
ng = 1
source = 'hand, attempt 3'

[m_clamp_pull]
w_um = 1
l_um = 4.0
ng = 1
source = 'hand, attempt 3'

[r_pullup]
r_ohm = 200000
source = 'hand, attempt 3'

[c_gate]
c_pf = 2
source = 'hand, attempt 3'

[r_miller]
r_ohm = 50000
source = 'hand, attempt 3'

[c_miller]
c_pf = 0.5
source = 'hand, attempt 3'

[c_sink_amp]
c_pf = 1
source = 'hand, attempt 3'

[m_sink_wide]
w_um = 48
l_um = 4.0
ng = 6
source = 'rule: 3 x m_sink, three mirror units'

[m_sense]
w_um = 53.4
l_um = 4.0
ng = 6
source = 'hand, attempt 3'

[m_well_pair_wide]
w_um = 18
l_um = 1.0
ng = 5
source = 'hand, attempt 3'

[c_well_loop]
c_pf = 2
source = 'hand, attempt 3'

[r_well_zero]
r_ohm = 250000
source = 'hand, attempt 3'

[c_well_filter]
c_pf = 1
source = 'hand, attempt 3'

[r_well]
r_ohm = 500000
source = 'hand, attempt 3'

[m_well_tail]
w_um = 0.4
l_um = 2.0
ng = 1
source = "rule: 0.25 x m_ota_tail, a quarter of the amplifiers' tail, for the well loop's low crossing"

[m_well_drive]
w_um = 1
l_um = 2.0
ng = 1
source = 'hand, attempt 3'

[r_room]
r_ohm = 83000
source = 'hand, attempt 3'

[r_room_x]
r_ohm = 20000
source = 'hand, attempt 3'

[m_room_ptat]
w_um = 64
l_um = 4.0
ng = 8
source = 'rule: 4 x m_sink, four mirror units'

[m_clamp_inhibit]
w_um = 2
l_um = 2.0
ng = 1
source = 'hand, attempt 3'

[m_well_limit]
w_um = 6.4
l_um = 4.0
ng = 1
source = 'rule: 0.4 x m_sink, four tenths of a mirror unit'

[m_well_clamp]
w_um = 2
l_um = 1.0
ng = 1
source = 'hand, attempt 3'

[m_well_mirror]
w_um = 4
l_um = 2.0
ng = 1
source = 'hand, attempt 3'
