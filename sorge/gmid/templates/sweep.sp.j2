* gm/ID table {{ run.name }}: {{ run.device }} at {{ run.section }}, {{ run.temperature }} C
{% for line in model_lines %}{{ line }}
{% endfor %}.temp {{ run.temperature }}

vg g 0 0{% if noise %} ac 1{% endif %}
vd d 0 {{ vds[0] }}
{% for bulk in bulks %}v{{ bulk.name }} {{ bulk.name }} 0 {{ bulk.volts }}
{% endfor %}
{% for item in instances %}{% set nodes = {"d": ("s" ~ item.name if noise else "d"), "g": "g", "s": "0", "b": item.bulk} %}{{ item.name }} {% for pin in pins %}{{ nodes[pin] }} {% endfor %}{{ run.device }} w={{ width_um }}{{ run.kit.tables.size_unit }} l={{ item.l_um }}{{ run.kit.tables.size_unit }}
{% endfor %}
{% if noise %}* drain currents summed into one output through sense sources
{% for item in instances %}vs{{ item.name }} d s{{ item.name }} 0
h{{ item.name }} h{{ loop.index }} h{{ loop.index0 }} vs{{ item.name }} 1
{% endfor %}rsum h0 0 1e-3 noisy=0
rload h{{ instances | length }} 0 1e12 noisy=0
{% endif %}
.control
set filetype=binary
set appendwrite
save v(d) {{ saves | join(" ") }}
{% for volts in vds %}alter vd dc = {{ volts }}
dc vg 0 {{ vgs_stop }} {{ vgs_step }}
write dc.raw
destroy all
{% endfor %}{% if noise %}* noise vectors are not in the save list above; writing the whole plot is faster than
* picking the devices' generators out of it by name
delete all
{% for volts in vds %}alter vd dc = {{ volts }}
{% for gate in noise_vgs %}alter vg dc = {{ gate }}
noise v(h{{ instances | length }}) vg lin 1 {{ noise_frequency }} {{ noise_frequency }} 1
write noise.raw
destroy all
{% endfor %}{% endfor %}{% endif %}quit
.endc
.end
