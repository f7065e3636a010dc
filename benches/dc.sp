* dc bench: operating point of crr_frontend

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* supply and reference; rig.inc holds the output loads and the IBIAS pad
vdd vdd 0 {vdd}
iref 0 ibias {ibias_a}
.include rig.inc

* 50 ohm differential source at rest, LO drivers idle
rsrcp rfp 0 {rsrc/2}
rsrcn rfn 0 {rsrc/2}
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

* the kit devices of the bench include that stand for the junctions on the well lines; their
* currents land in dc_nodes.txt with every other branch current
.include wells.inc

* a test current into one TIA input, for the TIA's loop gain at 10 MHz; it is zero at DC
itia 0 xdut.in_ip dc 0 ac 1u

.control
op
let idd_ma = (-i(vdd) + $&ibias_a) * 1e3
print idd_ma

* node and branch values for the post script, which reads V_DSAT from the gm/ID tables
print all > dc_nodes.txt

* the TIA's loop gain: its output over its input at 10 MHz (finding 27)
ac lin 1 10meg 10meg
let tia_loop_gain = mag(v(out_ip)/v(xdut.in_ip))
print tia_loop_gain
.endc
.end
