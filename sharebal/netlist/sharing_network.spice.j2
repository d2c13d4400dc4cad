* {{ name }}: the front end's capacitor array and its thick-oxide switches.
* Precharge (PRE, then PRE_B): AP and AV to E1, BP to E2, BV to VSS. Share (SHP or SHB, then
* SHP_B or SHB_B): the plate A to VX, the plate B to E1. Reset (RST): VX to E1. The dummies on the
* plates B take the inverted plate-B share phases (SHP_BN, SHB_BN).
.subckt {{ name }} {{ ports|join(' ') }}
XC VX E1 AP BP AV BV {{ caps }}
{% for d in devices %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} VSS {{ d.model }} w={{ d.w }} l={{ d.l }} nf=1{% if d.nf > 1 %} m={{ d.nf }}{% endif %}

{% endfor %}
.ends {{ name }}
