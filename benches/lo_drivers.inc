* LO drivers of the transient benches: four 25 % phases at flo, each an ideal pulse
* buffered by the kit's inverters (lo_buffer of the bench include) on a supply of their own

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
