* Parser case, schematic style (as sharebal writes it): sharing_network instantiates sensor_caps,
* which instantiates cap_array rows; switches as kit instances and as a wrapper subcircuit that
* is never instantiated. Expected (c_unit 100 fF): VX-E1 6 units (600 fF), AP-BP 3 units
* (300 fF), AV-BV 1 unit (100 fF), the dummy E1-E1 dropped; nodes VX E1 AP BP AV BV only.
.subckt cap_array_row A B
X0 A B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X1 A B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X2 A B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
.ends cap_array_row

.subckt sensor_caps VX E1 AP BP AV BV
XR0 VX E1 cap_array_row
XR1 E1 VX cap_array_row
XR2 AP BP cap_array_row
X9 AV BV sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD E1 E1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
.ends sensor_caps

.subckt nfet_g5v0d10v5_w0p42_l0p5_nf1 D G S B
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends nfet_g5v0d10v5_w0p42_l0p5_nf1

.subckt sharing_network VX E1 E2 VSS RST PRE SHP SHB
XC VX E1 AP BP AV BV sensor_caps
XS1 AP PRE E1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XS2 E2 PRE BP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XS5 VX SHP AP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XS9 VX RST E1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
.ends sharing_network
