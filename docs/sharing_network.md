# sharing_network: the capacitors and their switches

`sharing_network` holds the front end's capacitor array, `sensor_caps` (C_X 200 units, C_PTAT 4,
C_vBE 1; see docs/cap_array.md), and the thick-oxide switches that precharge and share C_PTAT and
C_vBE and reset C_X. Every switch is an nfet_g5v0d10v5 of w 0.42 um and l 0.5 um, the least the
kit's thick-oxide models take, with its body on VSS. The gates are driven straight from the ports,
so 1.8 V logic drives them in the sensor's rows and the gate booster can drive them later.

## Switches

| switch | between | gate | phase |
|---|---|---|---|
| S1 | AP and E1 | PRE | precharge C_PTAT's top plate |
| S2 | BP and E2 | PRE | precharge C_PTAT's bottom plate |
| S3 | AV and E1 | PRE | precharge C_vBE's top plate |
| S4 | BV and VSS | PRE | precharge C_vBE's bottom plate |
| S5 | AP and VX | SHP | share C_PTAT |
| S6 | BP and E1 | SHP | share C_PTAT |
| S7 | AV and VX | SHB | share C_vBE |
| S8 | BV and E1 | SHB | share C_vBE |
| S9 | VX and E1 | RST | reset C_X |

AP, BP, AV and BV are C_PTAT's and C_vBE's plates (A on top). There are no dummies. Full-size
dummies on the plates A (w 0.42 um, gates on the inverted share phases) were drawn first, but they
added about -0.72 fC a cycle on VX at tt and 27 C, twice the charge they were meant to cancel, so
they were removed (see "Charge injection").

## Ports

| port | layer | where |
|---|---|---|
| VX | met4 | the bus along the array's top |
| E1 | met3 | the rail above the bus, joined to the array's E1 bar by a met2 riser at the left |
| E2 | met3 | the lowest rail below the array |
| VSS | met1 | the upper row's tap rail, joined to the lower row's by a met2 riser at the left |
| RST, PRE, SHP, SHB | met3 | the rails above the upper row; PRE, SHP and SHB are repeated below the lower row through met2 risers at the right |

## Layout

The plate-A switches (S1, S5, S9, S7, S3) sit in a row above the array, between the VX bus
and the gate rails, so that VX and the plates A stay on the top side. The plate-B switches (S2, S6,
S8, S4) sit in a row below the array, under the BP and BV bars. Each switch reaches its nets by
met2 wires that drop straight onto the bars, and its gate by a met2 wire to its rail.

