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
| output mirror (`sharebal.primitives.mirror`) | pfet_01v8, one row `D B B B B B A I B B B B B D`: I the diode, A one unit to E1, B ten units to E2, D dummies on VDD | unit w 1 um, l 8 um |
| beta multiplier (`sharebal.primitives.reference`) | P1 = the mirror's diode unit; P2 = 8 units of the same size (two devices of 4 fingers), source on X; N1, N2 nfet_01v8 | nfet w 1 um, l 8 um |
| resistor | two pfet_01v8 in series, gates on VSS, in deep triode (sensor paper, Section III), VDD to X | w 0.42 um, l 15.5 um each |
| start-up | an inverter on N (two long pfet_01v8 in series as pull-up, an nfet_01v8 copy of N2 of 2 fingers as pull-down) drives a switch that pulls G low while N is low | pull-up w 0.42, l 15.5 um; switch w 0.42, l 1 um |
| pnp array (`sharebal.primitives.bjt_array`) | pnp_05v5 W3p40L3p40, rows `DDDD D12D D21D DDDD`, bases and collectors on VSS, p-tap guard ring | Q1 and Q2 two units each |

The current is I = (VSG(P1) - VSG(P2)) / R(triode chain). The start-up has no zero-current state:
with no current, N is low, the inverter's output is high and the switch pulls the mirror's gate
down; in operation the pull-down copy sinks more than the pull-up gives and the switch is off.

The kit's ngspice models stop at l = 20.2 um (no bin above), so the triode resistor is a chain of
devices no longer than that. P2 is drawn from the mirror's own unit size (w 1 um fingers): the
kit's models choose their bin and a threshold shift by the width as written, and I depends on the
small difference VSG(P1) - VSG(P2), so P1 and P2 must be the same device.

## Figures

`signoff sim signoff/sensor.toml core --at temp=T` on the extracted netlists, commit 131d450
(vbe2_v is printed too; ratio = iq2 / iq1):

| corner | T (C) | vbe1_v | dvbe_mv | iq1_na | iq2_ua | ratio_q2_q1 |
|---|---|---|---|---|---|---|
| tt | 0 | 0.65942 | -54.861 | 100.21 | 1.0017 | 9.9962 |
| ss | 0 | 0.66009 | -54.905 | 87.973 | 0.87934 | 9.9956 |
| ff | 0 | 0.65793 | -54.818 | 113.22 | 1.1319 | 9.9965 |
| tt | 27 | 0.60184 | -60.284 | 102.72 | 1.0268 | 9.9962 |
| ss | 27 | 0.60246 | -60.327 | 89.945 | 0.89912 | 9.9963 |
| ff | 27 | 0.60022 | -60.245 | 115.86 | 1.1582 | 9.9964 |
| tt | 60 | 0.52995 | -66.922 | 105.61 | 1.0557 | 9.9962 |
| ss | 60 | 0.53059 | -66.959 | 92.489 | 0.92452 | 9.9960 |
| ff | 60 | 0.52815 | -66.884 | 118.90 | 1.1884 | 9.9955 |

On the schematic (`--schematic`, tt, 27 C) the same run gives vbe1_v 0.60184, dvbe_mv -60.283,
iq1_na 102.72. A hand check at tt, 27 C: (k T / q) ln(iq2 / iq1) = 25.85 mV x ln(9.9962) =
59.55 mV against |dvbe| 60.28 mV measured, 1.2 % apart; the formula takes an ideal diode.

vBE1 here is about 18 mV below the plan's table (architecture 3.1, 0.619 V at 27 C): Q1 and Q2
are two units each, so each unit carries half the current (k T / q x ln 2 = 17.9 mV at 27 C).

`signoff run signoff/sensor.toml --only drawn` at the same commit: ptat_core passes drc (no
violation), lvs (29 devices and 4 ports match) and pex (330.5 fF of wiring; 3163 um2 of area).
The reference's column is sparse (one device to a row, about 43 x 40 um); a denser floorplan is
left for later.

Over -40 to 125 C at each corner, on both netlists, and the start-up from a VDD ramp: see
"ptat_core: characterisation over temperature and corners" (docs/characterisation/ptat_core.md,
made by `make characterise-core`). The mirror's own ratio bench (primitives configuration) is a
later item.

## Supply dependence (a known weakness)

The triode devices' gates are on VSS, so their resistance follows VDD, and so does the current.
`signoff sim signoff/sensor.toml core --at vdd=1.62,1.8,1.98` (extracted, 27 C, commit 776eda5):

| corner | iq1_na at 1.62 / 1.8 / 1.98 V | vbe1_v at 1.62 / 1.8 / 1.98 V | dvbe_mv at 1.62 / 1.98 V |
|---|---|---|---|
| tt | 74.175 / 102.72 / 135.38 | 0.5933 / 0.60184 / 0.60908 | -60.302 / -60.271 |
| ss | 64.373 / 89.945 / 120.13 | 0.59367 / 0.60246 / 0.61006 | -60.356 / -60.307 |
| ff | 84.227 / 115.86 / 151.27 | 0.59186 / 0.60022 / 0.6072 | -60.257 / -60.232 |

dv barely moves, but vBE1 moves by about 8.5 mV for 10 % of supply, which the readout takes as
about 4 K (vBE1 falls by about 2 mV/K). The specification holds VDD at 1.8 V in every row, so no
row sees this; a user who feeds the sensor from a noisy or drooping rail would. A reference whose
triode gates sit at a voltage that does not follow VDD would cut it; not tried here.

The start-up bench also showed, in waveforms looked at during its making (not kept), the
currents overshooting to 10 to 21 times their final values near the end of the ramp before they
settle; the settling times are in the characterisation page.
