mixer_quad layout
=================

The first drawn cell of the CRR: the eight NMOS switches of the double-balanced
quadrature mixer, drawn by sorge/layout/mixer.py on the MOS row generator of
sorge/layout/mos.py. No PCell of the kit is used.

Floor plan
----------

- The switches are grouped by their shared baseband source into four pairs (BIP, BIN,
  BQP, BQN). Each pair is one row of 2 x 10 fingers (w = 2 um, l = 0.13 um per finger,
  as m_switch in designs/crr/topology.toml), interdigitated so that the MP and MN drains
  alternate about shared source strips; each device has ten gates.
- The gates of the two switches of a row are strapped in poly above and below the row.
- Each row sits in a substrate tie ring; the rings of neighbouring rows share a side.
- The four LO phases run up the cell on Metal5, 0.8 um wide, and drop through Via1 to
  Via4 stacks onto the gate straps. Under them lies a Metal4 plate tied to VSS through
  stacks onto the rings between the LO columns. The plate has a hole only around each
  drop, grown from its landing pad by the Metal4 space rule.
- MP and MN leave on Metal3 trunks at the two sides, the baseband nets on Metal2 at the
  right. Every port is labelled on its metal's pin and text layers in the top cell; the
  LO phases on Metal5.

Figures
-------

From ``signoff run signoff/crr_sg13g2.toml`` on the commit that adds
this document (issue 1), 2026-12-22:

- DRC: no violation (KLayout, the kit's deck; density rules are not run on this cell,
  antenna rules are not run by signoff).
- LVS: 8 devices and 11 ports match, port order as the configuration's.
- Area: 290.51 um2 (mixer_quad.area_um2).
- Extraction (parasitics = "rc"): 96.47 fF of wiring capacitance and 313 wire
  resistors (mixer_quad.wiring_fF).
- LO shield check (``python3 -m sorge check-layout``): pass.

The extracted netlist is not yet used by any bench: crr_frontend is schematic-only, so
the benches still see the schematic subcircuit of mixer_quad.

Faults
------

Two deliberate test bugs are [[fault]] entries in signoff/crr_sg13g2.toml, and both were
caught in the run above:

- tests/faults/lo_shield_deleted.patch removes the Metal4 plate; the layout check fails
  with "LO segment without grounded shield".
- tests/faults/mixer_spacing.patch cuts the space between the finger ends and the other
  net's gate strap by 60 nm; DRC fails on Gat.b (72 markers).
