# cap_array: the unit-capacitor array

`sharebal.primitives.cap_array.cap_array()` draws a common-centroid array of
sky130_fd_pr__cap_mim_m3_1 units from a pattern of group letters. The sensor's own array,
`sensor_caps`, is built with it and holds C_X (200 units), C_PTAT (4) and C_vBE (1). Each figure
below was made by `signoff run signoff/primitives.toml` at commit f1e0d1f unless its section names
another run.

## How the array is drawn

One group, the shared group, fills the array and serves as the other groups' dummies. Its units
and the dummies (D) sit on one met3 bottom plate at the capm spacing of 0.84 um (capm.2a). Every
other group's touching units make an island with its own bottom plate, 2.0 um from the rest, which
keeps the 1.2 um between bottom plates (capm.2b) and leaves room for a via2 tab. A column or row
gap is wide wherever two plates meet along it, so the grid stays straight.

| layer | what it carries |
|---|---|
| capm | the top plate (A) of each unit, 6.92 um square for the sensor |
| met4 | a 2.9 um landing strip on each top plate with its via3 array; straps between the shared group's landings; the other groups' tracks and their shields |
| met3 | the bottom plates (B), the shared plate's bar below the array, the other groups' A and B bars |
| met2 | each island's bottom plate, from its via2 tab down under the array to its B bar |

Each island's top plates leave on a 0.4 um met4 track up a column gap, beside the island, to the
group's A bar above the array. A 0.4 um met4 shield runs on each side of the track, tied by via3 to
the shared bottom plate below, from the track's start up to the first row that has the shared
plate on both sides. Beside shared units alone a shield would only add to the shared group's
capacitance, so it ends there. The landing strip is kept under 3 um wide, so that the wide-metal
spacing of m4.5a and m4.5b never applies between landings.

The shared group's landings are strapped in every column and reach a met4 bus above the A bars
from the top row. Horizontal straps are added, from the bottom row up, only where a column would
otherwise be cut off. A dummy's top plate is tied by a via3 to the shared plate in a gap beside it.

## Parameters and ports

