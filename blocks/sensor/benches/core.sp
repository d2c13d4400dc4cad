* ptat_core at one temperature: vBE1, delta-vBE = vBE1 - vBE2 and the emitter currents of Q1 and Q2
* Figures: vbe1_v, vbe2_v, dvbe_mv (this deck); iq1_na, iq2_ua, ratio_q2_q1 (post script core_currents.py,
* which sums the emitter currents of the pnp devices whose vBE is that of E1 or of E2).
Vdd VDD 0 {vdd}
Xdut VDD 0 E1 E2 PB ptat_core
.control
op
let vbe1_v = v(E1)
let vbe2_v = v(E2)
let dvbe_mv = 1000 * (v(E1) - v(E2))
print vbe1_v vbe2_v dvbe_mv
show q : vbe ie
.endc
.end
