{% set w = "%g" | format(mirror.w) %}
{% set l = "%g" | format(mirror.l) %}
* {{ cell }}: {{ mirror.form }} current mirror, W/L {{ w }}/{{ l }} um per finger, reference {{ mirror.reference }} and output {{ mirror.output }} fingers, {{ mirror.dummies }} dummy finger(s) at each end
.subckt {{ cell }} {{ ports | join(" ") }}
{% for instance, drain, gate, source in mirror.devices() %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} bulk {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
