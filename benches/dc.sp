* dc bench: operating point of crr_frontend

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

* supply and reference; rig.inc holds the output loads and the IBIAS pad
vdd vdd 0 {vdd}
iref 0 ibias {ibias_a}
.include rig.inc

* 50 ohm differential source at rest, LO drivers idle
rsrcp rfp 0 {rsrc/2}
rsrcn rfn 0 {rsrc/2}
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

* the kit devices of the bench include that stand for the junctions on the well lines; their
* currents land in dc_sweep.txt with every other branch current
.include wells.inc

* a test current into one TIA input, for the TIA's loop gain at 10 MHz; it is zero at DC
itia 0 xdut.in_ip dc 0 ac 1u

.param loopgain=1
.csparam vsupply={vdd}
.csparam loopgain={loopgain}
.csparam opsweep={opsweep}
.csparam vnear={vdd - 0.005}

.control
* With the bench include's opsweep, VDD is swept up from 0, each point solved from the one
* before, and the last point is the operating point that a slow power-up reaches: on SG13G2
* at ss_cold a direct operating point often leaves ngspice to its transient fallback, whose
* answer is a snapshot 10 us after power-on. On SKY130 the sweep stalls, so the operating point
* is solved directly 5 mV under the supply and the sweep takes one step from there.
if $&opsweep
  dc vdd 0 $&vsupply 5m
else
  dc vdd $&vnear $&vsupply 5m
end

* node and branch values for the post script, which takes the last point and reads V_DSAT from
* the gm/ID tables
set wr_vecnames
set wr_singlescale
wrdata dc_sweep.txt all
let last = length(v(vdd)) - 1
let idd_ma = (-i(vdd)[last] + $&ibias_a) * 1e3
print idd_ma
set sweep_idd = "$&idd_ma"

* the TIA's loop gain, its output over its input at 10 MHz (finding 27), taken only where the
* operating point of the AC run is the sweep's last point; loopgain = 0 leaves it out of the
* mismatch samples, where ngspice often fails to find that operating point directly
if $&loopgain
  op
  let idd_op_ma = (-i(vdd) + $&ibias_a) * 1e3
  let same_point = abs(idd_op_ma / $sweep_idd - 1) lt 1e-4
  if same_point
    ac lin 1 10meg 10meg
    let tia_loop_gain = mag(v(out_ip)/v(xdut.in_ip))
    print tia_loop_gain
  else
    echo "tia_loop_gain not measured: the operating point before the AC run is not the sweep's last point"
  end
end
.endc
.end
