vbe_table: vBE of the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 at 100 nA and 1 uA, tt, -40 to 125 C
* A characterisation deck of the kit's device with ideal current sources: not a block, never signed
* off. Q1 and Q2 are one device each (the kit's subcircuit, schematic), base and collector on ground,
* each emitter fed by an ideal current source: Q1 at iq1_na (100 nA), Q2 at iq2_ua (1 uA).
* One op per temperature, -40 to 125 C in 5 K steps (foreach over `option temp`).
* Printed per temperature, in this order: temp_c (Q1's own temperature as ngspice used it), vbe1_v,
* vbe2_v, dv_mv = 1000 (vbe1_v - vbe2_v), at 8 digits (numdgt).
* The generator beside this deck (make_table.py, `make vbe-table`) runs it with the .lib path taken
* from $PDK_ROOT (and its foreach list cut to --temps when given) and writes
* sharebal/data/vbe_pnp_05v5_tt.csv.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param iq1_na=100 iq2_ua=1
I1 0 E1 {iq1_na * 1e-9}
I2 0 E2 {iq2_ua * 1e-6}
XQ1 0 0 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 0 0 E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
set noaskquit
set numdgt=8
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let temp_c = @q.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[temp]
  let vbe1_v = v(E1)
  let vbe2_v = v(E2)
  let dv_mv = 1000 * (v(E1) - v(E2))
  print temp_c vbe1_v vbe2_v dv_mv
end
.endc
.end
