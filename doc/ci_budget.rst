CI time budget
==============

CI runs ``make check`` once (pytest, ``signoff run`` of crr_sg13g2, the gain agreement
check and the pending list) and must end within 60 minutes on a 2-core machine. The
figures below are wall-clock times on two cores. Every bench runs one ngspice thread, and
signoff runs two benches side by side, so a bench's time includes sharing the machine with
the other.

Per bench on the schematic
--------------------------

Run: ``taskset -c 0,1 signoff run signoff/crr_sg13g2.toml -v`` at commit 5eb9988, on the
schematic of crr_frontend (first-cut sizes). A bench's time runs from its command file to
the last file it wrote.

======== ====== ======= ====== ==========================================================
Bench    tt     ss_cold ff_hot What it simulates
======== ====== ======= ====== ==========================================================
dc       1 s    0 s     1 s    operating point
twotone  179 s  180 s   157 s  1.3 us transient (300 ns settling, 1 us window)
ifbw     67 s   68 s    62 s   500 ns transient (300 ns settling, 200 ns window)
noise    57 s   59 s    63 s   400 ns transient, RF and baseband .noise, switch check
======== ====== ======= ====== ==========================================================

The benches add up to 894 s of simulation, which the two cores share. signoff's checks
took, side by side: drc 184 s, lvs 1 s, pex 1 s, spec 456 s and faults 15 s, and the whole
run 7 min 51 s.

Whole CI run
------------

========================================================= ===========
Step                                                      Time
========================================================= ===========
pytest (264 cases, of which 10 run the benches on the     71 s
ideal stand-in through ``signoff sim``)
``signoff run`` (above)                                   7 min 51 s
``.ci/run`` on a fresh clone of commit 159942d with an    9 min 45 s
empty HOME, ``taskset -c 0,1``, all of the above and the
package installs
========================================================= ===========

The extracted netlist of the assembled block will be slower than the schematic, and so
will twotone, the longest bench. Its budget is set again from
the first timed run on an extracted netlist.
