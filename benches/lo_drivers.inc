* LO drivers of the transient benches: four 25 % phases at flo (from rig.inc), each an ideal
* pulse buffered by two kit inverters on a supply of their own

.param tlo={1/flo} tedge=20p

vlodd lodd 0 {vdd}
vph0 ph0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vph90 ph90 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vph180 ph180 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vph270 ph270 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
xbuf0 ph0 lo0 lodd lo_buffer
xbuf90 ph90 lo90 lodd lo_buffer
xbuf180 ph180 lo180 lodd lo_buffer
xbuf270 ph270 lo270 lodd lo_buffer

.subckt lo_buffer in out supply
xn1 mid in 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xp1 mid in supply supply sg13_lv_pmos w=8u l=0.13u ng=4
xn2 out mid 0 0 sg13_lv_nmos w=12u l=0.13u ng=6
xp2 out mid supply supply sg13_lv_pmos w=24u l=0.13u ng=12
.ends lo_buffer
