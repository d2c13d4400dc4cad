injection: net charge left on VX per cycle by one share switch and its dummies
* Share switch XSH (nfet_g5v0d10v5) between plate A of C_PTAT and VX; C_X on E1.
* Precharge side: in pre (ticks 1-3) plate A to E1 and plate B to E2; in share
* (ticks 5-6) plate B to E1 and XSH on. 8 ticks of 1.25 us a cycle, 10 ns edges.
* Flags (0 or 1); a device whose flag is 0 stays in place, off, its gate at 0 V:
*   dummy_vx  half-width dummy on VX (d and s on VX), gate on the inverted share phase
*   dummy_a   half-width dummy on plate A, gate on the inverted share phase
*   pre_real  precharge side on nfet_g5v0d10v5 (width k_pre w_sh) instead of ideal switches
*   sh_ideal  XSH off and an ideal switch in its place (the bench's null check)
* Printed: v_X = V(VX) - V(E1) at the end of each cycle (in tick 8),
* q_net_fc_N = C_X (v_X(N) - v_X expected from (1) with v_X(N-1) measured),
* q_net_fc (mean of the 5 cycles) and settle_uv (V(A) - V(VX) 20 ns before the
* end of the first share phase). The runner (injection.py) rewrites the .lib,
* .temp and .param lines.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param dummy_vx=0 dummy_a=0 pre_real=0 sh_ideal=0 k_pre=1
.param vdd=1.8 e1_v=0.62 e2_v=0.56 cx=20p cptat=0.4p
.param w_sh=1 l_sh=0.5 w_dum={w_sh/2} w_pre={k_pre*w_sh}
.param tick=1.25u tedge=10n tcyc={8*tick}
.options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 gmin=1e-18

* reference node E1 (Q1's emitter) and E2, ideal
VE1 e1 0 {e1_v}
VE2 e2 0 {e2_v}
CX vx e1 {cx}
CP a b {cptat}

* phases: pre ticks 1-3, share ticks 5-6 (edges inside the ticks), shn inverted share
VPRE pre 0 PULSE(0 {vdd} 0 {tedge} {tedge} {3*tick-2*tedge} {tcyc})
VSH sh 0 PULSE(0 {vdd} {4*tick} {tedge} {tedge} {2*tick-2*tedge} {tcyc})
VSHN shn 0 PULSE({vdd} 0 {4*tick} {tedge} {tedge} {2*tick-2*tedge} {tcyc})

* gate of each device = its phase times its flag
EPI gpi 0 pre 0 {1-pre_real}
EPR gpr 0 pre 0 {pre_real}
EBI gbi 0 sh 0 {1-pre_real}
EBR gbr 0 sh 0 {pre_real}
ESG gsh 0 sh 0 {1-sh_ideal}
EIG gid 0 sh 0 {sh_ideal}
EDX gdx 0 shn 0 {dummy_vx}
EDA gda 0 shn 0 {dummy_a}

* precharge side, ideal (on above vdd/2) or thick oxide
.model swi sw vt={vdd/2} vh=0 ron=1k roff=1e14
SPA a e1 gpi 0 swi
SPB b e2 gpi 0 swi
SSB b e1 gbi 0 swi
XPA a gpr e1 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_pre} L={l_sh}
XPB b gpr e2 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_pre} L={l_sh}
XSB b gbr e1 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_pre} L={l_sh}

* share switch plate A to VX, its ideal stand-in, the dummies
XSH a gsh vx 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_sh} L={l_sh}
SSH a vx gid 0 swi
XDX vx gdx vx 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_dum} L={l_sh}
XDA a gda a 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_dum} L={l_sh}

.ic v(vx)={e1_v} v(a)={e1_v} v(b)={e2_v}

.control
set noaskquit
let ncyc = 5
tran 5n 50u 0 20n
let vxd = v(vx) - v(e1)
let dav = v(a) - v(vx)
let cx = 20e-12
let cp = 0.4e-12
let dv = v(e1)[0] - v(e2)[0]
let vprev = 0
let qsum = 0
let n = 1
dowhile n <= ncyc
  let tm = n*10e-6 - 0.6e-6
  meas tran vxn find vxd at=$&tm
  let vexp = (cx*vprev + cp*dv)/(cx + cp)
  let q = cx*(vxn - vexp)*1e15
  let vx_uv = vxn*1e6
  echo "v_x_uv_$&n = $&vx_uv"
  echo "q_net_fc_$&n = $&q"
  let qsum = qsum + q
  let vprev = vxn
  let n = n + 1
end
let qmean = qsum/ncyc
echo "q_net_fc = $&qmean"
meas tran dset find dav at=7.48u
let settle_uv = dset*1e6
echo "settle_uv = $&settle_uv"
.endc
.end
