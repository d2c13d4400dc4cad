# Floorplan of the front end

The front end, `sensor_frontend`, joins three blocks: the sharing network (the capacitor array with
its switches), the sensing core `ptat_core` and the `comparator`. This page gives the planned
arrangement and its bounding box against the specification's area row (30,000 um2) and its stretch
row (15,000 um2). The layout of sensor_frontend itself is not drawn yet.

## Blocks

| block | width x height (um) | area (um2) |
|---|---|---|
| sharing_network (sensor_caps, 9 switches and 2 dummies) | 155.32 x 122.84 | 19,080 |
| ptat_core | 34.26 x 50.49 | 1,730 |
| comparator | 41.20 x 19.17 | 790 |

Each area is `signoff run signoff/sensor.toml --only drc,lvs,pex` at commit 5807388 (the figures
CELL.area_um2), and each width and height is the bounding box of the GDS that `python3 -m
sharebal.build` wrote at that commit. ptat_core and the comparator are unchanged since 0b2f9c8.

## Arrangement

The sharing network keeps its plate-A switches above the array, next to the VX bus, and its
plate-B switches below it, next to the E1, BP and BV bars. The comparator and the core go in a
column to the right of it:
- The comparator sits at the top of the column, so that its VX input is a short run from the VX bus
  and stays away from every plate B.
- ptat_core sits at the bottom, beside the network's E2 rail and the E1 bar, which it drives. PB,
  the core's bias for the comparator's tail, runs up the column.
- A 5 um channel between the network and the column carries E1, PB, AZ, AZB, LAT, CMP and the
  supplies. The network's nine switch phases enter from its left end, where its gate rails start.

| | width (um) | height (um) | area (um2) |
|---|---|---|---|
| sharing_network | 155.32 | 122.84 | |
| channel | 5.0 | | |
| column (the comparator's width) | 41.20 | 19.17 + 50.49, within 122.84 | |
| planned bounding box | 201.5 | 122.84 | about 24,800 |

The planned box is about 83 % of the 30,000 um2 row, which leaves about 5,200 um2 for wiring that
this estimate leaves out. It is 165 % of the 15,000 um2 stretch row. The capacitor array alone is
15,297 um2, so the stretch row needs the core and the comparator under the array, and a smaller
array, which is not planned.

The sharing network is 3,783 um2 larger than sensor_caps alone. Most of that is its two rows of
switches with their eleven met3 rails, which span the array's whole width. If the area row gets tight,
you can shorten the rails to the rows' own width and put the comparator's column beside them.
