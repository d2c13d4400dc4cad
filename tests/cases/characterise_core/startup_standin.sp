* own test case: a stand-in of ptat_core for the start-up bench whose emitter currents are known.
* Q1 (2 units on E1) from I1 = 100 nA (1 - exp(-t / 5 us)): within 5 % from 5 us x ln 20 = 14.98 us.
* Q2 (2 units on E2) from I2: 0 to 2 uA in 2 us, 2 uA until 20 us, down to 1 uA at 21 us: within
* 5 % of 1 uA from 20.95 us (it passes 0.95 uA on the way up at 0.95 us, and leaves the band again).
* Both at the end: 100 nA and 1 uA. One dummy pnp with all terminals on VSS. PB is left open.
.subckt ptat_core VDD VSS E1 E2 PB
I1 VDD E1 EXP(0 100n 0 5u 1 1)
I2 VDD E2 PWL(0 0 2u 2u 20u 2u 21u 1u)
X1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends ptat_core
