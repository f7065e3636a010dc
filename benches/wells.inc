* Forward current of the biased wells: each junction on a well line as a copy of its
* device with that junction alone biased and a meter in its well alone. Written by
* python3 -m sorge.wells from designs/crr/topology.toml; do not edit.
bfw_m_ln_p_s fwa_m_ln_p_s 0 v=min(0.9, v(xdut.pwl)-v(xdut.z_p))
vfw_m_ln_p_s fwa_m_ln_p_s fwb_m_ln_p_s 0
xfw_m_ln_p_s fwa_m_ln_p_s 0 0 fwb_m_ln_p_s sg13_lv_nmos w=288u l=0.13u ng=36 as=57.12p ps=318.3u ad=1e-06p pd=1e-06u
bfw_m_ln_p_d fwa_m_ln_p_d 0 v=min(0.9, v(xdut.pwl)-v(xdut.x_p))
vfw_m_ln_p_d fwa_m_ln_p_d fwb_m_ln_p_d 0
xfw_m_ln_p_d 0 0 fwa_m_ln_p_d fwb_m_ln_p_d sg13_lv_nmos w=288u l=0.13u ng=36 ad=54.72p pd=301.7u as=1e-06p ps=1e-06u
bfw_m_ln_n_s fwa_m_ln_n_s 0 v=min(0.9, v(xdut.pwl)-v(xdut.z_n))
vfw_m_ln_n_s fwa_m_ln_n_s fwb_m_ln_n_s 0
xfw_m_ln_n_s fwa_m_ln_n_s 0 0 fwb_m_ln_n_s sg13_lv_nmos w=288u l=0.13u ng=36 as=57.12p ps=318.3u ad=1e-06p pd=1e-06u
bfw_m_ln_n_d fwa_m_ln_n_d 0 v=min(0.9, v(xdut.pwl)-v(xdut.x_n))
vfw_m_ln_n_d fwa_m_ln_n_d fwb_m_ln_n_d 0
xfw_m_ln_n_d 0 0 fwa_m_ln_n_d fwb_m_ln_n_d sg13_lv_nmos w=288u l=0.13u ng=36 ad=54.72p pd=301.7u as=1e-06p ps=1e-06u
bfw_m_ai_ip_s fwa_m_ai_ip_s 0 v=min(0.9, v(xdut.s_ai_ip)-v(xdut.nwl))
vfw_m_ai_ip_s fwb_m_ai_ip_s 0 0
xfw_m_ai_ip_s 0 fwa_m_ai_ip_s fwa_m_ai_ip_s fwb_m_ai_ip_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_ai_ip_d fwa_m_ai_ip_d 0 v=min(0.9, v(out_ip)-v(xdut.nwl))
vfw_m_ai_ip_d fwb_m_ai_ip_d 0 0
xfw_m_ai_ip_d fwa_m_ai_ip_d fwa_m_ai_ip_d 0 fwb_m_ai_ip_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_ai_qp_s fwa_m_ai_qp_s 0 v=min(0.9, v(xdut.s_ai_qp)-v(xdut.nwl))
vfw_m_ai_qp_s fwb_m_ai_qp_s 0 0
xfw_m_ai_qp_s 0 fwa_m_ai_qp_s fwa_m_ai_qp_s fwb_m_ai_qp_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_ai_qp_d fwa_m_ai_qp_d 0 v=min(0.9, v(out_qp)-v(xdut.nwl))
vfw_m_ai_qp_d fwb_m_ai_qp_d 0 0
xfw_m_ai_qp_d fwa_m_ai_qp_d fwa_m_ai_qp_d 0 fwb_m_ai_qp_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_nc_in_s fwa_m_nc_in_s 0 v=min(0.9, v(xdut.s_nc_in)-v(xdut.nwl))
vfw_m_nc_in_s fwb_m_nc_in_s 0 0
xfw_m_nc_in_s 0 fwa_m_nc_in_s fwa_m_nc_in_s fwb_m_nc_in_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_nc_in_d fwa_m_nc_in_d 0 v=min(0.9, v(out_in)-v(xdut.nwl))
vfw_m_nc_in_d fwb_m_nc_in_d 0 0
xfw_m_nc_in_d fwa_m_nc_in_d fwa_m_nc_in_d 0 fwb_m_nc_in_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_nc_qn_s fwa_m_nc_qn_s 0 v=min(0.9, v(xdut.s_nc_qn)-v(xdut.nwl))
vfw_m_nc_qn_s fwb_m_nc_qn_s 0 0
xfw_m_nc_qn_s 0 fwa_m_nc_qn_s fwa_m_nc_qn_s fwb_m_nc_qn_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_nc_qn_d fwa_m_nc_qn_d 0 v=min(0.9, v(out_qn)-v(xdut.nwl))
vfw_m_nc_qn_d fwb_m_nc_qn_d 0 0
xfw_m_nc_qn_d fwa_m_nc_qn_d fwa_m_nc_qn_d 0 fwb_m_nc_qn_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_ai_in_s fwa_m_ai_in_s 0 v=min(0.9, v(xdut.s_ai_in)-v(xdut.nwl))
vfw_m_ai_in_s fwb_m_ai_in_s 0 0
xfw_m_ai_in_s 0 fwa_m_ai_in_s fwa_m_ai_in_s fwb_m_ai_in_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_ai_in_d fwa_m_ai_in_d 0 v=min(0.9, v(out_in)-v(xdut.nwl))
vfw_m_ai_in_d fwb_m_ai_in_d 0 0
xfw_m_ai_in_d fwa_m_ai_in_d fwa_m_ai_in_d 0 fwb_m_ai_in_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_ai_qn_s fwa_m_ai_qn_s 0 v=min(0.9, v(xdut.s_ai_qn)-v(xdut.nwl))
vfw_m_ai_qn_s fwb_m_ai_qn_s 0 0
xfw_m_ai_qn_s 0 fwa_m_ai_qn_s fwa_m_ai_qn_s fwb_m_ai_qn_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_ai_qn_d fwa_m_ai_qn_d 0 v=min(0.9, v(out_qn)-v(xdut.nwl))
vfw_m_ai_qn_d fwb_m_ai_qn_d 0 0
xfw_m_ai_qn_d fwa_m_ai_qn_d fwa_m_ai_qn_d 0 fwb_m_ai_qn_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_nc_ip_s fwa_m_nc_ip_s 0 v=min(0.9, v(xdut.s_nc_ip)-v(xdut.nwl))
vfw_m_nc_ip_s fwb_m_nc_ip_s 0 0
xfw_m_nc_ip_s 0 fwa_m_nc_ip_s fwa_m_nc_ip_s fwb_m_nc_ip_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_nc_ip_d fwa_m_nc_ip_d 0 v=min(0.9, v(out_ip)-v(xdut.nwl))
vfw_m_nc_ip_d fwb_m_nc_ip_d 0 0
xfw_m_nc_ip_d fwa_m_nc_ip_d fwa_m_nc_ip_d 0 fwb_m_nc_ip_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_nc_qp_s fwa_m_nc_qp_s 0 v=min(0.9, v(xdut.s_nc_qp)-v(xdut.nwl))
vfw_m_nc_qp_s fwb_m_nc_qp_s 0 0
xfw_m_nc_qp_s 0 fwa_m_nc_qp_s fwa_m_nc_qp_s fwb_m_nc_qp_s sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
bfw_m_nc_qp_d fwa_m_nc_qp_d 0 v=min(0.9, v(out_qp)-v(xdut.nwl))
vfw_m_nc_qp_d fwb_m_nc_qp_d 0 0
xfw_m_nc_qp_d fwa_m_nc_qp_d fwa_m_nc_qp_d 0 fwb_m_nc_qp_d sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
bfw_m_ln_rep_s fwa_m_ln_rep_s 0 v=min(0.9, v(xdut.pwl)-v(xdut.z_rep))
vfw_m_ln_rep_s fwa_m_ln_rep_s fwb_m_ln_rep_s 0
xfw_m_ln_rep_s fwa_m_ln_rep_s 0 0 fwb_m_ln_rep_s sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ps=6.44u ad=1e-06p pd=1e-06u
bfw_m_ln_rep_d fwa_m_ln_rep_d 0 v=min(0.9, v(xdut.pwl)-v(vdd))
vfw_m_ln_rep_d fwa_m_ln_rep_d fwb_m_ln_rep_d 0
xfw_m_ln_rep_d 0 0 fwa_m_ln_rep_d fwb_m_ln_rep_d sg13_lv_nmos w=2.88u l=0.13u ng=1 ad=0.9792p pd=6.44u as=1e-06p ps=1e-06u
bfw_m_ai_rep_s fwa_m_ai_rep_s 0 v=min(0.9, v(xdut.s_rep)-v(xdut.nwl))
vfw_m_ai_rep_s fwb_m_ai_rep_s 0 0
xfw_m_ai_rep_s 0 fwa_m_ai_rep_s fwa_m_ai_rep_s fwb_m_ai_rep_s sg13_lv_pmos w=11.5u l=0.3u ng=1 as=3.91p ps=23.68u ad=1e-06p pd=1e-06u
bfw_m_ai_rep_d fwa_m_ai_rep_d 0 v=min(0.9, v(xdut.vaib)-v(xdut.nwl))
vfw_m_ai_rep_d fwb_m_ai_rep_d 0 0
xfw_m_ai_rep_d fwa_m_ai_rep_d fwa_m_ai_rep_d 0 fwb_m_ai_rep_d sg13_lv_pmos w=11.5u l=0.3u ng=1 ad=3.91p pd=23.68u as=1e-06p ps=1e-06u
* the current gain of the kit's vertical PNP at the bench's corner, from one device at 0.6 V
vfw_beta_e fw_beta 0 0.6
vfw_beta_c 0 fw_beta_c 0
xfw_beta fw_beta_c 0 fw_beta pnpMPA
