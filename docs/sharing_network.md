# sharing_network: the capacitors and their switches

`sharing_network` holds the front end's capacitor array, `sensor_caps` (C_X 200 units, C_PTAT 4,
C_vBE 1; see docs/cap_array.md), and the thick-oxide switches that precharge and share C_PTAT and
C_vBE and reset C_X. Every switch is an nfet_g5v0d10v5 of l 0.5 um with its body on VSS. The gates
are driven straight from the ports, so 1.8 V logic drives them in the sensor's rows and the gate
booster can drive them later.

Every plate B has its own phases, so that it opens after its plate A at the end of a precharge and
at the end of a share. The plate-A phases fall over 2 ns, and the plate-B phases fall 20 ns later.
Two dummies on the plates B, gated by the exact inverses of the plate-B share phases, hold those
plates when S6 and S8 open. The injection study below chose these.

## Switches

| device | between | gate | w (um) | job |
|---|---|---|---|---|
| S1 | AP and E1 | PRE | 0.42 | precharge C_PTAT's top plate |
| S2 | BP and E2 | PRE_B | 0.42 | precharge C_PTAT's bottom plate |
| S3 | AV and E1 | PRE | 0.42 | precharge C_vBE's top plate |
| S4 | BV and VSS | PRE_B | 0.42 | precharge C_vBE's bottom plate |
| S5 | AP and VX | SHP | 0.42 | share C_PTAT |
| S6 | BP and E1 | SHP_B | 0.84 | share C_PTAT |
| S7 | AV and VX | SHB | 0.50 | share C_vBE |
| S8 | BV and E1 | SHB_B | 0.84 | share C_vBE |
| S9 | VX and E1 | RST | 0.42 | reset C_X |
| D6 | BP (drain and source) | SHP_BN | 0.42 | dummy of S6 |
| D8 | BV (drain and source) | SHB_BN | 0.42 | dummy of S8 |

AP, BP, AV and BV are C_PTAT's and C_vBE's plates (A on top). S7 is wider than S3 so that its
charge balances S3's turn-off charge on AV. There are no dummies on the plates A or on VX: full-size
ones on the plates A (gates on the inverted share phases) were drawn once and added about -0.72 fC
a cycle on VX at tt and 27 C, twice the charge they were meant to cancel.

## Ports

| port | layer | where |
|---|---|---|
| VX | met4 | the bus along the array's top |
| E1 | met3 | the rail above the bus, joined to the array's E1 bar by a met2 riser at the left |
| E2 | met3 | the lowest rail below the array |
| VSS | met1 | the upper row's tap rail, joined to the lower row's by a met2 riser at the left |
| RST, PRE, SHP, SHB | met3 | the rails above the upper row |
| PRE_B, SHP_B, SHB_B, SHP_BN, SHB_BN | met3 | the rails below the lower row, PRE_B's the farthest from the array |

## Phases at the ports

The logic must make these phases (one tick is 1.25 us, ticks 0 to 7 a cycle). Every edge takes
about 5 ns, except the falls of PRE, SHP and SHB.

| port | high in ticks | falls | fall time |
|---|---|---|---|
| RST | whole cycles at the start of a conversion | once a conversion | any |
| PRE | 1 to 3 | at the start of tick 4 | 2 ns |
| PRE_B | 1 to 3 | 20 ns after PRE | 5 ns |
| SHP, SHB | 5 and 6, SHP when c1 = 1, SHB when c1 = 0 | at the start of tick 7 | 2 ns |
| SHP_B, SHB_B | as SHP and SHB | 20 ns after SHP and SHB | 5 ns |
| SHP_BN, SHB_BN | the exact inverses of SHP_B and SHB_B | rise as SHP_B and SHB_B fall | 5 ns |

The 20 ns is a digital delay t_d on the falling edges only (the plate-B phases rise with their
plate-A phases). In the study the line did not move by more than 0.01 count for a delay of 3 to
20 ns or a plate-B fall of 5 or 15 ns, so the delay must only put every plate B's edge clearly
after its plate A's: at ss and 0 C a plate-A switch is off 0.13 ns after its phase starts to fall.
The plate-A fall time is the edge that the drivers must hold: at 3 ns instead of 2 ns the line
moves to about -0.35 count at ff and 60 C (see "Injection study"). In d_cosim the fall times are
the t_fall of each phase's dac_bridge, and the delay a d_buffer's fall_delay.

## Layout

