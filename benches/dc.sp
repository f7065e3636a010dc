* dc bench: operating point of crr_frontend

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* supply and reference
vdd vdd 0 {vdd}
iref 0 ibias 10u

* 50 ohm differential source at rest, LO drivers idle, output loads
rsrcp rfp 0 25
rsrcn rfn 0 25
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p

.control
op
let idd_ma = (-i(vdd) + 10e-6) * 1e3
print idd_ma

* node voltages and V_DSAT of the stack devices, for the post script
print all > dc_nodes.txt
print @n.xdut.xm_lp_p.nsg13_lv_pmos[vdss] @n.xdut.xm_ln_p.nsg13_lv_nmos[vdss] > dc_vdsat.txt
print @n.xdut.xm_lp_n.nsg13_lv_pmos[vdss] @n.xdut.xm_ln_n.nsg13_lv_nmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_ai_ip.nsg13_lv_pmos[vdss] @n.xdut.xm_ai_qp.nsg13_lv_pmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_nc_in.nsg13_lv_pmos[vdss] @n.xdut.xm_nc_qn.nsg13_lv_pmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_ai_in.nsg13_lv_pmos[vdss] @n.xdut.xm_ai_qn.nsg13_lv_pmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_nc_ip.nsg13_lv_pmos[vdss] @n.xdut.xm_nc_qp.nsg13_lv_pmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_tia_ip.nsg13_lv_nmos[vdss] @n.xdut.xm_tia_in.nsg13_lv_nmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_tia_qp.nsg13_lv_nmos[vdss] @n.xdut.xm_tia_qn.nsg13_lv_nmos[vdss] >> dc_vdsat.txt
print @n.xdut.xm_ai_sink.nsg13_lv_nmos[vdss] >> dc_vdsat.txt
.endc
.end
