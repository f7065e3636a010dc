* dc bench: operating point of crr_frontend

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* supply and reference; rig.inc holds the output loads and the IBIAS pad
vdd vdd 0 {vdd}
iref 0 ibias {ibias}
.include rig.inc

* 50 ohm differential source at rest, LO drivers idle
rsrcp rfp 0 {rsrc/2}
rsrcn rfn 0 {rsrc/2}
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

* the kit devices that stand for the junctions on the well lines; their currents land in
* dc_nodes.txt with every other branch current
.include wells.inc

* a test current into one TIA input, for the TIA's loop gain at 10 MHz; it is zero at DC
itia 0 xdut.in_ip dc 0 ac 1u

.control
op
let idd_ma = (-i(vdd) + $&ibias) * 1e3
print idd_ma

* node and branch values for the post script, which reads V_DSAT from the gm/ID tables
print all > dc_nodes.txt

* junction currents of one device on each well line, for the hand check of the bench copies
print @n.xdut.xm_ai_ip.nsg13_lv_pmos[ijs] @n.xdut.xm_ai_ip.nsg13_lv_pmos[ijd] > dc_junctions.txt
print @n.xdut.xm_ln_p.nsg13_lv_nmos[ijs] @n.xdut.xm_ln_p.nsg13_lv_nmos[ijd] >> dc_junctions.txt

* small-signal conductances at the IP TIA output, for the loop gain's hand check
print @n.xdut.xm_tia_ip.nsg13_lv_nmos[gm] @n.xdut.xm_tia_ip.nsg13_lv_nmos[gds] > dc_small.txt
print @n.xdut.xm_ai_ip.nsg13_lv_pmos[gds] @n.xdut.xm_nc_ip.nsg13_lv_pmos[gds] >> dc_small.txt

* the servo-driven I_LS sources at the TIA inputs
print @n.xdut.xm_ls_ip.nsg13_lv_pmos[ids] @n.xdut.xm_ls_in.nsg13_lv_pmos[ids] > dc_ids.txt
print @n.xdut.xm_ls_qp.nsg13_lv_pmos[ids] @n.xdut.xm_ls_qn.nsg13_lv_pmos[ids] >> dc_ids.txt

* the TIA's loop gain: its output over its input at 10 MHz (finding 27)
ac lin 1 10meg 10meg
let tia_loop_gain = mag(v(out_ip)/v(xdut.in_ip))
print tia_loop_gain
.endc
.end
