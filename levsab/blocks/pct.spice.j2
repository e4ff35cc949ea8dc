{% set l = "%g" | format(pct.l) %}
{% set side = "%.2f" | format(pct.side) %}
* {{ cell }}: parasitic-compensated toggle, Ca = Cb = {{ pct.units }} MiM units of {{ side }} um, switch devices W/L {{ "%g" | format(pct.w) }}/{{ l }} um, input devices {{ "%g" | format(pct.sample_w) }}/{{ l }} um, join devices {{ "%g" | format(pct.join_w) }}/{{ l }} um
.subckt {{ cell }} {{ pct.ports | join(" ") }}
{% for capacitor in pct.capacitors %}
{% for index in range(1, capacitor.units + 1) %}
X{{ capacitor.name }}_{{ index }} {{ capacitor.top }} {{ capacitor.bottom }} {{ mim }} w={{ side }} l={{ side }}
{% endfor %}
{% endfor %}
{% for switch in pct.switches %}
{% set w = "%g" | format(switch.w) %}
{% for node, terminal in switch.halves %}
X{{ switch.name }}_N{{ loop.index }} {{ node }} {{ switch.gate }} {{ terminal }} vss {{ devices.nmos }} w={{ w }} l={{ l }}
{% endfor %}
{% if switch.form == "tgate" %}
{% for node, terminal in switch.halves %}
X{{ switch.name }}_P{{ loop.index }} {{ node }} {{ switch.gate_b }} {{ terminal }} vdd {{ devices.pmos }} w={{ w }} l={{ l }}
{% endfor %}
{% endif %}
{% endfor %}
.ends {{ cell }}