| parameter | meaning |
|---|---|
| `pattern` | rows of group letters, row 0 at the top, D for a dummy (default: 18 units of X round a cross of group 1 with group 2 at its centre, 2 dummies) |
| `unit_um` | the unit's capm size, w = l or a (w, l) pair, 2 to 30 um on the 5 nm grid |
| `shared` | the group that fills the array (default: the largest) |
| `groups` | the letters you expect, each of which must have a unit |
| `rename` | new names for ports |
| `bar_span_um` | (x1, x2) of the other groups' port bars, in um from the first unit's left edge (default: the array's whole width) |

| port | layer | where |
|---|---|---|
| A of the shared group | met4 | the bus along the top |
| B of the shared group | met3 | the bar merged with the bottom row's plate |
| A of each other group | met3 | a bar above the array |
| B of each other group | met3 | a bar below the shared group's bar |

With `bar_span_um` the other groups' bars span only x1 to x2, which must hold every track and
bottom-plate wire with 1 um of bar beside it. A 0.4 um met3 strip then runs between each two
neighbouring bars, above the array and below it, and is tied to the shared plate by a met3 leg left
of the bars. Short, shielded bars keep a floating plate of one group from moving another group's
plate. The shared group's bus and bar still span the whole array.

Before anything is drawn, `cap_array()` refuses each of these with a ValueError that names the
parameter:
- a unit off the grid or outside 2 to 30 um;
- a listed group with no unit;
- a group other than the shared one on the border;
- a pattern that breaks the common-centroid rule of `sharebal.primitives.pattern`, which it checks
  on the pattern and on the drawn centres at the array's mean pitch;
- two groups that need the same channel;
- a shared unit that straps cannot join to the bus;
- a bar span that is no pair on the grid, leaves no room for the shields' leg inside the array, or
  leaves out a track or wire.

`cap_unit()` draws one unit as the arrays draw it, alone, with ports A and B. The ratio bench uses
it as its second reference. The picture of the default is docs/primitives/cap_array.png.

## sensor_caps

`blocks/sensor/sensor_caps.py` draws 11 rows of 19 units. C_vBE (V) is at the centre, C_PTAT (P) is a
cross round it, and C_X (X) fills the rest, with dummies at the four corners. C_X's plates A and B
are the ports VX and E1. The array is 11 by 19 rather than 15 by 14 because only with an odd
number of rows and columns can the single C_vBE unit sit on the common centroid once the wide gaps
round it are drawn.

| port | plate |
|---|---|
| VX, E1 | C_X top, bottom |
| AP, BP | C_PTAT top, bottom |
| AV, BV | C_vBE top, bottom |

Its plate bars span the middle columns, 44 to 92 um from the first unit's edge, where the tracks
of C_PTAT and C_vBE come out and the sharing network's switches land (see "sharing_network: the
capacitors and their switches", section "Layout").

sensor_caps passes drc, lvs and pex in both `signoff run signoff/primitives.toml` and `signoff run
signoff/sensor.toml`.

### Area

| | um | um2 |
|---|---|---|
| units and gaps | 151.24 x 89.16 | 13,485 |
| bounding box, with the bars, their shields and the bus | 151.52 x 100.96 | 15,297 |
| the plan's estimate (15 x 14 units at a 7.76 um pitch) | | 12,650 |

The bounding box is 21 % over the plan's estimate. The eight wide gaps round the cross add 1.16 um
each to the pitch, and the four port bars, their two shields, the shared bar and the bus add 11.8
um of height. The area is from `signoff run signoff/sensor.toml --only drc,lvs,pex` at 11010f8.

## Ratio error

The bench `cap_ratio` (benches/primitives/cap_ratio.sp) drives each group's plate B with 1 V and
holds every plate A at 0 V. C_group is the charge that flows into the group's own plate A per volt,
so wiring between its plates counts and capacitance from plate A to other nets does not. It is
measured twice, from the AC current at 1 MHz and from the charge of a 1 V step. The post script
(benches/primitives/cap_ratio.py) prints these figures:

| figure | meaning |
|---|---|
| `error_pct` | the largest \|C_group / (n C_unit) - 1\| with C_unit one unit of the kit's model (the specification's row) |
| `error_q_pct` | the same from the charge |
| `methods_pct` | how far the charge and AC values differ, at most |
| `drawn_pct` | the same as `error_pct` against cap_unit, extracted |
| `unit_excess_pct` | how far the extracted cap_unit is over the model's unit |
| `stray_ff` | the largest coupling from one group's plate B into another group's plate A |

| corner | C_unit (fF) | error_pct | drawn_pct | unit_excess_pct |
|---|---|---|---|---|
| tt | 99.97 | 3.25 | 0.70 | 2.53 |
| ss (cap high) | 114.48 | 2.84 | 0.62 | 2.21 |
| ff (cap low) | 86.60 | 3.76 | 0.81 | 2.92 |

The limit is 0.5 %, so the row is not met, and it stays open in signoff/pending.

The kit's Magic technology puts the capm on the met3 plane, so Magic counts the met4 landing
above a top plate as met4 over met3 (84 aF/um2, and its edge fringe), though the top plate, on the
landing's own net, lies between them. One unit alone extracts 2.53 fF between its plates beyond
the model's 99.97 fF. With the landing strip narrowed from 2.9 to 1.5 and 0.6 um, this fell to
1.73 and 1.21 fF, a slope of 84 to 85 aF/um2 of the strip's area, which is Magic's met4-over-met3
coefficient. Every group therefore starts
2.2 to 2.9 % over n C_unit, which is why the row's reason in signoff/pending starts with "tool:".
`drawn_pct` takes that term out and stands in for the row.

