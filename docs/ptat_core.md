# ptat_core: the sensing core

The cell `ptat_core` (built by `python -m sharebal.build blocks/sensor/ptat_core.py`) holds the
resistor-less current reference, its 1:1:10 PMOS output mirror and the pnp array of Q1 and Q2.
Ports: VDD, VSS (met1), E1, E2, PB (met2), labelled in the top cell. Schematic: the templates
`sharebal/netlist/ptat_core.spice.j2`, `bias.spice.j2`, `mirror.spice.j2`, `bjt_array.spice.j2`.
PB is the output mirror's gate (about 100 nA per mirror unit at tt, 27 C). Connect only gates to
it, because any current drawn from PB changes the reference's current.

## Circuit

| part | devices | sizes |
|---|---|---|
| output mirror (`sharebal.primitives.mirror`) | pfet_01v8, one row `B B B B B A I B B B B B`: I the diode, A one unit to E1, B ten units to E2, no dummies | unit w 1 um, l 8 um |
| beta multiplier (`sharebal.primitives.reference`) | P1 = the mirror's diode unit; P2 = 2 units of the same size (one device of 2 fingers), source on X; N1, N2 nfet_01v8 | nfet w 1 um, l 8 um |
| resistor | one pfet_01v8, gate on VSS, in deep triode (sensor paper, Section III), VDD to X | w 0.42 um, l 13 um |
| start-up | an inverter on N (a long pfet_01v8 pull-up, an nfet_01v8 pull-down of twice N2's width) drives a switch that pulls G low while N is low | pull-up w 0.42, l 20 um; pull-down w 2, l 8 um; switch w 0.42, l 1 um |
| pnp array (`sharebal.primitives.bjt_array`) | pnp_05v5 W3p40L3p40, rows `12 21`, no dummies, bases and collectors on VSS, p-tap guard ring | Q1 and Q2 two units each |

The current is I = (VSG(P1) - VSG(P2)) / R(triode device). The start-up has no zero-current
state: with no current, N is low, the inverter's output is high and the switch pulls the mirror's
gate down; in operation the pull-down sinks more than the pull-up gives and the switch is off.
Without the start-up the core stays at zero current after a VDD ramp (scratch transients with
all nodes starting at 0 V, not kept). Two start-ups of one device each were tried in scratch runs
so that P2 could keep more units: a diode-connected pfet or nfet from PB to N. Neither started
at ss, -40 C with the 10 us ramp, because a single threshold cannot pull PB low enough while N
is near 0 V, so the three-device inverter stays.

The kit's ngspice models take lengths below 20.2 um (no bin includes 20.2 um itself), so the
triode resistor and the pull-up are at most that long. P2 is drawn from the mirror's own unit
size (w 1 um fingers): the kit's models choose their bin and a threshold shift by the width as
written, and I depends on the small difference VSG(P1) - VSG(P2), so P1 and P2 must be the same
device.

## Device count

Every finger and dummy is its own device in the extracted netlist, and each one costs
conversion time, so ptat_core is held to 24 extracted devices. `make check-devices` counts them
after `signoff run` and fails above the budget. The table gives each cut from the earlier
drawing (commit 794e9fe, 47 devices) and what it costs in matching.

| part | before | now | what the cut costs |
|---|---|---|---|
| pnp array | 16 (4 x 4, 12 dummies) | 4 (2 x 2) | nothing to first order: each unit of the 2 x 2 array is a corner unit with the same neighbourhood, mirrored, so an edge effect moves Q1 and Q2 alike and cancels in delta-vBE; the common centroid still cancels a linear gradient |
| mirror | 14 (2 dummies) | 12 | the two end units are both B (Q2's), so an edge shift d of each moves Q2's current by 2 d / 10; d = 1 % moves delta-vBE by 0.05 mV (0.2 % of ratio, see below) |
| P2 | 8 units | 2 units | VSG(P1) - VSG(P2) is smaller for the same current, so a threshold difference of P1 and P2 moves the current more, and its mismatch spread doubles (below) |
| resistor | 2 devices | 1 | its smaller area adds little to the current's spread: a wider device (w 0.64, l 20 um) gave 17.0 nA of sigma against 18.8 nA (schematic, 30 samples, the tree of commit 4687e41 with that one change), so it was not kept |
| start-up | 5 (2 pull-ups, a 2-finger pull-down, the switch) | 3 | none: no ratio depends on them; the start-up bench starts at every corner from -40 to 125 C (characterisation) |
| N1, N2 | 2 | 2 | |
| total | 47 | 24 | |

At the cost of an idle device measured by `make bench-speed-devices` (commit 24a62f5, "bench-speed:
how long one conversion takes", section "The cost of an idle device"), the 12 pnp dummies
removed were worth about 2.5 s a conversion and the 11 MOSFETs removed about 8 to 9 s. The
devices removed were not all idle, so this is an estimate.

What an error costs the readout comes from `python3 blocks/sensor/benches/studies/core_matching.py`
(commit 4687e41). It takes the readout model fitted on the tt vBE table and applies the error to
the circuit only, trimming at 27 C as the sensor will:

| error of 1 % | delta-vBE at 27 C | vBE1 at 27 C | least sensitivity | trimmed error, 0 to 60 C |
|---|---|---|---|---|
| current-density ratio of Q2 to Q1 (mirror ratio or emitter areas) | -0.261 mV | 0 | +0.0027 count/K | 0.080 C |
| reference current (Q1 and Q2 alike) | 0 | +0.257 mV | -0.0007 count/K | 0.0074 C |

Both errors scale about linearly. The mirror's edge shift of the table above (0.2 % of ratio for
d = 1 %) therefore costs about 0.016 C of trimmed error, and the reference's spread costs about
0.12 C at one sigma (16 %), against 0.06 C before the cut.

Over 30 fixed-seed mismatch samples (`signoff sim signoff/sensor.toml core --samples 30 --at
temp=27`, extracted, tt) the spread compares as follows:

| commit | delta-vBE sigma | iq1 sigma | ratio iq2 / iq1 sigma | vBE1 sigma |
|---|---|---|---|---|
| 794e9fe (47 devices) | 0.708 mV | 7.94 nA (7.7 %) | 0.262 | 2.02 mV |
| 4687e41 (24 devices) | 0.683 mV | 16.3 nA (16 %) | 0.251 | 4.24 mV |

delta-vBE is unchanged, because its spread comes from the mirror's 1:10 (2.5 % of ratio, about
0.2 C of trimmed error at one sigma) and the cuts left the mirror's units alone. The kit's
pnp model shows no mismatch in these runs, so the array's dummies cannot be judged by
simulation. The reference's current and with it vBE1 spread twice as much; the one-point trim
removes the offset, and the rest is the 0.12 C above. This matters to the mismatch stretch row
(trimmed_error_mc) only, since the binding rows are judged at the corners without mismatch.

## Figures

`signoff sim signoff/sensor.toml core --at temp=T` on the extracted netlists, commit 4687e41,
with the earlier drawing's figures (commit 131d450, 47 devices) beside them (ratio = iq2 / iq1):

| corner | T (C) | vbe1_v | dvbe_mv | iq1_na | iq2_ua | ratio_q2_q1 | vbe1_v before | dvbe_mv before | iq1_na before |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.65874 | -54.863 | 97.427 | 0.97392 | 9.9964 | 0.65942 | -54.861 | 100.21 |
| ss | 0 | 0.65930 | -54.910 | 85.136 | 0.85103 | 9.9962 | 0.66009 | -54.905 | 87.973 |
| ff | 0 | 0.65742 | -54.819 | 110.79 | 1.1076 | 9.9966 | 0.65793 | -54.818 | 113.22 |
| tt | 27 | 0.60119 | -60.286 | 100.21 | 1.0018 | 9.9964 | 0.60184 | -60.284 | 102.72 |
| ss | 27 | 0.60170 | -60.327 | 87.378 | 0.87341 | 9.9957 | 0.60246 | -60.327 | 89.945 |
| ff | 27 | 0.59971 | -60.246 | 113.63 | 1.1359 | 9.9965 | 0.60022 | -60.245 | 115.86 |
| tt | 60 | 0.52936 | -66.923 | 103.48 | 1.0344 | 9.9962 | 0.52995 | -66.922 | 105.61 |
| ss | 60 | 0.52990 | -66.961 | 90.325 | 0.90289 | 9.9960 | 0.53059 | -66.959 | 92.489 |
| ff | 60 | 0.52766 | -66.887 | 116.94 | 1.1690 | 9.9965 | 0.52815 | -66.884 | 118.90 |

The current is 2 to 3 % lower than before, and vBE1 about 0.7 mV lower with it (k T / q x
ln(102.72 / 100.21) = 0.64 mV at tt, 27 C). delta-vBE moved by at most 5 uV. A hand check at tt,
27 C: (k T / q) ln(iq2 / iq1) = 25.86 mV x ln(9.9964) = 59.55 mV against |dv| 60.29 mV measured,
1.2 % apart; the formula takes an ideal diode.

vBE1 here is about 18 mV below the plan's table (architecture 3.1, 0.619 V at 27 C): Q1 and Q2
are two units each, so each unit carries half the current (k T / q x ln 2 = 17.9 mV at 27 C).

`signoff run signoff/sensor.toml` at commit 4687e41: ptat_core passes drc (no violation), lvs
and pex, with 24 extracted devices and 1,730 um2 of area (3,163 um2 before). Both of its faults,
q2_emitter_open and guard_ring_deleted, are still caught.

Over -40 to 125 C at each corner, on both netlists, and the start-up from a VDD ramp: see
"ptat_core: characterisation over temperature and corners" (docs/characterisation/ptat_core.md,
made by `make characterise-core`). The start-up now settles within 12.8 to 15.5 us of the
ramp's start on the extracted netlist (13.6 to 16.0 us before). The mirror's own ratio bench
(primitives configuration) is a later item.

## Supply dependence (a known weakness)

The triode devices' gates are on VSS, so their resistance follows VDD, and so does the current.
`signoff sim signoff/sensor.toml core --at vdd=1.62,1.8,1.98` (extracted, 27 C, commit 4687e41):

| corner | iq1_na at 1.62 / 1.8 / 1.98 V | vbe1_v at 1.62 / 1.8 / 1.98 V | dvbe_mv at 1.62 / 1.98 V |
|---|---|---|---|
| tt | 70.148 / 100.21 / 136.32 | 0.59183 / 0.60119 / 0.60926 | -60.305 / -60.270 |
| ss | 60.522 / 87.378 / 120.72 | 0.59205 / 0.60170 / 0.61019 | -60.359 / -60.306 |
| ff | 80.151 / 113.63 / 152.85 | 0.59056 / 0.59971 / 0.60747 | -60.265 / -60.236 |

At the crossings of the corners with the low supply the core still starts and holds its ratio
(`signoff sim signoff/sensor.toml core_startup --corner C --at temp=T --at vdd=1.62` for
t_start_us, the same with `core` for the rest, extracted, commit 0463d90):

| corner | T (C) | t_start_us | iq1_na | dvbe_mv | ratio_q2_q1 |
|---|---|---|---|---|---|
| ss | 0 | 17.747 | 57.358 | -54.953 | 9.9955 |
| ff | 60 | 15.436 | 84.726 | -66.900 | 9.9960 |

dv barely moves, but vBE1 moves by about 8.7 mV for 10 % of supply, which the readout takes as
about 4 K (vBE1 falls by about 2 mV/K). The specification holds VDD at 1.8 V in every row, so no
row sees this; a user who feeds the sensor from a noisy or drooping rail would. A reference whose
triode gates sit at a voltage that does not follow VDD would cut it; not tried here.

The start-up bench also showed, in waveforms looked at during its making (not kept), the
currents overshooting to 10 to 21 times their final values near the end of the ramp before they
settle; the settling times are in the characterisation page.
