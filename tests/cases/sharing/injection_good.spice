* Hand-checked netlist of the injection post script's good log (injection_good.txt), written as
* Magic writes an extracted cell: C_X 4 units, C_PTAT 4, C_vBE 1, one dummy on E1, wiring only
* between driven nets (so that it moves no designed voltage), switches that the model skips.
.subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB
X10 bp SHP E1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X77 ap PRE E1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X97 VX SHP ap VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw1 E1 PRE 3.20192e-15
Cw5 E1 VSS 1.9656e-13
Cw12 E2 SHB 1.33049e-14
X0 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 VX E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 ap bp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 ap bp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 ap bp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 ap bp sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X8 av bv sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X9 E1 E1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
.ends sharing_network
