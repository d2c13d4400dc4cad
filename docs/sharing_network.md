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

The plate-A switches (S1, S3, S5, S7, S9) sit in a row above the array, between the VX bus
and the gate rails, so that VX and the plates A stay on the top side. The plate-B switches (S2, S4,
S6, S8) sit in a row below the array, beside the E1, BP and BV bars. Each switch reaches its nets by
met2 wires that drop straight onto the bars, and its gate by a met2 wire to its rail. The lower row
sits left of the array's middle columns, where the array's own met2 wires come down to the B bars.

The cell's area is 18,922 um2 (`signoff run signoff/sensor.toml --only drc,lvs,pex` at 0b2f9c8,
which it passes). It extracts to 9 transistors against the device budget of 12 (`make
check-devices`, where the 209 MiM units are listed but not counted).

## Charge injection

The bench `injection` (blocks/sensor/benches/sharing/injection.sp) measures the net charge that the
switches leave on a floating VX over one whole cycle, from before PRE until after the share, with
v_X at +1 mV (P) and -1 mV (N) before the cycle. ptat_core supplies E1 and E2. The designed charge
is taken out in two ways:
- For SHP with the tie, the network's E2 is tied to E1 by a bench source, so C_PTAT is precharged to
  zero.
- For SHB, and for SHP with the core's real E2, the designed charge C V(pre) is subtracted, with C
  measured on the same instance and V(pre) read as PRE falls.

The allowance of the error budget of recursion_match is 0.03 fC a cycle. On the schematic, without
dummies, the figures are (fC a cycle, `signoff sim signoff/sensor.toml injection --schematic
--at temp=0,27,60` at 0b2f9c8):

| corner | T (C) | SHP tie P / N | SHP real E2 P / N | SHB P / N |
|---|---|---|---|---|
| tt | 0 | +0.001 / -0.001 | +0.045 / +0.043 | -0.148 / -0.149 |
| tt | 27 | -0.011 / -0.013 | +0.034 / +0.032 | -0.225 / -0.227 |
| tt | 60 | -0.015 / -0.017 | +0.028 / +0.025 | -0.316 / -0.318 |
| ss | 0 | +0.019 / +0.018 | +0.066 / +0.064 | -0.096 / -0.097 |
| ss | 27 | -0.002 / -0.004 | +0.045 / +0.044 | -0.172 / -0.173 |
| ss | 60 | -0.013 / -0.015 | +0.037 / +0.035 | -0.258 / -0.259 |
| ff | 0 | -0.010 / -0.012 | +0.030 / +0.028 | -0.206 / -0.208 |
| ff | 27 | -0.014 / -0.016 | +0.023 / +0.021 | -0.286 / -0.288 |
| ff | 60 | -0.017 / -0.019 | +0.013 / +0.010 | -0.391 / -0.393 |

The SHP cycles come near the allowance, because S1 and S5 are equal and the charge S1 leaves on AP
as PRE falls is taken back when S5 turns on. The SHB cycles miss it by 3 to 13 times. With one
switch at a time made ideal (tt, 27 C), S3's turn-off leaves -0.22 to -0.31 fC that nothing
cancels, because S4 on the other plate turns off after it, and S8's turn-off adds -0.08 to -0.21
fC. S7 wider (w 0.63 um or 2 fingers) moves SHB positive but spreads it further over the corners,
and no sizing tried meets 0.03 fC at every corner and temperature. The SHB line needs a change of
timing or topology (for example S4 opened before S3), which is not made yet.

Computed from its size, at tt and 27 C, the removed dummy D5 moved about -0.58 fC on its island (channel charge
0.625 fF x 0.264 V = 0.165 fC, and overlap 2 x 0.275 fF/um x 0.42 um x 1.8 V = 0.417 fC), against
-0.72 fC simulated as the difference with and without the dummies. The computed figure leaves out the
model's bias-dependent overlap.

On the extracted netlist the bench does not measure injection yet. Its capacitance step picks up
the wiring from the plates A to E1 (34 fF from AP, 13 fF from AV), so it subtracts the wrong designed
charge and reads 2 to 7 fC. This is listed in signoff/pending.

## Settling

The bench `settling` (blocks/sensor/benches/sharing/settling.sp) runs one SHP and one SHB cycle
with the normal phases and with PRE and the share each four times longer, from the same v_X, and
prints how far v_X ends apart, in % of the designed step of v_X (about 1.1 and 3.0 mV). The line of
the error budget is 0.1 %.

| netlist | SHP (%) | SHB (%) | at |
|---|---|---|---|
| schematic | 0.0024 to 0.0040 | 0.0055 to 0.023 | tt, ss, ff at 0, 27 and 60 C |
| extracted | 0.0055 (ss, 0 C) to 0.90 (ff, 60 C) | 0.0007 to 0.0047 | tt, ss, ff at 0, 27 and 60 C |

Both were run with `signoff sim signoff/sensor.toml settling [--schematic] --at temp=0,27,60` at
0b2f9c8. On the extracted netlist the SHP figure grows with temperature (tt: 0.022, 0.099 and 0.39 %
at 0, 27 and 60 C) and with the length of the phases, so it looks like a drift of VX over the longer
run rather than settling left over. It is over 0.1 % at 60 C, and its cause is not found yet. At
the crossings that the specification allows, ss at 0 C reads 0.0055 % and ff at 60 C 0.90 %.