The plate-A switches (S1, S9, S5, S7, S3, left to right) sit in a row above the array, between
the VX bus and the gate rails, so that VX and the plates A stay on the top side. Every plate-A
switch has its plate A on the side of its gate pad, so that PRE and the share phases couple about
equally onto each plate A and their charges cancel. The plate-B switches and dummies (S2, S6, D6,
S8, D8, S4) sit in a row below the array, under the BP and BV bars, with their taps in line
whatever their width. Each device reaches its nets by met2 wires that drop straight onto the bars,
and its gate by a met2 wire to its rail.

The bars of C_PTAT's and C_vBE's plates (AP, AV above the array, BP, BV below it) span only the
middle columns (44 to 92 um from the first unit's edge), where the plates' tracks and wires come
out and the switches land. A met3 strip on E1 runs between AP and AV and between BP and BV. Below
the bottom row a met3 strip on VSS lies between BV and the gate rails. The extracted couplings that
matter are these:

| between | fF | why it matters |
|---|---|---|
| AP and PRE | 0.115 | PRE's fall after S1 is off leaves charge on AP |
| AP and SHP | 0.107 | SHP's rise before S5 is on gives it back |
| AV and PRE | 0.115 | as AP and PRE, on AV |
| AV and SHB | 0.102 | as AP and SHP, on AV |
| VX and AP | 7.56 | wiring in parallel with C_PTAT in SHP cycles |
| VX and AV | 3.73 | wiring in parallel with C_vBE in SHB cycles |
| AP and AV | 0.99 | between the two plates A |
| BP and BV | 7.54 | between the two plates B |
| BV and SHB_BN | 0.28 | D8's gate wire, on a plate that floats when it rises |

The cell's area is 19,080 um2 (155.32 x 122.84 um). It extracts to 11 transistors against the
device budget of 12 (`make check-devices`, where the 209 MiM units are listed but not counted). The
area, the couplings and the device count are from `signoff run signoff/sensor.toml --only
drc,lvs,pex` at 5807388, which the cell passes.

## Charge injection

The bench `injection` (blocks/sensor/benches/sharing/injection.sp) measures the net charge that the
switches leave on a floating VX over one whole cycle, from before PRE until two ticks after the
share, with v_X at +1 mV (P) and -1 mV (N) before the cycle. ptat_core supplies E1 and E2, and the
phases have the edges of "Phases at the ports". Each SHP cycle is run twice. With the tie, the
network's E2 is tied to E1 by a bench source, so C_PTAT is precharged to zero. With the core's real
E2, it is precharged to E1 - E2. The transient's step is held to 1 ns and its charge tolerance to
1e-16 C, because with 10 ns and 1e-18 C it stopped on too small a time step at the corners of the
edges at some points. With 1e-18 C and a damped trapezoidal rule (xmu 0.45) every point ran as
well, and the two settings agree within 0.01 count of the line at all 18 points (scratch copies of
the runs at 290ddb0).

The post script (injection.py) takes out the designed charge with a linear model of the cell's own
capacitors. It reads the netlist that was simulated (extracted or schematic), flattens it and
keeps its wiring capacitors and MiM units. Each MiM unit takes the capacitance of one lone kit
unit, which the deck measures by a small AC run at the run's corner. The MOSFETs are left out, since
their channel, overlap and gate charge is what the bench measures. The gates are held at 0 V in
the model, so every charge that they couple in counts as injection or feed-through. The model
then runs the designed cycle from the simulated voltages before PRE, by charge conservation on each
floating island:

1. just before PRE falls, AP and AV are on E1, BP on the port's E2, BV on VSS, and VX floats;
2. just before the share falls, the shared plate A is joined to VX and its plate B is on E1, and
   the other pair of plates floats;
3. at the end, VX and every plate float alone.

E1 and E2 take their simulated voltages at each moment. The injection q is VX's node charge at the
end, computed from the simulated voltages of VX, E1, E2 and the four plates, less the designed
charge. The node charge is what the next share adds to. VX's voltage alone would also carry a plate
wired to VX that ends away from the model's voltage (a plate B kicked by its dummy's gate, which
moves its plate A), and the next precharge takes that back. On the schematic, where no wiring joins
VX to a plate, the two readings are the same.

The script also prints the line of the error budget for each sign, a q(SHP, real E2) + b q(SHB) in
counts, with a and b from the run's own E1 and E1 - E2. The line is met within 0.35 count, and
0.03 fC a cycle is the same line when one charge is left in every cycle. At tt and 27 C, a is 8.5
and b 3.4 counts per fC. The row sharing_injection of signoff/sensor.toml holds the larger of the
two signs to 0.35 count in every `signoff run`.

