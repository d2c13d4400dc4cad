* Capacitor ratio of the unit-capacitor arrays

* drive group X of sensor_caps on E1 (ports VX E1 AP BP AV BV)
Xsc_x sc_x_vx sc_x_e1 sc_x_ap sc_x_bp sc_x_av sc_x_bv sensor_caps
Vsc_x_vx sc_x_vx 0 0
Vsc_x_e1 sc_x_e1 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)
Vsc_x_ap sc_x_ap 0 0
Vsc_x_bp sc_x_bp 0 0
Vsc_x_av sc_x_av 0 0
Vsc_x_bv sc_x_bv 0 0

* drive group P of sensor_caps on BP
Xsc_p sc_p_vx sc_p_e1 sc_p_ap sc_p_bp sc_p_av sc_p_bv sensor_caps
Vsc_p_vx sc_p_vx 0 0
Vsc_p_e1 sc_p_e1 0 0
Vsc_p_ap sc_p_ap 0 0
Vsc_p_bp sc_p_bp 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)
Vsc_p_av sc_p_av 0 0
Vsc_p_bv sc_p_bv 0 0

* drive group V of sensor_caps on BV
Xsc_v sc_v_vx sc_v_e1 sc_v_ap sc_v_bp sc_v_av sc_v_bv sensor_caps
Vsc_v_vx sc_v_vx 0 0
Vsc_v_e1 sc_v_e1 0 0
Vsc_v_ap sc_v_ap 0 0
Vsc_v_bp sc_v_bp 0 0
Vsc_v_av sc_v_av 0 0
Vsc_v_bv sc_v_bv 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)

* drive group X of cap_array on BX (ports AX BX A1 B1 A2 B2)
Xca_x ca_x_ax ca_x_bx ca_x_a1 ca_x_b1 ca_x_a2 ca_x_b2 cap_array
Vca_x_ax ca_x_ax 0 0
Vca_x_bx ca_x_bx 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)
Vca_x_a1 ca_x_a1 0 0
Vca_x_b1 ca_x_b1 0 0
Vca_x_a2 ca_x_a2 0 0
Vca_x_b2 ca_x_b2 0 0

* drive group 1 of cap_array on B1
Xca_1 ca_1_ax ca_1_bx ca_1_a1 ca_1_b1 ca_1_a2 ca_1_b2 cap_array
Vca_1_ax ca_1_ax 0 0
Vca_1_bx ca_1_bx 0 0
Vca_1_a1 ca_1_a1 0 0
Vca_1_b1 ca_1_b1 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)
Vca_1_a2 ca_1_a2 0 0
Vca_1_b2 ca_1_b2 0 0

* drive group 2 of cap_array on B2
Xca_2 ca_2_ax ca_2_bx ca_2_a1 ca_2_b1 ca_2_a2 ca_2_b2 cap_array
Vca_2_ax ca_2_ax 0 0
Vca_2_bx ca_2_bx 0 0
Vca_2_a1 ca_2_a1 0 0
Vca_2_b1 ca_2_b1 0 0
Vca_2_a2 ca_2_a2 0 0
Vca_2_b2 ca_2_b2 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)

* drive one unit of the kit on its bottom plate
Xunit unit_a unit_b sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Vunit_a unit_a 0 0
Vunit_b unit_b 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)

* drive one unit as the arrays draw it (cell cap_unit) on its bottom plate
Xdrawn drawn_a drawn_b cap_unit
Vdrawn_a drawn_a 0 0
Vdrawn_b drawn_b 0 dc 0 ac 1 pwl(0 0 2n 0 3n 1)

.control
set num_threads=1

* leave the initial transient solution out of the log
option noinit

* save the top-plate currents only
save vsc_x_vx#branch vsc_x_ap#branch vsc_x_av#branch
save vsc_p_vx#branch vsc_p_ap#branch vsc_p_av#branch
save vsc_v_vx#branch vsc_v_ap#branch vsc_v_av#branch
save vca_x_ax#branch vca_x_a1#branch vca_x_a2#branch
save vca_1_ax#branch vca_1_a1#branch vca_1_a2#branch
save vca_2_ax#branch vca_2_a1#branch vca_2_a2#branch
save vunit_a#branch vdrawn_a#branch

