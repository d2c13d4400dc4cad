* ptat_core start-up: VDD ramps from 0 to {vdd} in {t_ramp_us} us from t = 0; the run lasts 100 us
* Figures: vbe1_v, vbe2_v, dvbe_mv at the end of the run (this deck); iq1_na and iq2_ua (Q1's and Q2's
* emitter currents at the end) and t_start_us (the time from the ramp's start after which both
* currents stay within 5 % of those final values), from the post script
* (characterise_core.py post-startup), which reads this run's startup.raw and log.
* Probing on both netlists: no source can be put inside the cell, and the extracted netlist renames
* the inner nets and devices. So savecurrents saves every device's terminal currents under whatever
* name the netlist gives the device, `show q : vbe ie` lists each pnp's vBE and emitter current at
* the end of the run, and the post script sums the [ie] waveforms of the pnps whose vBE is that of
* E1 (Q1) or of E2 (Q2): E1 and E2 are top ports on both netlists.
* Integration by gear: with the default trapezoidal rule the pnps' [ie] on the extracted netlist
* alternated from one time point to the next (95.2 and 110.2 nA for Q1 at tt, 27 C, about the
* operating point's 102.7 nA) while v(E1) stood still; gear damps that ringing.
.param t_ramp_us = 10
.options savecurrents method=gear
Vdd VDD 0 pwl(0 0 {t_ramp_us * 1e-6} {vdd})
Xdut VDD 0 E1 E2 PB ptat_core
.control
tran 20n 100u 0 20n
show q : vbe ie
remzerovec
write startup.raw
let n_last = length(time) - 1
let vbe1_v = v(E1)[n_last]
let vbe2_v = v(E2)[n_last]
let dvbe_mv = 1000 * (vbe1_v - vbe2_v)
echo "vbe1_v = $&vbe1_v"
echo "vbe2_v = $&vbe2_v"
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