The script also prints, apart, the charge that the wiring between C_PTAT's and C_vBE's plates
(AP-AV, AP-BV, BP-AV and BP-BV) brings to VX, as q_couple_<case>_fc and its line in counts
(line_couple_abs_counts). In an SHB share BV steps by E1 and moves the floating pair AP-BP through
that wiring, and AP pushes charge into the island of VX and AV. The charge is real and the model
holds it, so it is not injection, but recursion (2) with the nominal capacitors does not know it,
and a two-terminal capacitance of either group (the capacitor bench of the ratio line) does not
show it. The script gives it as the designed charge with that wiring less the designed charge
without it.

The figures below are from `signoff sim signoff/sensor.toml injection [--schematic] --corner C
--at temp=0,27,60` at 44016b7. Charges are in fC a cycle, and the lines are in counts.

| netlist | corner | T (C) | SHP tie P / N | SHP real E2 P / N | SHB P / N | line P / N | coupling line |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0 | -0.007 / -0.006 | -0.004 / -0.003 | +0.044 / +0.045 | +0.09 / +0.10 | 0.00 |
| schematic | tt | 27 | -0.003 / -0.003 | -0.004 / -0.004 | +0.039 / +0.040 | +0.10 / +0.11 | 0.00 |
| schematic | tt | 60 | +0.001 / +0.001 | -0.009 / -0.008 | +0.029 / +0.030 | +0.04 / +0.06 | 0.00 |
| schematic | ss | 0 | -0.008 / -0.007 | -0.005 / -0.005 | +0.046 / +0.047 | +0.07 / +0.08 | 0.00 |
| schematic | ss | 27 | -0.005 / -0.004 | -0.003 / -0.002 | +0.043 / +0.044 | +0.11 / +0.12 | 0.00 |
| schematic | ss | 60 | -0.001 / -0.000 | -0.003 / -0.002 | +0.038 / +0.039 | +0.12 / +0.13 | 0.00 |
| schematic | ff | 0 | -0.005 / -0.004 | -0.006 / -0.006 | +0.039 / +0.040 | +0.06 / +0.08 | 0.00 |
| schematic | ff | 27 | -0.002 / -0.001 | -0.011 / -0.010 | +0.029 / +0.030 | +0.00 / +0.02 | 0.00 |
| schematic | ff | 60 | +0.002 / +0.003 | -0.022 / -0.021 | +0.012 / +0.013 | -0.15 / -0.14 | 0.00 |
| extracted | tt | 0 | -0.031 / -0.030 | -0.033 / -0.030 | +0.026 / +0.029 | -0.20 / -0.18 | 0.08 |
| extracted | tt | 27 | -0.032 / -0.031 | -0.033 / -0.032 | +0.029 / +0.031 | -0.18 / -0.17 | 0.08 |
| extracted | tt | 60 | -0.034 / -0.033 | -0.035 / -0.033 | +0.028 / +0.030 | -0.17 / -0.15 | 0.09 |
| extracted | ss | 0 | -0.030 / -0.029 | -0.031 / -0.029 | +0.021 / +0.023 | -0.18 / -0.16 | 0.07 |
| extracted | ss | 27 | -0.031 / -0.029 | -0.032 / -0.030 | +0.026 / +0.028 | -0.16 / -0.13 | 0.07 |
| extracted | ss | 60 | -0.033 / -0.031 | -0.033 / -0.031 | +0.028 / +0.030 | -0.14 / -0.11 | 0.08 |
| extracted | ff | 0 | -0.033 / -0.031 | -0.034 / -0.032 | +0.030 / +0.031 | -0.23 / -0.21 | 0.09 |
| extracted | ff | 27 | -0.034 / -0.032 | -0.035 / -0.033 | +0.029 / +0.031 | -0.23 / -0.21 | 0.09 |
| extracted | ff | 60 | -0.036 / -0.035 | -0.036 / -0.034 | +0.025 / +0.027 | -0.23 / -0.20 | 0.10 |

The line is met at every corner and temperature on both netlists, by at least 0.12 count on the
extracted netlist (ff, 0 and 27 C) and 0.20 count on the schematic (ff, 60 C). The extracted
cycles read about 0.03 fC lower in SHP and 0.01 to 0.02 fC lower in SHB than the schematic's,
because each plate A's wiring couples 0.008 to 0.013 fF more to PRE than to its share phase.

