* {{ cell }}: LVS reads tap rings as wires
.subckt {{ cell }} {{ ports | join(" ") }}
{% for ring in rings %}
* {{ ring.kind }} ring on {{ ring.net }} around {{ "%g" | format(ring.x2 - ring.x1) }} x {{ "%g" | format(ring.y2 - ring.y1) }} um, {{ "%g" | format(ring.width) }} um wide
{% endfor %}
{% for probe in probes %}
X{{ probe.name }} {{ probe.nets | join(" ") }} {{ probe.ring.net }} {{ probe.device }} w={{ "%g" | format(probe.w) }} l={{ "%g" | format(probe.l) }}
{% endfor %}
.ends {{ cell }}
