{% set w = "%g" | format(pair.w) %}
{% set l = "%g" | format(pair.l) %}
* {{ cell }}: {{ pair.form }} switch pair, W/L {{ w }}/{{ l }} um per finger, {{ pair.fingers }} finger(s) each
.subckt {{ cell }} {{ pair.ports | join(" ") }}
{% for index in (1, 2) %}
{% for finger in range(pair.fingers) %}
XMN{{ index }}_{{ finger }} n{{ index }} clk t{{ index }} vss {{ devices.nmos }} w={{ w }} l={{ l }}
{% endfor %}
{% endfor %}
{% if pair.form == "tgate" %}
{% for index in (1, 2) %}
{% for finger in range(pair.fingers) %}
XMP{{ index }}_{{ finger }} n{{ index }} clkb t{{ index }} vdd {{ devices.pmos }} w={{ w }} l={{ l }}
{% endfor %}
{% endfor %}
{% endif %}
.ends {{ cell }}