The coupling line, 0.07 to 0.10 count on the extracted netlist, belongs to the ratio line of the
error budget (0.1 %, 0.2 count). The MiM ratio error takes most of that already: C_PTAT : 4 C_vBE
is off by 0.05 to 0.07 % (docs/cap_array.md, "Ratio error"), which is 0.07 % x q_p / (q_p + q_b)
x N_PTAT = 0.0007 x 0.28 x 720, about 0.14 count. Together they are about 0.22 to 0.24 count, so
the ratio line is not met, and `brief:bench/ratio_coupling` lists it. Most of the coupling is
BP-BV, 7.05 fF in sensor_caps alone, where C_vBE's unit has a unit of C_PTAT on each side, so its
remedy is in the array. Two scratch edits of sensor_caps' pattern (not committed) tried to put
C_X units between the two groups. With C_PTAT's cross widened to two pitches, a C_X unit between
C_vBE and C_PTAT was cut off from its bus by the tracks, which cap_array refuses. With C_PTAT in a
row (columns 5, 7, 11 and 13 round C_vBE at 9), the tracks leave the plate bars' span of 44 to 92
um, which would bring back the longer bars and their couplings.

Runs outside the specification's corners follow, on the extracted netlist. The first two are
scratch edits of the ss, 0 C and ff, 60 C runs' decks at 44016b7 with the kit's passive corner files
swapped, and they are not committed. The 1.62 V rows are `signoff sim signoff/sensor.toml injection
--corner ss --at temp=0 --at vdd=1.62` (and `--corner ff --at temp=60`) at 44016b7.

| transistors | passives | T (C) | VDD (V) | SHP real E2 P (fC) | SHB P (fC) | line P / N |
|---|---|---|---|---|---|---|
| ss | cap and res low | 0 | 1.8 | -0.032 | +0.021 | -0.24 / -0.22 |
| ff | cap and res high | 60 | 1.8 | -0.035 | +0.026 | -0.16 / -0.14 |
| ss | cap and res high | 0 | 1.62 | +0.986 | -0.031 | +7.31 / +6.31 |
| ff | cap and res low | 60 | 1.62 | -0.030 | +0.028 | -0.15 / -0.12 |

At ss, 0 C and 1.62 V, S2 does not bring BP to E2 within PRE (see "Settling"), and the bench counts
the difference as charge. The specification holds VDD at 1.8 V, and this case is listed with the
settling one (`brief:characterisation/sharing_low_supply`).

### Checks of the bench

- On the schematic, every charge is the one of the earlier method (the bench subtracted C V(pre)
  with capacitances from an AC step, at 0b2f9c8) divided by (C_X + C_share) / C_X, since q is the
  charge on VX alone. Worked out with the earlier formula from the same runs, the two methods
  differed by 0.002 fC at most (ff, 60 C, SHB N, at 11010f8).
- The model's solver is checked against hand formulas for C_X, C_PTAT and C_vBE alone, with wiring
  from VX to VSS and to AP, and with a plate wired to VX that ends away from the model's voltage,
  which moves v_X but leaves no charge (tests/test_sharing_benches.py). The coupling figure is
  checked against a hand formula: with 10 fF from BP to BV and from AP to AV on C_X 400 fF, C_PTAT
  400 fF and C_vBE 100 fF, the pair AP-BP taken as one node gives 1.90 fC in an SHB share, against
  1.878 fC from the model, and either wire alone gives nothing. The deck is checked on a
  stand-in that plants known charges, to 1e-4 fC.
- D8's charge was checked against its drawn size at tt and 27 C on the schematic. In a scratch run
  of the SHB case at 5807388, with 0 V sources in its drain and source, the dummy drew 0.687 fC from
  BV while SHB_BN rose. Computed from the kit's model bin for w 0.42 and l 0.5 um (toxe 11.6 nm,
  so 2.98 fF/um2, cgdo 0.275 fF/um, cgdl 0.045 fF/um, dlc 0.066 um) with BV at E1 (0.601 V) and
  the threshold there (0.935 V), the channel holds 2.98 fF/um2 x 0.42 um x 0.368 um x 0.264 V =
  0.122 fC and the two overlaps 2 x 0.275 fF/um x 0.42 um x 1.8 V = 0.416 fC. The bias-dependent
  overlap adds up to 2 x 0.045 fF/um x 0.42 um x 1.5 V = 0.057 fC, so the hand figure is 0.54 to
  0.60 fC against 0.687 fC simulated, 13 % to 22 % low, with the same sense.
- S3's charge as drawn before the study was checked the same way (at 638eef1): with S3 twice as
  wide the SHB cycles moved by -0.330 fC, against -0.24 to -0.30 fC computed from its size.
