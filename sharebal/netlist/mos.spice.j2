* {{ name }}: one {{ model }}, {{ nf }} finger(s) of w = {{ w_finger }} um, l = {{ l }} um.
* Fingers are written as m devices of the finger's width, as Magic extracts them: the kit's model
* bins and its width-dependent threshold shift take w as written, so a total width with nf would
* simulate another device (ngspice 45, tt: a pfet at VSG 1.1 V gave 0.567 uA as w=8 nf=8 and
* 0.772 uA as w=1 m=8).
.subckt {{ name }} D G S B
X1 D G S B {{ model }} w={{ w_finger }} l={{ l }} nf=1{% if nf > 1 %} m={{ nf }}{% endif %}

.ends {{ name }}
