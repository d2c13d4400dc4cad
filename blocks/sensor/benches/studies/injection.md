# Study: charge left on VX per cycle by a share switch, and where its dummy goes

Second review of the plan, case 2. The plan (architecture, sections 3.3 and
3.4; design review R-1) puts half-size dummy switches on the inverted phase
on the VX side of SHP, SHB and RST. The reviewer argues that a VX-side
dummy gives VX a charge and takes the same charge back within each cycle,
so the share switch's residue on VX stays whatever the dummy's size, and
proposes half-size dummies on plate A instead. Allowance (architecture 3.4):
0.03 fC a cycle; one count is 0.086 fC a cycle.

## Bench (injection.sp, run by run.py)

- C_X = 20 pF (ideal) from VX to E1; E1 an ideal 0.62 V source, E2 an ideal
  0.56 V source; C_PTAT = 0.4 pF (ideal) from plate A to plate B. So each
  share adds C_PTAT (E1 - E2) = +24 fC; the front end's dv has the other
  sign, which was not run.
- Share switch XSH: nfet_g5v0d10v5, W = 1 um, L = 0.5 um, body on 0 V,
  between plate A and VX. Dummies: the same device at W = 0.5 um, drain and
  source on one node, gate on the inverted share phase.
- Precharge side: ideal switches (1 kOhm on, 1e14 Ohm off, at vdd/2):
  plate A to E1 and plate B to E2 in pre, plate B to E1 in share. Cases e to
  g put nfet_g5v0d10v5 (L = 0.5 um, W as stated) in their place.
- Phases 0/1.8 V with 10 ns edges, 8 ticks of 1.25 us a cycle: pre in ticks
  1-3, share in ticks 5-6, edges inside the ticks. Five cycles from v_X = 0.
- Figure: q_net_fc_N = C_X (v_X(N) - (C_X v_X(N-1) + C_PTAT (E1 - E2)) /
  (C_X + C_PTAT)), v_X = V(VX) - V(E1) read in tick 8, v_X(N-1) the value
  read a cycle before; q_net_fc is the mean of the five; counts =
  1000 q / 86 fC. Positive: VX ends above charge sharing (1).
- Not in the bench: junction areas and perimeters (the kit's subcircuit
  defaults of 0 are kept, so no junction capacitance or leakage); gmin is set
  to 1e-18 S so that the solver's conductance across each junction does not
  discharge VX; E1's own impedance (ideal here); the comparator. The model
  sections are the kit's tt, ss and ff of sky130.lib.spice.
- Null row: XSH off and an ideal switch in its place (all other devices
  present, off): the bench's floor.

Switch size (ron.sp): at ss, 0 C, 1.8 V gate and 0.62 V, the 1 um switch
is 29.9 kOhm, so 0.4 pF in series with 20 pF settles with tau = 11.7 ns; 0.1 %
needs 6.9 tau = 81 ns of the 2.5 us share phase. V(A) - V(VX) 20 ns before
the end of the first share phase is at most 1.8 uV in every run below
(settle_uv), against 60 uV for 0.1 % of the 60 mV step. W = 0.42 um is
54.7 kOhm and would also settle; 1 um keeps the half-size dummy at 0.5 um.

| corner | T (C) | r_on_kohm_w0p42 | r_on_kohm_w1 | r_on_kohm_w2 | tau_ns_w1 | dqg_fc_w1 |
|---|---|---|---|---|---|---|
| ss | 0 | 54.7 | 29.9 | 13.3 | 11.7 | 0.989 |
| tt | 27 | 33.8 | 16.9 | 8.1 | 6.6 | 1.041 |
| ff | 60 | 24.7 | 12.1 | 6.1 | 4.8 | 1.098 |

dqg_fc_w1: gate charge of the 1 um switch at 1.8 V less that at 0 V, drain
and source at 0.62 V.

## Results: q_net_fc (mean of 5 cycles), fC a cycle, with counts

W = 1 um, dummies 0.5 um.