- The bench starts each cycle from the operating point, where the plates float at voltages set by
  leakage (for example AP at 0.46 V against E1 at 0.60 V, ff, 27 C), not where a previous cycle
  left them. The model takes that first precharge step as designed charge.

## Injection study

The switches as first drawn (every switch at w 0.42 um on PRE, SHP or SHB, every edge 5 ns) missed
the line by up to 1.8 counts, and the remedies that the plan first named were measured and failed.
The study below chose the design of "Switches" from the plan's rows on.

### Why the first switches missed

Scratch probes of the first drawing's runs (ff, 60 C, schematic) showed three effects.

- E1 is a weak node at the speed of an edge. It is Q1's emitter at 100 nA, so it is about 260 kOhm,
  and C_X's large capacitance floats on VX rather than loading it. The switches' own charge moved
  E1 by 21 mV during PRE's fall. The share of a channel's charge that stays on a plate A therefore
  depends on how fast E1 recovers, which changes with the corner and the temperature.
- After the precharge, both plates of a capacitor float, and the gates' falling edges move the
  pair's common mode. AP and BP ended 0.41 V below E1 at ff, 60 C and 0.66 V below at ss, 0 C.
- At the end of an SHB share, S8 on the plate B opened while S7 still conducted, so the pair was
  pulled down (AV to 0.65 V below E1) while it was still joined to VX. VX lost 0.72 fC within 5 ns,
  and the turn-on had put most of that back, so q_SHB was the small difference of two large charges
  that change with the corner.

Each plate must therefore be left floating only after the node that sees VX has been let go. At
the end of a precharge the plate A must open first, since a plate B that opens first leaves its own
charge across the capacitor. At the end of a share the plate A (the VX side) must open first too,
while its plate B is still held on E1.

### Attempts

Every row is the project's injection bench on the schematic with the variant's switches and phases,
run by `python3 blocks/sensor/benches/studies/switches.py VARIANT` at 44016b7. Each figure is the
line in counts for the sign of v_X that reads farther from zero.

