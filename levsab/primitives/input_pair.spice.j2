{% set w = "%g" | format(pair.w) %}
{% set l = "%g" | format(pair.l) %}
* {{ cell }}: {{ pair.form }} differential pair, W/L {{ w }}/{{ l }} um per finger, {{ pair.fingers }} fingers per side, {{ pair.dummies }} dummy finger(s) at each end
.subckt {{ cell }} {{ ports | join(" ") }}
{% for instance, drain, gate, source in pair.devices() %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} bulk {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
