reset: one RST switch across C_X, from v_X = -vBE
* RST (nfet_g5v0d10v5, the size of the share switch of the injection study)
* between VX and E1; C_X on E1 charged to v_X = V(VX) - V(E1) = -0.65 V.
* RST's gate is at 1.8 V for one 10 us cycle (8 ticks of 1.25 us, 10 ns edges,
* falling at 10 us). Printed: t_1mv_us (|v_X| first below 1 mV), cycles_1mv
* (whole 10 us cycles of RST needed), tau_us (tail time constant from |v_X|
* 10 mV to 1 mV), r_on_kohm (tau / C_X), v_x_uv_on (v_X at 9.9 us, RST still
* on) and v_x_uv_off (v_X at 11 us, after RST's own turn-off injection).
* The runner (run.py reset) rewrites the .lib and .temp lines.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd=1.8 e1_v=0.62 vx0=-0.65 cx=20p
.param w_rst=1 l_rst=0.5 tedge=10n tcyc=10u
.options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 gmin=1e-18

VE1 e1 0 {e1_v}
CX vx e1 {cx}
VRST rst 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tcyc-2*tedge} {4*tcyc})
XRST vx rst e1 0 sky130_fd_pr__nfet_g5v0d10v5 W={w_rst} L={l_rst}
.ic v(vx)={e1_v+vx0}

.control
set noaskquit
tran 2n 12u 0 10n
let vxd = v(vx) - v(e1)
meas tran t10 when vxd=-10e-3 cross=1
meas tran t1 when vxd=-1e-3 cross=1
let t_1mv_us = t1*1e6
let cycles_1mv = ceil(t1/10e-6)
let tau_us = (t1 - t10)/ln(10)*1e6
let r_on_kohm = tau_us*1e-6/20e-12/1e3
meas tran von find vxd at=9.9u
meas tran voff find vxd at=11u
let v_x_uv_on = von*1e6
let v_x_uv_off = voff*1e6
echo "t_1mv_us = $&t_1mv_us"
echo "cycles_1mv = $&cycles_1mv"
echo "tau_us = $&tau_us"
echo "r_on_kohm = $&r_on_kohm"
echo "v_x_uv_on = $&v_x_uv_on"
echo "v_x_uv_off = $&v_x_uv_off"
.endc
.end
