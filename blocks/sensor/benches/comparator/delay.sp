* comparator: decision delay and supply current at a small input
* v_X = V(VX) - V(E1) alternates between +vin and -vin, one value a cycle (from tick 1), so that
* CMP changes at every decision. The comparator has its own supply (VDDC) for the current.
* Figures: delay_ns (LAT's rise to CMP crossing VDD/2, the slower of the last rising and falling
* edge), idd_ua (mean current of VDDC over the last two cycles), cmp_high_v and cmp_low_v (CMP at
* the decision edge, the start of tick 0).
.param vin=100u tick=1.25u tcyc=10u tedge=5n
.options reltol=1e-4 abstol=1e-12 vntol=1e-7 gmin=1e-15

* bias and reference node from the sensing core
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Xcore VDD 0 E1 E2 PB ptat_core
Xdut VDDC 0 VX E1 PB AZ AZB LAT CMP comparator
CCMP CMP 0 10f

* phases: AZ ticks 1-3, AZB its inverse, LAT ticks 7-0. Time 0 is the start of tick 1, so that
* the operating point is taken with the comparator autozeroed (AZ high).
VAZ AZ 0 PULSE({vdd} 0 {3*tick} {tedge} {tedge} {tcyc-3*tick-tedge} {tcyc})
VAZB AZB 0 PULSE(0 {vdd} {3*tick} {tedge} {tedge} {tcyc-3*tick-tedge} {tcyc})
VLAT LAT 0 PULSE(0 {vdd} {6*tick} {tedge} {tedge} {2*tick-tedge} {tcyc})

* input: -vin in even cycles, +vin in odd ones, each from its tick 1
VPAT pat 0 PULSE({-vin} {vin} {tcyc} {tedge} {tedge} {tcyc-tedge} {2*tcyc})
EVX VX E1 pat 0 1

.control
set num_threads=1
tran 2n 60u 0 10n
let half = v(VDD)[0] / 2
meas tran t_rise when v(CMP)=$&half rise=last
meas tran t_fall when v(CMP)=$&half fall=last
meas tran cmp_high_v find v(CMP) at=58.75u
meas tran cmp_low_v find v(CMP) at=48.75u
meas tran i_mean avg i(Vddc) from=40u to=60u
* the last decisions: LAT rose at 57.5 us (CMP rises) and at 47.5 us (CMP falls)
let delay_ns = max(t_rise - 57.5e-6, t_fall - 47.5e-6) * 1e9
let idd_ua = -i_mean * 1e6
print delay_ns idd_ua
.endc
.end
