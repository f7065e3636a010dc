* What every bench of crr_frontend shares: the LO and RF frequencies, the 50 ohm differential
* source and the 0.5 pF load on each output.

.param flo=1.3g frf=1.31g rsrc=50

cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p
