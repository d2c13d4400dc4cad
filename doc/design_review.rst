Review table of sharebal
========================

This page is the project's one review table. It has a row for every finding of
the plan's design review (R-1 to R-28, in three rounds), for each of the four
cases of the second review of the plan (S-1 to S-4, as the plan tags them), and
for each finding of the review of the injection study's choice (V-1 and V-2).
Each row gives the finding, its failing case in brief, its severity, the fix or
the reason for none, and what in this project covers it. You can find each failing
case in full in the plan's design review, and the four cases of the second
review are described in full below the tables.

The last column names a make target, a test under ``tests/``, or a row or
fault of ``signoff/sensor.toml``, which ``signoff run signoff/sensor.toml``
judges on the extracted netlists. A finding marked open names the later work
item that will cover it and its row in ``signoff/pending``, or says that no
row names it. A finding marked not met names a budget row of
``signoff/pending`` that fails now. Figures in the rows are quoted from the
guides named beside them, where their commits and commands are given.

The first round of the design review gives no severity for each finding. Its
reviewers reported at most five serious faults each and gathered the lesser
ones in R-10, so R-1 to R-9 are listed as serious here. The second round marks
R-13 to R-16 serious and R-17 lesser. R-11, R-12 and R-18 came from
measurements and carry no severity, and neither do the cases of the second
review. The third round marks R-23 to R-26 serious and R-27 lesser. R-19 to
R-22 and R-28 came from the project's measurements, pages and decisions and
carry no severity. R-10 and R-17 each hold four lesser findings, which have a
row each.

