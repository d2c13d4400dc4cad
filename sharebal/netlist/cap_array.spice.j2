* {{ name }}: unit-capacitor array of {{ units|length }} {{ model }} W={{ w }} L={{ l }}, top plate first
{% for row in rows %}
*   {{ row }}
{% endfor %}
.subckt {{ name }} {{ ports|join(' ') }}
{% for u in units %}
X{{ u.name }} {{ u.a }} {{ u.b }} {{ model }} W={{ w }} L={{ l }}
{% endfor %}
.ends {{ name }}
