# sharebal

sharebal is a Python library of layout primitives for the SkyWater SKY130 process, drawn with
klayout.db: devices (pfet_01v8 and nfet_01v8 multi-finger, their thick-oxide g5v0d10v5 kinds,
pnp_05v5, cap_mim_m3_1, taps), a p-tap
guard ring, a ratioed current mirror with dummies, a common-centroid BJT array, a common-centroid
unit-capacitor array with shielded top-plate tracks and a resistor-less current reference with its
start-up. Each primitive returns a Block
with its cell, its labelled ports, its unit groups and its schematic from a jinja2 template. The
library is proven by a resistor-less PTAT temperature sensor front end built on charge balancing
and charge sharing (after "Low Voltage, Low Power, Compact, High Accuracy, High Precision PTAT
Temperature Sensor for Deep Sub-micron CMOS systems"), for an SoC group that places it beside hot
spots. Its cells so far are `ptat_core` (the resistor-less reference, the 1:10 PMOS mirror and the
Q1/Q2 pnp array), `comparator`, `sensor_caps` (C_X, C_PTAT and C_vBE in one array) and
`sharing_network` (sensor_caps with its precharge, share and reset switches and two dummies).

## The two commands

    make         # installs what it needs, builds the cells into build/, runs `signoff run` on both configurations
    make test    # pytest, the build, `signoff run` on signoff/sensor.toml and signoff/primitives.toml, the open items printed

`make bench-speed` times one 1000-cycle conversion of a stand-in netlist of the front end's size
(docs/bench-speed.md). `make check-devices`, part of `make test`, counts each built cell's
extracted devices after `signoff run` and fails above the cell's budget (ptat_core 24,
comparator 14, sharing_network 12; MiM units are listed but not counted), because every device
costs conversion time. `make pictures` redraws the pictures of the primitives in docs/primitives/.
`python -m sharebal.build CASE.py` writes one case's GDS and SPICE. `signoff sim signoff/primitives.toml
cap_ratio` prints the ratio error of each group of the capacitor arrays (docs/cap_array.md). `signoff sim signoff/sensor.toml
core --at temp=27` prints ptat_core's vBE1, delta-vBE and the currents of Q1 and Q2 at each corner.
`signoff sim signoff/sensor.toml injection` prints the charge that the sharing network's switches
leave on VX in each kind of cycle and the error budget's line in counts, and `settling` how far each
cycle is from settled (docs/sharing_network.md).

## Tools it needs

Python 3.11 with klayout, jinja2 and numpy (installed by `make` from `pyproject.toml`); ngspice 45,
Magic, Netgen and KLayout; the SKY130 kit under `$PDK_ROOT/sky130A`; and `signoff`, the sign-off
command of this machine. `signoff run signoff/NAME.toml` judges what was built (DRC in the kit's
KLayout deck and Magic's full rules, LVS with Magic and Netgen, extraction, the specification's
rows). Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the list of open items, `signoff/pending`, which `make test` prints.

## Layout of the project

    sharebal/            tech, draw, block, devices/, primitives/, netlist/ (templates), views/, build
    blocks/sensor/       the sensor's cells (ptat_core, comparator, sensor_caps, sharing_network), benches/
    benches/primitives/  the primitives' benches (cap_ratio)
    signoff/             sensor.toml, primitives.toml, the specification (*.limits.toml, equal to the locked copies), pending
    tests/               pytest; cases/ (own inputs), fixtures/ (files from elsewhere), faults/ (patches)
    docs/                ptat_core.md, comparator.md, cap_array.md, sharing_network.md (the cells), floorplan.md, bench-speed.md, primitives/ (pictures)
    doc/                 design_review.rst (the project's review table, one row for each finding of the plan's reviews)

The specification is the limits files in `signoff/`; they are copies of the locked files and are
never edited. GDS, waveforms and extraction output are never committed (`build/` is ignored).