| variant | tt 0 | tt 27 | tt 60 | ss 0 | ss 27 | ss 60 | ff 0 | ff 27 | ff 60 | largest |
|---|---|---|---|---|---|---|---|---|---|---|
| drawn: every edge together, 5 ns, no dummies | -0.06 | -0.50 | -1.12 | +0.25 | -0.19 | -0.70 | -0.41 | -0.92 | -1.81 | 1.81 |
| s3_wide_dummy: S3 at 1.0 um, a 0.42 um dummy on AV on PRE's inverse | +0.75 | +0.50 | +0.11 | +0.89 | +0.67 | +0.41 | +0.55 | +0.20 | -0.47 | 0.89 |
| share_b_slow100: S6 and S8 fall over 100 ns | +1.03 | +1.09 | +1.09 | +0.91 | +0.93 | +0.98 | +1.20 | +1.25 | +1.10 | 1.25 |
| pre_slow50: PRE falls over 50 ns | -0.16 | -0.80 | -1.76 | +0.18 | -0.33 | -1.11 | -0.65 | -1.45 | -2.69 | 2.69 |
| plate_b_first: S2 and S4 fall 20 ns before S1 and S3 | +2.75 | +2.72 | +2.69 | +2.42 | +2.40 | +2.40 | +3.15 | +3.11 | +2.99 | 3.15 |
| plate_b_first_d2: and S2 at 0.84 um with a 0.42 um dummy on BP | -0.10 | -0.24 | -0.38 | +0.08 | -0.02 | -0.12 | -0.36 | -0.53 | -0.73 | 0.73 |
| attempt 1, plate_b_first_d2_d4: and S4 at 1.26 um with a 0.42 um dummy on BV, PRE_B over 20 ns | -0.78 | -1.00 | -1.25 | -0.61 | -0.82 | -1.07 | -0.98 | -1.20 | -1.47 | 1.47 |
| attempt 1, plate_b_first_d2_d4_small: the same with S4 at 0.42 um | -1.88 | -2.32 | -2.88 | -1.56 | -1.98 | -2.52 | -2.23 | -2.68 | -3.28 | 3.28 |
| attempt 1, share_b_late: S6 and S8 fall 20 ns after S5 and S7 | +1.05 | +1.12 | +1.11 | +0.92 | +0.95 | +1.00 | +1.23 | +1.28 | +1.10 | 1.28 |
| attempt 2, plate_b_slower: every plate B on its own phase, 15 ns fall against 5 ns | -0.12 | -0.32 | -0.71 | -0.04 | -0.14 | -0.38 | -0.33 | -0.67 | -1.27 | 1.27 |
| attempt 2, plate_b_slower_s7: and S7 at 0.6 um | +0.26 | +0.14 | -0.15 | +0.28 | +0.24 | +0.10 | +0.13 | -0.13 | -0.60 | 0.60 |
| attempt 2, plate_b_slower_s7_d68: and S6, S8 at 0.84 um with 0.42 um dummies D6, D8 | +0.29 | +0.27 | +0.12 | +0.26 | +0.32 | +0.29 | +0.23 | +0.08 | -0.24 | 0.32 |
| attempt 3, slow_fall: the plate-A phases fall over 2 ns, S7 at 0.5 um | +0.10 | +0.11 | +0.06 | +0.08 | +0.11 | +0.13 | +0.08 | +0.02 | -0.14 | 0.14 |
| slow_fall without D6 and D8 | +0.10 | +0.05 | -0.15 | +0.10 | +0.10 | +0.01 | +0.04 | -0.12 | -0.51 | 0.51 |
| slow_fall with S2 and S4 on PRE | +0.45 | +0.71 | +0.99 | +0.23 | +0.47 | +0.76 | +0.73 | +0.97 | +1.19 | 1.19 |
| slow_fall with the plate-B phases falling over 2 ns | -0.10 | -0.10 | -0.14 | -0.07 | -0.07 | -0.06 | -0.15 | -0.21 | -0.33 | 0.33 |
| slow_fall with the plate-B phases falling over 10 ns | +0.09 | +0.11 | +0.07 | +0.07 | +0.11 | +0.14 | +0.08 | +0.03 | -0.14 | 0.14 |
| slow_fall with the plate-B phases falling over 20 ns | +0.10 | +0.11 | +0.06 | +0.08 | +0.12 | +0.13 | +0.08 | +0.02 | -0.15 | 0.15 |
| slow_fall with the plate-A phases falling over 1 ns | +0.09 | +0.13 | +0.16 | +0.08 | +0.11 | +0.16 | +0.11 | +0.12 | +0.09 | 0.16 |
| slow_fall with the plate-A phases falling over 3 ns | +0.09 | +0.07 | -0.04 | +0.08 | +0.11 | +0.09 | +0.04 | -0.08 | -0.33 | 0.33 |
| slow_fall with S7 at 0.48 um | +0.05 | +0.06 | -0.02 | +0.04 | +0.07 | +0.08 | +0.03 | -0.05 | -0.22 | 0.22 |
| slow_fall with S7 at 0.52 um | +0.14 | +0.16 | +0.13 | +0.11 | +0.16 | +0.19 | +0.13 | +0.09 | -0.06 | 0.19 |
| slow_fall with PRE_B starting to fall 1 ns before PRE (review, V-2) | +1.08 | +0.73 | +0.48 | +1.17 | +0.87 | +0.61 | +0.85 | +0.52 | +0.23 | 1.17 |
| slow_fall with SHP_B and SHB_B starting to fall 1 ns early (review, V-2) | -0.36 | -0.30 | -0.31 | -0.29 | -0.26 | -0.20 | -0.42 | -0.41 | -0.53 | 0.53 |
| chosen: as slow_fall, but the plate-B phases fall 20 ns after the plate-A phases, over 5 ns | +0.10 | +0.10 | +0.06 | +0.08 | +0.12 | +0.13 | +0.07 | +0.02 | -0.15 | 0.15 |
| chosen with a 15 ns delay | +0.10 | +0.10 | +0.06 | +0.08 | +0.12 | +0.13 | +0.07 | +0.02 | -0.15 | 0.15 |
| chosen with a 3 ns delay | +0.10 | +0.10 | +0.06 | +0.08 | +0.12 | +0.13 | +0.07 | +0.01 | -0.15 | 0.15 |
| chosen with the plate-B phases falling over 15 ns | +0.10 | +0.10 | +0.06 | +0.08 | +0.12 | +0.13 | +0.07 | +0.02 | -0.15 | 0.15 |
| chosen with the plate-A phases falling over 3 ns | +0.09 | +0.07 | -0.06 | +0.09 | +0.11 | +0.08 | +0.03 | -0.10 | -0.35 | 0.35 |
| chosen without D6 and D8 | +0.09 | -0.01 | -0.23 | +0.09 | +0.07 | -0.06 | +0.02 | -0.18 | -0.60 | 0.60 |
| drawn with 1 pF of MiM from E1 to VSS (a probe, not a design) | +0.04 | -0.26 | -0.51 | +0.23 | -0.11 | -0.41 | -0.15 | -0.34 | -0.62 | 0.62 |