Design review of the plan, first round
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 15 22 8 22 26

   * - Finding
     - In brief
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R-1
     - The error budget of recursion_match did not close.
     - A charge q left on VX each cycle moves N_PTAT by 1000 q / 86 fC, so the
       plan's 0.2 fC injection allowance was 2.3 counts, and the budget summed
       to 4.4 counts against 3.
     - serious
     - The budget was re-derived per cycle (one count is 0.086 fC a cycle),
       with lines for the capacitor ratio and the kickback, and each line is
       measured by its own bench. The half-size dummies on the VX side were
       corrected by S-2.
     - The comparator's lines are met on the extracted netlists by the rows
       comparator_offset, comparator_offset_mc, comparator_kickback and
       comparator_leak, and by ``make check-offset`` on the schematic. The
       settling line is met on the extracted sharing network by the rows
       sharing_settling_shp and sharing_settling_shb of
       ``signoff/sensor.toml`` at tt, ss and ff and at 0, 27 and 60 C
       ("sharing_network: the capacitors and their switches", section
       "Settling"). At VDD 1.62 V, outside the specification, it is not met
       (``brief:characterisation/sharing_low_supply``). The injection line
       is held by the row sharing_injection since the injection study (R-19,
       R-28). Open: the plate-A line (``brief:bench/plate_a``). The ratio line
       is measured by the bench cap_ratio of ``signoff/primitives.toml`` on
       sensor_caps: C_PTAT : 4 C_vBE is off by 0.05 to 0.07 % against 0.1 %
       (docs/cap_array.md, "Ratio error"), while the row cap_ratio itself is
       open (``primitives:spec:cap_ratio``).
   * - R-2
     - Conversion time and CI time were over budget.
     - The plan's 30-device probe took 19 s against a 15 s budget, and about
       230 conversions in one CI run would take 60 to 78 minutes on 2 cores.
     - serious
     - The comparator has the specification's two stages, only the nets the
       figures read are saved, the conversion budget is first measured on a
       stand-in, and CI prints the minutes of each stage and its core count.
       The ceiling is now 25 s a conversion (R-15).
     - Not met (``brief:budget/conversion_seconds``). ``make bench-speed``
       with the comparator's schematic takes 80.5 s a conversion at reltol
       5e-4 and 61.0 s with merged mirror fingers ("bench-speed: how long one
       conversion takes"). The Makefile prints each stage's minutes and
       ``.ci/run`` the core count. The real block's time is open, conversion
       item (``brief:bench/conversion``).
   * - R-3
     - The front end could not run on a boosted gate rail.
     - booster_match compares the sensor on the pump with an ideal 2 VDD
       rail, but the switches were driven by local 1.8 V thin-oxide drivers,
       and a thin-oxide inverter on 3.6 V neither turns off nor survives.
     - serious
     - The thick-oxide switch gates (RST, PRE, SHP, SHB, and since the
       injection study PRE_B, SHP_B, SHB_B, SHP_BN and SHB_BN) are ports of
       the block, and the booster configuration holds gate_shifters and
       gate_pump.
     - Open: conversion item for the ports (``brief:cell/sensor_frontend``)
       and gate booster item (``brief:cell/gate_shifters``,
       ``brief:bench/boosted``). S-3 adds ports for the inverted phases.
   * - R-4
     - The before-extraction gate broke the rules of the open items.
     - CI was to ignore ``signoff sim --schematic`` until every binding row
       passed, so a schematic row met early could regress with CI green.
     - serious
     - ``make before-extraction`` runs only the binding conditions, and a
       tested script judges signoff's statuses against ``signoff/pending``.
     - Open: transfer item. The Makefile has no before-extraction target yet,
       and ``signoff/pending`` lists the four ``brief:schematic`` rows.
   * - R-5
     - The centroid fault could not be caught as planned.
     - Moving one unit of an n-unit group by one pitch moves its centroid by
       1/n of a pitch, which is at most the 0.5 limit, and the generator
       refuses a patched pattern.
     - serious
     - One rule (half a pitch plus one grid step, per axis) serves the
       generator and the check. The fault moves a single-unit group's
       placement, and the check prints "centroid off by" only on a failure.
     - The rule is ``sharebal.primitives.pattern``, used by the BJT-array and
       mirror generators. ``tests/test_pattern.py`` and
       ``tests/test_mirror.py`` pass it at exactly half a pitch plus a grid
       step and fail it just past. Open: the centroid check and its fault,
       primitives' sweep item (``brief:check/centroid``,
       ``brief:fault/centroid_unit_moved``).
   * - R-6
     - Deleting the guard ring would not fail the ring check.
     - Every pnp_05v5 cell has its own closed p-tap collector ring on VSS, so
       with the array's ring deleted every pnp is still enclosed.
     - serious
     - The guard ring is one closed VSS loop outside the device cells whose
       hole holds every pnp and dummy, and device rings do not count.
     - ``make check-rings`` (part of ``make test``) runs the ring check on the
       built ptat_core. ``tests/test_rings.py`` draws each failing case,
       device rings only among them, and passes ptat_core. The fault
       guard_ring_deleted is caught ("ptat_core: the sensing core", section
       "Figures"). Open: n-well guard rings, none of which is drawn yet
       (``brief:check/rings_nwell``).
   * - R-7
     - The area budget left out the dummies and the autozero capacitors.
     - 205 units in a 15 x 14 core with a dummy ring at 8.5 um pitch take
       about 19,650 um2, and about 28,000 um2 with the rest, against the
       30,000 um2 row.
     - serious
     - C_X's units share one bottom plate at the 0.84 um capm spacing and
       serve as the other capacitors' dummies (12,650 um2). The autozero
       capacitors are budgeted, and a floorplan figure is drawn from the
       capacitor-array item on.
     - sensor_caps is drawn with C_X's units on one bottom plate round C_PTAT
       and C_vBE. Its bounding box is 15,297 um2 against the 12,650 um2
       estimate, because the wide gaps round C_PTAT and C_vBE and the port
       bars and their shields take room (docs/cap_array.md, "Area"). The area row waits for
       sensor_frontend
       (``sensor:spec:area``). So far ptat_core takes 1,730 um2 and the
       comparator 790 um2.
   * - R-8
     - The booster needs about 100 pF, and nothing budgeted it.
     - At 1 uA and 100 kHz each half period moves 5 pC, so 50 mV of ripple
       needs about 100 pF, over 1,000 units of 0.1 pF.
     - serious
     - The booster uses a large unit (about 25 um, 1.27 pF) of the cap_array
       primitive, its runs are in the CI budget, and its area is not bound.
     - Open: gate booster item (``brief:cell/gate_pump``,
       ``brief:bench/pump``, ``brief:config/booster``).
   * - R-9
     - Work items were far larger than three hours.
     - One item held three RTL modules, the d_cosim build, the conversion
       bench, the whole front-end layout and four binding rows, and one whole
       signoff run takes 35 to 55 minutes.
     - serious
     - Eleven items of about three hours, each ending in one quick named
       check. The whole ``signoff run`` is CI's.
     - No test, because this is a rule of work. The quick checks so far are
       ``make check-rings``, ``make check-offset`` and ``make check-devices``,
       and ``make test`` runs ``signoff run`` on every configuration.
   * - R-10 (E1)
     - R and E1 were one net under two labels.
     - Probing the dropped name voids a run.
     - lesser
     - The node is E1 only.
     - Done. The ports of ptat_core and the comparator in
       ``signoff/sensor.toml`` name E1 and no R.
       ``tests/test_comparator_layout.py`` holds one label for each port of
       the comparator. No test of ptat_core looks for a second label.
   * - R-10 (fault builds)
     - Every patch fault needs a build entry.
     - signoff builds nothing, so a fault without one is judged on the stale
       GDS.
     - lesser
     - A build entry for each patch fault.
     - Done for the three faults of ``signoff/sensor.toml``
       (q2_emitter_open, guard_ring_deleted, autozero_disabled). Open:
       cvbe_doubled (conversion item) and centroid_unit_moved (primitives'
       sweep item).
   * - R-10 (CI exit)
     - CI must fail on SIGNOFF ERROR and on a missing configuration.
     - A CI that fails only on SIGNOFF FAIL lets a run that ends in SIGNOFF
       ERROR (exit 2), or a missing configuration, through.
     - lesser
     - CI fails on any non-zero exit of signoff and on a missing
       configuration.
     - Done. The Makefile's target signoff-all, part of ``make test``, stops
       on any non-zero exit of ``signoff run`` and on a missing configuration
       of its list.
   * - R-10 (wide range)
     - The wide-range stretch rows will miss without the booster.
     - At ss and -40 C a 1.8 V-gated switch passing E2 is 2.9 to 3.8 MOhm, a
       time constant of 1.2 to 1.6 us against a 3.75 us precharge.
     - lesser
     - None in the circuit. The rows are run and printed, and the booster is
       their remedy.
     - Open: transfer item (``brief:spec/sensitivity_wide``,
       ``brief:spec/trimmed_error_wide``).

