* Parser case, extracted style (as Magic writes sharing_network): lower-case plates, switches with
* their diffusions, wiring capacitors in three spellings and one continued line, MIM units with a
* dummy on E1, a wiring capacitor with both ends on one net. Expected (c_unit 100 fF):
*   VX-E1: 3 units + 0.6096 pF = 909.6 fF      AP-BP: 2 units + 11.8455 fF = 211.8455 fF
*   AV-BV: 1 unit + 2.9 fF = 102.9 fF          AP-E1: 33.8358 fF    PRE-SHP: 33.7731 fF
*   E2-SHB: 13.3049 fF                         BV-VSS: 8.04563 fF (through node 0)
* ptat_core below is not flattened: its pnp would be refused.
.subckt ptat_core VDD VSS E1 E2 PB
XU0 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends ptat_core

.subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB
X10 bp SHP E1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X77 ap PRE E1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X97 VX SHP ap VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw6 E1 VX 6.096e-13
Cw7 E1 ap 3.38358e-14
Cw12 E2 SHB 13.3049f
Cw19 PRE SHP 33.7731fF
Cw54 ap bp
+ 1.18455e-14
Cw57 av bv 2.9e-15
Cw60 bv 0 8.04563e-15
Cw61 ap ap 1e-15
X0 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 ap bp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 bp ap sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 E1 E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
.ends sharing_network
