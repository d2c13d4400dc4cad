* {{ name }}: the sensing core of the sensor front end. The resistor-less reference and its
* 1:1:{{ k_out2 }} PMOS mirror ({{ bias }}) feed Q1 ({{ q1_units }} units, E1, about 100 nA) and
* Q2 ({{ q2_units }} units, E2, about 1 uA) of the common-centroid pnp array ({{ array }}),
* whose bases and collectors are on VSS. PB, the mirror's gate, biases other PMOS devices.
.subckt {{ name }} VDD VSS E1 E2 PB
Xbias VDD VSS E1 E2 PB {{ bias }}
Xarray E1 E2 VSS {{ array }}
.ends {{ name }}
