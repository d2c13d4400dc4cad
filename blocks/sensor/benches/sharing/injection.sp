* Injection of the sharing network over one cycle
.param v0=1m sel_p=1 tie=1 hold_p=0 hold_b=0 ac_x=0 ac_e=0
.param tick=1.25u tcyc=10u tedge=5n t0=2.5u
.csparam t_before={t0} tick_s={tick}
* Set gmin to 1e-15 S, because the default 1e-12 S across each drain junction on VX discharges the
* floating VX by about 0.025 fC a cycle. At 1e-18 S one injection run of a sizing variant stopped
* on too small a time step (ss, 60 C).
.options reltol=1e-6 abstol=1e-13 vntol=1e-9 chgtol=1e-18 gmin=1e-15

* bias and reference node from the sensing core
Vdd VDD 0 {vdd}
Xcore VDD 0 E1 E2 PB ptat_core
Xdut VX E1 E2N 0 RST PRE SHP SHB sharing_network

* Tie the network's E2 port to E1 with tie=1, so that C_PTAT is precharged to zero. The source
* is in series with the core's E2, which keeps the core's own load on E2 when tie=0.
ETIE E2N E2 E1 E2 {tie}

* set v_X to v0 in the first microsecond (an ideal switch of the bench, open after that)
BV0 V0 0 V = v(E1) + {v0}
VINIT init 0 DC 1 PWL(0 1 1u 1 1.01u 0)
SINIT VX V0 init 0 sinit
.model sinit sw vt=0.5 vh=0 ron=1k roff=1e18

* inject a test current into VX or E1 for the capacitance step (zero in the transient)
IX 0 VX DC 0 AC {ac_x}
IE 0 E1 DC 0 AC {ac_e}

* Phases of one cycle from t0: PRE ticks 1-3, SHP or SHB ticks 5-6.
* The DC values hold the switches for the capacitance step, which runs no transient.
VRST RST 0 0
VPRE PRE 0 DC 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {3*tick-tedge} {tcyc})
VSHP SHP 0 DC {vdd*hold_p} PULSE(0 {vdd*sel_p} {t0+4*tick} {tedge} {tedge} {2*tick-tedge} {tcyc})
VSHB SHB 0 DC {vdd*hold_b} PULSE(0 {vdd*(1-sel_p)} {t0+4*tick} {tedge} {tedge} {2*tick-tedge} {tcyc})

.control
set num_threads=1

* keep the step's results in the const plot, which every analysis can read
setplot const
let omega = 2 * pi * 10e3
let z11 = 0
let z21 = 0
let z12 = 0
let z22 = 0
compose c_held values 0 0 0

* measure C_X alone, then with C_PTAT and with C_vBE shared
* Each capacitance is the VX-to-E1 part of the admittance matrix (VX and E1 in turn driven by a
* test current), so the core on E1 and the gates' overlap to ground drop out of it. On an extracted
* netlist it also takes in plate A's wiring to E1, which is no part of C_share V(pre) below.
* Use the default gmin here, because at 1e-15 S the extracted netlist's operating point fell back
* to a transient one, which holds no switch.
let hold = 0
dowhile const.hold < 3
  let hp = 1 * (const.hold eq 1)
  let hb = 1 * (const.hold eq 2)
  alterparam hold_p = $&hp
  alterparam hold_b = $&hb
  alterparam ac_x = 1
  alterparam ac_e = 0
  reset
  option gmin=1e-12
  ac lin 1 10k 10k
  let const.z11 = v(VX)
  let const.z21 = v(E1)
  alterparam ac_x = 0
  alterparam ac_e = 1
  reset
  option gmin=1e-12
  ac lin 1 10k 10k
  let const.z12 = v(VX)
  let const.z22 = v(E1)
  let y12 = -const.z12 / (const.z11 * const.z22 - const.z12 * const.z21)
  let const.c_held[const.hold] = -imag(y12) / const.omega
  let const.hold = const.hold + 1
end
alterparam hold_p = 0
alterparam hold_b = 0
alterparam ac_x = 0
alterparam ac_e = 0
setplot const
let cx = c_held[0]
let cp = c_held[1] - c_held[0]
let cv = c_held[2] - c_held[0]
let cx_pf = cx * 1e12
let cp_ff = cp * 1e15
let cv_ff = cv * 1e15
print cx_pf cp_ff cv_ff

* run one cycle for each phase and sign
* Each charge is q = (C_X + C_share) v_X(after) - C_X v_X(before) - C_share V(pre), with V(pre) the
* voltage that the precharge puts across the shared capacitor (E1 - E2 for C_PTAT, E1 - VSS for
* C_vBE), read as PRE falls. The shp_ cases tie E2 to E1, so V(pre) is zero there. The _e2 cases
* share C_PTAT charged to the core's own E1 - E2.
compose sels values 1 1 0 0 1 1
compose ties values 1 1 0 0 0 0
compose ups values 1 0 1 0 1 0
let k = 0
let t_pre = t_before + 3 * tick_s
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
  let t_stop = const.t_after + 0.1u
  tran 2n $&t_stop 0 10n
  let const.t_last = vecmax(time)
  linearize v(VX) v(E1) v(E2N)
  let vx = v(VX) - v(E1)
  let vshare = v(E1) - const.sel * v(E2N)
  let ia = floor(const.t_after / 2n + 0.5)

  * print no number for a transient that stopped before the cycle's end
  if const.t_last > const.t_after
    let vb = vx[floor(const.t_before / 2n + 0.5)]
    let va = vx[ia]
    let vp = vshare[floor(const.t_pre / 2n + 0.5)]
    let csh = const.sel * const.cp + (1 - const.sel) * const.cv
    let q_{$case}_fc = ((const.cx + csh) * va - const.cx * vb - csh * vp) * 1e15
    print q_{$case}_fc
  else
    echo "q_{$case}_fc = none (the transient stopped before the cycle's end)"
  end
  let const.k = const.k + 1
end
.endc
.end
