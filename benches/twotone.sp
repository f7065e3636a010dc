* twotone bench: two RF tones, 1 us FFT window of the differential I output

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

vdd vdd 0 {vdd}
iref 0 ibias {ibias_a}
.include rig.inc
.include lo_drivers.inc

* Each tone has ptone_dbm of available power from the differential source, whose EMF
* reaches the pins through an ideal balun.
.param f1={frf} f2={frf2}
.param vtone={sqrt(8*rsrc*1e-3*10**(ptone_dbm/10))}
vtone1 emf1 0 sin(0 {vtone} {f1})
vtone2 emf emf1 sin(0 {vtone} {f2})
ebalp srcp 0 emf 0 0.5
ebaln srcn 0 emf 0 -0.5
rsrcp srcp rfp {rsrc/2}
rsrcn srcn rfn {rsrc/2}

* The window starts once the LO-driven bias has settled, tsettle after the operating point
* (from the bench include).
.param twindow=1u
.csparam f1={f1}
.csparam f2={f2}
.csparam twindow={twindow}
.csparam tstop={tsettle+twindow}
.csparam tsettle={tsettle}

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rfp) v(rfn) v(xdut.vlob)
tran 20p $&tstop $&tsettle 10p
let vi = v(out_ip) - v(out_in)
let vq = v(out_qp) - v(out_qn)
let vrf = v(rfp) - v(rfn)
let vlob = v(xdut.vlob)
linearize vi vq vrf vlob
wrdata twotone_wave.txt vi vq vrf vlob
echo "f_lo = $&flo" > twotone_setup.txt
echo "f_rf1 = $&f1" >> twotone_setup.txt
echo "f_rf2 = $&f2" >> twotone_setup.txt
echo "p_in_dbm = $&ptone_dbm" >> twotone_setup.txt
echo "window = $&twindow" >> twotone_setup.txt
.endc
.end
