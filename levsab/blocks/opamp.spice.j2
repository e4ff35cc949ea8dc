{% set side = "%.2f" | format(opamp.cc_side) %}
* {{ cell }}: two-stage Miller op-amp, Cc = {{ opamp.cc_units }} MiM units of {{ side }} um, {{ "%g" | format(opamp.ibias_ua) }} uA on ibias
.subckt {{ cell }} {{ opamp.ports | join(" ") }}
{% for instance, drain, gate, source, bulk, device, w, l in opamp.devices() %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ device }} w={{ "%g" | format(w) }} l={{ "%g" | format(l) }}
{% endfor %}
{% for instance, top, bottom in opamp.capacitors() %}
{{ instance }} {{ top }} {{ bottom }} {{ mim }} w={{ side }} l={{ side }}
{% endfor %}
.ends {{ cell }}
