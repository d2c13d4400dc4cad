# comparator: the sensor's autozeroed comparator

The cell `comparator` decides the sign of v_X = V(VX) - V(E1) once a cycle for the sensor front
end. It has two stages and a clocked latch. The first stage is a PMOS pair of low-threshold
devices (pfet_01v8_lvt) whose output is stored on an offset capacitor while the input sits on E1.
The second stage is a CMOS inverter that is autozeroed at the same time, followed by a like
inverter. The latch switch H passes the second stage's decision to CMP while LAT is high and leaves
CMP holding its charge while LAT is low. CMP therefore changes at most once a cycle, at the rise of
LAT, and the comparator adds no edge instant to the cycle. Build it with
`python -m sharebal.build blocks/sensor/comparator.py`. The schematic is
`sharebal/netlist/comparator.spice.j2`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V, 0 V | |
| VX | input | near E1 | the sharing node |
| E1 | input | 0.53 to 0.66 V | the reference node (Q1's emitter) |
| PB | input | about VDD - 1.1 V | gate of ptat_core's output mirror (port PB of ptat_core) |
| AZ | input | 1.8 V logic | high in ticks 1 to 3: input on E1, both stages autozeroed |
| AZB | input | 1.8 V logic | the exact inverse of AZ, switching at the same instants: input on VX |
| LAT | input | 1.8 V logic | high from the start of tick 7 to the start of tick 1 |
| CMP | output | 0 V or VDD - VT while LAT is high | high when v_X > 0; valid from 0.1 us after LAT rises until LAT next rises |

AZ, AZB and LAT are driven by the sensor's phase logic. They move only at the edge instants that the
cycle already has (ticks 1, 4 and 7). The input switches leave charge on VX that depends on the
order of AZ's and AZB's edges. AZB made from AZ by one inverter, one gate delay late, fails the row
recursion_match at ff, 60 C. That case was run on the front end assembled from the three extracted
cells, outside the project's benches, because the conversion bench is not built yet. CMP is read
at the decision edge, the start of tick 0.

## Circuit

| device | kind | w x l (um) | nets (d g s) | function |
|---|---|---|---|---|
| MT | pfet_01v8 | 8 x 2 | TL PB VDD | tail, about 1.4 uA |
| M1 | pfet_01v8_lvt | 1 x 0.5 | N1 E1 TL | reference input, output side |
| M2 | pfet_01v8_lvt | 4 x 0.5 | VSS CI TL | signal input, drain on VSS |
| M3 | nfet_01v8 | 0.42 x 20 | N1 N1 VSS | diode load of the first stage |
| SI1 | nfet_01v8 | 0.42 x 0.15 | CI AZ E1 | input to E1 |
| SI2 | nfet_01v8 | 0.42 x 0.15 | CI AZB VX | input to VX |
| COS | cap_mim_m3_1 | 17 x 17 | G3 (top), N1 (bottom) | offset storage, about 0.58 pF |
| MAN, MAP | nfet_01v8, pfet_01v8 | 0.42 x 4, 2 x 1 | O2 G3 | second stage (inverter A) |
| SAZ | nfet_01v8 | 0.42 x 0.48 | G3 AZ O2 | autozero switch of inverter A |
| SAZD | nfet_01v8 | 0.42 x 0.15 | G3 AZB G3 | dummy that takes back SAZ's charge |
| MBN, MBP | nfet_01v8, pfet_01v8 | 0.42 x 4, 2 x 1 | O3 O2 | inverter B, a copy of A |
| H | nfet_01v8 | 0.42 x 0.5 | CMP LAT O3 | latch switch |

The input pair is made of low-threshold devices because a pfet_01v8 needs about 1.0 V of gate to
source voltage at 0.5 uA. With E1 at 0.66 V (ss, 0 C) that would leave the tail 0.1 V.

The first stage has a gain of about 2, set by the diode load. The low gain keeps its output in the
linear range while it stores its own offset, including planted threshold shifts of 15 mV. It also
keeps the Miller capacitance off the input. M2's drain is on VSS, so the input node CI sees only
M2's bootstrapped gate capacitance and the two switches' junctions.

Inverter A is self-biased at its switching threshold by SAZ while AZ is high. The offset capacitor
then holds the difference between the first stage's output and that threshold. Inverter B is a
copy of A, so its threshold lies at A's stored level and needs no autozero of its own. The gain
after the offset capacitor takes 0.1 mV of input to CMP's high or low level within 0.1 us of LAT's
rise, so the latch is a sampling switch on CMP and not a regenerative pair.

The charge that SAZ leaves on G3 as it opens is the largest error after autozero. SAZD, driven by
AZB, takes most of it back, and SAZ's length (0.48 um against SAZD's 0.15 um) sets what remains.
The layout adds a net 0.06 fC onto G3 at the end of autozero through the coupling of AZ and AZB
(0.11 fF and 0.14 fF), which moves the offset by about -60 uV against the schematic. The length
was chosen so that both the extracted netlist and the schematic keep a margin under 100 uV.

