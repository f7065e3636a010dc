{# IHP SG13G2 device lines; the resistors' third pin is the substrate #}
{% macro device(d) -%}
{% set g = d.geometry %}
{% if d.kind == "nmos" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sg13_lv_nmos w={{ g.w_um }}u l={{ g.l_um }}u ng={{ g.ng }}
{%- elif d.kind == "pmos" -%}
X{{ d.role }} {{ d.nets | join(" ") }} sg13_lv_pmos w={{ g.w_um }}u l={{ g.l_um }}u ng={{ g.ng }}
{%- elif d.kind == "resistor" -%}
X{{ d.role }} {{ d.nets | join(" ") }} VSS rppd w={{ g.w_um }}u l={{ g.l_um }}u b=0
{%- elif d.kind == "resistor_high" -%}
X{{ d.role }} {{ d.nets | join(" ") }} VSS rhigh w={{ g.w_um }}u l={{ g.l_um }}u b=0
{%- elif d.kind == "mim" -%}
X{{ d.role }} {{ d.nets | join(" ") }} cap_cmim w={{ g.w_um }}u l={{ g.l_um }}u
{%- endif %}
{%- endmacro %}
