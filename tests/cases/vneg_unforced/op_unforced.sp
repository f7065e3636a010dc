* crr_frontend at tt with the LO pins at rest and V_NEG left unforced
* models: the tt header that signoff sim writes for the dc bench
.include head.inc
.temp 27
.param vdd=1.2
.include cells.spice
xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias vneg out_ip out_in out_qp out_qn crr_frontend
vdd vdd 0 {vdd}
iref 0 ibias 10u
.param flo=1.3g frf=1.31g rsrc=50
cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p
rsrcp rfp 0 25
rsrcn rfn 0 25
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
.control
op
print i(vdd) v(vneg)
.endc
.end