The charge that SAZ and SAZD leave also varies with their threshold mismatch, and COS divides it.
COS is 17 x 17 um because, on the schematic with SAZ then 0.41 um long, the sigma of the offset
over 10 mismatch samples at tt fell from 36 uV with a 12 x 12 um capacitor to 18 uV with this one
(scratch runs of `signoff sim signoff/sensor.toml offset --schematic --samples 10 --corner tt`
on uncommitted variants of the device table).

## Timing

| tick | AZ | AZB | LAT | input node CI | what happens |
|---|---|---|---|---|---|
| 1 to 3 | high | low | low (from tick 1) | E1 | both stages autozeroed, CMP held |
| 4 to 6 | low | high | low | VX | the comparator tracks v_X through the share phase |
| 7, 0 | low | high | high | VX | H passes the decision to CMP; CMP is read at the start of tick 0 |

## Layout

The cell is 41.2 um x 19.2 um (790 um2, the plan allows about 1,500 um2 for the comparator with
its capacitors) and extracts to exactly its 14 devices, with 85 fF of wiring (`signoff run
signoff/sensor.toml`, commit 0f80f29). The picture `comparator.png` beside this page is drawn by
`python -m sharebal.views.picture build/gds/comparator.gds docs/comparator.png`. Stage 1 is on the left, COS in the middle and stage 2 on the right. VDD runs along the
top and VSS along the bottom, with the AZ and AZB buses under the VSS rail. The input node CI is
under 1 um long, and G3 leaves the top plate of COS on a short met4 tab. No clock wire runs over
or beside CI or G3. The remaining coupling onto them comes from the switches' own gate straps,
0.14 um from their drains.

## Results

Every figure below comes from `signoff run signoff/sensor.toml` (or `signoff sim` with the same
benches) on the extracted netlists of comparator and ptat_core, at commit 0f80f29. ptat_core
supplies E1 and PB. The benches are in `blocks/sensor/benches/comparator/`. The rows
comparator_offset, comparator_offset_mc, comparator_kickback, comparator_leak, comparator_delay
and comparator_current of `signoff/sensor.toml` gate CI. They are the comparator's lines of the
plan's error budget and current allowance, not rows of the locked specification.

### Residual offset after autozero

The offset bench (`offset.sp`) finds the input at which CMP turns high, with two staircases of
v_X (40 uV and then 4 uV steps), so the figures are on a 4 uV grid. Before each decision v_X
starts at vprev while the share phase begins and settles to the step's value with a 0.3 us time
constant, as in a conversion. The limit is 100 uV.

| corner | 0 C, vprev 0 / +1 / -1 mV | 27 C | 60 C |
|---|---|---|---|
| tt | 10 / 38 / 18 | 22 / 42 / 2 | 38 / 54 / 22 |
| ss | 10 / 58 / 34 | 18 / 50 / 14 | 26 / 46 / 2 |
| ff | 2 / 22 / 14 | 18 / 34 / 6 | 50 / 58 / 34 |

