* startup bench: VDD ramps from 0 to its corner value with the LO at rest

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* The supply ramps from 0 in tramp; the reference current is on from the start, as a block
* that sits on a chip's reference would see it. ref = 1 takes it from an ideal source, which
* drives the pin above VDD while the block cannot yet sink it, and ref = 2 from a PMOS mirror
* on VDD, the reference of limited compliance that a chip would have. rig.inc holds the loads
* and the IBIAS pad's diodes. wells_sweep.inc, included after this deck's control block,
* writes the junctions' nets from the transient and then sweeps the junction copies in DC.
.param tramp=1u tstop={tramp+29u} ref=1
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref 0 ibias_ref {ref == 1 ? ibias_a : 0}
* The mirror has a supply of its own, so that VDD's current is the block's alone. It always
* runs, and rsel passes its output to the pin only with ref = 2: switched off, its copy
* would still leak 0.4 uA into the pin at 125 C.
vrefdd refdd 0 pwl(0 0 {tramp} {vdd})
xref mirror_out refdd 0 reference_mirror current={ibias_a}
rsel mirror_out ibias_ref {ref == 2 ? 1m : 1t}
* the reference's current into the pin
vmeter ibias_ref ibias 0
.include rig.inc

rsrcp rfp 0 {rsrc/2}
rsrcn rfn 0 {rsrc/2}
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam ref={ref}
.csparam vsupply={vdd}
.csparam opsweep={opsweep}
.csparam vnear={vdd - 0.005}

.control
* the operating point at the full supply, for the settled current's and loop nets' reference,
* taken as the dc bench takes it, with the reference's supply up
alter vrefdd dc = $&vsupply
if $&opsweep
  dc vdd 0 $&vsupply 5m
else
  dc vdd $&vnear $&vsupply 5m
end
let last = length(v(vdd)) - 1
let idd_op_ma = (-i(vdd)[last] + i(vmeter)[last]) * 1e3
let vaib_op = v(xdut.vaib)[last]
let vls_op = v(xdut.vls)[last]
let vg_op = v(xdut.vg)[last]
let nwl_op = v(xdut.nwl)[last]
let pwl_op = v(xdut.pwl)[last]
let ibias_op_ua = i(vmeter)[last] * 1e6
print idd_op_ma vaib_op vls_op vg_op nwl_op pwl_op ibias_op_ua > startup_op.txt

echo "tramp = $&tramp" > startup_setup.txt
echo "ref = $&ref" >> startup_setup.txt
tran 10n $&tstop
linearize
let idd_ma = (-i(vdd) + i(vmeter)) * 1e3
wrdata startup_nodes.txt idd_ma v(xdut.vaib) v(xdut.vls) v(xdut.vg) v(xdut.nwl) v(xdut.pwl) v(ibias) v(vdd)
.endc
.include wells_sweep.inc
.end
