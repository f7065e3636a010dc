* Bench include of crr_frontend on {{ kit.name }}, written by sorge design (sorge/rig.py) from
* {{ spec_path }}: the benches' parameters and the kit devices they use. Every run's header
* holds it through the configuration's [spice] include.
{% import device_template as kit_devices %}
.param{% for name, value in parameters.items() %} {{ name }}={{ "%.9g" | format(value) }}{% endfor %}


{{ kit_devices.bench_subcircuits() }}

{{ wells }}