The table gives |offset| in uV. Over 10 fixed-seed mismatch samples (tt, 27 C, vprev +1 mV) the
largest |offset| is 86 uV, and the values run from 10 to 86 uV.

Planted threshold shifts cannot reach the extracted netlist, whose devices are renumbered. They
run on the schematic instead, where each device keeps its name: `make check-offset` runs
`blocks/sensor/benches/comparator/planted.py`, which shifts the threshold of M1, M2 (stage 1) and
MAN (stage 2's input) by -15 mV and +15 mV in turn, at tt, ss and ff, 0 C and 60 C, with vprev 0
and +-1 mV. It fails above 100 uV, and on any failed or missing run. At commit 0f80f29 its
largest |offset| per plant, shift and corner (uV) is:

| plant | shift (mV) | tt | ss | ff |
|---|---|---|---|---|
| M1 | -15 | 58 | 66 | 66 |
| M1 | +15 | 62 | 62 | 70 |
| M2 | -15 | 58 | 62 | 70 |
| M2 | +15 | 62 | 66 | 66 |
| MAN | -15 | 50 | 54 | 58 |
| MAN | +15 | 74 | 82 | 78 |

The largest is 82 uV (MAN +15 mV, ss, 0 C, vprev -1 mV). Against the same runs without plants
(2 to 66 uV on the schematic), a shift of 15 mV in M1 or M2 moves the offset by at most 8 uV, and
one in MAN by at most 20 uV.

As a check of the bench's sense and scale, an input offset vos added to v_X must move the result
by -vos. `signoff sim signoff/sensor.toml offset --samples 0 --corner tt --at temp=27 --at vprev=0
--at vos=0,50e-6,-50e-6` gives -22, -70 and +30 uV: shifts of -48 and +52 uV.

### Charge on VX

The kickback bench (`kickback.sp`) lets VX float on C_X (20 pF of cap_mim_m3_1 on E1) beside an
open share switch (nfet_g5v0d10v5) and C_PTAT. Four runs start at v_X = +2, +1, -1 and -2 mV and
measure the charge per cycle q. The bench splits it as q = q0 - c_in v_X + q_kick sign(v_X).

| corner | q_kick per decision (fC) | c_in, the leak (fF) | q0 per cycle (fC) |
|---|---|---|---|
| tt | -1.4e-5 | 4.80 | -0.0222 |
| ss | -1.1e-5 | 4.90 | -0.0220 |
| ff | -1.3e-5 | 4.69 | -0.0224 |

The allowances are 0.015 fC a decision and 20 fF. In this bench AZ and AZB are ideal exact
inverses, so the switches' charge cancels between the two. q0 is the charge of the whole node per
cycle, the open share switch and C_PTAT included. At 86 fC per 1000 counts it moves N_PTAT by 0.26
count.

Most of q0 comes from the simulator and not from the circuit. The bench sets no gmin, and ngspice
then puts its default of 1e-12 S in parallel with every pn junction. The junctions that VX sees
drain about 2 pA through it. The table gives q0 from copies of the bench's own decks with a lower
gmin added to their `.options` line, run with `ngspice -b`. The decks come from `signoff sim
signoff/sensor.toml kickback --corner tt --at temp=27` (and ss at 0 C, ff at 60 C) at commit
4ad96c2.

| corner | q0 at gmin 1e-12 S (fC) | 1e-15 S | 1e-18 S | left by the circuit | from gmin |
|---|---|---|---|---|---|
| tt, 27 C | -0.0222 | -0.00177 | -0.00175 | -0.00175 | -0.0205 |
| ss, 0 C | -0.0236 | no operating point | no operating point | about -0.0019 | about -0.0216 |
| ff, 60 C | -0.0212 | -0.00205 | -0.00203 | -0.00203 | -0.0192 |

q0 falls in proportion to gmin. At ss, 0 C the operating point is not found below 1e-14 S, and
the circuit's part there is extrapolated from -0.00412 fC at 1e-13 S and -0.00215 fC at 1e-14 S.
Of the 0.26 count at tt, 27 C, gmin's part is 0.24 count and the circuit's own is 0.02 count. The
rows comparator_kickback and comparator_leak are read at the default gmin because the lower gmin
moves c_in by less than 1 % (4.81 fF against 4.77 fF at tt, 27 C) and q_kick by at most 1.2e-6 fC.

A hand estimate of c_in from the extracted netlist agrees within 20 %. M2's gate capacitance in
saturation is 2/3 x 8.2 fF/um2 x 2 um2 = 10.9 fF, and TL follows CI with gm2 / (gm1 + gm2) =
17.8 / 22.0 = 0.81 (the schematic's operating point at tt), which leaves 2.1 fF. CI's wiring adds
1.05 fF and the junctions and overlaps of SI1 and SI2 about 0.7 fF. The sum is 3.9 fF, against
4.8 fF measured.

### Delay and current

The delay bench (`delay.sp`) alternates v_X between +0.1 mV and -0.1 mV. The delay is from LAT's
rise to CMP crossing VDD/2, the slower of the rising and the falling decision. The allowance is
the one tick (1250 ns) before the decision edge. The current is the comparator's own supply,
averaged over two cycles, and the plan allows 4 uA of the sensor's 8 uA.

| corner | delay at 0 / 27 / 60 C (ns) | current at 0 / 27 / 60 C (uA) |
|---|---|---|
| tt | 7.37 / 6.64 / 6.41 | 2.12 / 2.46 / 2.93 |
| ss | 8.57 / 7.56 / 6.89 | 1.74 / 2.00 / 2.38 |
| ff | 6.86 / 6.44 / 7.33 | 2.58 / 3.00 / 3.56 |

CMP reaches 1.18 to 1.30 V when high (the latch switch is an nfet) and 0.03 to 0.15 V when low at
0.1 mV of input. The rising edge is the slower one by hand as well: H passes 0.9 V only once LAT
exceeds about 0.9 V + VT, 1.6 V, which is 4.4 ns into its 5 ns edge. The current agrees with the
operating point of the schematic at tt, 27 C, taken with AZ high: the tail (1.46 uA) and the two
inverters (0.56 uA each) add up to the supply's 2.57 uA.

### Crossings outside the specification's corners

These runs were made once, outside CI, at commit 0f80f29 on the extracted netlists. The
passives' corners were exchanged by editing the generated decks.

| case | offset (uV), vprev 0 / +1 / -1 mV | delay (ns) | current (uA) |
|---|---|---|---|
| ss, 0 C, VDD 1.62 V | -26 / -206 / +178 | 34.9 | 0.89 |
| ff, 60 C, VDD 1.62 V | -42 / -78 / +2 | 9.4 | 1.91 |
| ss, 0 C, res and cap low | +1 mV: -58 | 8.7 | 1.74 |
| ff, 60 C, res and cap high | +1 mV: -46 | 6.6 | 3.55 |

At ss, 0 C and 1.62 V the comparator still decides, but it keeps about a fifth of the previous
v_X, so the offset depends on it by up to 206 uV. The inverters' pfet_01v8 devices (|VT| about
1 V) are then starved. The specification holds VDD at 1.8 V, so no row sees this. The case is on
the open list as `brief:characterisation/comparator_low_supply`. One attempt put low-threshold
pfets (w 1 um, l 2 um) in both inverters, on an uncommitted copy of the tree at commit 4e6a7e7.
It removed the dependence on the previous v_X there, but at 1.8 V it spread the offset over the
corners to 90 to 242 uV, so it was not kept.

## Limits

- CMP is a held node while LAT is low. When LAT falls, H's charge takes a held low below VSS and
  a held high down, the further the less CMP is loaded, so a single small gate that reads it has
  more than VDD across its input until LAT next rises. Place the gate that reads it close to the
  cell and read it at the decision edge.
- CMP's high level is VDD - VT of the latch switch, 1.0 V at ss, 0 C and 1.62 V.
- The second stage has static gain, not a regenerative pair. An input within about 5 uV of the
  threshold leaves CMP between 0.3 V and 1.1 V at the decision edge (tt, 27 C, the offset bench's
  fine staircase at commit 0f80f29).
