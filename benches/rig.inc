* What every bench of crr_frontend shares: the LO and RF frequencies, the 50 ohm differential
* source and the 0.5 pF load on each output.

.param flo=1.3g frf=1.31g rsrc=50

cload_ip out_ip 0 0.5p
cload_in out_in 0 0.5p
cload_qp out_qp 0 0.5p
cload_qn out_qn 0 0.5p


* The IBIAS pad's protection diodes, from the kit. They bound the pin to the rails while the
* operating point is sought: with the ideal 10 uA reference alone, the IBIAS node, held only
* by the sink amplifier's loop, has no DC path of its own, and at ss_cold the first Newton
* pass, gmin stepping and source stepping fail and the transient fallback stops short of the
* DC solution. At the operating point each diode carries under a picoampere.
xesd_up ibias vdd dpantenna l=10u w=10u
xesd_down 0 ibias dantenna l=10u w=10u
