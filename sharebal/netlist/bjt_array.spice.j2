* {{ name }}: pnp array in common centroid; every base and collector on VSS,
* each group's emitters on its port, dummies (D) with all three terminals on VSS
.subckt {{ name }} {{ ports | join(" ") }} VSS
{% for u in units %}
X{{ u.name }} VSS VSS {{ u.emitter }} {{ model }}
{% endfor %}
.ends {{ name }}
