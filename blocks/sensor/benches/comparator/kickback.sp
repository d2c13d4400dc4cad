* comparator: charge put on a floating VX per cycle, per decision and by the input's leak
* VX floats on C_X (20 pF of cap_mim_m3_1 on E1) beside an open share switch (nfet_g5v0d10v5)
* and C_PTAT, as between two shares of the front end. Four runs start v_X = V(VX) - V(E1) at
* +2, +1, -1 and -2 mV (decisions 1, 1, 0, 0) and give the charge per cycle q = C_X dv_X over
* cycles 2 to 5. With q = q0 - c_in v_X + q_kick sign(v_X), the leak c_in comes from the runs of
* one decision and q_kick from the runs at +1 and -1 mV.
* Figures: q0_fc, c_in_ff, q_kick_fc, q_kick_abs_fc (per decision, fC).
.param v0=2m tick=1.25u tcyc=10u tedge=5n
.options reltol=1e-6 abstol=1e-13 vntol=1e-9 chgtol=1e-18

* bias and reference node from the sensing core
Vdd VDD 0 {vdd}
Xcore VDD 0 E1 E2 PB ptat_core
Xdut VDD 0 VX E1 PB AZ AZB LAT CMP comparator
CCMP CMP 0 10f

* the comparator's source: C_X on E1, an open share switch to C_PTAT
XCX VX E1 sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XSH VX 0 PA 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XCP PA E2 sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* set v_X to v0 in the first microsecond (an ideal switch of the bench, open after that)
BV0 V0 0 V = v(E1) + {v0}
VINIT init 0 PWL(0 1 1u 1 1.01u 0)
SINIT VX V0 init 0 sinit
.model sinit sw vt=0.5 vh=0 ron=1k roff=1e18

* phases: AZ ticks 1-3, AZB its inverse, LAT ticks 7-0. Time 0 is the start of tick 1, so that
* the operating point is taken with the comparator autozeroed (AZ high).
VAZ AZ 0 PULSE({vdd} 0 {3*tick} {tedge} {tedge} {tcyc-3*tick-tedge} {tcyc})
VAZB AZB 0 PULSE(0 {vdd} {3*tick} {tedge} {tedge} {tcyc-3*tick-tedge} {tcyc})
VLAT LAT 0 PULSE(0 {vdd} {6*tick} {tedge} {tedge} {2*tick-tedge} {tcyc})

.control
set num_threads=1
save v(VX) v(E1)

* v_X from 2m: mean charge per cycle over cycles 2 to 5
alterparam v0 = 2m
reset
tran 2n 60u 0 10n
linearize v(VX) v(E1)
let cx = @c.xcx.c1[capacitance]
let vx = v(VX) - v(E1)
let value = cx * (vx[25250] - vx[10250]) / 3
set q_p2 = $&value

* v_X from 1m: mean charge per cycle over cycles 2 to 5
alterparam v0 = 1m
reset
tran 2n 60u 0 10n
linearize v(VX) v(E1)
let cx = @c.xcx.c1[capacitance]
let vx = v(VX) - v(E1)
let value = cx * (vx[25250] - vx[10250]) / 3
set q_p1 = $&value

* v_X from -1m: mean charge per cycle over cycles 2 to 5
alterparam v0 = -1m
reset
tran 2n 60u 0 10n
linearize v(VX) v(E1)
let cx = @c.xcx.c1[capacitance]
let vx = v(VX) - v(E1)
let value = cx * (vx[25250] - vx[10250]) / 3
set q_m1 = $&value

* v_X from -2m: mean charge per cycle over cycles 2 to 5
alterparam v0 = -2m
reset
tran 2n 60u 0 10n
linearize v(VX) v(E1)
let cx = @c.xcx.c1[capacitance]
let vx = v(VX) - v(E1)
let value = cx * (vx[25250] - vx[10250]) / 3
set q_m2 = $&value

* split the charge into its constant, leak and decision parts
let c_in = -($q_p2 - $q_p1 + $q_m1 - $q_m2) / 2e-3
let q_kick = ($q_p1 - $q_m1 + c_in * 2e-3) / 2
let q0 = ($q_p1 + $q_m1) / 2
let q0_fc = q0 * 1e15
let c_in_ff = c_in * 1e15
let q_kick_fc = q_kick * 1e15
let q_kick_abs_fc = abs(q_kick_fc)
print q0_fc c_in_ff q_kick_fc q_kick_abs_fc
.endc
.end
