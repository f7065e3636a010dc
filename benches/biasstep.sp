* bias-step bench: one step of IBIAS by +5 % or -5 %, or of VDD by +20 mV or -20 mV, from the operating point

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* bstep picks the step: 1 and 2 step IBIAS up and down, 3 and 4 step VDD up and down. The
* step comes at tstep, after the run has sat at its operating point.
.param bstep=1 tstep=2u tstop=42u tedge=10n
.param ibias_share={bstep == 1 ? 0.05 : (bstep == 2 ? -0.05 : 0)}
.param vdd_step={bstep == 3 ? 0.02 : (bstep == 4 ? -0.02 : 0)}
vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} {vdd+vdd_step})
iref 0 ibias pwl(0 {ibias_a} {tstep} {ibias_a} {tstep+tedge} {ibias_a*(1+ibias_share)})
.include rig.inc

rsrcp rfp 0 {rsrc/2}
rsrcn rfn 0 {rsrc/2}
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

.csparam bstep={bstep}
.csparam tstep={tstep}
.csparam tstop={tstop}

.control
echo "bstep = $&bstep" > biasstep_setup.txt
echo "tstep = $&tstep" >> biasstep_setup.txt
tran 5n $&tstop
linearize
wrdata biasstep_nodes.txt v(xdut.vaib) v(xdut.vls) v(xdut.vg) v(xdut.nwl) v(xdut.pwl)
.endc
.end
