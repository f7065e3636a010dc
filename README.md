# SORGE

SORGE (Sizing Of Receiver Gain Elements) sizes low-power receiver front-ends on the open
PDKs ihp-sg13g2 and sky130A. From a kit name it writes the block's SPICE netlist from a
kit-neutral topology and Jinja2 templates, draws its layout with gdstk, and hands both to
the sign-off. The first block is the current-reuse receiver front-end (CRR), a four-high
current stack of an inverter LNTA, an active-inductor load, a passive quadrature mixer and
four TIAs, sized for a 1.3 GHz LO. SORGE builds its own gm/ID tables of both kits
(doc/tables.rst), and its sizer chooses the signal path from them (doc/sizing.rst). One
topology file yields both kits' netlists; where the kits differ, a table named after the
kit inside an entry of designs/crr/topology.toml says so, with its reason. The block is
sized and run through the sign-off on the schematic on both kits; only ihp-sg13g2 has
layout generators so far (mixer_quad).

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make          # gm/ID tables of both kits, then sorge design on specs/crr_lband.toml
                  # for ihp-sg13g2, its sign-off and sorge report
    make check    # the tests: the tables, sorge design for both kits, pytest, signoff
                  # run signoff/crr_sg13g2.toml, the gain agreement of the ifbw and
                  # twotone benches, sorge report, then signoff/pending

`make check-sky130A` runs the same sign-off, gain agreement and report on sky130A. It is not
part of `make check`, because the two kits' benches together take CI past an hour on two
cores (doc/ci_budget.rst).

`.ci/run` installs the Python packages of requirements.txt (gdstk, jinja2, numpy, pytest,
klayout, matplotlib) and any missing Debian package, then calls `make check`. Where the
machine's python3 refuses a system-wide install (PEP 668, as Debian's does), it first makes a
virtual environment in build/venv and puts it first on PATH, so that `make check` and
signoff's post scripts run the same python3.

The pieces can be run one at a time:

    python3 -m sorge design specs/crr_lband.toml --kit ihp-sg13g2
                                                   # the sizer's sizes, predictions,
                                                   # netlist, layout, the bench include
                                                   # of the specification's frequencies
                                                   # and levels, manifest; prints the
                                                   # rows short of margin
    python3 -m sorge report specs/crr_lband.toml --kit ihp-sg13g2
                                                   # refuses a stale or partial run, then
                                                   # predictions against its tt figures
    make tables                                    # build/tables/KIT/*.npz, 36 tables
    make bench-tables                              # timed full rebuild on two cores
    make plots                                     # build/plots/*.png, gm/ID charts and |Z_AI|
    python3 -m study.table_checks                  # the tables against direct ngspice runs
    python3 -m sorge netlist --kit ihp-sg13g2      # build/ihp-sg13g2/crr_frontend.spice from the
                                                   # sizes that sorge design last wrote
    python3 -m sorge layout --kit ihp-sg13g2       # build/ihp-sg13g2/mixer_quad.gds, the same way
    python3 -m sorge check-layout build/ihp-sg13g2/mixer_quad.gds
    signoff sim signoff/crr_sg13g2.toml dc --corner ss_cold
    signoff sim signoff/crr_sg13g2.toml twotone --corner tt --at ptone_dbm=-54

The benches are dc (the operating point at the end of a VDD sweep from 0, margins and
headroom, the bias circuits' and the well lines' figures and the TIA's loop gain; also over
100 mismatch draws at ss_cold), startup (a VDD ramp from 0 without LO), biasstep
(steps of IBIAS and VDD), twotone (conversion gain, in-band IIP3 and LO feedthrough), ifbw
(IF bandwidth and peaking) and noise (DSB NF by the model of doc/nf_model.rst, and the
flicker corner). doc/benches.rst describes them and gives their figures, and doc/ci_budget.rst
their run times. The bias keeps every node between VSS and VDD: an amplifier under the
AI-gate replica's sink and an adaptive well bias close the gate chain at the cold corner
(doc/bias.rst). benches/wells.inc and benches/wells_sweep.inc, which the dc and start-up
benches include, are written by ``python3 -m sorge.wells`` from the topology; they place the
junction copies that ``sorge design`` writes into the bench include with the last sizes.

The corner study's runs outside signoff are in study/: ``sh study/passive_crossings.sh``
runs the dc bench with worst-case and best-case resistors and capacitors,
``sh study/forced_wells.sh`` runs it with the well loop forced on, and ``python3 -m
study.bias_probe loops|target`` gives the phase margins of the four bias loops and the well
loop's target (doc/bias.rst). On sky130A, ``sh study/gate_chain_sky130.sh`` runs the dc
bench with the well bias, with a bench rail under the replica's sink and with both, at five
points and the passive crossings of study/crossings_sky130.toml, the probe that chose the
well bias there (doc/operating_point.rst, SKY130); it edits the dc deck's direct operating
point, which the deck has taken from a supply sweep since, so it runs on a checkout of
c5a5e9a. ``python3 -m study.sky130_first_cut``
was the model-only first look before it. The scripts of attempt 2's prototype and of the negative-rail study are in
the history at commit fa93a6d (doc/operating_point.rst, doc/neg_rail.rst).

An unknown kit name stops with the list of known kits and writes nothing.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with gdstk, jinja2, numpy, klayout, pytest, matplotlib | the package, the layout generators, the layout check, the tests, the table charts |
| ngspice 45 | the gm/ID tables, and every bench through signoff |
| Magic, Netgen, KLayout | extraction, LVS and DRC, through signoff |
| `signoff` | the project's sign-off; the machine provides it |
| the ihp-sg13g2 PDK under $PDK_ROOT | models, rule deck, LVS set-up |
| the sky130A PDK under $PDK_ROOT | the MOS models of its gm/ID tables |

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means
that every failing item is listed in signoff/pending, which `make check` prints.

## Repository

| Path | Contents |
|---|---|
| sorge/ | the Python package: spec reading, kits, gm/ID tables (sorge/gmid), sizing and predictions (sorge/sizing), netlist, layout, checks, report, bench measurements, command line |
| kits/ | one TOML file per PDK: device names, model set-up, layer map, design rules |
| specs/ | specification files; crr_lband.toml is the default |
| designs/crr/ | topology.toml (devices by role, kind and nets, the sizer's choices for the signal path and the hand sizes of the rest) and the templates |
| benches/ | ngspice decks of the sign-off benches, the shared rig, the LO drivers and the wells' junction estimate |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the gm/ID tables, the sizing and predictions, the operating point study, the bias, the negative-rail study of attempt 2, the benches, the NF model, the CI budget, the mixer_quad layout and the design-review table |
| study/ | scripts of the corner study's runs outside signoff, and the tables' comparisons with direct runs |
| tests/ | pytest tests, their cases and the deliberate test bugs in tests/faults/ |
