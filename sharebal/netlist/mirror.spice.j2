* {{ name }}: ratioed PMOS mirror, one row of equal units (w = {{ w_unit }} um in {{ nf_unit }} finger(s) of
* {{ w_finger }} um, l = {{ l }} um; written as m units so that every unit is the same device and LVS merges
* them) in the pattern {{ pattern }}; the diode group drives every gate from {{ in_port }}, each output
* group drives its port, dummies (D) have all four terminals on VDD (LVS drops them as shorted);
* the n-well (body) is VDD
.subckt {{ name }} VDD {{ in_port }} {{ outputs | join(" ") }}
XI {{ in_port }} {{ in_port }} VDD VDD {{ model }} w={{ w_unit }} l={{ l }} nf={{ nf_unit }} m={{ n_in }}
{% for o in groups %}
XO{{ o.letter }} {{ o.port }} {{ in_port }} VDD VDD {{ model }} w={{ w_unit }} l={{ l }} nf={{ nf_unit }} m={{ o.units }}
{% endfor %}
{% if n_dummy %}
XDUM VDD VDD VDD VDD {{ model }} w={{ w_unit }} l={{ l }} nf={{ nf_unit }} m={{ n_dummy }}
{% endif %}
.ends {{ name }}
