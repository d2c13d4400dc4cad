# Study: how long RST must be

Second review of the plan, case 4: RST has no defined length. One RST
switch, nfet_g5v0d10v5 W = 1 um, L = 0.5 um (the share switch of the
injection study), body on 0 V, between VX and E1; C_X = 20 pF (ideal) on E1,
E1 an ideal 0.62 V source, v_X = V(VX) - V(E1) = -0.65 V at t = 0 (v_X =
-vBE). RST's gate goes to 1.8 V at t = 0 with a 10 ns edge and stays there
for one 10 us cycle (8 ticks of 1.25 us), then falls in 10 ns.

Figures (reset.sp): t_1mv_us, the time at which |v_X| first falls below
1 mV; cycles_1mv, whole 10 us cycles of RST needed; tau_us, the tail's time
constant from |v_X| = 10 mV to 1 mV divided by ln 10; r_on_kohm = tau / C_X;
v_x_uv_on, v_X at 9.9 us (RST on); v_x_uv_off, v_X at 11 us, after RST's own
turn-off.

| corner | T (C) | t_1mv_us | cycles_1mv | tau_us | r_on_kohm | v_x_uv_on | v_x_uv_off |
|---|---|---|---|---|---|---|---|
| ss | 0 | 2.93 | 1 | 0.574 | 28.7 | -0.007 | -39.96 |
| ss | -40 | 3.53 | 1 | 0.744 | 37.2 | -0.254 | -39.10 |
| tt | 27 | 1.86 | 1 | 0.333 | 16.7 | -0.000 | -43.45 |
| ff | 60 | 1.41 | 1 | 0.241 | 12.0 | -0.000 | -47.22 |

At ss and 0 C one cycle of RST brings |v_X| below 1 mV after 2.93 us (2.3
ticks; 3.4 times inside the cycle); the time constant near v_X = 0 is
0.574 us (28.7 kOhm; ron.sp gives 29.9 kOhm at 1 mV across the switch).
RST's turn-off then leaves -40 uV on VX (-0.8 fC, once per conversion).
At ss and -40 C, 3.53 us, still inside ticks 1-3.

Verdict: the gap is real (the plan names no length) but small: one 10 us
cycle of RST is enough at every corner run, so one cycle can be written in.

## Commands

Run in blocks/sensor/benches/studies on the tree at 69e5c96 (this folder
uncommitted), ngspice 45:

    python3 run.py reset --runs ss:0,ss:-40,tt:27,ff:60
