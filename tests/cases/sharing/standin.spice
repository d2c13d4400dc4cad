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

* C_X: 200 kit units in 10 rows of 20, as sensor_caps draws them (the post script's model takes
* MIM units of one size only)
.subckt standin_cx_row VX E1
XU0 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU1 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU2 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU3 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU4 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU5 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU6 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU7 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU8 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU9 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU10 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU11 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU12 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU13 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU14 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU15 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU16 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU17 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU18 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XU19 VX E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
.ends standin_cx_row

* network: C_X 200 units, C_PTAT 4 units, C_vBE 1 unit; switches of 10 kOhm on above 0.9 V, 1e18 Ohm off, no charge
.subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB PRE_B SHP_B SHB_B SHP_BN SHB_BN
XCX0 VX E1 standin_cx_row
XCX1 VX E1 standin_cx_row
XCX2 VX E1 standin_cx_row
XCX3 VX E1 standin_cx_row
XCX4 VX E1 standin_cx_row
XCX5 VX E1 standin_cx_row
XCX6 VX E1 standin_cx_row
XCX7 VX E1 standin_cx_row
XCX8 VX E1 standin_cx_row
XCX9 VX E1 standin_cx_row
XCP1 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP2 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP3 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP4 AP BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCV AV BV sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
BS1 AP E1 I = (v(AP) - v(E1)) * (1e-4 / (1 + exp(-(v(PRE) - 0.9) / 0.02)) + 1e-18)
BS2 BP E2 I = (v(BP) - v(E2)) * (1e-4 / (1 + exp(-(v(PRE_B) - 0.9) / 0.02)) + 1e-18)
BS3 AV E1 I = (v(AV) - v(E1)) * (1e-4 / (1 + exp(-(v(PRE) - 0.9) / 0.02)) + 1e-18)
BS4 BV VSS I = (v(BV) - v(VSS)) * (1e-4 / (1 + exp(-(v(PRE_B) - 0.9) / 0.02)) + 1e-18)
BS5 VX AP I = (v(VX) - v(AP)) * (1e-4 / (1 + exp(-(v(SHP) - 0.9) / 0.02)) + 1e-18)
BS6 BP E1 I = (v(BP) - v(E1)) * (1e-4 / (1 + exp(-(v(SHP_B) - 0.9) / 0.02)) + 1e-18)
BS7 VX AV I = (v(VX) - v(AV)) * (1e-4 / (1 + exp(-(v(SHB) - 0.9) / 0.02)) + 1e-18)
BS8 BV E1 I = (v(BV) - v(E1)) * (1e-4 / (1 + exp(-(v(SHB_B) - 0.9) / 0.02)) + 1e-18)
BS9 VX E1 I = (v(VX) - v(E1)) * (1e-4 / (1 + exp(-(v(RST) - 0.9) / 0.02)) + 1e-18)

* hold the floating plates B near E1 at the operating point
RBP BP E1 1e15
RBV BV E1 1e15

* put the known charges on VX, each the area of its phase's pulse (3 and 2 ticks of 1.8 V)
BQA 0 VX I = {qa / (3 * 1.25u * 1.8)} * v(PRE)
BQB 0 VX I = {-qb / (2 * 1.25u * 1.8)} * v(SHB)
.ends sharing_network
