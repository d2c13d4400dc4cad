# Pictures of the primitives

Each PNG here is a generated file: `make pictures` draws it from the primitive's default GDS in
build/gds/ with `python -m sharebal.views.picture` (KLayout's layout view with the kit's layer
colours). `make pictures` remakes them; a change goes into the generator or the primitive.

| picture | primitive | drawn from |
|---|---|---|
| bjt_array.png | `sharebal.primitives.bjt_array.bjt_array()`: 4 x 4 pnp_05v5 W3p40L3p40, Q1 and Q2 in the centre, twelve dummies, p-tap guard ring | build/gds/bjt_array.gds |
| cap_array.png | `sharebal.primitives.cap_array.cap_array()`: 5 x 5 cap_mim_m3_1 units of 6.92 um, a cross of group 1 (4 units) round group 2 (1 unit) inside 18 units of X and 2 dummies | build/gds/cap_array.gds |
| mirror.png | `sharebal.primitives.mirror.mirror()`: the sensing core's 1:1:10 PMOS mirror with dummies | build/gds/mirror.gds |
| bias.png | `sharebal.primitives.reference.reference()`: the resistor-less reference, its start-up and the 1:1:10 output mirror (cell bias) | build/gds/bias.gds |
