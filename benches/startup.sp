* startup bench: VDD ramps from 0 to its corner value in 1 us with the LO at rest

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* The supply ramps from 0; the reference current is on from the start, as a block that sits
* on a chip's reference would see it. rig.inc holds the loads and the IBIAS pad's diodes.
* wells_sweep.inc, included after this deck's control block, writes the junctions' nets
* from the transient and then sweeps the junction copies in DC.
.param tramp=1u tstop=30u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref 0 ibias 10u
.include rig.inc

rsrcp rfp 0 {rsrc/2}
rsrcn rfn 0 {rsrc/2}
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam vsupply={vdd}

.control
* the operating point at the full supply, for the settled current's and loop nets' reference
alter vdd dc = $&vsupply
op
let idd_op_ma = (-i(vdd) + 10e-6) * 1e3
let vaib_op = v(xdut.vaib)
let vls_op = v(xdut.vls)
let vg_op = v(xdut.vg)
let nwl_op = v(xdut.nwl)
let pwl_op = v(xdut.pwl)
print idd_op_ma vaib_op vls_op vg_op nwl_op pwl_op > startup_op.txt

echo "tramp = $&tramp" > startup_setup.txt
tran 10n $&tstop
linearize
let idd_ma = (-i(vdd) + 10e-6) * 1e3
wrdata startup_nodes.txt idd_ma v(xdut.vaib) v(xdut.vls) v(xdut.vg) v(xdut.nwl) v(xdut.pwl)
.endc
.include wells_sweep.inc
.end
