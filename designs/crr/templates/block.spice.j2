* crr_frontend on {{ kit.name }}, written by sorge netlist from designs/crr/topology.toml
{% import device_template as kit_devices %}
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for instance in cell.instances %}
X{{ instance.role }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{% endfor %}
{% for device in cell.devices %}
{{ kit_devices.device(device) }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}
