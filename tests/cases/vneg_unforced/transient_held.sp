* crr_frontend at tt with the LO running and V_NEG held at -0.2 V: mean VDD current
* models: the tt header that signoff sim writes for the dc bench
.include head.inc
.temp 27
.param vdd=1.2
.include cells.spice
xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias vneg out_ip out_in out_qp out_qn crr_frontend
vdd vdd 0 {vdd}
iref 0 ibias 10u
.include ../../../benches/rig.inc
.include ../../../benches/lo_drivers.inc
rsrcp rfp 0 25
rsrcn rfn 0 25
.control
save i(vdd)
tran 20p 300n 0 10p
meas tran idd_tran avg i(vdd) from=292.3077n to=300n
print idd_tran
.endc
.end
