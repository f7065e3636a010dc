* Junction currents for the transient benches: one copy of each junction kind on the
* swept source vfw_sweep, at 0 V during the transient. Written by python3 -m sorge.wells
* from designs/crr/topology.toml; do not edit.
vfw_sweep fw_sweep 0 0
vfw_m_ln_s_diode fw_sweep fwb_m_ln_s_diode 0
xfw_m_ln_s_diode fw_sweep 0 0 fwb_m_ln_s_diode sg13_lv_nmos w=288u l=0.13u ng=36 as=57.12p ps=318.3u ad=1e-06p pd=1e-06u
vfw_m_ln_d_diode fw_sweep fwb_m_ln_d_diode 0
xfw_m_ln_d_diode 0 0 fw_sweep fwb_m_ln_d_diode sg13_lv_nmos w=288u l=0.13u ng=36 ad=54.72p pd=301.7u as=1e-06p ps=1e-06u
vfw_m_ai_s_pnp fwb_m_ai_s_pnp 0 0
xfw_m_ai_s_pnp 0 fw_sweep fw_sweep fwb_m_ai_s_pnp sg13_lv_pmos w=240u l=0.3u ng=24 as=48.6p ps=269.7u ad=1e-06p pd=1e-06u
vfw_m_ai_d_pnp fwb_m_ai_d_pnp 0 0
xfw_m_ai_d_pnp fw_sweep fw_sweep 0 fwb_m_ai_d_pnp sg13_lv_pmos w=240u l=0.3u ng=24 ad=45.6p pd=249.1u as=1e-06p ps=1e-06u
vfw_m_ln_replica_s_diode fw_sweep fwb_m_ln_replica_s_diode 0
xfw_m_ln_replica_s_diode fw_sweep 0 0 fwb_m_ln_replica_s_diode sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ps=6.44u ad=1e-06p pd=1e-06u
vfw_m_ln_replica_d_diode fw_sweep fwb_m_ln_replica_d_diode 0
xfw_m_ln_replica_d_diode 0 0 fw_sweep fwb_m_ln_replica_d_diode sg13_lv_nmos w=2.88u l=0.13u ng=1 ad=0.9792p pd=6.44u as=1e-06p ps=1e-06u
vfw_m_ai_replica_s_pnp fwb_m_ai_replica_s_pnp 0 0
xfw_m_ai_replica_s_pnp 0 fw_sweep fw_sweep fwb_m_ai_replica_s_pnp sg13_lv_pmos w=11.5u l=0.3u ng=1 as=3.91p ps=23.68u ad=1e-06p pd=1e-06u
vfw_m_ai_replica_d_pnp fwb_m_ai_replica_d_pnp 0 0
xfw_m_ai_replica_d_pnp fw_sweep fw_sweep 0 fwb_m_ai_replica_d_pnp sg13_lv_pmos w=11.5u l=0.3u ng=1 ad=3.91p pd=23.68u as=1e-06p ps=1e-06u
vfw_beta_e fw_beta 0 0.6
vfw_beta_c 0 fw_beta_c 0
xfw_beta fw_beta_c 0 fw_beta pnpMPA
.control
wrdata junction_nets.txt v(xdut.nwl) v(out_in) v(out_ip) v(out_qn) v(out_qp) v(xdut.pwl) v(xdut.s_ai_in) v(xdut.s_ai_ip) v(xdut.s_ai_qn) v(xdut.s_ai_qp) v(xdut.s_nc_in) v(xdut.s_nc_ip) v(xdut.s_nc_qn) v(xdut.s_nc_qp) v(xdut.s_rep) v(xdut.vaib) v(vdd) v(xdut.x_n) v(xdut.x_p) v(xdut.z_n) v(xdut.z_p) v(xdut.z_rep)
* a DC sweep right after a transient kept a stale state in the reference PNP (180 times
* its current at 27 C); reset clears it
reset
dc vfw_sweep 0 0.9 0.005
wrdata junction_table.txt i(vfw_m_ln_s_diode) i(vfw_m_ln_d_diode) i(vfw_m_ai_s_pnp) i(vfw_m_ai_d_pnp) i(vfw_m_ln_replica_s_diode) i(vfw_m_ln_replica_d_diode) i(vfw_m_ai_replica_s_pnp) i(vfw_m_ai_replica_d_pnp) i(vfw_beta_e) i(vfw_beta_c)
.endc
