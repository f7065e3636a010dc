* Junction currents for the transient benches: the bench include's junction_kinds on the
* swept source vfw_sweep, at 0 V during the transient. Written by python3 -m sorge.wells
* from designs/crr/topology.toml; do not edit.
vfw_sweep fw_sweep 0 0
xkinds fw_sweep junction_kinds
.control
wrdata junction_nets.txt v(xdut.nwl) v(out_in) v(out_ip) v(out_qn) v(out_qp) v(xdut.pwl) v(xdut.s_ai_in) v(xdut.s_ai_ip) v(xdut.s_ai_qn) v(xdut.s_ai_qp) v(xdut.s_nc_in) v(xdut.s_nc_ip) v(xdut.s_nc_qn) v(xdut.s_nc_qp) v(xdut.s_rep) v(xdut.vaib) v(vdd) v(xdut.x_n) v(xdut.x_p) v(xdut.z_n) v(xdut.z_p) v(xdut.z_rep)
* a DC sweep right after a transient kept a stale state in the reference PNP (180 times
* its current at 27 C); reset clears it
reset
dc vfw_sweep 0 0.9 0.005
wrdata junction_table.txt i(v.xkinds.vfw_m_ln_s_diode) i(v.xkinds.vfw_m_ln_d_diode) i(v.xkinds.vfw_m_ai_s_pnp) i(v.xkinds.vfw_m_ai_d_pnp) i(v.xkinds.vfw_m_ln_replica_s_diode) i(v.xkinds.vfw_m_ln_replica_d_diode) i(v.xkinds.vfw_m_ai_replica_s_pnp) i(v.xkinds.vfw_m_ai_replica_d_pnp) i(v.xkinds.vfw_beta_e) i(v.xkinds.vfw_beta_c)
.endc
