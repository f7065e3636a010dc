gm/ID tables
============

SORGE sizes from gm/ID tables that it builds itself from the kits' MOS models. There is
one table per kit, device, process corner and temperature: sg13_lv_nmos and
sg13_lv_pmos on ihp-sg13g2, sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 on
sky130A, each at tt, ss and ff and at -40, 27 and 125 C, so 36 tables in all.
``make tables`` builds them into build/tables/KIT/, and ``make check`` does so before
the tests.

What a table holds
------------------

Each device is 10 um wide with one finger, its source at ground. The grid is
(kits/*.toml, section ``tables``):

=============  ==========================================  ==========================================
Axis           ihp-sg13g2                                  sky130A
=============  ==========================================  ==========================================
L (um)         0.13, 0.2, 0.3, 0.52, 1, 2, 4               0.15, 0.25, 0.35, 0.5, 1, 2
V_SB (V)       -0.6 to -0.1 in 0.1 steps, 0, 0.2, 0.4      the same
V_DS (V)       0.05, then 0.1 to 1.2 in 0.1 steps          0.05, 0.1, 0.2, then 0.35 to 1.4 in 0.15
                                                           steps, 1.6, 1.8
V_GS (V)       0 to 1.2 in 0.02 steps                      0 to 1.8 in 0.02 steps
points         49,959 a table                              63,882 a table
=============  ==========================================  ==========================================

V_SB below zero is forward body bias, which the adaptive well bias of attempt 3 uses
down to about -0.5 V. Every value is a magnitude, so a PMOS table reads like an NMOS
one with V_GS, V_DS and V_SB taken as source-gate, source-drain and body-source. The
ihp-sg13g2 lengths include the block's 0.52 um (the TIA and its replicas) and 4 um (the
replica's sink), so the dc bench reads their V_DSAT without a substitute length.

==========  =====================================================================================
Quantity    Meaning
==========  =====================================================================================
id          channel current (PSP ``ids``, BSIM4 ``id``), in A
gm, gds     the model's own transconductances, in S
gmb         body transconductance, in S
cgg         gate capacitance, intrinsic plus both overlaps, in F
cgd         gate-drain capacitance (-dQ_G/dV_D), intrinsic plus overlap, in F
cdb         drain-body capacitance, the drain junction of a single 10 um finger plus the
            intrinsic part, in F
vth, vdsat  threshold and saturation voltage as the model reports them, in V
sid         channel thermal noise current density at the drain, in A^2/Hz
gm3         d^2 g_m / dV_GS^2 = d^3 I_D / dV_GS^3, in A/V^3 (the Taylor coefficient is gm3/6)
gm3_error   the estimated error of gm3, in A/V^3
==========  =====================================================================================

The noise factor is gamma = sid / (4 k T g_m), which ``Table.noise_factor`` returns.
On SKY130 the kit's subcircuit puts source and drain resistance in series with the
BSIM4 device, and the model's g_m leaves it out. At the tests' on-grid point the terminal
g_m (the slope of I_D against the applied V_GS) is 1.8 % lower than the table's on the
NMOS and 0.02 % lower on the PMOS, and g_m3 reads about 1 % higher than a stencil on the
terminal current. On ihp-sg13g2 the two g_m agree within 0.01 %.

How a table is built
--------------------

One ngspice run builds one table. Its deck (sorge/gmid/templates/sweep.sp.j2) holds one
instance per length and V_SB, 54 in all, sharing the gate and drain sources, so one DC
sweep of the gate per drain voltage gives every point of the table. The quantities come
from the devices' operating-point vectors. PSP gives the channel noise as a vector
(``sid``). BSIM4 does not, so on sky130A the drain currents are summed through
zero-volt sources into one output and a .noise analysis with a per-device summary at
100 MHz gives each device's ``id`` generator. That runs once per drain voltage and per
50 mV of gate voltage, and the values between are interpolated on their logarithm.

g_m3 is the second difference of g_m along the 20 mV gate steps. Its error is estimated
per point by Richardson's rule, as a third of the difference between the one-step and
two-step differences, and stored as gm3_error. At the on-grid test points it is 0.1 to
0.4 % of g_m3 on ihp-sg13g2 and 0.2 to 0.5 % on sky130A.

Each run has its own folder under build/tables/KIT/runs/ and one ngspice thread
(``set num_threads=1``). A pool with one worker per core in the process's affinity runs
all 36, the sky130A runs first because they take longest. The builder reads the binary
raw files, checks that every sweep covers the grid, writes the table under a temporary
name, reads it back through the same checks as any reader, and renames it into place.

Keys and checks
---------------

A table's key is a sha256 over the contents of every model file it depends on (for
ihp-sg13g2 also the PSP OSDI module), the text of the corner's ``.lib`` section, the
sweep definition and the ngspice version. ``make tables`` keeps a table whose key still
matches and rebuilds any other. A reader refuses, with the file's name, a table that

* cannot be read (truncated or garbled),
* lacks a quantity or a point, or whose grid differs from the sweep definition,
* holds a value that is not finite,
* has an I_D that does not rise with V_GS at some point,
* has a stale key or an old format.

One exception is made. On the SKY130 NMOS at ff, -40 C, L = 0.15 um, V_SB = -0.6 V and
V_DS = 0.05 V, BSIM4's noise expression returns no value at V_GS = 1.8 V, so the 5
gate points whose interpolation needs it (1.72 to 1.8 V) hold no noise. They are listed in the table
(``sid_gap``), the check accepts a missing value there and only there, and a lookup
that needs one is refused. No other table has a gap.

Lookups
-------

``Table.at(quantity, l_um, vds, vsb, vgs)`` takes one of the table's lengths, because
the length is a design choice and interpolating across the coarse length axis was poor.
A cubic rule on log L gave 2.4 % error in g_ds midway between 0.2 and 0.3 um on the
ihp-sg13g2 NMOS at tt, and 32 % midway between 0.25 and 0.35 um on the sky130A PMOS at
ss (at V_DS = 0.4 V, itself off that grid). The other three
axes are interpolated by cubic Lagrange polynomials on four neighbours each, on the
logarithm where all the points used are positive. Nothing is extrapolated. The stated
error of a lookup, ``Table.error``, is how far the cubic lies from the quadratic through
three of the same points: zero on the grid, and at the off-grid test points of every
device at tt the direct run lies within three times it plus 0.1 % (tests/test_tables.py).
It covers the interpolation between the table's points, not the 50 mV noise grid of
sky130A underneath them (below).
``Table.vgs_for_gmid`` finds the V_GS of a given g_m/I_D. The SKY130 PMOS has a hump in
weak inversion, so the curve can cross a value twice, and the crossing at the higher
V_GS (more current per width) is taken.

Accuracy
--------

``python3 -m study.table_checks`` compares the tables at tt, 27 C with direct ngspice
runs of a single device. The on-grid point is (L, V_DS, V_SB, V_GS) = (0.2 um, 0.6 V,
0, 0.6 V) on ihp-sg13g2 and (0.25 um, 0.95 V, 0, 0.9 V) on sky130A. The off-grid point is
(0.2 um, 0.45 V, -0.15 V, 0.613 V) and (0.25 um, 0.575 V, -0.15 V, 0.913 V). The worst
error is taken over all ten quantities.

=========================  =========  =========  ============  ============
Comparison                 sg13 NMOS  sg13 PMOS  sky130 NMOS   sky130 PMOS
=========================  =========  =========  ============  ============
on-grid point              0.000 %    0.000 %    0.000 %       0.000 %
off-grid point             -0.18 %    -0.22 %    -0.37 %       -0.10 %
                           (gds)      (gds)      (gds)         (sid)
V_TH shift at V_SB = -0.5  -65.45 mV  -95.13 mV  -168.79 mV    -184.81 mV
V (V_GS off-grid)          exact      exact      exact         exact
C_gg against AC            0.000 %    -0.020 %   +0.92 %       +0.12 %
C_gd against AC            0.000 %    0.000 %    -0.15 %       -0.06 %
C_db against AC            0.000 %    0.000 %    -0.07 %       -0.01 %
noise by another route     0.0000 %   -0.0003 %  +0.057 %      -0.10 %
g_m3 against the current   +0.03 %    +0.74 %    +1.14 %       +1.03 %
=========================  =========  =========  ============  ============

At V_SB = -0.5 V, I_D, g_m and g_mb agree within 0.001 % as well. The other routes are
these. The capacitances come from an AC analysis: C_gg from the gate current with the gate
driven, C_gd and C_db from the gate's and the body's current with the drain driven. The ihp-sg13g2 noise is the .noise output of PSP's two channel
generators (``idid`` and ``igig``, which together make ``sid``) through a zero-volt
sense source. The sky130A noise comes from a .noise analysis with the drain fed through
an inductor, divided by the drain impedance that an AC current injection measures, at the
off-grid point, so that it also checks the interpolation of the 50 mV noise grid. g_m3 is
compared with a five-point stencil on the channel current at 10 mV steps. The sky130A C_gg
reads 0.9 % above the AC value at the NMOS point, a difference between BSIM4's reported
charges and its AC stamp that we have not traced. tests/test_tables.py holds each
comparison with its limit (1 % on the grid and for the body effect, 2 % off it and for
the second routes, 5 % for g_m3).

The 50 mV noise grid of sky130A limits the noise's accuracy between grid points. Leaving
out every other point of it on the three 125 C tables and interpolating them back gave
3.6 % worst on the NMOS, and on the PMOS 35 % above V_GS = 0.3 V and 15 % above 0.5 V.
For a cubic rule on half that step about a sixteenth of those figures is expected, up to
about 2 % on the PMOS near V_GS = 0.3 to 0.5 V. Below V_GS = 0.2 V, BSIM4's noise changes regime within a few tens of millivolts
and carries less than 1e-10 A of current. Interpolated noise there is rough, and no
design point sits there.

Build time
----------

``make bench-tables`` rebuilds both kits in a scratch folder under ``taskset -c 0,1``.
On 2026-12-23 on this machine, with nothing else running, the faster of two runs printed
(the other took 51.0 s in all):

==========  ======  =========  =======  ========
Kit         Tables  Points     Seconds  Points/s
==========  ======  =========  =======  ========
ihp-sg13g2  18      899,262    10.7     83,661
sky130A     18      1,149,876  36.5     31,512
both        36      2,049,138  47.2     43,378
==========  ======  =========  =======  ========

The peak memory was 127 MiB for the builder and 126 MiB for the largest ngspice run. The
reference point is the JKU analog course's techsweep, which runs one ngspice ``run``
per point and takes 41.0 s for one device at one PVT point (119,072 points) on one
thread of a machine of this kind, or 24.6 minutes for 36 tables. We gain by sweeping
the gate in one DC analysis per drain voltage with every length and V_SB as its own
instance, so that a point costs one Newton solve started from the previous point's
solution, and by one ngspice thread per run on a pool.

The target of 20 s for all 36 is met by ihp-sg13g2 alone and missed by sky130A. A
sky130A run takes about 3.5 s on one core: 0.9 s for loading and the DC sweeps, 2.4 s for
its 481 .noise analyses and 0.15 s in Python. A noise analysis costs about 5 ms for 54
devices, most of it in ngspice's per-device summary, which is the only way we found to
get one device's noise out of a shared circuit. Writing the whole noise plot instead of
picking 54 vectors out of it by name took the build from 68.9 to 40.8 s, on the grid as it
then was (six ihp-sg13g2 lengths, no C_db). A 100 mV noise grid would save about another
10 s, at 3.6 to 35 % interpolation error, and leaving drain voltages out of the noise grid
gave 14 to 180 %, so neither was taken. The KLU solver was tried as well: ngspice 45 runs
no noise analysis under it, and the DC sweeps of an ihp-sg13g2 table took 1.11 s with it
against 1.09 s without, with the same values to 1e-10. signoff/pending carries the miss (sorge:tables:build_time).