The bars of C_PTAT's and C_vBE's plates (AP, AV above the array, BP, BV below it) span only the
middle columns (44 to 92 um from the first unit's edge), where the plates' tracks and wires come
out and the switches land. A met3 strip on E1 runs between AP and AV and between BP and BV. Below
the bottom row a met3 strip on VSS lies between BV and the gate rails, and PRE's rail is the
farthest of the three. These shields keep every gate and every other plate off a plate that
floats (see "Settling"). The extracted couplings that matter are these:

| between | with full-width bars (fF) | as drawn (fF) |
|---|---|---|
| PRE and BV | 3.61 | 0.13 |
| AP and AV | 13.40 | 0.92 |
| VX and AV | 6.95 | 3.44 |
| VX and AP | 9.87 | 7.19 |
| BP and BV | 19.83 | 7.31 |

The cell's area is 19,162 um2 (160.02 x 119.75 um). It extracts to 9 transistors against the device
budget of 12 (`make check-devices`, where the 209 MiM units are listed but not counted). Both
figures and the table's right column are from `signoff run signoff/sensor.toml --only
drc,lvs,pex` at 11010f8, which the cell passes. The left column is the same run at 2af67bc.

## Charge injection

The bench `injection` (blocks/sensor/benches/sharing/injection.sp) measures the net charge that the
switches leave on a floating VX over one whole cycle, from before PRE until two ticks after the
share, with v_X at +1 mV (P) and -1 mV (N) before the cycle. ptat_core supplies E1 and E2. Each
SHP cycle is run twice. With the tie, the network's E2 is tied to E1 by a bench source, so C_PTAT
is precharged to zero. With the core's real E2, it is precharged to E1 - E2.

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

E1 and E2 take their simulated voltages at each moment. The injection q is the charge that, put
on VX alone at the end, moves the designed v_X to the simulated one. The script also prints the
line of the error budget for each sign, a q(SHP, real E2) + b q(SHB) in counts, with a and b from
the run's own E1 and E1 - E2. The line is met within 0.35 count, and 0.03 fC a cycle is the same
line when one charge is left in every cycle. At tt and 27 C, a is 8.5 and b 3.4 counts per fC.

The figures below are from `signoff sim signoff/sensor.toml injection [--schematic] --at
temp=0,27,60` at 11010f8. Charges are in fC a cycle, and the line is in counts.

| netlist | corner | T (C) | SHP tie P / N | SHP real E2 P / N | SHB P / N | line P / N |
|---|---|---|---|---|---|---|
| schematic | tt | 0 | +0.001 / -0.001 | +0.044 / +0.043 | -0.147 / -0.149 | -0.04 / -0.06 |
| schematic | tt | 27 | -0.011 / -0.013 | +0.033 / +0.031 | -0.223 / -0.225 | -0.48 / -0.50 |
| schematic | tt | 60 | -0.015 / -0.017 | +0.027 / +0.025 | -0.314 / -0.316 | -1.10 / -1.12 |
| schematic | ss | 0 | +0.019 / +0.017 | +0.065 / +0.064 | -0.096 / -0.097 | +0.24 / +0.23 |
| schematic | ss | 27 | -0.002 / -0.004 | +0.045 / +0.043 | -0.171 / -0.173 | -0.18 / -0.19 |
| schematic | ss | 60 | -0.012 / -0.014 | +0.036 / +0.034 | -0.256 / -0.258 | -0.68 / -0.70 |
| schematic | ff | 0 | -0.010 / -0.012 | +0.029 / +0.027 | -0.205 / -0.207 | -0.39 / -0.41 |
| schematic | ff | 27 | -0.014 / -0.016 | +0.023 / +0.021 | -0.284 / -0.286 | -0.90 / -0.93 |
| schematic | ff | 60 | -0.017 / -0.019 | +0.012 / +0.010 | -0.389 / -0.391 | -1.78 / -1.81 |
| extracted | tt | 0 | -0.058 / -0.057 | -0.056 / -0.055 | -0.177 / -0.175 | -0.98 / -0.97 |
| extracted | tt | 27 | -0.064 / -0.062 | -0.057 / -0.056 | -0.192 / -0.191 | -1.14 / -1.12 |
| extracted | tt | 60 | -0.069 / -0.068 | -0.047 / -0.046 | -0.222 / -0.221 | -1.33 / -1.31 |
| extracted | ss | 0 | -0.059 / -0.057 | -0.057 / -0.056 | -0.166 / -0.164 | -0.84 / -0.82 |
| extracted | ss | 27 | -0.064 / -0.063 | -0.061 / -0.059 | -0.176 / -0.174 | -0.97 / -0.96 |
| extracted | ss | 60 | -0.072 / -0.070 | -0.062 / -0.061 | -0.196 / -0.194 | -1.17 / -1.15 |
| extracted | ff | 0 | -0.059 / -0.058 | -0.053 / -0.052 | -0.194 / -0.193 | -1.17 / -1.15 |
| extracted | ff | 27 | -0.064 / -0.063 | -0.046 / -0.045 | -0.219 / -0.218 | -1.31 / -1.30 |
| extracted | ff | 60 | -0.065 / -0.064 | -0.012 / -0.011 | -0.263 / -0.262 | -1.40 / -1.38 |

The line is missed at every corner on the extracted netlist, by 0.8 to 1.4 counts against 0.35,
and on the schematic everywhere but ss at 0 and 27 C and tt at 0 C. It stays listed in
signoff/pending (`brief:bench/injection`). The SHB cycles miss because S3's turn-off charge is not
cancelled, since S4 on the other plate turns off after it, and S8's turn-off adds more. With one
switch at a time made ideal (tt, 27 C, an earlier scratch run on the schematic), S3 left -0.22 to
-0.31 fC and S8 -0.08 to -0.21 fC. S7 wider (w 0.63 um or 2 fingers) moved SHB positive but spread
it further over the corners, and no sizing tried meets the line at every corner and temperature.
The switch design that closes it is the injection study's.

On the extracted netlist the SHP cycles read 0.02 to 0.12 fC lower than on the schematic. The
wiring from the gates to the plates (0.10 to 0.16 fF each, as drawn) is the likely path, but no run
has separated it. With the plate bars across the whole array (at 2af67bc) the same bench read -0.9
to -1.3 fC in SHP cycles, about -10 to -12 counts of line. There PRE's fall left BV about 70 mV
below the model's value at tt and 27 C through 3.6 fF, and AV followed it into the island through
20 fF of wiring. In a scratch check of that run, with AV and BV held at their
simulated voltages in the model, shp_p read -0.008 fC instead of -1.18 fC.

### Checks of the bench

- On the schematic, every charge is the one of the earlier method (the bench subtracted C V(pre)
  with capacitances from an AC step, at 0b2f9c8) divided by (C_X + C_share) / C_X, since q is now
  the charge on VX alone. Worked out with the earlier formula from the same runs, the two methods
  differ by 0.002 fC at most (ff, 60 C, SHB N).
- The model's solver is checked against hand formulas for C_X, C_PTAT and C_vBE alone, and with
  wiring from VX to VSS and to AP (tests/test_sharing_benches.py). The deck is checked on a stand-in
  that plants known charges, to 1e-4 fC.
- The charge of one switch as drawn was checked against a second run at tt and 27 C on the
  schematic. With S3 twice as wide (a scratch edit of that run's netlist at 638eef1), the SHB cycles
  moved by -0.330 fC, so S3 at w 0.42 um leaves about -0.33 fC on AV. Computed from the kit's model
  bin for w 0.42 and l 0.5 um (toxe 11.6 nm, so 2.98 fF/um2, cgdo 0.275 fF/um, dlc 0.066 um) and the
  switch's threshold at its bias (0.935 V, from an operating point with its source on E1 at 0.601
  V), the channel holds 2.98 fF/um2 x 0.42 um x 0.368 um x 0.264 V = 0.121 fC. The overlap takes
  0.116 fF x 1.54 V = 0.178 fC as the gate falls from E1 + VT to 0 V after the switch is off. Half
  the channel and the overlap give -0.24 fC, and all of the channel -0.30 fC, against -0.33 fC
  simulated. The computed figure leaves out the bias-dependent overlap (cgdl, up to 0.03 fC more).
- Computed from its size, at tt and 27 C, the removed dummy D5 moved about -0.58 fC on its island
  (channel charge 0.625 fF x 0.264 V = 0.165 fC, and overlap 2 x 0.275 fF/um x 0.42 um x 1.8 V =
  0.417 fC), against -0.72 fC simulated as the difference with and without the dummies at
  0b2f9c8. The computed figure leaves out the model's bias-dependent overlap.
- The bench starts each cycle from the operating point, where the plates float at voltages set by
  leakage (for example AP at 0.46 V against E1 at 0.60 V, ff, 27 C), not where a previous cycle
  left them. The model takes that first precharge step as designed charge.

## Settling

The bench `settling` (blocks/sensor/benches/sharing/settling.sp) runs one SHP and one SHB cycle
with the normal phases and with PRE and the share each four times longer, from the same v_X, and
prints how far v_X ends apart, in % of the step of v_X (about 1.0 to 1.3 mV in SHP cycles and 2.6
to 3.4 mV in SHB cycles). The line of the error budget is 0.1 %.

| netlist | corner | 0 C SHP / SHB (%) | 27 C SHP / SHB (%) | 60 C SHP / SHB (%) |
|---|---|---|---|---|
| schematic | tt | 0.0035 / 0.0099 | 0.0031 / 0.014 | 0.0028 / 0.019 |
| schematic | ss | 0.0026 / 0.0055 | 0.0027 / 0.011 | 0.0024 / 0.015 |
| schematic | ff | 0.0040 / 0.014 | 0.0036 / 0.018 | 0.0032 / 0.023 |
| extracted | tt | 0.0006 / 0.0016 | 0.0035 / 0.0024 | 0.025 / 0.0008 |
| extracted | ss | 0.0002 / 0.0030 | 0.0014 / 0.0046 | 0.0068 / 0.0007 |
| extracted | ff | 0.0034 / 0.0008 | 0.018 / 0.0013 | 0.074 / 0.0009 |

Both were run with `signoff sim signoff/sensor.toml settling [--schematic] --at temp=0,27,60` at
11010f8. Every figure is within 0.1 %, at the crossings that the specification allows too (ss at
0 C and ff at 60 C). The rows sharing_settling_shp and sharing_settling_shb of signoff/sensor.toml
hold the extracted figures to 0.1 % in every `signoff run`. signoff notes that the bench's operating
point converges only by ngspice's transient fallback. The nodes that float there are VX and the
plates, which the bench's start-up switch and PRE set before the cycle is read.

The extracted SHP figure grows with temperature because it is not settling but a leak. PRE's fall
leaves BV, which floats in SHP cycles, a few tens of mV below VSS, and S4 and S8 (gates at 0 V)
then pull it back by subthreshold current while the cycle runs. C_vBE carries the change to AV,
which also floats and couples to VX and AP. With the full-width bars of 2af67bc, BV sat 94 mV below
VSS after PRE at ff, 60 C, AV moved 18 mV over a normal cycle, and the figure was 0.90 % there. As
drawn, BV sits 22 mV below VSS and the figure is 0.074 %.

Runs outside the specification's corners follow. The first two are scratch runs of the ff, 60 C
run's deck at e4dd590 (the layout of 11010f8) with the kit's files edited, and they are not
committed.

| transistors | passives | T (C) | VDD (V) | SHP / SHB (%) |
|---|---|---|---|---|
| ss | cap and res low | 0 | 1.8 | 0.0028 / 0.0034 |
| ff | cap and res high | 60 | 1.8 | 0.058 / 0.0007 |
| ss | cap and res high | 0 | 1.62 | 3.8 / 0.056 |
| ff | cap and res low | 60 | 1.62 | 0.077 / 0.0010 |

The two 1.62 V rows are `signoff sim signoff/sensor.toml settling --corner ss --at temp=0 --at
vdd=1.62` (and `--corner ff --at temp=60`) at e4dd590. At ss, 0 C and 1.62 V, S2 has its gate at 1.62 V and its
source at E2 (0.705 V), and it leaves BP 1.1 mV from E2 at the end of PRE. The specification holds
VDD at 1.8 V, so this case is listed in signoff/pending (`brief:characterisation/sharing_low_supply`)
with the gate booster as its remedy.
