* own test case: a two-port subcircuit template with one parameter
.subckt {{ name }} A B
R1 A B {{ ohms }}
.ends