* measure the group capacitances at 1 MHz
ac lin 1 1e6 1e6
let omega = 2 * pi * real(frequency)
let c_unit_ff = 1e15 * imag(i(vunit_a)) / omega
let c_drawn_ff = 1e15 * imag(i(vdrawn_a)) / omega
let c_sc_x_ff = 1e15 * imag(i(vsc_x_vx)) / omega
let c_sc_p_ff = 1e15 * imag(i(vsc_p_ap)) / omega
let c_sc_v_ff = 1e15 * imag(i(vsc_v_av)) / omega
let c_ca_x_ff = 1e15 * imag(i(vca_x_ax)) / omega
let c_ca_1_ff = 1e15 * imag(i(vca_1_a1)) / omega
let c_ca_2_ff = 1e15 * imag(i(vca_2_a2)) / omega
print c_unit_ff c_drawn_ff c_sc_x_ff c_sc_p_ff c_sc_v_ff c_ca_x_ff c_ca_1_ff c_ca_2_ff

* measure the coupling into the other top plates
let k_sc_x_p_ff = 1e15 * imag(i(vsc_x_ap)) / omega
let k_sc_x_v_ff = 1e15 * imag(i(vsc_x_av)) / omega
let k_sc_p_x_ff = 1e15 * imag(i(vsc_p_vx)) / omega
let k_sc_p_v_ff = 1e15 * imag(i(vsc_p_av)) / omega
let k_sc_v_x_ff = 1e15 * imag(i(vsc_v_vx)) / omega
let k_sc_v_p_ff = 1e15 * imag(i(vsc_v_ap)) / omega
let k_ca_x_1_ff = 1e15 * imag(i(vca_x_a1)) / omega
let k_ca_x_2_ff = 1e15 * imag(i(vca_x_a2)) / omega
let k_ca_1_x_ff = 1e15 * imag(i(vca_1_ax)) / omega
let k_ca_1_2_ff = 1e15 * imag(i(vca_1_a2)) / omega
let k_ca_2_x_ff = 1e15 * imag(i(vca_2_ax)) / omega
let k_ca_2_1_ff = 1e15 * imag(i(vca_2_a1)) / omega
print k_sc_x_p_ff k_sc_x_v_ff k_sc_p_x_ff k_sc_p_v_ff k_sc_v_x_ff k_sc_v_p_ff
print k_ca_x_1_ff k_ca_x_2_ff k_ca_1_x_ff k_ca_1_2_ff k_ca_2_x_ff k_ca_2_1_ff

* measure the charge of the 1 V step
* Name the measures q_, not cq_, because meas prints its result with from= and to= after it, which
* the post script would take for a garbled cq_ figure.
tran 10p 10n 0 10p
meas tran q_unit integ i(vunit_a) from=0 to=10n
meas tran q_drawn integ i(vdrawn_a) from=0 to=10n
meas tran q_sc_x integ i(vsc_x_vx) from=0 to=10n
meas tran q_sc_p integ i(vsc_p_ap) from=0 to=10n
meas tran q_sc_v integ i(vsc_v_av) from=0 to=10n
meas tran q_ca_x integ i(vca_x_ax) from=0 to=10n
meas tran q_ca_1 integ i(vca_1_a1) from=0 to=10n
meas tran q_ca_2 integ i(vca_2_a2) from=0 to=10n
let cq_unit_ff = 1e15 * q_unit
let cq_drawn_ff = 1e15 * q_drawn
let cq_sc_x_ff = 1e15 * q_sc_x
let cq_sc_p_ff = 1e15 * q_sc_p
let cq_sc_v_ff = 1e15 * q_sc_v
let cq_ca_x_ff = 1e15 * q_ca_x
let cq_ca_1_ff = 1e15 * q_ca_1
let cq_ca_2_ff = 1e15 * q_ca_2
print cq_unit_ff cq_drawn_ff cq_sc_x_ff cq_sc_p_ff cq_sc_v_ff cq_ca_x_ff cq_ca_1_ff cq_ca_2_ff

* print the unit counts of the groups
echo "n_sc_x = 200"
echo "n_sc_p = 4"
echo "n_sc_v = 1"
echo "n_ca_x = 18"
echo "n_ca_1 = 4"
echo "n_ca_2 = 1"
.endc
.end
