CI time budget
==============

CI runs ``make check`` once (the tables, ``sorge design``, pytest, ``signoff run`` of
crr_sg13g2, the gain agreement check, ``sorge report`` and the pending list) and must end within 60 minutes on a 2-core machine. The
figures below are wall-clock times on two cores. Every bench runs one ngspice thread, and
signoff runs two benches side by side, so a bench's time includes sharing the machine with
the other.

Per bench on the schematic
--------------------------

Run: the ``signoff run`` inside ``.ci/run`` on a fresh clone of commit a73227a, under
``taskset -c 0,1`` with an empty HOME, on the schematic of crr_frontend (attempt 3 of the
corner study) at the three corners of the specification and the project's crossing corner
ff_hot_lv_wcs. Other jobs ran on the machine's remaining six cores during the run. A bench's
time runs from its command file to the last file it wrote; the start-up and bias-step times
are per run, and the bias-step bench makes four runs per corner (bstep 1 to 4), of 8 to 11 s
each.

======== ====== ======= ====== ============= ====================================================
Bench    tt     ss_cold ff_hot ff_hot_lv_wcs What it simulates
======== ====== ======= ====== ============= ====================================================
dc       4 s    4 s     1 s    1 s           operating point, one AC point, junction copies
twotone  309 s  313 s   330 s  313 s         1.3 us transient (300 ns settling, 1 us window)
ifbw     142 s  136 s   121 s  122 s         500 ns transient with 40 tones
noise    107 s  109 s   104 s  101 s         400 ns transient, RF and baseband .noise, checks
startup  6 s    9 s     5 s    4 s           30 us transient from a VDD ramp, junction table
biasstep 42 s   40 s    32 s   33 s          four 42 us transients, one step each
======== ====== ======= ====== ============= ====================================================

The benches add up to 2390 s of simulation (twotone 1265 s, ifbw 521 s, noise 421 s,
biasstep 147 s, startup 25 s, dc 11 s), which the two cores share. The ``minutes`` bound of
the start-up and bias-step benches is 3 per run. signoff's checks took, side by side: drc
308 s, lvs 0 s, pex 1 s, spec 1197 s and faults 191 s.

Whole CI run
------------

========================================================= ===========
Step                                                      Time
========================================================= ===========
pytest (352 passed and 1 expected failure, of which 10    53 s
run the benches on the ideal stand-in through
``signoff sim``)
``signoff run`` (above), the rest of the run              about 22 min
``.ci/run`` on a fresh clone of commit a73227a with an    24 min 4 s
empty HOME, ``taskset -c 0,1``, all of the above, the
gain agreement check and the package installs
========================================================= ===========

``make check`` now builds the gm/ID tables of both kits and runs ``sorge design`` before
pytest, and ``sorge report`` after the gain agreement check. The run of commit ed1b8fb the
same way took 23 min 29 s: the tables 44.8 s, pytest 88 s (513 passed and 1 expected
failure), and signoff's checks drc 290 s, spec 1080 s and faults 186 s.

The sizer's design (commit 6f06731) took 25 min 52 s the same way: the tables 44.7 s,
``sorge design`` about 1 min, pytest 134 s (565 passed and 1 expected failure; the design
and sizing tests take 76 s of it on an idle machine, 52 s of that the one sizer run of
tests/test_design.py), and signoff's checks drc 288 s, spec 1123 s and faults 192 s.

Issue R1's commit bcd24ca ran ``.ci/run`` on fresh clones with ../shared beside them, twice
side by side, each on two cores of its own (``taskset -c 0,1`` and ``taskset -c 2,3``), both
with ``env -i``, an empty HOME and PDK_ROOT=/opt/pdk:

======================================================= ======== ======= ====== ===========
PATH                                                    total    tables  pytest signoff spec
======================================================= ======== ======= ====== ===========
as the machine sets it (pyenv's python3 first, which    34 min   58.1 s  314 s  1386 s
takes a system-wide install)                            25 s
the system folders alone (/usr/local/sbin to /bin,      34 min   55.3 s  299 s  1370 s
Debian's python3, which refuses one, so a virtual       4 s
environment in build/venv)
======================================================= ======== ======= ====== ===========

Both passed. The spec check grew from 1123 s to about 1380 s with the start-up bench's
sixteen runs (two ramps and two references at four corners), and pytest from 134 s to about
300 s with the benches of tests/test_bench_parameters.py, which run every bench once more on a
2 GHz specification. drc took 338 s and faults 211 s.

Both kits in one CI run did not fit. ``.ci/run`` on a fresh clone of commit c5a5e9a, with
``make check`` running both kits' ``signoff run`` side by side on two cores (``taskset -c
0,1``, empty HOME), ended after 3231 s (53 min 51 s) and failed: with four ngspice runs on two
cores, SG13G2's twotone at ss_cold and SKY130's twotone, ifbw and noise runs passed their
``minutes`` bounds, and SG13G2's DRC took 707 s against 338 s alone. Tables, both designs and
pytest (618 tests, 265 s) took the first 11 minutes. The SKY130 benches cost about 72
core-minutes on their own (from runs on six cores: twotone about 8.6 minutes a corner with its
1 us wait, ifbw about 5.5, noise about 6, the twelve bias-step and nine start-up runs about 6
minutes each in all), against about 46 core-minutes for SG13G2's, so the two need some
75 minutes on two cores before the tables, pytest, DRC and faults. ``make check`` therefore
runs SG13G2's sign-off alone, and ``make check-sky130A`` SKY130's, outside CI. A 100 ns
SKY130 transient of the twotone bench spent 22 of its 29 s in device evaluation, at 3.5 Newton
iterations a time point; a 20 ps step bound in place of 10 ps cut the iterations by 18 %.

The run of commit 070260b, before the start-up and bias-step benches, took 19 min 2 s the
same way. The extracted netlist of the assembled block will be slower than the schematic,
and so will twotone, the longest bench. Its budget is set again from the first timed run
on an extracted netlist.

Issue R3's commit 0130150 ran ``.ci/run`` on a fresh clone with ../shared beside it, with
``env -i``, an empty HOME, PDK_ROOT=/opt/pdk and the system folders alone on PATH, under
``taskset -c 0,1`` with the machine otherwise idle. It passed in 40 min 28 s: the tables 68.0 s,
pytest 443 s (644 passed and 1 expected failure), and signoff's checks drc 358 s, spec 1429 s
and faults 239 s. The benches, from each run's command file to the last file it wrote,
took twotone 1337 s, ifbw 510 s, noise 462 s, biasstep 200 s, startup 113 s and dc 14 s at
the four corners, and the two mismatch rows dc 139 s (100 draws at ss_cold) and startup 75 s
(12 draws). An earlier run of the same rows, of commit bc109c6, took 42 min 10 s while a
SKY130 sign-off ran on the other six cores.
