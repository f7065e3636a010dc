{# SKY130 device lines; the models set .option scale=1u, so sizes carry no unit, and the x-high poly's third pin is the substrate #}
{% macro device(d) -%}
{% set g = d.geometry %}
{% if d.kind == "nmos" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__nfet_01v8 w={{ g.w_um }} l={{ g.l_um }} nf={{ g.ng }}
{%- elif d.kind == "pmos" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__pfet_01v8 w={{ g.w_um }} l={{ g.l_um }} nf={{ g.ng }}
{%- elif d.kind == "resistor" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__res_generic_po w={{ g.w_um }} l={{ g.l_um }}
{%- elif d.kind == "resistor_high" -%}
X{{ d.role }} {{ d.nets | join(" ") }} VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ g.l_um }}
{%- elif d.kind == "mim" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sky130_fd_pr__cap_mim_m3_1 w={{ g.w_um }} l={{ g.l_um }}
{%- endif %}
{%- endmacro %}
