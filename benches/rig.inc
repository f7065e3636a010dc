* What every bench of crr_frontend shares: the LO and RF frequencies, the 50 ohm differential
* source and the 0.5 pF load on each output.

.param flo=1.3g frf=1.31g rsrc=50

cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p


* Output resistance of the bench's 10 uA reference into IBIAS, 100 Mohm, which takes 2.5 nA.
* A real reference has one, and without it the IBIAS node, held only by the sink amplifier's
* loop, has no DC path of its own.
riref ibias 0 100meg

* Start of the operating point's Newton pass for the sink amplifier's loop. From all nodes at
* 0 V the pass, gmin stepping and source stepping fail at ss_cold with best-case passives, and
* the transient fallback stops short of the DC solution. A hint only: the nets are free.
.nodeset v(xdut.ng)=0.25 v(ibias)=0.2
