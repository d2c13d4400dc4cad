ron: on-resistance and gate charge of the thick-oxide switch at 0.62 V
* nfet_g5v0d10v5, L = 0.5 um, gate at 1.8 V, source at 0.62 V (E1), drain 1 mV
* above, body on 0 V. Printed: r_on_kohm_wN (1 mV / drain current) for W = 0.42,
* 1 and 2 um; tau_ns_w1 (r_on times the 0.4 pF in series with 20 pF);
* dqg_fc_w1, the gate charge of the 1 um switch at 1.8 V less that at 0 V
* (drain and source at 0.62 V). The runner (run.py ron) rewrites .lib and .temp.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd=1.8 e1_v=0.62
VG g 0 {vdd}
VS s 0 {e1_v}
VD d 0 {e1_v+1m}
X0 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
X1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
X2 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XQ s g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5

.control
set noaskquit
op
let r0 = 1e-3/@m.x0.msky130_fd_pr__nfet_g5v0d10v5[id]/1e3
let r1 = 1e-3/@m.x1.msky130_fd_pr__nfet_g5v0d10v5[id]/1e3
let r2 = 1e-3/@m.x2.msky130_fd_pr__nfet_g5v0d10v5[id]/1e3
let tau = r1*1e3*(0.4e-12*20e-12/20.4e-12)*1e9
let qon = @m.xq.msky130_fd_pr__nfet_g5v0d10v5[qg]
echo "r_on_kohm_w0p42 = $&r0"
echo "r_on_kohm_w1 = $&r1"
echo "r_on_kohm_w2 = $&r2"
echo "tau_ns_w1 = $&tau"
set qon_s = "$&qon"
alter vg dc=0
op
let qoff = @m.xq.msky130_fd_pr__nfet_g5v0d10v5[qg]
let dqg = ($qon_s - qoff)*1e15
echo "dqg_fc_w1 = $&dqg"
.endc
.end
