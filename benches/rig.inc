* What every bench of crr_frontend shares: the LO and RF frequencies, the 50 ohm differential
* source, the 0.5 pF load on each output and V_NEG.

.param flo=1.3g frf=1.31g rsrc=50

cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p

* V_NEG, the rail under the AI-gate replica's sink, is a bench source until the block builds
* its own. At ss_cold -0.2 V leaves the sink 24 mV more than the 50 mV of margin it needs.
.param vneg=-0.2
vneg vneg 0 {vneg}
