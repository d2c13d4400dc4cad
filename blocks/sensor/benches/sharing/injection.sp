* Injection of the sharing network over one cycle
.param v0=1m sel_p=1 tie=1 ac_u=0
.param tick=1.25u tcyc=10u tedge=5n t0=2.5u tfall_a=2n tfall_b=5n delay_b=20n
.param unit_w=6.92 unit_l=6.92
.csparam t_before={t0} tick_s={tick} unit_w_um={unit_w} unit_l_um={unit_l}
* Set gmin to 1e-15 S, because the default 1e-12 S across each drain junction on VX discharges the
* floating VX by about 0.025 fC a cycle. At 1e-18 S one injection run of a sizing variant stopped
* on too small a time step (ss, 60 C).
* Hold the charge tolerance at 1e-16 C (not 1e-18), because at the corners of the phases' edges the
* transient stopped on too small a time step at a pnp's inner collector node (extracted, ss, 0 C and
* ff, 60 C). With 1e-18 C and the trapezoidal rule damped (xmu 0.45) every point ran too, and the two
* settings agree within 0.01 count of the line at all 18 points.
.options reltol=1e-6 abstol=1e-13 vntol=1e-9 chgtol=1e-16 gmin=1e-15

* bias and reference node from the sensing core
Vdd VDD 0 {vdd}
Xcore VDD 0 E1 E2 PB ptat_core
Xdut VX E1 E2N 0 RST PRE SHP SHB PRE_B SHP_B SHB_B SHP_BN SHB_BN sharing_network

* Tie the network's E2 port to E1 with tie=1, so that C_PTAT is precharged to zero. The source
* is in series with the core's E2, which keeps the core's own load on E2 when tie=0.
ETIE E2N E2 E1 E2 {tie}

* set v_X to v0 in the first microsecond (an ideal switch of the bench, open after that)
BV0 V0 0 V = v(E1) + {v0}
VINIT init 0 DC 1 PWL(0 1 1u 1 1.01u 0)
SINIT VX V0 init 0 sinit
.model sinit sw vt=0.5 vh=0 ron=1k roff=1e18

* one lone kit MIM unit of the array's size, driven by its own source: the post script's model
* takes each MIM unit of the netlist at this capacitance (0 V across it in the transient)
VU CU 0 DC 0 AC {ac_u}
XU CU 0 sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_l}

* Phases of one cycle from t0: PRE ticks 1-3, SHP or SHB ticks 5-6, read two ticks later. Every
* phase rises over tedge. The plate-A phases (PRE, SHP, SHB) fall over tfall_a, and the plate-B
* phases (PRE_B, SHP_B, SHB_B) and their inverses delay_b later over tfall_b, so that every plate B
* opens after its plate A.
VRST RST 0 0
VPRE PRE 0 PULSE(0 {vdd} {t0} {tedge} {tfall_a} {3*tick-tedge} {tcyc})
VPRE_B PRE_B 0 PULSE(0 {vdd} {t0} {tedge} {tfall_b} {3*tick-tedge+delay_b} {tcyc})
VSHP SHP 0 PULSE(0 {vdd*sel_p} {t0+4*tick} {tedge} {tfall_a} {2*tick-tedge} {tcyc})
VSHP_B SHP_B 0 PULSE(0 {vdd*sel_p} {t0+4*tick} {tedge} {tfall_b} {2*tick-tedge+delay_b} {tcyc})
VSHP_BN SHP_BN 0 PULSE({vdd} {vdd-vdd*sel_p} {t0+4*tick} {tedge} {tfall_b} {2*tick-tedge+delay_b} {tcyc})
VSHB SHB 0 PULSE(0 {vdd*(1-sel_p)} {t0+4*tick} {tedge} {tfall_a} {2*tick-tedge} {tcyc})
VSHB_B SHB_B 0 PULSE(0 {vdd*(1-sel_p)} {t0+4*tick} {tedge} {tfall_b} {2*tick-tedge+delay_b} {tcyc})
VSHB_BN SHB_BN 0 PULSE({vdd} {vdd*sel_p} {t0+4*tick} {tedge} {tfall_b} {2*tick-tedge+delay_b} {tcyc})

.control
set num_threads=1
* print 12 digits, so that a voltage near 0.6 V keeps picovolts (20 pF x 1 pV = 2e-5 fC)
set numdgt=12

