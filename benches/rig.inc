* What every bench of crr_frontend shares: the loads on the outputs, the IBIAS pad and the
* bench parameters in bench_setup.txt. The parameters and the kit subcircuits come from the
* bench include that sorge design writes from the specification (build/KIT/bench.inc).

cload_ip out_ip 0 {cload}
cload_in out_in 0 {cload}
cload_qp out_qp 0 {cload}
cload_qn out_qn 0 {cload}

* The IBIAS pad's protection diodes. They bound the pin to the rails while the operating
* point is sought: with the ideal reference alone, the IBIAS node, held only by the sink
* amplifier's loop, has no DC path of its own, and at ss_cold the first Newton pass, gmin
* stepping and source stepping fail. They are the kit's 2 kV pad diodes, because the
* antenna diode that stood here first steps its current a hundredfold at 3 n V_T of reverse
* bias (104 mV at 125 C), which stalled a slow VDD ramp (doc/benches.rst, Start-up).
xpad ibias vdd 0 pad_esd

.csparam flo={flo}
.csparam frf={frf}
.csparam frf2={frf2}
.csparam rsrc={rsrc}
.csparam cload={cload}
.csparam ibias_a={ibias_a}
.csparam ptone_dbm={ptone_dbm}
.csparam pgrid_dbm={pgrid_dbm}

.control
echo "f_lo = $&flo" > bench_setup.txt
echo "f_rf1 = $&frf" >> bench_setup.txt
echo "f_rf2 = $&frf2" >> bench_setup.txt
echo "r_source = $&rsrc" >> bench_setup.txt
echo "c_load = $&cload" >> bench_setup.txt
echo "i_bias = $&ibias_a" >> bench_setup.txt
echo "p_tone_dbm = $&ptone_dbm" >> bench_setup.txt
echo "p_grid_dbm = $&pgrid_dbm" >> bench_setup.txt
.endc
