* Settling of the sharing network against four times longer phases
.param v0=0 sel_p=1 stretch=1
.param tick=1.25u tcyc=10u tedge=5n t0=2.5u tfall_a=2n tfall_b=5n delay_b=20n
.csparam t_before={t0} tick_s={tick}
.param t_pre={3*stretch*tick} t_share={t0+(3*stretch+1)*tick}
* Set gmin to 1e-15 S, because the default 1e-12 S across each drain junction on VX discharges the
* floating VX by about 0.025 fC a cycle. At 1e-18 S one injection run of a sizing variant stopped
* on too small a time step (ss, 60 C).
.options reltol=1e-6 abstol=1e-13 vntol=1e-9 chgtol=1e-18 gmin=1e-15

* bias and reference node from the sensing core
Vdd VDD 0 {vdd}
Xcore VDD 0 E1 E2 PB ptat_core
Xdut VX E1 E2 0 RST PRE SHP SHB PRE_B SHP_B SHB_B SHP_BN SHB_BN sharing_network

* set v_X to v0 in the first microsecond (an ideal switch of the bench, open after that)
BV0 V0 0 V = v(E1) + {v0}
VINIT init 0 PWL(0 1 1u 1 1.01u 0)
SINIT VX V0 init 0 sinit
.model sinit sw vt=0.5 vh=0 ron=1k roff=1e18

* Phases of one cycle from t0: PRE, a dead tick, SHP or SHB, two ticks to the end of the cycle.
* PRE and the share last 3 and 2 ticks, times stretch. The plate-A phases fall over tfall_a, and
* the plate-B phases delay_b later over tfall_b, as at the network's ports.
VRST RST 0 0
VPRE PRE 0 PULSE(0 {vdd} {t0} {tedge} {tfall_a} {t_pre-tedge} {100*tcyc})
VPRE_B PRE_B 0 PULSE(0 {vdd} {t0} {tedge} {tfall_b} {t_pre-tedge+delay_b} {100*tcyc})
VSHP SHP 0 PULSE(0 {vdd*sel_p} {t_share} {tedge} {tfall_a} {2*stretch*tick-tedge} {100*tcyc})
VSHP_B SHP_B 0 PULSE(0 {vdd*sel_p} {t_share} {tedge} {tfall_b} {2*stretch*tick-tedge+delay_b} {100*tcyc})
VSHP_BN SHP_BN 0 PULSE({vdd} {vdd-vdd*sel_p} {t_share} {tedge} {tfall_b} {2*stretch*tick-tedge+delay_b} {100*tcyc})
VSHB SHB 0 PULSE(0 {vdd*(1-sel_p)} {t_share} {tedge} {tfall_a} {2*stretch*tick-tedge} {100*tcyc})
VSHB_B SHB_B 0 PULSE(0 {vdd*(1-sel_p)} {t_share} {tedge} {tfall_b} {2*stretch*tick-tedge+delay_b} {100*tcyc})
VSHB_BN SHB_BN 0 PULSE({vdd} {vdd*sel_p} {t_share} {tedge} {tfall_b} {2*stretch*tick-tedge+delay_b} {100*tcyc})

.control
set num_threads=1

* keep the case settings in the const plot, which every analysis can read
setplot const
compose sels values 1 1 0 0
compose stretches values 1 4 1 4
let k = 0
let t_after = 0
let t_last = 0

* run one cycle of each phase at the normal length and four times longer
* v_X is read before PRE and at the end of the cycle, two ticks after the share.
foreach case shp_normal shp_long shb_normal shb_long
  let sel = const.sels[const.k]
  let s = const.stretches[const.k]
  let const.t_after = const.t_before + (5 * s + 3) * const.tick_s
  let t_stop = const.t_after + 0.1u
  alterparam sel_p = $&sel
  alterparam stretch = $&s
  reset
  tran 2n $&t_stop 0 10n
  let const.t_last = vecmax(time)
  linearize v(VX) v(E1)
  let vx = v(VX) - v(E1)
  let ia = floor(const.t_after / 2n + 0.5)

  * print no number for a transient that stopped before the cycle's end
  if const.t_last > const.t_after
    let v0_{$case}_uv = vx[floor(const.t_before / 2n + 0.5)] * 1e6
    let v_{$case}_uv = vx[ia] * 1e6
    print v0_{$case}_uv v_{$case}_uv
  else
    echo "v_{$case}_uv = none (the transient stopped before the cycle's end)"
  end
  let const.k = const.k + 1
end
.endc
.end
