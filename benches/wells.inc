* The wells' junction copies of the bench include's well_copies, on the junctions' nets.
* Written by python3 -m sorge.wells from designs/crr/topology.toml; do not edit.
xwells xdut.nwl out_in out_ip out_qn out_qp xdut.pwl xdut.s_ai_in xdut.s_ai_ip xdut.s_ai_qn xdut.s_ai_qp xdut.s_nc_in xdut.s_nc_ip xdut.s_nc_qn xdut.s_nc_qp xdut.s_rep xdut.vaib vdd xdut.x_n xdut.x_p xdut.z_n xdut.z_p xdut.z_rep well_copies
