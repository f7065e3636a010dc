{# SKY130 device lines; the models set .option scale=1u, so sizes carry no unit, and the x-high poly's third pin is the substrate #}
{% macro device(d) -%}
{% set g = d.geometry %}
{% if d.kind in ("nmos", "pmos") -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__{{ "nfet" if d.kind == "nmos" else "pfet" }}_01v8 w={{ g.w_um }} l={{ g.l_um }} nf={{ g.ng }} as={{ "%.4g" | format(g.as) }} ps={{ "%.4g" | format(g.ps) }} ad={{ "%.4g" | format(g.ad) }} pd={{ "%.4g" | format(g.pd) }}
{%- elif d.kind == "resistor" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__res_generic_po w={{ g.w_um }} l={{ g.l_um }}
{%- elif d.kind == "resistor_high" -%}
X{{ d.role }} {{ d.nets | join(" ") }} VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ g.l_um }}
{%- elif d.kind == "mim" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__cap_mim_m3_1 w={{ g.w_um }} l={{ g.l_um }}
{%- endif %}
{%- endmacro %}

{# what the benches need from the kit #}
{% macro bench_subcircuits() -%}
* LO buffer: two inverters on a supply of their own
.subckt lo_buffer in out supply
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xp1 mid in supply supply sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6
xp2 out mid supply supply sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12
.ends lo_buffer

* A pad's protection, as MOS clamps whose drain junctions are the diodes to the rails. The
* kit's pd2nw and pw2nd diodes gave 0.66, 0.73 and 0.51 V at 10 uA forward in three small
* decks that differed only in how the reversed one was written, and an op of the pair on a
* 0 V supply had not ended after 2 minutes.
.subckt pad_esd pad vdd vss
xclampn pad vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 as=5.8 ps=22.58 ad=2.9 pd=11.29
xclampp pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 as=5.8 ps=22.58 ad=2.9 pd=11.29
.ends pad_esd

* a reference current as a chip would bring it: a bandgap's output, here ideal, through an NMOS
* and then a PMOS mirror on the supply, so that the output cannot rise above the supply; the
* PMOS is wider than on SG13G2, since at 8 um by 4 um it lost its room at ss_cold (7.9 uA)
.subckt reference_mirror out vdd vss current=10u
iset vdd nref {current}
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
xns pgate nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
xpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=1
xpc out pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=1
.ends reference_mirror
{%- endmacro %}
