CI time budget
==============

CI runs ``make check`` once (pytest, ``signoff run`` of crr_sg13g2, the gain agreement
check and the pending list) and must end within 60 minutes on a 2-core machine. The
figures below are wall-clock times on two cores. Every bench runs one ngspice thread, and
signoff runs two benches side by side, so a bench's time includes sharing the machine with
the other.

Per bench on the schematic
--------------------------

Run: the ``signoff run`` inside ``.ci/run`` on a fresh clone of commit d618d78, under
``taskset -c 0,1`` with an empty HOME, on the schematic of crr_frontend (attempt-2 sizes of
the corner study) at the three corners of the specification and the project's crossing
corner ff_hot_lv_wcs. A bench's time runs from its command file to the last file it wrote.

======== ====== ======= ====== ============= ====================================================
Bench    tt     ss_cold ff_hot ff_hot_lv_wcs What it simulates
======== ====== ======= ====== ============= ====================================================
dc       1 s    1 s     1 s    1 s           operating point and one AC point
twotone  230 s  235 s   246 s  241 s         1.3 us transient (300 ns settling, 1 us window)
ifbw     92 s   97 s    97 s   94 s          500 ns transient with 40 tones
noise    69 s   73 s    68 s   71 s          400 ns transient, RF and baseband .noise, checks
======== ====== ======= ====== ============= ====================================================

The benches add up to 1618 s of simulation, which the two cores share. signoff's checks
took, side by side: drc 229 s, lvs 1 s, pex 1 s, spec 812 s and faults 14 s. Against the
first-cut schematic of commit 5eb9988 (three corners), twotone takes about 35 % longer per
corner (the servo, the clamp and their replicas add nodes) and the fourth corner adds a
quarter to the spec check.

Whole CI run
------------

========================================================= ===========
Step                                                      Time
========================================================= ===========
pytest (283 cases, of which 10 run the benches on the     62 s
ideal stand-in through ``signoff sim``)
``signoff run`` (above), the rest of the run              about 13.5 min
``.ci/run`` on a fresh clone of commit d618d78 with an    14 min 51 s
empty HOME, ``taskset -c 0,1``, all of the above, the
gain agreement check and the package installs
========================================================= ===========

The extracted netlist of the assembled block will be slower than the schematic, and so
will twotone, the longest bench. Its budget is set again from the first timed run on an
extracted netlist.
