* {{ name }}: resistor-less current reference with its 1:1:{{ k_out2 }} output mirror
* (sensor paper, Section III: long-channel PMOS devices in deep triode stand for the resistor).
* Beta multiplier: the mirror's diode group (IN = PB) over MN1, one branch; MR1..MR{{ n_r }}
* (pfet_01v8, gates on VSS, deep triode) from VDD to X, MP2 ({{ k }} units) and the NMOS
* diode MN2, the other. MN1 copies MN2, so both branches carry I, and
* I R(MR) = VSG(MP1) - VSG(MP2).
* Start-up: an inverter on N (MIP1..MIP{{ n_ip }} long PMOS pull-up, MIN an NMOS copy of MN2,
* {{ m_inv }} units, pull-down) drives MS, which pulls PB low while N is low (no current);
* in operation MIN sinks more than the pull-up gives, RI sits near VSS and MS is off.
* PB, the mirror's gate (the G trunk of the drawing), is a port so that other PMOS devices can
* take their bias from it. Only gates may load it, because any current drawn from PB moves I.
.subckt {{ name }} VDD VSS OUT1 OUT2 PB
Xmir VDD PB OUT1 OUT2 {{ mirror }}
{% macro dev(d) %}{{ d.model }} w={{ d.w }} l={{ d.l }} nf={{ d.nf }}{% if d.m > 1 %} m={{ d.m }}{% endif %}{% endmacro %}
XP2 N PB X VDD {{ dev(p2) }}
{% for i in range(n_r) %}
XR{{ i + 1 }} {{ "X" if i == n_r - 1 else "R%d" % (i + 1) }} VSS {{ "VDD" if i == 0 else "R%d" % i }} VDD {{ dev(r) }}
{% endfor %}
XN1 PB N VSS VSS {{ dev(n1) }}
XN2 N N VSS VSS {{ dev(n2) }}
{% for i in range(n_ip) %}
XIP{{ i + 1 }} {{ "RI" if i == n_ip - 1 else "I%d" % (i + 1) }} N {{ "VDD" if i == 0 else "I%d" % i }} VDD {{ dev(ip) }}
{% endfor %}
XIN RI N VSS VSS {{ dev(inv) }}
XS PB RI VSS VSS {{ dev(s) }}
.ends {{ name }}