Against the drawn unit, each group of the extracted arrays reads as follows (`signoff sim
signoff/primitives.toml cap_ratio` at 11010f8, with sensor_caps' short bars; the other figures of
this section are unchanged by them):

| group | units | tt | ss | ff |
|---|---|---|---|---|
| sensor_caps C_X | 200 | +0.49 % | +0.43 % | +0.56 % |
| sensor_caps C_PTAT | 4 | +0.42 % | +0.37 % | +0.48 % |
| sensor_caps C_vBE | 1 | +0.36 % | +0.31 % | +0.41 % |
| cap_array X | 18 | +0.70 % | +0.62 % | +0.81 % |
| cap_array 1 | 4 | +0.42 % | +0.37 % | +0.48 % |
| cap_array 2 | 1 | +0.36 % | +0.31 % | +0.41 % |

The wiring is the same at every corner, so the errors are largest at ff, where the unit is
smallest. C_PTAT and C_vBE each carry a 0.4 um stub from the landing over the plate to the track.
The shared group carries its straps. It also picks up fringe from each landing to the plate beyond
the capm, which Magic draws through the top plate as well: a lone unit on a plate 0.42, 1.0 and
2.86 um wider than its capm rim extracted 0.15, 0.25 and 0.36 fF more. cap_array's default has a
wide gap on every side of every unit, so its straps are longer and its X is the worst group.

The landing and plate variants in this section were scratch builds of cap_unit with
`LANDING_WIDTH` or `RIM` changed, on the tree of f1e0d1f, extracted with `signoff run
signoff/primitives.toml --only pex`. They are not committed.

For the sensor, the ratio that matters is C_PTAT : 4 C_vBE. It is off by +0.06 % at tt,
+0.05 % at ss and +0.07 % at ff (at 11010f8), within the 0.1 % line of the error budget of recursion_match. Coupling from a
swinging plate B into plate A is small:

| from plate B of | into plate A of | fF |
|---|---|---|
| C_PTAT (BP) | VX | 0.213 |
| C_vBE (BV) | VX | 0.044 |
| C_vBE (BV) | AP | 0.254 |
| C_PTAT (BP) | AV | 0.108 |
| C_X (E1) | AP | 34.00 |
| C_X (E1) | AV | 14.15 |

The two couplings from E1 come from the tracks that run over the shared plate and from the
shields between the bars. E1 is the
reference node and does not swing, so they move no charge.

### Checks of the bench

- The two methods agree within 4e-5 % at every corner (`methods_pct`).
- The model unit matches a hand calculation at every corner. The combined library's model is
  C = ca (W + dw)(L + dw), so at tt C = 2 fF/um2 x 7.07 um x 7.07 um = 99.970 fF, against 99.9698
  fF from the bench. At ss (ca 2.23 fF/um2, dw 0.245 um) C = 114.48 fF, and at ff (1.78, 0.055)
  C = 86.598 fF, both as simulated.
- On the schematics, where every unit is the model, error_pct is 2e-14 %
  (`signoff sim signoff/primitives.toml cap_ratio --schematic --corner tt`).
- At ss and 0 C, and at ff and 60 C (`signoff sim signoff/primitives.toml cap_ratio --corner ss
  --at temp=0`, and `--corner ff --at temp=60`), every figure equals the 27 C one, because the
  model has no temperature term.
- `tests/test_cap_ratio.py` runs the deck on a stand-in with known wiring and checks the post
  script's figures against hand calculations, on both sides of 0.5 %, with the worst group first and
  last, and with missing and garbled logs.

## Not done yet

- The size sweep of the primitive (its smallest and largest units and odd and even counts) and the
  centroid check that reads the drawn GDS are later items. Until then, only the two arrays above
  are signed off.
- The shields end where the shared plate is on both sides of a track. No shield is drawn where no
  row lets it be tied, and the track is then shielded by its own plate's rim only.
