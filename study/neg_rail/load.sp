* Pump alone: the candidate's cells on the four LO pins, a reservoir on VRAW and a fixed
* load, 300 ns from rest. Prints VRAW at the end and the swing of F_0, and of H_0 and G_0
* where the candidate has them.
.param iload=60u
xcraw vraw 0 cap_cmim w=20u l=20u
iload 0 vraw {iload}
.control
tran 10p 300n 0 10p
meas tran vraw_mv avg v(vraw) from=280n to=300n
meas tran f0_top_mv max v(f0) from=280n to=300n
meas tran f0_bottom_mv min v(f0) from=280n to=300n
let vraw_mv = vraw_mv * 1e3
let f0_top_mv = f0_top_mv * 1e3
let f0_bottom_mv = f0_bottom_mv * 1e3
print vraw_mv f0_top_mv f0_bottom_mv
.endc
.end
