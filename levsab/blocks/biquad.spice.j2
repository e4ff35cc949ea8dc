{% set side = "%.2f" | format(biquad.side) %}
{% set w = "%g" | format(biquad.w) %}
{% set l = "%g" | format(biquad.l) %}
* {{ cell }}: single-amplifier biquad, A {{ biquad.counts.A }} B {{ biquad.counts.B }} C {{ biquad.counts.C }} D {{ biquad.counts.D }} F {{ biquad.counts.F }} G {{ biquad.counts.G }} X {{ biquad.counts.X }} Y {{ biquad.counts.Y }} MiM units of {{ side }} um, switch devices W/L {{ w }}/{{ l }} um
.subckt {{ cell }} {{ biquad.ports | join(" ") }}
Xopamp {{ opamp_nets }} {{ opamp_cell }}
{% for name, cell_name, nets in pcts %}
{{ name }} {{ nets }} {{ cell_name }}
{% endfor %}
{% for instance, top, bottom in biquad.capacitors() %}
{{ instance }} {{ top }} {{ bottom }} {{ mim }} w={{ side }} l={{ side }}
{% endfor %}
{% for instance, drain, gate, source, bulk, device in biquad.devices() %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
