* Stand-in sharing network with ideal switches and known charges
.lib {lib} tt

* Charges put on VX over a cycle: qa during PRE (every cycle) and -qb during SHB (SHB cycles).
* E2's source resistance r_e2 of 1.25 MOhm gives E2 a time constant of 1 us with C2 and C_PTAT.
.param qa=0.05f qb=0.12f r_e2=1.25Meg

* core: E1 at 0.60 V through 1 kOhm, E2 at 0.66 V through r_e2
.subckt ptat_core VDD VSS E1 E2 PB
V1 N1 VSS 0.60
R1 N1 E1 1k
C1 E1 VSS 0.2p
V2 N2 VSS 0.66
R2 N2 E2 {r_e2}
C2 E2 VSS 0.4p
RPB PB VSS 1Meg
.ends ptat_core

* network: C_X one 100 um MIM, C_PTAT 4 units, C_vBE 1 unit; switches of 10 kOhm on above 0.9 V, 1e18 Ohm off, no charge
.subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB
XCX VX E1 sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCP1 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP2 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP3 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP4 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCV AV BV sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
BS1 AP E1 I = (v(AP) - v(E1)) * (1e-4 / (1 + exp(-(v(PRE) - 0.9) / 0.02)) + 1e-18)
BS2 BP E2 I = (v(BP) - v(E2)) * (1e-4 / (1 + exp(-(v(PRE) - 0.9) / 0.02)) + 1e-18)
BS3 AV E1 I = (v(AV) - v(E1)) * (1e-4 / (1 + exp(-(v(PRE) - 0.9) / 0.02)) + 1e-18)
BS4 BV VSS I = (v(BV) - v(VSS)) * (1e-4 / (1 + exp(-(v(PRE) - 0.9) / 0.02)) + 1e-18)
BS5 VX AP I = (v(VX) - v(AP)) * (1e-4 / (1 + exp(-(v(SHP) - 0.9) / 0.02)) + 1e-18)
BS6 BP E1 I = (v(BP) - v(E1)) * (1e-4 / (1 + exp(-(v(SHP) - 0.9) / 0.02)) + 1e-18)
BS7 VX AV I = (v(VX) - v(AV)) * (1e-4 / (1 + exp(-(v(SHB) - 0.9) / 0.02)) + 1e-18)
BS8 BV E1 I = (v(BV) - v(E1)) * (1e-4 / (1 + exp(-(v(SHB) - 0.9) / 0.02)) + 1e-18)
BS9 VX E1 I = (v(VX) - v(E1)) * (1e-4 / (1 + exp(-(v(RST) - 0.9) / 0.02)) + 1e-18)

* hold the floating plates B near E1 at the operating point
RBP BP E1 1e15
RBV BV E1 1e15

* put the known charges on VX, each the area of its phase's pulse (3 and 2 ticks of 1.8 V)
BQA 0 VX I = {qa / (3 * 1.25u * 1.8)} * v(PRE)
BQB 0 VX I = {-qb / (2 * 1.25u * 1.8)} * v(SHB)
.ends sharing_network
