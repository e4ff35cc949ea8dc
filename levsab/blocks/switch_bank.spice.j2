{% set w = "%g" | format(bank.w) %}
{% set l = "%g" | format(bank.l) %}
* {{ cell }}: {{ bank.pairs | length }} switch pairs of the biquad, devices W/L {{ w }}/{{ l }} um
.subckt {{ cell }} {{ bank.ports | join(" ") }}
{% for instance, drain, gate, source, bulk, device in bank.devices() %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