* measure the lone unit: C = -Im(i(VU)) / omega with 1 V of AC on it
* Use the default gmin here, because at 1e-15 S the extracted netlist's operating point fell back
* to a transient one.
setplot const
let omega = 2 * pi * 10e3
let c_unit_ff = 0
alterparam ac_u = 1
reset
option gmin=1e-12
ac lin 1 10k 10k
let const.c_unit_ff = -imag(i(VU)) / const.omega * 1e15
setplot const
print unit_w_um unit_l_um c_unit_ff
alterparam ac_u = 0

* run one cycle for each phase and sign
* Print the voltages that the post script's charge model needs, each as <net>_<moment>_<case>_v:
* b before PRE (vx, e1, e2n, ap, bp, av, bv), pre just before PRE falls (e1, e2n), sh just
* before the share falls (e1, e2n), a at the end (vx, e1, e2n and the plates). e2n is the network's own E2 port,
* tied to E1 in the shp_p and shp_n cases.
compose sels values 1 1 0 0 1 1
compose ties values 1 1 0 0 0 0
compose ups values 1 0 1 0 1 0
let k = 0
let t_pre = t_before + 3 * tick_s
let t_sh = t_before + 6 * tick_s
let t_after = t_before + 8 * tick_s
let t_last = 0
foreach case shp_p shp_n shb_p shb_n shp_p_e2 shp_n_e2
  let v0 = 1e-3 * (2 * const.ups[const.k] - 1)
  let sel = const.sels[const.k]
  let tied = const.ties[const.k]
  alterparam v0 = $&v0
  alterparam sel_p = $&sel
  alterparam tie = $&tied
  reset
  option gmin=1e-15
  let t_stop = const.t_after + 0.1u
  * Limit the step to 1 ns, because with 10 ns the transient stopped on too small a time step at the
  * end of the plate-A phases' 2 ns fall (schematic, tt, 60 C). Gear integration with 10 ns stopped
  * at two other points (schematic, ss, 60 C; extracted, ff, 27 C). Where both ran, they agree
  * within 0.005 count of the line.
  tran 2n $&t_stop 0 1n
  let const.t_last = vecmax(time)

  * print no number for a transient that stopped before the cycle's end
  if const.t_last > const.t_after
    linearize v(VX) v(E1) v(E2N) v(xdut.ap) v(xdut.bp) v(xdut.av) v(xdut.bv)
    let ib = floor(const.t_before / 2n + 0.5)
    let ip = floor(const.t_pre / 2n + 0.5)
    let is = floor(const.t_sh / 2n + 0.5)
    let ia = floor(const.t_after / 2n + 0.5)
    let vx_b_{$case}_v = v(VX)[ib]
    let e1_b_{$case}_v = v(E1)[ib]
    let e2n_b_{$case}_v = v(E2N)[ib]
    let ap_b_{$case}_v = v(xdut.ap)[ib]
    let bp_b_{$case}_v = v(xdut.bp)[ib]
    let av_b_{$case}_v = v(xdut.av)[ib]
    let bv_b_{$case}_v = v(xdut.bv)[ib]
    let e1_pre_{$case}_v = v(E1)[ip]
    let e2n_pre_{$case}_v = v(E2N)[ip]
    let e1_sh_{$case}_v = v(E1)[is]
    let e2n_sh_{$case}_v = v(E2N)[is]
    let vx_a_{$case}_v = v(VX)[ia]
    let e1_a_{$case}_v = v(E1)[ia]
    let e2n_a_{$case}_v = v(E2N)[ia]
    let ap_a_{$case}_v = v(xdut.ap)[ia]
    let bp_a_{$case}_v = v(xdut.bp)[ia]
    let av_a_{$case}_v = v(xdut.av)[ia]
    let bv_a_{$case}_v = v(xdut.bv)[ia]
    print vx_b_{$case}_v e1_b_{$case}_v e2n_b_{$case}_v ap_b_{$case}_v bp_b_{$case}_v av_b_{$case}_v bv_b_{$case}_v
    print e1_pre_{$case}_v e2n_pre_{$case}_v e1_sh_{$case}_v e2n_sh_{$case}_v
    print vx_a_{$case}_v e1_a_{$case}_v e2n_a_{$case}_v ap_a_{$case}_v bp_a_{$case}_v av_a_{$case}_v bv_a_{$case}_v
  else
    echo "vx_a_{$case}_v = none (the transient stopped before the cycle's end)"
  end
  let const.k = const.k + 1
end
.endc
.end
