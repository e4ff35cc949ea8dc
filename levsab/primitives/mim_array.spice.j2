* {{ cell }}: unit MIM array, one unit of {{ w }} um x {{ l }} um per instance
.subckt {{ cell }} {{ ports | join(" ") }}
{% for unit in devices %}
X{{ unit.instance }} {{ unit.top }} {{ unit.bottom }} {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