The first six rows are the plan's. Plate B first moves the SHP cycles by about +0.27 fC, S2's own
charge copied onto AP by S1, and a dummy on BP takes much of it back. In attempt 1 a dummy on BV
as well could not take back S4's charge, which has about 1 V of overdrive, and the error stayed
between -0.6 and -3.3 counts. Opening the share's plate B last by a 20 ns delay left S5's and S7's
turn-off charge on VX, about +1 count.

Attempt 2 opens every plate B last, so that no plate B is opened while its plate A is still joined
to E1 or VX. The charge that a plate A's precharge switch leaves on it as it opens is then matched
by what its share switch, of the same size and overdrive, gives it as it closes. S7 was made wider
to balance S3's turn-off charge on AV. The plate-B dummies moved the ff, 60 C end by about +0.37
count (compare slow_fall with and without them). That held the line at every point, by 0.03 count
at ss and 27 C. The remaining spread came from the 5 ns plate-A edge, at which a low-overdrive
switch's charge splits between its two sides in a way that changes with the corner. Attempt 3 makes
the plate-A fall 2 ns and S7 0.5 um wide, which keeps the line within 0.14 count.

Attempt 3 ordered the edges by a slower plate-B fall from the same tick, and the review of the
choice (doc/design_review.rst, V-2) showed that this rested on less than 1 ns: a plate-B fall that
starts 1 ns early moves the line to +1.17 or -0.53 count. The chosen design therefore delays every
plate-B fall by 20 ns, the digital delay of the plan's logic, after which neither the delay (3 to
20 ns) nor the plate-B fall time (5 or 15 ns) moves the line by more than 0.01 count. According to
the review's own decks, the dummies work by holding their plates B up when S6 and S8 open, so that
the plates A stay above VSS and S5 and S7 do not leak from VX.

The 1 pF probe shows that a stiffer E1 alone roughly halves the first drawing's error but does not
meet the line, so no capacitor was added to E1, which would also slow E1's settling.

### Cost in simulation time

bench-speed's stand-in of the front end can take the chosen switches (`--switches chosen`, see
"bench-speed: how long one conversion takes", section "The chosen switches of the sharing
network"). Over 100 cycles with the comparator's schematic and reltol 5e-4 (five runs of each deck
at 44016b7), the first drawing's deck took 176.1 accepted timepoints a cycle and 73.1 s of
transient per 1000 cycles (median), and the chosen deck 193.6 timepoints and 66.1 s. Against the
same netlist with every fall at 5 ns (153.2 timepoints, measured on the first version of the
chosen deck), the 2 ns plate-A falls and the 20 ns delay cost about 40 timepoints a cycle (26 %).
The chosen deck is still faster overall because its switches are smaller and it has seven MOSFETs
fewer.

### What the study leaves open

- Mismatch was not run on the network. The design cancels each plate A's turn-off charge with its
  share switch's turn-on charge, so a threshold mismatch between the two moves the line. One w
  0.42, l 0.5 um switch has a threshold sigma of 21 mV (30 samples of the kit's tt_mm section, a
  scratch operating point at tt, 27 C). Half its channel charge then moves by 0.626 fF x 21 mV / 2 =
  0.0066 fC, so S1 and S5 together give a sigma of about 0.08 count of line in SHP cycles, and 3
  sigma (0.24 count) exceeds the extracted margin of 0.12 count. The conversion's n_error, which
  will be run with mismatch samples, is the binding judge.
- Every cycle of the bench starts from the operating point, not from where a previous cycle left
  the plates.
- A 1 ns plate-A fall also holds the line (0.16 count at most, slow_fall_plate_a_1ns), but it was
  run only with the slower plate-B fall, so the logic must make 2 ns.

### Which switch opens first

