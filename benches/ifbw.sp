* ifbw bench: 40 RF tones with Schroeder phases, IF gain from 5 to 200 MHz

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend

vdd vdd 0 {vdd}
iref 0 ibias {ibias_a}
.include rig.inc
.include lo_drivers.inc

* Tone k sits at flo + k fstep with the Schroeder phase -180 k (k - 1) / ntones degrees, which
* keeps the crest factor of the sum near that of a single tone. Each tone has pgrid_dbm of
* available power from the differential source, through an ideal balun.
.param fstep=5meg ntones=40
.param vtone={sqrt(8*rsrc*1e-3*10**(pgrid_dbm/10))}
vtone1 t1 0 sin(0 {vtone} {flo+1*fstep} 0 0 {-180*1*0/ntones})
vtone2 t2 t1 sin(0 {vtone} {flo+2*fstep} 0 0 {-180*2*1/ntones})
vtone3 t3 t2 sin(0 {vtone} {flo+3*fstep} 0 0 {-180*3*2/ntones})
vtone4 t4 t3 sin(0 {vtone} {flo+4*fstep} 0 0 {-180*4*3/ntones})
vtone5 t5 t4 sin(0 {vtone} {flo+5*fstep} 0 0 {-180*5*4/ntones})
vtone6 t6 t5 sin(0 {vtone} {flo+6*fstep} 0 0 {-180*6*5/ntones})
vtone7 t7 t6 sin(0 {vtone} {flo+7*fstep} 0 0 {-180*7*6/ntones})
vtone8 t8 t7 sin(0 {vtone} {flo+8*fstep} 0 0 {-180*8*7/ntones})
vtone9 t9 t8 sin(0 {vtone} {flo+9*fstep} 0 0 {-180*9*8/ntones})
vtone10 t10 t9 sin(0 {vtone} {flo+10*fstep} 0 0 {-180*10*9/ntones})
vtone11 t11 t10 sin(0 {vtone} {flo+11*fstep} 0 0 {-180*11*10/ntones})
vtone12 t12 t11 sin(0 {vtone} {flo+12*fstep} 0 0 {-180*12*11/ntones})
vtone13 t13 t12 sin(0 {vtone} {flo+13*fstep} 0 0 {-180*13*12/ntones})
vtone14 t14 t13 sin(0 {vtone} {flo+14*fstep} 0 0 {-180*14*13/ntones})
vtone15 t15 t14 sin(0 {vtone} {flo+15*fstep} 0 0 {-180*15*14/ntones})
vtone16 t16 t15 sin(0 {vtone} {flo+16*fstep} 0 0 {-180*16*15/ntones})
vtone17 t17 t16 sin(0 {vtone} {flo+17*fstep} 0 0 {-180*17*16/ntones})
vtone18 t18 t17 sin(0 {vtone} {flo+18*fstep} 0 0 {-180*18*17/ntones})
vtone19 t19 t18 sin(0 {vtone} {flo+19*fstep} 0 0 {-180*19*18/ntones})
vtone20 t20 t19 sin(0 {vtone} {flo+20*fstep} 0 0 {-180*20*19/ntones})
vtone21 t21 t20 sin(0 {vtone} {flo+21*fstep} 0 0 {-180*21*20/ntones})
vtone22 t22 t21 sin(0 {vtone} {flo+22*fstep} 0 0 {-180*22*21/ntones})
vtone23 t23 t22 sin(0 {vtone} {flo+23*fstep} 0 0 {-180*23*22/ntones})
vtone24 t24 t23 sin(0 {vtone} {flo+24*fstep} 0 0 {-180*24*23/ntones})
vtone25 t25 t24 sin(0 {vtone} {flo+25*fstep} 0 0 {-180*25*24/ntones})
vtone26 t26 t25 sin(0 {vtone} {flo+26*fstep} 0 0 {-180*26*25/ntones})
vtone27 t27 t26 sin(0 {vtone} {flo+27*fstep} 0 0 {-180*27*26/ntones})
vtone28 t28 t27 sin(0 {vtone} {flo+28*fstep} 0 0 {-180*28*27/ntones})
vtone29 t29 t28 sin(0 {vtone} {flo+29*fstep} 0 0 {-180*29*28/ntones})
vtone30 t30 t29 sin(0 {vtone} {flo+30*fstep} 0 0 {-180*30*29/ntones})
vtone31 t31 t30 sin(0 {vtone} {flo+31*fstep} 0 0 {-180*31*30/ntones})
vtone32 t32 t31 sin(0 {vtone} {flo+32*fstep} 0 0 {-180*32*31/ntones})
vtone33 t33 t32 sin(0 {vtone} {flo+33*fstep} 0 0 {-180*33*32/ntones})
vtone34 t34 t33 sin(0 {vtone} {flo+34*fstep} 0 0 {-180*34*33/ntones})
vtone35 t35 t34 sin(0 {vtone} {flo+35*fstep} 0 0 {-180*35*34/ntones})
vtone36 t36 t35 sin(0 {vtone} {flo+36*fstep} 0 0 {-180*36*35/ntones})
vtone37 t37 t36 sin(0 {vtone} {flo+37*fstep} 0 0 {-180*37*36/ntones})
vtone38 t38 t37 sin(0 {vtone} {flo+38*fstep} 0 0 {-180*38*37/ntones})
vtone39 t39 t38 sin(0 {vtone} {flo+39*fstep} 0 0 {-180*39*38/ntones})
vtone40 emf t39 sin(0 {vtone} {flo+40*fstep} 0 0 {-180*40*39/ntones})
ebalp srcp 0 emf 0 0.5
ebaln srcn 0 emf 0 -0.5
rsrcp srcp rfp {rsrc/2}
rsrcn srcn rfn {rsrc/2}

* The window holds one period of the 5 MHz grid, and starts once the LO-driven bias has
* settled, tsettle after the operating point (from the bench include).
.param twindow={1/fstep}
.csparam fstep={fstep}
.csparam ntones={ntones}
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
wrdata ifbw_wave.txt vi vq vrf vlob
echo "f_lo = $&flo" > ifbw_setup.txt
echo "f_step = $&fstep" >> ifbw_setup.txt
echo "tones = $&ntones" >> ifbw_setup.txt
echo "p_in_dbm = $&pgrid_dbm" >> ifbw_setup.txt
echo "window = $&twindow" >> ifbw_setup.txt
.endc
.end