Design review of the plan, second round
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 15 22 8 22 26

   * - Finding
     - In brief
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R-11
     - The conversion cannot meet its budget with a continuous comparator.
     - 100-cycle runs of the stand-in at tt, 27 C took 9.4 s with its
       continuous two-stage comparator and 4.3 s with a smooth ideal one.
     - measured, none stated
     - The second stage is a latch that moves once a cycle, and the
       tolerances are chosen by a convergence run on the real block.
     - The comparator's latch switch H passes the decision to CMP once a
       cycle, and the row comparator_delay holds its delay within the tick
       before the decision edge. A convergence run on the stand-in with the
       comparator's schematic chose reltol 5e-4 ("bench-speed: how long one
       conversion takes", section "Convergence with the real comparator").
       Open: the convergence run on the real block, conversion item.
   * - R-12
     - Inverting (6) takes the whole trimmed-error row.
     - With the 200:4:1 set, (6) and (2) differ by up to 4.3 counts, and
       inverting (6) gives 1.92 C of error over 0 to 60 C with an ideal
       circuit.
     - measured, none stated
     - The readout inverts (2).
     - ``make study`` (``tests/test_capacitor_sets.py``) gives the 1.92 C
       ("Capacitor sets: recursion (2) against approximation (6)", section
       "Our set's readout with the ideal model"). Open: the readout,
       transfer item (``brief:bench/transfer``), because ``sharebal.sizing``
       still inverts (6).
   * - R-13
     - The latch decided one cycle late.
     - A latch evaluated at the SH fall, which was also CS_d, held the
       previous decision, so c1(i+1) = sign v_X(i-1), which moves N by up to
       4 counts over the range.
     - serious
     - LAT rises with SH's fall and falls with PRE's rise, CS_d moves to tick
       0, and the conversion bench checks each cycle's c1 against the sign of
       v_X at the end of the previous share.
     - The comparator's LAT is high from tick 7 to tick 1, and bench-speed's
       phases decide at tick 0 (``tests/test_bench_speed.py`` checks AZB, LAT
       and the decision tick on the grid). Open: the check of c1 against
       v_X, conversion item (``brief:bench/conversion``, which names it).
   * - R-14
     - Recursion (2) locks, so the readout's share is not 0.5 C.
     - At tt the count stays 750 from 0.29 to 3.47 C against a median step of
       0.69 C, and one count low at 0 C gives 2.03 C of trimmed error.
     - serious
     - A trimmed-error budget from the window map at tt, ss and ff, computed
       by the sizing code. No dither, because it moves N from (2) by up to
       4.6 counts near 0 C.
     - Open: transfer item (``brief:bench/transfer``). ``sharebal.sizing``
       has no window map yet.
   * - R-15
     - CI cannot finish in 60 minutes at the measured conversion cost.
     - About 72 s a conversion with the load makes 228 conversions take about
       150 minutes on 2 cores, past the 120 minutes in which a submission
       must land.
     - serious
     - The ceiling is 25 s a conversion, and the transfer item starts only
       after a conversion of the real front end meets it or the plan has
       changed.
     - Not met (``brief:budget/conversion_seconds``). ``make bench-speed``
       gives 80.5 s a conversion with the comparator's schematic and 61.0 s
       with merged mirror fingers, and 44.8 s with an ideal comparator.
   * - R-16
     - Two d_cosim instances of one Verilated library share state.
     - The library is loaded once, so the second front end of booster_match
       never sees RST or PRE and its count is meaningless.
     - serious
     - One d_cosim instance holding both logics, or two ngspice runs, with a
       test of both phase dumps.
     - Open: gate booster item (``brief:bench/boosted``, which names it).
   * - R-17 (leak)
     - The comparator's input, reset to E1 at each autozero, leaks v_X.
     - 20 fF costs about 0.2 count on average and 1 count at worst.
     - lesser
     - The input capacitance is bounded to 20 fF by a budget line and
       measured at conversion-like v_X.
     - The row comparator_leak, met with 4.69 to 4.90 fF on the extracted
       netlists, with v_X at +-1 and +-2 mV ("comparator: the sensor's
       autozeroed comparator", section "Charge on VX").
   * - R-17 (reset)
     - ``reset`` drops an earlier ``option temp``.
     - A diode at 1 uA read 0.5360 V at 27 C after ``option temp=60`` and
       ``reset``.
     - lesser
     - The transfer bench sets the temperature after each ``reset``.
     - Open: transfer item (``brief:bench/transfer``).
   * - R-17 (CLKB)
     - CLKB must be CLK inverted and 1 ns late.
     - A delayed copy of CLK would rise 1 ns after each CLK rise and count a
       replayed edge again.
     - lesser
     - CLKB is CLK inverted and 1 ns late.
     - bench-speed's phases use it ("bench-speed: how long one conversion
       takes", section "A fault found on the way: d_cosim took clock edges
       twice"), and its phase check fails on a clock edge taken twice
       (``tests/test_bench_speed.py``). Open: the conversion bench's logic,
       conversion item (``brief:bench/conversion``).
   * - R-17 (citations)
     - R-11 and R-12 were cited before they were written down.
     - The plan cited R-11 and R-12 while the design review did not hold
       them.
     - lesser
     - Both are written down in the plan's design review.
     - No test, because the finding concerns the plan's text.
   * - R-18
     - Every extracted device costs conversion time, and ptat_core alone had
       47.
     - 20 idle pfet_01v8 added about 1.8 s a conversion each and 12 idle
       pnp_05v5 about 1.1 s each, so an 80-device front end would take over
       100 s a conversion.
     - measured, none stated
     - A device budget of 50 for the extracted front end (ptat_core 24,
       sharing network 12, comparator 14), with each cut that costs matching
       worked out beside it.
     - ``make check-devices`` (part of ``make test``,
       ``tests/test_devices.py``) counts each built cell's extracted devices
       after ``signoff run``. ptat_core is at 24 ("ptat_core: the sensing
       core", section "Device count") and the comparator at 14. ``make
       bench-speed-devices`` measures an idle MOSFET at 0.70 to 0.83 s a
       conversion and a pnp at 0.20 s ("bench-speed: how long one conversion
       takes", section "The cost of an idle device"). The sharing network
       extracts to 9 transistors ("sharing_network: the capacitors and their
       switches", section "Layout"). Open: sensor_frontend (conversion
       item).
       CI within 60 minutes is not met (``brief:budget/conversion_seconds``).

Design review of the plan, third round
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 15 22 8 22 26

   * - Finding
     - In brief
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R-19
     - Charge injection onto VX misses its line, and no sizing closes it.
     - On the schematic without dummies, SHB cycles leave -0.096 fC (ss,
       0 C) to -0.393 fC (ff, 60 C) and SHP cycles up to +0.066 fC. S3's
       turn-off charge lands on C_vBE because S4 opens after it, and S8's
       reaches VX because S7 is still closed. Full-size plate-A dummies on
       the share switches doubled the error.
     - measured, none stated
     - The switches' sizes, dummies and edge order are chosen by an
       injection study against the line written in counts (R-27).
     - The row sharing_injection of ``signoff/sensor.toml`` holds the line
       within 0.35 count on the extracted netlist at tt, ss and ff and at 0,
       27 and 60 C. With the study's design it reads -0.11 to -0.21 count
       there and -0.14 to +0.13 count on the schematic ("sharing_network: the
       capacitors and their switches", sections "Charge injection" and
       "Injection study").
   * - R-20
     - CMP is a held node and can be left between the logic levels.
     - CMP is held at VDD - VT when high, and within about 5 uV of the
       threshold it is left between 0.3 and 1.1 V. An adc_bridge with
       in_low and in_high apart reads such a level as unknown, and the
       Verilated model then takes an undefined decision.
     - from the comparator's page, none stated
     - The bridge has one threshold (in_low = in_high = 0.6 V), and the bench
       counts the decisions taken within 0.2 V of it. The plan now describes
       the comparator as drawn, with no regenerative pair.
     - The levels are measured on the extracted comparator ("comparator: the
       sensor's autozeroed comparator", sections "Delay and current" and
       "Limits"). bench-speed's stand-in reads CMP with one threshold at
       VDD/2 (``blocks/sensor/benches/speed/standin.sp.j2``). Open: the
       0.6 V bridge and the count of near-threshold decisions, conversion
       item (``brief:bench/conversion``).
   * - R-21
     - The 25 s ceiling held the binding rows back.
     - With the stand-in at 80.5 s a conversion, the transfer item would
       never start, so sensitivity and trimmed_error would never be judged.
     - decision, none stated
     - The transfer item starts once the extracted conversion time is
       measured and below the 8-core ceiling (R-26), after a speed item if
       it is not. The 2-core case stays listed as unmet, and 25 s stays the
       speed work's target.
     - No test, because this is a rule of the order of work. The extracted
       conversion time is not measured yet, because sensor_frontend is not
       drawn (conversion item, ``brief:cell/sensor_frontend``,
       ``brief:bench/conversion``). The 2-core case is listed as not met in
       ``brief:budget/conversion_seconds``, against the 25 s ceiling. The
       plan names that row ``brief:budget/ci_minutes``, which
       ``signoff/pending`` does not hold.
   * - R-22
     - The simulator's gmin drains a floating VX.
     - About 0.025 fC a cycle at the default gmin, 0.2 count over a
       conversion, inside the kickback bench's q0 and any conversion.
     - measured, none stated
     - The conversion bench sets gmin so that the leak stays below 0.005 fC
       a cycle, and shows the count at both settings once.
     - The injection and settling decks of
       ``blocks/sensor/benches/sharing/`` set gmin to 1e-15 S for their
       transients. The kickback deck keeps the default gmin, so its q0
       holds the leak. q0 gates no row. Open: the conversion bench,
       conversion item (``brief:bench/conversion``).
   * - R-23
     - A plate-B switch opening first puts its own charge across the
       capacitor.
     - With PRE_B 20 ns ahead of PRE, S2's gate overlap puts 0.21 fC on BP at
       ss, 0 C, and S1, still on, copies about 98 % of it onto AP from E1.
       That is +1.7 counts in SHP cycles. In SHB cycles S3 copies S4's
       charge onto AV in the same way.
     - serious
     - The reviewer proposed that PRE falls for all precharge switches
       together, that a half-size plate-A dummy takes back S3's charge, and
       that the edge order is kept only at the end of a share. Plate B
       first was measured at +2.58 to +2.75 counts, and the proposed fix was
       measured and failed (R-28).
     - The sharing network opens every plate B after its plate A, at the end
       of the precharge and of the share (PRE_B, SHP_B and SHB_B fall 20 ns
       after PRE, SHP and SHB, which fall over 2 ns). The study's
       rows plate_b_first and plate_b_first_d2_d4 (``python3
       blocks/sensor/benches/studies/switches.py``) keep the measured cases,
       and the row sharing_injection judges the chosen design.
   * - R-24
     - The comparator's pfet_01v8_lvt input pair departs from the
       specification.
     - The specification asks for two stages on nfet_01v8 and pfet_01v8,
       and a sentence of the README does not meet it.
     - serious
     - A pfet_01v8 pair, with the input capacitance line and the offset rows
       checked again. At 0.7 uA, gate 0.66 V, ss, 0 C the kit's pfet_01v8
       needs 0.97 V of VSG at 10 / 0.5 um and 0.65 V at 10 / 0.15 um, so a
       short pair keeps the tail several hundred mV.
     - Open. M1 and M2 of the comparator are still pfet_01v8_lvt
       (``blocks/sensor/comparator.py``, and "comparator: the sensor's
       autozeroed comparator", section "Circuit"). The redesign is listed as
       ``brief:cell/comparator_pair``.
   * - R-25
     - The check of c1 against the sign of v_X fails a working comparator.
     - v_X at the end of the shares spreads over about 4 mV, so with 34 to
       58 uV of offset 0.8 to 1.4 % of cycles (8 to 14 a conversion) lie
       between zero and the threshold and disagree. Even at 2 uV, 4 runs in 5
       would fail.
     - serious
     - The check applies where \|v_X\| exceeds 0.2 mV, and the rest are
       counted and reported. A decision one cycle late is still caught,
       because successive v_X differ by 1.1 to 3.4 mV.
     - Open: conversion item (``brief:bench/conversion``).
   * - R-26
     - The CI table divided all conversions by the cores.
     - CI runs its stages one after another, and a transfer session is six
       conversions on one core. At 80 s a conversion 8 cores therefore take
       58.5 minutes, not 50, and the 8-core ceiling is about 82 to 87 s.
     - serious
     - Each stage counts as the larger of its work over the cores and its
       longest session, the two before-extraction commands run at once, and
       the transfer item waits for that ceiling, after a speed item if
       needed.
     - The plan's section 7 ("Budgets") now counts the stages this way. The
       Makefile prints each stage's minutes and ``.ci/run`` the core count.
       Open: ``make before-extraction`` is not built (transfer item, the four
       ``brief:schematic`` rows), and the extracted conversion time is not
       measured (conversion item, ``brief:bench/conversion``). CI time is
       not met (``brief:budget/conversion_seconds``).
   * - R-27
     - The count sensitivities of the two phases have the same sense and
       change with temperature.
     - a + b must equal the every-cycle figure (11.6 counts per fC), so they
       cannot have opposite signs. b is 2.7, 3.3 and 4.0 counts per fC at 0,
       27 and 60 C, so the measured -0.393 fC at ff, 60 C is 1.6 counts.
     - lesser
     - The line is \|a q_SHP + b q_SHB\| within 0.35 count, with a and b from
       the bench's own vbe_v and dvbe_v at each point.
     - The post script of the bench injection prints the line for each sign
       (line_p_counts, line_n_counts, line_abs_counts) with a and b from the
       run's own E1 and E1 - E2, and ``tests/test_sharing_benches.py`` checks
       it against a hand calculation. The row sharing_injection of
       ``signoff/sensor.toml`` judges the larger of the two signs within 0.35
       count.
   * - R-28
     - None of the measured remedies for injection meets the line at every
       corner.
     - In counts (a q_SHP + b q_SHB) against 0.35, at ss 0 C, tt 27 C and
       ff 60 C on the schematic: as drawn +0.29, -0.46, -1.47. S3 at 1.0 um
       with a 0.42 um dummy on AV +1.00, +0.49, -0.38. Plate B first +2.75,
       +2.73, +2.58, and with S2 at 0.84 um and a 0.42 um dummy on BP +0.06,
       -0.25, -0.64. Slower plate-B share edges and a slower PRE fall miss
       too.
     - measured, none stated
     - The plan no longer names the remedy. The injection study chooses it
       from these rows on (plate-B dummy widths on both plates, edge rates),
       with the conversion's n_error as the binding judge. It ends with a
       design that meets the line or with three recorded attempts listed.
     - The injection study ran these rows and three recorded attempts with
       ``python3 blocks/sensor/benches/studies/switches.py`` on the bench
       injection. The third meets the line at every corner and temperature
       on the schematic (0.14 count at most) and after extraction (0.21
       count), and is drawn. The row sharing_injection judges it ("sharing_network:
       the capacitors and their switches", section "Injection study"). The
       conversion's n_error, the binding judge, is open
       (``brief:bench/conversion``).

Review of the injection study's choice
--------------------------------------

The injection study changed the architecture (plate-B phases of their own and dummies on the
plates B), so a reviewer who read only the specification, the plan and the sharing network's guide
(at 29603cd) worked the charge on each node through one SHP and one SHB cycle at ss, 0 C and
ff, 60 C, with decks of its own, and reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 7 15 22 8 22 26

   * - Finding
     - In brief
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V-1
     - The wiring between C_PTAT's and C_vBE's plates brings charge to VX that the bench counted
       as designed.
     - In an SHB share BV steps by E1, moves the floating pair AP-BP through the BP-BV wiring
       (7.54 fF), and AP pushes charge into the island of VX and AV through AP-AV (0.99 fF). The
       bench's linear model holds that wiring, so the charge was subtracted as designed, while
       recursion (2) with the nominal capacitors does not know it, and the ratio line's bench
       (a two-terminal capacitance of each group) cannot see it. The reviewer's deck, with no
       plate-B capacitance to fixed nodes, gave 0.29 fC a cycle at ss, 0 C.
     - serious
     - The post script prints this charge apart (q_couple_<case>_fc and line_couple_abs_counts,
       the designed charge with the wiring between the two capacitors less that without it). On
       the extracted netlist it is -0.01 fC in SHP and +0.035 to +0.045 fC in SHB cycles, 0.07 to
       0.10 count. It belongs to the ratio line of the error budget (0.1 %, 0.2 count), which
       with the MiM ratio error (about 0.14 count) it then exceeds. The reviewer's layout remedy,
       BP-BV below about 1 fF, needs the array itself changed (BP-BV is 7.05 fF in sensor_caps
       alone), which was not done.
     - ``tests/test_sharing_benches.py`` checks the figure against a hand formula. Not met:
       ``brief:bench/ratio_coupling`` in ``signoff/pending``.
   * - V-2
     - The edge order rested on less than 1 ns of alignment between the plate-A and plate-B falls.
     - With the plate-B phases falling over 15 ns from the same tick, each plate B opened only
       0.75 ns after its plate A at ss, 0 C. In the study's own bench a plate-B fall that starts
       1 ns early moves the line to +1.17 count (PRE_B) and to -0.53 count (SHP_B and SHB_B). A
       datasheet that gives fall times only does not hold a logic or a gate shifter to that.
     - lesser
     - The plate-B phases fall 20 ns after the plate-A phases (the plan's digital delay t_d), over
       5 ns. The line is then the same within 0.01 count for a delay of 3 to 20 ns and a plate-B
       fall of 5 or 15 ns, and the guide states the delay as the requirement at the ports.
     - The row sharing_injection (the benches now have the delay), and the study's rows
       slow_fall_pre_b_1ns_early, slow_fall_share_b_1ns_early, chosen_delay_3ns and
       chosen_delay_15ns (``python3 blocks/sensor/benches/studies/switches.py``).

The reviewer found no fault in the non-overlap of the switches that share a node, in the plates A
left floating while VX floats (at 0.37 V or more at both corners), in the offset that a floating
AP puts on v_X at the decision (up to 88 uV after SHB cycles, when v_X is above 1.5 mV), in the
device counts, the ports or the line's weights. It noted that the dummies D6 and D8 work by
holding their plates B up, so that the plates A stay above VSS and S5 and S7 do not leak from VX,
which the guide now says, and that the inverted phases' rise of 5 ns against the table's fall
times read as a contradiction, which the table no longer has. Its deck read -0.31 count at ff,
60 C against the project's -0.14 count on the schematic, with E1 loaded differently (one pnp
unit each for E1 and E2). It was not reconciled.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 15 22 8 22 26

   * - Case
     - In brief
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S-1
     - Offset and a dead autozero.
     - The gating rows run at process corners without random offset, so a
       comparator whose autozero does nothing passes them, while 5 mV of
       offset moves N_PTAT by 18 to 20 counts.
     - none stated
     - The offset bench plants threshold shifts of at least +-10 mV in each
       stage's input devices at every corner, requires the residual offset
       within 0.1 mV, and gates.
     - The rows comparator_offset and comparator_offset_mc, ``make
       check-offset`` (``tests/test_comparator_planted.py``) and the fault
       autozero_disabled, which must fail comparator_offset.
   * - S-2
     - VX-side dummies cannot cancel the charge left on VX.
     - The plan's VX-side dummy leaves +0.77 to +0.89 fC a cycle, about 9 to
       10 counts, no better than no dummy.
     - none stated
     - The dummies and the precharge-switch sizes are chosen by an injection
       bench over a whole cycle with the real precharge switches.
     - The injection bench (``signoff sim signoff/sensor.toml injection``)
       measures a whole cycle with the real precharge switches. Dummies on
       the plates A doubled the error and were removed. The injection study
       put dummies on the plates B instead, and the row sharing_injection
       holds the line (R-19, R-28).
   * - S-3
     - The dummies' inverted phases have no port.
     - The phases made inside the block from VDD cannot swing to the
       booster's 3.6 V rail, and booster_match compares two front ends with
       the same fault.
     - none stated
     - Ports for the inverted phases, driven by the shifters' complementary
       outputs on the booster, and n_error judged on sensor_boosted too.
     - The sharing network has ports for the dummies' inverted phases
       (SHP_BN, SHB_BN) and for the plate-B phases (its ports in
       ``signoff/sensor.toml``). Open: the front end's own ports
       (``brief:cell/sensor_frontend``) and the gate booster item
       (``brief:cell/gate_shifters``, ``brief:bench/boosted``).
   * - S-4
     - RST has no defined length.
     - The plan gives RST no length, and every simulated conversion starts
       from an operating point with v_X at 0.
     - none stated
     - RST lasts whole cycles, enough to bring v_X from -vBE below 1 mV at
       ss, 0 C, and one conversion run starts with C_X charged to -vBE.
     - Open: conversion item (``brief:bench/conversion``).

Later work items
----------------

The open rows name these items of the plan's order of work.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Item
     - What it builds
     - Its rows in signoff/pending
   * - capacitor-array item
     - the capacitor array primitive (sensor_caps) and the ratio bench, the
       switches and the sharing network, the floorplan, the injection and
       settling benches, then the injection study and the plate-A bench
     - ``primitives:spec:cap_ratio``, ``brief:bench/plate_a``
   * - conversion item
     - the logic through d_cosim, the conversion bench, sensor_frontend laid
       out whole, the fault cvbe_doubled
     - ``brief:bench/conversion``, ``brief:cell/sensor_frontend``,
       ``brief:fault/cvbe_doubled``, ``brief:spec/area_stretch``, and the
       rows supply_current, recursion_match and area
   * - transfer item
     - the transfer bench, the trim, the before-extraction check, the Monte
       Carlo and wide-range stretch rows
     - ``brief:bench/transfer``, the four ``brief:schematic`` rows,
       ``brief:spec/trimmed_error_mc``, ``brief:spec/sensitivity_wide``,
       ``brief:spec/trimmed_error_wide``, and the rows sensitivity and
       trimmed_error
   * - primitives' sweep item
     - every primitive at three sizes, the centroid check and its fault
     - ``brief:cell/primitives_sweep``, ``brief:check/centroid``,
       ``brief:fault/centroid_unit_moved``
   * - gate booster item
     - gate_pump, gate_shifters and sensor_boosted
     - ``brief:cell/gate_pump``, ``brief:cell/gate_shifters``,
       ``brief:cell/sensor_boosted``, ``brief:bench/boosted``,
       ``brief:bench/pump``, ``brief:config/booster``

The cases of the second review
------------------------------

A second review of the plan read the architecture and the specification side
by side and simulated nothing. It filed four cases. Each case was checked here
with the shortest simulation or calculation that bears on it, on the tree at
commit 69e5c96. The studies, their decks and their commands are in
``blocks/sensor/benches/studies/``, and each study has its own page ("Study:
comparator offset against the count", "Study: charge left on VX per cycle by a
share switch, and where its dummy goes" and "Study: how long RST must be").
All four cases held for the plan.

None of the four parts concerned (comparator, switches, logic, ports) was
built when the cases were checked. Each case's rule was therefore written into
its part's description in ``signoff/pending`` (a ``brief:`` row), to be built
and gated with that part. The comparator and the switches (in the sharing
network) have been built since.

Case 1. Offset and a dead autozero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gating rows run on extracted netlists at process corners, where matched
devices carry no random offset, so a comparator whose autozero does nothing
still passes them. Recursion (2) over 1000 cycles at 27 C (vBE 0.619 V,
\|dv\| 60.3 mV, 20 : 0.4 : 0.1 pF) gives an N_PTAT of 717 without offset, 699
with the threshold moved by +5 mV and 737 with -5 mV. That is about 18 to 20
counts against the 3 allowed. The offset acts on vBE as well as on dv. The
plan's budget line named dv alone, which leaves out about 9 % of the effect.

The rule for the comparator item is that the offset bench plants threshold
shifts of at least +-10 mV in each comparator stage's input devices at every
corner, requires the residual offset within 0.1 mV, and gates. It was the row
``brief:bench/offset``, which left ``signoff/pending`` when the comparator was
built.

The comparator meets the rule. The offset bench finds the threshold with two
staircases of v_X, with v_X at 0 and at +-1 mV before each decision. The row
comparator_offset of ``signoff/sensor.toml`` holds the residual offset within
100 uV at tt, ss and ff and at 0, 27 and 60 C on the extracted netlists, and
comparator_offset_mc does so over 10 fixed-seed mismatch samples. Shifts
cannot be planted on the extracted netlist, whose devices are renumbered, so
``make check-offset`` plants -15 and +15 mV in M1, M2 and MAN on the schematic
at every corner and fails above 100 uV. The fault autozero_disabled (SAZ's gate
on VSS) must fail comparator_offset in ``signoff run``. The figures are in
"comparator: the sensor's autozeroed comparator", section "Results".

Case 2. VX-side dummies cannot cancel the charge left on VX
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held, with a correction to the suggested fix. The study used a 1 um
nfet_g5v0d10v5 share switch with 0.5 um dummies and ideal precharge switches.
The charge left on VX per cycle is +0.76 to +0.87 fC with no dummy and +0.77 to
+0.89 fC with the plan's VX-side dummy, about 9 to 10 counts either way at tt,
ss and ff. The VX-side dummy gives and takes back the same charge within a
cycle. A dummy on plate A brings the charge to -0.04 to -0.06 fC, which is
still over the 0.03 fC allowance. With real precharge switches as wide as the
share switch, the plate-A dummy over-compensates to about -0.9 fC (about -10
counts), because the turn-off charge of the precharge side already does much
of the cancelling. The separate contributions of the three precharge switches
were not run. The study ran with a share step of one sign only (E2 below E1 in
the bench), while the front end's dv has the other sign.

The rule for the switches item is that the dummy arrangement and the
precharge-switch sizes are chosen by an injection bench over a whole cycle on
a floating C_X, from before PRE until after sharing, with the real precharge
switches, at every corner. It was written into the rows
``brief:cell/switches``, which left ``signoff/pending`` when the sharing network
was drawn, and ``brief:bench/injection``, which left it when the injection
study's design met the line (the row sharing_injection).

Case 3. The dummies' inverted phases have no port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held by reading, and nothing was simulated for it. The plan's front
end has the ports RST, PRE, SHP, SHB, AZ and CMP only, so the dummies' inverted
phases would have to be made inside the block from VDD, which cannot swing them
to the booster's 3.6 V rail. booster_match would then compare two front ends
with the same fault.

The rule for the front end and booster items is that the front end gets ports
for the inverted phases. They are driven by the shifters' complementary
outputs on the booster and by 1.8 V logic in the sensor's rows, and n_error is
also judged on sensor_boosted (``brief:cell/sensor_frontend``,
``brief:cell/gate_shifters``, ``brief:bench/boosted``).

Case 4. RST has no defined length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held. The plan gives RST no length, and every simulated conversion
starts from an operating point with v_X at 0. The reviewer's figures assumed a
0.9 MOhm switch. A 1 um nfet_g5v0d10v5 RST switch across 20 pF charged to
-0.65 V brings \|v_X\| below 1 mV in 2.9 us at ss, 0 C, with a time constant
of 0.57 us. At ss, -40 C it takes 3.5 us. One whole 10 us cycle is therefore
enough at that size.

The rule for the logic and conversion items is that RST lasts whole cycles, at
least long enough to bring v_X from -vBE to below 1 mV at ss, 0 C with the
switch as drawn, and that one conversion bench starts with C_X charged to -vBE
(``brief:bench/conversion``).
