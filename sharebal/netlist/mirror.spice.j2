* {{ name }}: ratioed PMOS mirror, one row of equal units (each {{ nf_unit }} finger(s) of w = {{ w_finger }} um,
* l = {{ l }} um) in the pattern {{ pattern }}; every finger is written as one device of the finger's width
* (m = units x fingers), as Magic extracts it and as the kit's model bins take it; LVS merges them.
* The diode group drives every gate from {{ in_port }}, each output group drives its port, dummies (D)
* have all four terminals on VDD (LVS drops them as shorted); the n-well (body) is VDD
.subckt {{ name }} VDD {{ in_port }} {{ outputs | join(" ") }}
XI {{ in_port }} {{ in_port }} VDD VDD {{ model }} w={{ w_finger }} l={{ l }} nf=1 m={{ n_in * nf_unit }}
{% for o in groups %}
XO{{ o.letter }} {{ o.port }} {{ in_port }} VDD VDD {{ model }} w={{ w_finger }} l={{ l }} nf=1 m={{ o.units * nf_unit }}
{% endfor %}
{% if n_dummy %}
XDUM VDD VDD VDD VDD {{ model }} w={{ w_finger }} l={{ l }} nf=1 m={{ n_dummy * nf_unit }}
{% endif %}
.ends {{ name }}