A scratch run of the chosen design's ss, 0 C and ff, 60 C schematic runs at 44016b7 gives the time,
after the plate-A phase starts to fall, at which each switch's gate falls below its threshold above
its lower terminal (the threshold from the model at the switch's own bias).

| switch | ss, 0 C (ns) | overdrive before the fall (V) | ff, 60 C (ns) | overdrive before the fall (V) |
|---|---|---|---|---|
| S1, S3 (PRE, 2 ns) | 0.13 | 0.10 | 0.52 | 0.45 |
| S2 (PRE_B, 20 ns later, 5 ns) | 20.16 | 0.03 | 21.11 | 0.37 |
| S4 (PRE_B) | 22.61 | 0.91 | 23.20 | 1.10 |
| S5 (SHP, 2 ns) | 0.15 | 0.10 | 0.56 | 0.45 |
| S6 (SHP_B, 20 ns later, 5 ns) | 20.24 | 0.06 | 21.33 | 0.42 |
| S7 (SHB, 2 ns) | 0.13 | 0.08 | 0.51 | 0.44 |
| S8 (SHB_B, 20 ns later, 5 ns) | 20.29 | 0.06 | 21.26 | 0.42 |

At ss and 0 C the switches with a terminal near E1 are on by 30 to 100 mV only, which is why they
open within the first 10 % of their edges. Every plate B opens at least 20 ns after its plate A.

## Settling

The bench `settling` (blocks/sensor/benches/sharing/settling.sp) runs one SHP and one SHB cycle
with the normal phases and with PRE and the share each four times longer, from the same v_X, and
prints how far v_X ends apart, in % of the step of v_X (about 1.0 to 1.3 mV in SHP cycles and 2.6
to 3.4 mV in SHB cycles). Its phases have the edges of "Phases at the ports". The line of the error
budget is 0.1 %.

| netlist | corner | 0 C SHP / SHB (%) | 27 C SHP / SHB (%) | 60 C SHP / SHB (%) |
|---|---|---|---|---|
| schematic | tt | 0.0034 / 0.0011 | 0.0031 / 0.0012 | 0.0028 / 0.0015 |
| schematic | ss | 0.0027 / 0.0009 | 0.0027 / 0.0011 | 0.0025 / 0.0012 |
| schematic | ff | 0.0040 / 0.0013 | 0.0038 / 0.0014 | 0.0033 / 0.0018 |
| extracted | tt | 0.0009 / 0.0016 | 0.0027 / 0.0024 | 0.023 / 0.0010 |
| extracted | ss | 0.0001 / 0.0030 | 0.0016 / 0.0046 | 0.0063 / 0.0009 |
| extracted | ff | 0.0021 / 0.0008 | 0.015 / 0.0013 | 0.067 / 0.0011 |

Both were run with `signoff sim signoff/sensor.toml settling [--schematic] --corner C --at
temp=0,27,60` at 290ddb0 (the bench is the same at 44016b7). Every figure is within 0.1 %. The rows sharing_settling_shp and
sharing_settling_shb of signoff/sensor.toml hold the extracted figures to 0.1 % in every `signoff
run`. signoff notes that the bench's operating point converges only by ngspice's transient
fallback. The nodes that float there are VX and the plates, which the bench's start-up switch and
PRE set before the cycle is read.

The extracted SHP figure grows with temperature because it is not settling but a leak. The first
drawing's PRE fall left BV, which floats in SHP cycles, below VSS, and S4 and S8 (gates at 0 V) then
pulled it back by subthreshold current while the cycle ran. C_vBE carried the change to AV, which
also floats and couples to VX and AP. With the plate bars across the whole array (at 2af67bc), BV
sat 94 mV below VSS after PRE at ff, 60 C, AV moved 18 mV over a normal cycle, and the figure was
0.90 %. The shortened bars and their shields (at 11010f8) brought it to 0.074 %, and the present
switches read 0.067 %.

Runs outside the specification's corners follow, on the extracted netlist. The first two are
scratch edits of the ss, 0 C and ff, 60 C runs' decks at 290ddb0 with the kit's passive corner files
swapped, and they are not committed. The 1.62 V rows are `signoff sim signoff/sensor.toml settling
--corner ss --at temp=0 --at vdd=1.62` (and `--corner ff --at temp=60`) at 44016b7.

| transistors | passives | T (C) | VDD (V) | SHP / SHB (%) |
|---|---|---|---|---|
| ss | cap and res low | 0 | 1.8 | 0.0030 / 0.0034 |
| ff | cap and res high | 60 | 1.8 | 0.052 / 0.0008 |
| ss | cap and res high | 0 | 1.62 | 3.7 / 0.052 |
| ff | cap and res low | 60 | 1.62 | 0.068 / 0.0012 |

At ss, 0 C and 1.62 V, S2 has its gate at 1.62 V and its source at E2 (0.705 V), and it does not
bring BP to E2 within PRE. With the first drawing's switches (at e4dd590) it left BP 1.1 mV short,
in a scratch probe of that run's deck. The specification holds VDD at 1.8 V, so this case is listed in
signoff/pending (`brief:characterisation/sharing_low_supply`) with the gate booster as its remedy.
