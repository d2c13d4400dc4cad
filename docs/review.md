# Review table of sharebal

One row for each finding of the design review of the plan (R-1 to R-10; the findings are in the
plan's design review document). "Covered by" names the test or run of this project that bears on
the finding, or the later work item that will; "status" says whether that has been done.

| finding | in a line | covered by | status |
|---|---|---|---|
| R-1 | The recursion_match budget did not close; it is re-derived per cycle (one count is 0.086 fC a cycle), with half-size dummy switches and a bench per line | comparator lines: the rows comparator_offset (residual offset within 0.1 mV at every corner and over mismatch), comparator_kickback (0.015 fC a decision) and comparator_leak (20 fF) of `signoff/sensor.toml`, met on the extracted netlists, and `make check-offset` with planted shifts on the schematic ("comparator: the sensor's autozeroed comparator"). Open: the switches and the injection bench (capacitor-array item); the second review's case 2 bears on them | comparator lines done; switch lines open |
| R-2 | Conversion and CI time were over budget | `make bench-speed` on a stand-in of the front end's size ("bench-speed: how long one conversion takes"): with its own continuous comparator about 104 s a conversion with the model load; with the comparator's schematic 80.5 s at reltol 5e-4, the loosest tolerance that keeps the count within 0.2 (61.0 s with merged mirror fingers), against the 25 s ceiling; with an ideal comparator 44.8 s. The bench's logic guards d_cosim against taking a clock edge twice. `.ci/run` prints the core count and the minutes of each stage. The real block's timing: open, conversion-bench item | not met: brief:budget/conversion_seconds |
| R-3 | No way to run the front end on a boosted gate rail; the thick-oxide switch gates are ports | open: sensor_frontend (ports) and gate booster items; the second review's case 3 adds ports for the inverted phases | open |
| R-4 | The before-extraction gate broke the open-items rules | open: transfer and before-extraction item; signoff/pending holds brief:schematic/ROW rows until then | open |
| R-5 | The centroid fault could not be caught as planned; one rule (half a pitch plus one grid step, per axis) for generator and check | the rule is one function (`sharebal.primitives.pattern`), used by the BJT-array and mirror generators; tests/test_pattern.py holds it at exactly half a pitch plus a grid step (passes) and just past (fails), groups in both orders. The centroid check and its fault: open (primitives' sweep item) | rule done; check and fault open |
| R-6 | Deleting the guard ring would not fail the ring check; the guard ring is one closed VSS loop outside the device cells | the BJT array draws its p-tap guard ring as one closed loop on VSS outside the pnp cells (`sharebal.primitives.rings`). The ring check `python -m sharebal.checks.rings CELL.gds` leaves the device cells out, so a pnp's own collector ring does not count, and asks for one closed p-tap loop (tap, PSDM, li, met1 with licon and mcon) whose met1 reaches the VSS label and whose hole holds every PNPID marker; tests/test_rings.py draws each failing case (device rings only, a one-grid-step gap in each layer, another net, a dummy outside, a crossing, two loops) and passes the real ptat_core; `make test` runs it on the built ptat_core (`make check-rings`). Fault guard_ring_deleted (tests/faults/) is caught by it in `signoff run signoff/sensor.toml --only faults`. n-well guard rings (architecture 8.2) are not checked yet | done for the p-tap ring; n-well rings open |
| R-7 | The area budget left out the dummies and the autozero capacitors | open: capacitor-array item (floorplan figure) | open |
| R-8 | The booster's rows need about 100 pF | open: gate booster item | open |
| R-9 | Work items were far larger than three hours | this item ends in `signoff run signoff/sensor.toml --only drawn -v` with ptat_core passed in drc, lvs and pex (docs/ptat_core.md names the run); the whole run is CI's, and ends SIGNOFF OPEN on the specification's rows only | applied to this item |
| R-10 | Lesser findings: E1 one net and one label; a build entry for each patch fault; CI fails on SIGNOFF ERROR and on a missing configuration; the wide-range stretch rows expected to miss without the booster | E1 is one port and one label of ptat_core; the Makefile's `signoff-all` fails on any non-zero exit of signoff (FAIL 1, ERROR 2) and on a missing configuration of its list; build entries: open (ring-check item, first faults); wide-range rows: open (transfer item) | partly done |
