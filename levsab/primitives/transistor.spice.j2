{% set w = "%g" | format(transistor.w) %}
{% set l = "%g" | format(transistor.l) %}
* {{ cell }}: {{ transistor.form }} device, W/L {{ w }}/{{ l }} um per finger, {{ transistor.fingers }} fingers, {{ transistor.dummies }} dummy finger(s) at each end
.subckt {{ cell }} {{ ports | join(" ") }}
{% for instance, drain, gate, source in transistor.devices() %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} bulk {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
