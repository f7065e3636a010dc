{# IHP SG13G2 device lines; the resistors' third pin is the substrate #}
{% macro device(d) -%}
{% set g = d.geometry %}
{% if d.kind in ("nmos", "pmos") -%}
X{{ d.role }} {{ d.nets | join(" ") }} sg13_lv_{{ d.kind }} w={{ g.w_um }}u l={{ g.l_um }}u ng={{ g.ng }}
{%- if "as" in g %} as={{ "%.4g" | format(g.as) }}p ps={{ "%.4g" | format(g.ps) }}u ad={{ "%.4g" | format(g.ad) }}p pd={{ "%.4g" | format(g.pd) }}u{% endif %}
{%- elif d.kind == "resistor" -%}
X{{ d.role }} {{ d.nets | join(" ") }} VSS rppd w={{ g.w_um }}u l={{ g.l_um }}u b=0
{%- elif d.kind == "resistor_high" -%}
X{{ d.role }} {{ d.nets | join(" ") }} VSS rhigh w={{ g.w_um }}u l={{ g.l_um }}u b=0
{%- elif d.kind == "mim" -%}
X{{ d.role }} {{ d.nets | join(" ") }} cap_cmim w={{ g.w_um }}u l={{ g.l_um }}u
{%- endif %}
{%- endmacro %}

{# what the benches need from the kit #}
{% macro bench_subcircuits() -%}
* LO buffer: two inverters on a supply of their own
.subckt lo_buffer in out supply
xn1 mid in 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xp1 mid in supply supply sg13_lv_pmos w=8u l=0.13u ng=4
xn2 out mid 0 0 sg13_lv_nmos w=12u l=0.13u ng=6
xp2 out mid supply supply sg13_lv_pmos w=24u l=0.13u ng=12
.ends lo_buffer

* a pad's protection diodes, the kit's own 2 kV pair
.subckt pad_esd pad vdd vss
xup vdd pad vss diodevdd_2kv
xdown vdd pad vss diodevss_2kv
.ends pad_esd

* a reference current as a chip would bring it: a bandgap's output, here ideal, through an NMOS
* and then a PMOS mirror on the supply, so that the output cannot rise above the supply
.subckt reference_mirror out vdd vss current=10u
iset vdd nref {current}
xnd nref nref vss vss sg13_lv_nmos w=4u l=8u ng=1
xns pgate nref vss vss sg13_lv_nmos w=4u l=8u ng=1
xpd pgate pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xpc out pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=1
.ends reference_mirror
{%- endmacro %}