| case | tt 27 C | ss 0 C | ss 27 C | ff 27 C | ff 60 C |
|---|---|---|---|---|---|
| null (ideal share switch) | -0.004 (-0.05) | -0.004 (-0.05) | -0.004 (-0.05) | -0.005 (-0.05) | -0.005 (-0.05) |
| (a) no dummy | +0.816 (+9.49) | +0.757 (+8.80) | +0.770 (+8.95) | +0.861 (+10.01) | +0.874 (+10.16) |
| (b) dummy on VX (the plan) | +0.833 (+9.69) | +0.772 (+8.98) | +0.785 (+9.13) | +0.879 (+10.22) | +0.892 (+10.37) |
| (c) dummy on plate A (the review) | -0.046 (-0.53) | -0.038 (-0.45) | -0.039 (-0.46) | -0.055 (-0.64) | -0.057 (-0.66) |
| (d) both | -0.029 (-0.34) | -0.023 (-0.27) | -0.024 (-0.28) | -0.037 (-0.43) | -0.039 (-0.46) |
| (e) no dummy, precharge side on 1 um nfet_g5v0d10v5 | -0.114 (-1.32) | -0.092 (-1.07) | -0.100 (-1.16) | -0.127 (-1.47) | -0.137 (-1.59) |
| (f) as (e) with the plate-A dummy | -0.922 (-10.72) | -0.854 (-9.93) | -0.866 (-10.07) | -0.975 (-11.34) | -0.984 (-11.44) |
| (g) as (e), precharge side at 0.88 um | -0.037 (-0.43) | -0.014 (-0.17) | not run | not run | -0.063 (-0.73) |

W = 2 um (dummies 1 um, precharge side 2 um in e), tt 27 C: (a) +1.612
(+18.75), (c) -0.075 (-0.87), (d) -0.042 (-0.49), (e) -0.222 (-2.58).

In the 1 um runs the per-cycle figure changes by at most 0.007 fC over the
five cycles (0.013 fC at 2 um; the runner prints all five); the null row
changes by 0.004 to 0.005 fC the same way as v_X grows to 5.6 mV, which
points to the devices' fixed capacitance on plate A shared at v_X (the
plate-A line of the budget) rather than to injection.

Numerics: reltol 1e-6 and a 5 ns largest step (--tight) give +0.817 for (a)
and -0.045 for (c) at tt 27 C, against +0.816 and -0.046.

## What the runs show

- The share switch alone leaves +0.76 to +0.87 fC a cycle on VX at 1 um
  (9 to 10 counts); at 2 um (tt, 27 C) 1.61 fC, twice the 1 um figure.
  That is about 0.8 of its gate charge swing (0.99 to 1.10 fC), more than
  the review's q/2.
- The VX-side dummy (b) does not reduce it; it adds 0.015 to 0.018 fC.
- The plate-A dummy (c) removes about 95 %: -0.038 to -0.057 fC remain, above
  the 0.03 fC allowance at every corner run. Both dummies (d): -0.023 to
  -0.039 fC, within the allowance at tt and ss, not at ff.
- With the precharge side on real switches of the share switch's width (e)
  and no dummy, the net is -0.09 to -0.14 fC (1.1 to 1.6 counts): the real
  precharge side by itself takes off about as much as the plate-A dummy
  does, presumably the plate-A precharge switch's turn-off charge left on
  plate A and shared into VX (the three precharge switches were not run
  one by one). Adding the plate-A dummy to that (f) gives -0.85 to
  -0.98 fC (10 to 11 counts): it compensates twice. At 0.88 times the share
  switch's width (g) the precharge side leaves -0.014 to -0.063 fC.

Verdict: the review is right that VX-side dummies cancel nothing over a
cycle. Its fix (plate-A dummies) works only against an ideal precharge
side; with real precharge switches as wide as the share switch, they
already play that part and a plate-A dummy doubles the error the other
way. No configuration run here is within 0.03 fC at every corner.

## Commands

Run in blocks/sensor/benches/studies on the tree at 69e5c96 (this folder
uncommitted), ngspice 45, Python 3.11, at most 2 ngspice runs at a time:

    python3 run.py ron --runs ss:0,tt:27,ff:60
    python3 run.py injection --runs tt:27 --cases null,a,b,c,d,e,f
    python3 run.py injection --runs ss:0,ss:27,ff:27,ff:60 --cases null,a,b,c,d,e,f
    python3 run.py injection --runs tt:27,ss:0,ff:60 --cases g
    python3 run.py injection --runs tt:27 --cases a,c,d,e --w-sh 2
    python3 run.py injection --runs tt:27 --cases a,c --tight
