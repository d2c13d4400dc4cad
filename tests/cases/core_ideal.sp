* own test case: the core bench's figures on a stand-in of ptat_core whose emitter currents are
* known (ideal 100 nA and 1 uA sources, two pnp units each for Q1 and Q2, one shorted dummy)
.lib {lib} tt
.subckt core_ideal VDD VSS E1 E2
I1 VDD E1 100n
I2 VDD E2 1u
X1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
Vdd VDD 0 1.8
Xdut VDD 0 E1 E2 core_ideal
.control
op
let vbe1_v = v(E1)
let vbe2_v = v(E2)
print vbe1_v vbe2_v
show q : vbe ie
.endc
.end
