# bench-speed: how long one conversion takes

Design review R-2 and architecture section 7 set a budget for one 1000-cycle conversion of the
extracted front end: target 15 s, at most 20 s, one core, with the model load. The plan's
conversion budget now puts the ceiling for one conversion at 25 s, the model load included. The
front end does not exist yet, so `make bench-speed` times a stand-in netlist of its planned size.
The comparator has a schematic now, and you can put it in the stand-in's place
(`--comparator real`).

**The stand-in takes about 104 s a conversion with the model load and 93 to 111 s without it,
five times the 20 s limit. The best of four attempts below took 45 s with the load (42 s without
it). That is still more than twice the limit.**

**With the comparator's schematic, a conversion takes 80.5 s with the model load at reltol 5e-4,
the loosest tolerance that keeps the count's numerical error within 0.2 count (76.1 s without the
load). That is 55.5 s above the 25 s ceiling, a factor of 3.2. Merged mirror fingers, the best
cut that keeps the error within 0.2 count reliably, bring it to 61.0 s, still 36.0 s over. With
an ideal comparator, the rest of the stand-in alone takes 44.8 s.**

## The stand-in

`blocks/sensor/benches/speed/standin.sp.j2`, rendered by `run.py` into `build/bench-speed/standin.sp`.
It toggles the way the sensor does, but it is not the sensor. Counts as the bench printed them,
for each choice of comparator (see "Choice of comparator"):

| what | `--comparator standin` | `--comparator real` | `--comparator none` |
|---|---|---|---|
| MOSFETs (`n_mosfet`) | 59: 12 nfet_g5v0d10v5, 34 pfet_01v8, 13 nfet_01v8 | 57: 12 nfet_g5v0d10v5, 30 pfet_01v8, 2 pfet_01v8_lvt, 13 nfet_01v8 | 44: 12 nfet_g5v0d10v5, 27 pfet_01v8, 5 nfet_01v8 |
| pnp (`n_pnp`) | 2 | 2 | 2 |
| MIM units (`n_mim`) | 210 | 210 | 209 |
| wiring capacitors (`n_wire_c`) | 35 | 28 | 28 |

Every deck has two pnp_05v5_W3p40L3p40 (Q1, Q2) and 209 cap_mim_m3_1 units of 6.92 um square,
one instance each (C_X 200, C_PTAT 4, C_vBE 1, dummies 4). The stand-in's comparator adds one
such unit for its offset storage, and the real comparator its own C_OS of 17 um square. The
wiring capacitors are one lumped C per net, plus couplings into VX. With `real` and `none` the
comparator's inner nets have none.

The blocks follow architecture 3.3:
- the reference: 4 long pfet_01v8 in triode and 3 more devices;
- the 1:10 mirror: 1 + 10 units and 8 dummies, one device each;
- nine thick-oxide switches for pre, SHP, SHB and RST, with three half-size dummies on the inverted
  phase on the VX side;
- the comparator (see "Choice of comparator");
- three inverters for the dummies' phases, and two more in the stand-in's comparator.

The phases come from `phases.v`, compiled by Verilator (`ngspice vlnggen`) and run through
d_cosim. A d_osc in ngspice's event-driven part clocks it at 800 kHz, and CLKB is CLK inverted
there (see "A fault found on the way"). Bridges with 5 ns edges drive RST, PRE, AZ, AZB, LAT,
SHP and SHB.
The run is tt, 27 C, VDD 1.8 V, `tran 1e-06 0.01` (10 ms = 1000 cycles at 100 kHz), on one
thread (`set num_threads=1`). Only five vectors are saved: v(xdut.VX), v(xdut.E1), v(SHP),
v(SHB), i(Vdd).

The bench runs the same deck twice, each time in a new ngspice process:
- Run 1 gives the wall time of the whole process (`wall_s_with_load`) and the time to the loaded
  circuit (`load_s`).
- Run 2 gives the transient alone, from ngspice's own elapsed-time counter read before and after
  `tran` (`wall_s_without_load`). Run 1's transient is also printed
  (`wall_s_without_load_first_run`) as the spread between two runs of one deck.
- Each run's transient, scaled linearly from the run's own length, gives the seconds per 100 and
  per 1000 cycles: `s_per_100_cycles_without_load` and `s_per_1000_cycles_without_load` from
  run 2, and `s_per_100_cycles_with_load` and `s_per_1000_cycles_with_load` from run 1's whole
  process with its transient scaled. For a 1000-cycle run, the 1000-cycle figures are
  `wall_s_without_load` and `wall_s_with_load`.

In both runs the phase outputs are dumped with `eprvcd` and every edge is checked against the
plan's tick grid (`phase_edges_off_grid`). A run with any edge off the grid, or without exactly
one share per cycle, prints its figures and exits 1.

## Choice of comparator

`--comparator` chooses what decides. The default is `standin`, so `make bench-speed` runs the same
comparator as before.

| option | what decides |
|---|---|
| `standin` | the stand-in's own continuous comparator: a PMOS-input first stage, output-offset storage on one MIM unit, a second stage autozeroed at its trip point and two inverters to CMP |
| `real` | the comparator's schematic (`comparator().spice_deck()` of `blocks/sensor/comparator.py`), placed as `XCMP VDD VSS VX E1 PG AZ AZB LAT CMP comparator`, so its PB port is on the stand-in's mirror gate PG |
| `none` | an ideal sign of v_X: `BCMP CMP VSS V = 0.9 * (1 + tanh((V(VX) - V(E1)) / 0.001))` |

The B source of `none` is an ideal element of this bench only. It has no offset, delay, kickback
or supply current, and nothing in the sensor stands for it. Use it to see what the rest of the
front end costs. CMP is above VDD/2 exactly when V(VX) is above V(E1), and the adc bridge reads it
at VDD/2, so the decision is the exact sign. The tanh over 1 mV only spares ngspice a step: with
a step (`V(VX) > V(E1) ? 1.8 : 0`), a 1000-cycle run at reltol 5e-4 stopped at 1.39 ms with
"Timestep too small".

The comparator's layout is drawn, so its `spice_deck()` holds the device subcircuits and the
bench takes it as it is. When a deck lacks them, as before the layout was drawn, `run.py` builds
the deck from the template `sharebal/netlist/comparator.spice.j2` and the Blocks of
`device_blocks()`. Either way the bench
fails when the ports differ from `VDD VSS VX E1 PB AZ AZB LAT CMP` or a subcircuit is missing.

The phases follow the comparator's timing in every deck:

| phase | high in ticks | what it does |
|---|---|---|
| RST | 1 to 3 of the first cycle | empties C_X |
| PRE | 1 to 3 | precharges C_PTAT and C_vBE |
| AZ | 1 to 3 | puts the comparator's input CI on E1 (autozero) |
| AZB | 4 to 0 | exactly AZ inverted, puts CI on VX |
| SHP or SHB | 5 and 6 | shares C_PTAT (SHP, when c1 = 1) or C_vBE (SHB) |
| LAT | 7 and 0 | lets CMP follow the comparator, which holds CMP while LAT is low |

LAT rises as the share falls and falls as PRE rises, and AZB moves with AZ, so a cycle still has
four analog edge instants. The decision edge CS_d, at which c1 takes CMP, is at the start of
tick 0, one tick after LAT rose. It is digital only. The CLKB guard covers AZB and LAT like the
other outputs. Every phase starts low, AZB too, because d_cosim drives 0 until the Verilog
model's first evaluation, and an AZB starting high rose 10 ns into the run, off the grid. AZB is
AZ inverted from the first clock edge on.

## Command, commit, figures

    python3 blocks/sensor/benches/speed/run.py        # what `make bench-speed` runs

The runs in this section and in "Attempts to cut the time" used the deck as it was before the
choice of comparator: 61 MOSFETs (12 nfet_g5v0d10v5, 35 pfet_01v8, 14 nfet_01v8), an inverter
of the stand-in's comparator made AZB, phases.v had no AZB and LAT, and c1 took CMP at the start
of tick 7. Run at commit c07b2cb, with the bench files uncommitted at that commit:
`blocks/sensor/benches/speed/*` and `tests/test_bench_speed.py`. They were committed in e3086a6 as
they ran, but for two edits to run.py made after the runs (one line split, one docstring
sentence; the deck and what it prints are the same). The machine has 2 cores, another
job was using the other core, and the runs were started under `nice -n 10`. Exit 0.

| figure | value |
|---|---|
| wall_s_with_load (one conversion, model load included) | 104.43 |
| load_s (ngspice start, netlist and models) | 3.47 |
| wall_s_without_load (transient alone, run 2) | 93.42 |
| wall_s_without_load_first_run (run 1) | 100.92 |
| timepoints_per_cycle | 183.25 (accepted; rejected_timepoints_per_cycle 54.04) |
| newton_iterations_per_timepoint | 3.69 |
| peak_mem_mb_with_load (process peak RSS) | 89.1 |
| peak_mem_mb_without_load (peak after tran less RSS after the load) | 9.9 |
| phase_edges_off_grid | 0 |
| idd_ua, n_shp, n_shb, vx_end_mv | 1.939, 703, 297, 2.982 |
| cosim_behind_notes (d_cosim's "XSPICE time is behind vtime") | 1289 |

Over the four default 1000-cycle runs with this phases.v (two bench runs, two processes each,
at commits ebdbf08 and c07b2cb with the bench files uncommitted), the transient took 93 to
111 s. Memory is far inside the 1 GB budget.

**Seconds per conversion: about 104 s with the model load and 93 to 111 s without it. This is
above the 20 s limit by a factor of about 5.** The review's estimate (0.3 s a device plus 3.5 s a
load, about 22 s for 61 devices) got the load right (3.3 to 4.2 s here) but the transient 5 times
too short.

## Where the time goes

A diagnostic run looked at the step-by-step time vector. It used a copy of the first default deck
(phases.v then without CLKB, commit 620f32e, bench files uncommitted) with `write` of the time
vector added, run by `ngspice -b standin.sp` in `build/speed-notes/diag/`. It had 183.9 accepted
timepoints a cycle:
- each cycle has 4 output-edge instants;
- 105 timepoints a cycle fall within 10 ns after an output edge (the 5 ns bridge ramp and the
  switches' charge), 131 within 100 ns, 168 within 1 us;
- the 12 clock edges a cycle that change no output got 0.3 timepoints a cycle between them.

So the master clock costs almost nothing, as architecture 3.5 intended. The cost is about 45 timepoints
per output edge. The largest step is the print step (1 us), but the edges limit the steps first:
a larger `--tstep-us`/`--tmax-us` was not tried for that reason.

## A fault found on the way: d_cosim took clock edges twice

The first full run (the earlier helper's `phases.v`, commit 620f32e, bench files uncommitted)
stopped with `error: 1007.0 shares in 1000 cycles: the logic did not run`. Its phases, dumped
with `eprvcd` in the diagnostic run above, had 57 cycles of 7 ticks instead of 8, and 51 of them
had a PRE of 2 ticks. The Verilog had taken a rising clock edge twice. This happened after analog
steps that ngspice rejected: the Verilated model cannot step back. Two checks, each a 100-cycle run of the same deck, left the fault unchanged:
- d_cosim's `irreversible=1` gave the same 8 short cycles;
- the CMP input tied to VDD, to take the comparator out, still gave 8 short cycles.

The fix is in `phases.v`. CLKB, made in the event-driven part by a d_inverter 1 ns behind CLK,
arms the counter, and a rising CLK edge counts only if CLKB has risen since the last edge that
counted. A 100-cycle trial of it (a hand copy of the deck) and every bench run on this page
since then have 0 edges off the grid.
d_cosim still prints its "behind" notes (1289 in the default run), but with the guard they left
no edge off the grid. **This matters for the plan (architecture 3.5, items 6 and 7).** The
conversion bench's `phases`, `decide` and `counter` will need the same guard, or another one, and
a check of their edges like this one. Without them, a conversion can count 1007 cycles and not
say so.

## Attempts to cut the time

Each attempt ran on 100 cycles first, against the default at 100 cycles, and then on 1000 cycles.
All runs were at commits 12d30c8 (100 cycles) and c07b2cb (1000 cycles), with the bench files
uncommitted. Three of the five 100-cycle runs printed `12d30c8-dirty`: tracked files outside the
bench had changes at the time. The times are the transient alone (run 2), in s; "with load" is run 1's whole
process. Every run had 0 phase edges off the grid and exit 0.

| # | command (after `python3 blocks/sensor/benches/speed/run.py`) | 100 cycles: tran s, timepoints/cycle | 100 cycles: idd_ua, n_shp/n_shb, vx_end_mv | 1000 cycles: with load s, tran s (run 1) | 1000 cycles: idd_ua, n_shp/n_shb, vx_end_mv |
|---|---|---|---|---|---|
| - | default: `--cycles 100 --tag c100-default`; 1000: no flags | 10.58, 183.4 | 1.883, 70/30, 1.593 | 104.43, 93.42 (100.92) | 1.939, 703/297, 2.982 |
| 1 | `--set xtrtol=7`: ngspice's usual trtol. XSPICE lowers it to 1 when a deck has A devices ("Reducing trtol to 1 for xspice 'A' devices") | 5.54, 97.3 | 1.785, 70/30, 1.960 | 58.40, 55.09 (54.61) | 1.803, 704/296, 2.623 |
| 2 | `--options method=gear` | 13.29, 243.6 | 1.865, 70/30, 1.630 | not run (slower) | |
| 3 | `--merge-fingers`: the mirror's 10 units and 8 dummies as one instance each, `W=1 L=4 m=10` and `m=8`, the way the mirror primitive writes its fingers (45 instances for 61 units) | 7.33, 183.8 | 1.885, 70/30, 1.600 | 76.37, 79.65 (72.87) | 1.938, 703/297, 2.984 |
| 4 | `--set xtrtol=7 --merge-fingers` | 4.03, 96.8 | 1.780, 70/30, 2.077 | 45.37, 42.18 (42.00) | 1.805, 704/296, 2.553 |

(100-cycle tags: `c100-xtrtol7`, `c100-gear`, `c100-merge`, `c100-xtrtol7-merge`. 1000-cycle
tags: `c1000-xtrtol7`, `c1000-merge`, `c1000-xtrtol7-merge`.)

What each attempt did to the result:
- **Merged fingers (3)** cut the transient by about a quarter (72.9 to 79.7 s against 93.4 to
  100.9 s) and left the result unchanged (idd_ua 1.938, 703/297, vx_end_mv 2.984). This is the
  plan's third cut ("fewer devices where LVS allows"). The project's mirror netlist already writes
  its fingers as m devices.
- **xtrtol=7 (1)** halved the timepoints and the time, but it changed the result more than this
  page can call "the same":
  - idd_ua fell by 7 % (1.803 against 1.939);
  - the count moved by one (704/296 against 703/297);
  - vx_end_mv moved from 2.98 to 2.62.

  A count is a third of the recursion_match budget of 3 counts. Whether the default or xtrtol=7
  is nearer the truth needs a run at tighter tolerances, which was not done.
- **Gear (2)** was slower: it made more timepoints and more rejections.

None of the four reaches 20 s. Cuts not tried here, following the timepoint count above:
- slower bridge edges (`--t-edge-ns`; 105 of 183 timepoints a cycle sit in the 10 ns after the
  4 output edges);
- one edge instant fewer (`--edges 3`, which breaks the plan's one-tick non-overlap);
- reltol.

The bridge edges and reltol were tried later with the real comparator (see "Cuts with the real
comparator"), and so was xtrtol against a converged reference. One edge instant fewer was not.

## Convergence with the real comparator

You can see how far the solver's tolerances move the count by comparing 100-cycle runs with a
converged reference. Each row below is
`python3 blocks/sensor/benches/speed/run.py --cycles 100 --comparator real` with the options
shown, at tt and 27 C. The reference is reltol 1e-5 with a 20 ns largest step. A run at reltol
1e-6 with a 10 ns largest step differs from it by 1 uV, so the reference has converged.

To turn a v_X difference into counts, note that one count (one vBE share traded for one PTAT
share) moves v_X by vBE1/201 + 4 |dv|/204 = 4.14 mV, with vBE1 = 0.594 V and dv = -60.3 mV at
this deck's operating point. A numerical error adds about the same amount δ to v_X in every
cycle, and over a conversion it moves the count by 1000 δ / 4.14 mV. Each share also passes about
1.5 % of v_X to the shared capacitor, so after 100 cycles the difference is 51.5 δ, not 100 δ.
The count's numerical error per 1000 cycles is therefore 1000 |Δv_X| / (51.5 x 4.14 mV), and
0.2 count is a 100-cycle difference of 43 uV. Scaling the difference by 10 alone would give half
that error. A diagnostic run showed that the error is steady: v_X at the defaults drifted from the
reference by 4 uV after 10 cycles, 21 uV after 30, 39 uV after 60 and 59 uV after 100, about
1.1 uV a cycle. (It used copies of the 100-cycle decks of the defaults and the reference with
`wrdata` of v_X added, run by `ngspice -b` in `build/bench-speed/diag-steady/`.)

| options (after `--cycles 100 --comparator real`) | s per 100 cycles: tran (run 2), with load (run 1) | timepoints a cycle (accepted, rejected) | n_shp/n_shb | vx_end_mv | difference from the reference (uV) | count error per 1000 cycles | within 0.2 count |
|---|---|---|---|---|---|---|---|
| `--options reltol=1e-5 --tmax-us 0.02` (reference) | 28.75, 32.29 | 904.4, 128.7 | 70/30 | 1.285 | 0 | | reference |
| `--options reltol=1e-6 --tmax-us 0.01` | 58.08, 57.86 | 1771.0, 214.9 | 70/30 | 1.286 | +1 | 0.005 | yes |
| no options (the defaults, reltol 1e-3) | 6.08, 10.48 | 146.5, 31.3 | 70/30 | 1.343 | +58 | 0.27 | no |
| `--options reltol=5e-4` | 7.49, 11.24 | 176.1, 44.5 | 70/30 | 1.279 | -6 | 0.03 | yes |
| `--options reltol=2e-4` | 9.46, 12.82 | 219.2, 60.6 | 70/30 | 1.285 | 0 | 0 | yes |

The bench printed commit 0f80f29 with the bench files uncommitted (`phases.v`, `run.py` and
`standin.sp.j2` of `blocks/sensor/benches/speed/`), and `tests/test_bench_speed.py` was
uncommitted too. Every deck on this page that has the real comparator has the same comparator
subcircuit, the one of commit 0f80f29 (C_OS 17 um square, SAZ 0.48 um long). Every run had
0 phase edges off the grid and exit 0, and made the same 100 decisions as the reference (the
share phases in each run's `phases.vcd`, compared cycle by cycle).

**The defaults exceed 0.2 count per 1000 cycles (0.27). reltol 5e-4 keeps within it (0.03), and
so does 2e-4. reltol 5e-4 is the loosest tolerance tried that does.**

The 1000-cycle runs below agree. The reference (reltol 1e-5, 20 ns) counts 703/297 and ends at
vx_end_mv 2.648. reltol 5e-4 and 2e-4 make the same 1000 decisions and end 22 uV under and 6 uV
over it. Over 1000 cycles the difference settles at 65.6 δ, so the 22 uV stand for 0.08 count. The
defaults count 703/297 too, but they swap 48 pairs of neighbouring decisions, the first at cycles
210 and 211, so their end value (3.024 mV) cannot be compared.

With the comparator's earlier sizing (C_OS 12 um square, SAZ 0.41 um long, at commits 518cd06
and 85bb2db with `blocks/sensor/comparator.py` uncommitted) the same three tolerances gave the
same verdicts: +110 uV (0.52 count) at the defaults, -10 uV at reltol 5e-4 and +2 uV at 2e-4.

## Conversions by comparator

Each row is one bench run of 1000 cycles, `python3 blocks/sensor/benches/speed/run.py
--comparator C` with the options shown. The runs with `real` and `none` printed commit f6a2468
with the bench files uncommitted (as above), and those with `standin` commit 85bb2db with the
same files uncommitted. Their decks are the same as the bench renders at commit 815f115. Every run had
0 phase edges off the grid and exit 0.

| comparator, options | with load s (`wall_s_with_load`) | tran s, run 2 (run 1) | load_s | timepoints a cycle (accepted, rejected) | idd_ua | n_shp/n_shb | vx_end_mv | cosim_behind_notes |
|---|---|---|---|---|---|---|---|---|
| `real`, defaults | 67.27 | 63.82 (62.99) | 4.23 | 146.35, 31.43 | 1.595 | 703/297 | 3.024 | 1222 |
| `real`, `--options reltol=5e-4` | 83.61 | 76.91 (80.05) | 3.51 | 175.28, 44.83 | 1.597 | 703/297 | 2.626 | 1619 |
| `real`, `--options reltol=2e-4` | 98.07 | 97.98 (94.79) | 3.22 | 218.50, 60.32 | 1.595 | 703/297 | 2.654 | 2057 |
| `real`, `--options reltol=1e-5 --tmax-us 0.02` (reference) | 302.37 | 300.34 (298.40) | 3.85 | 903.99, 128.10 | 1.596 | 703/297 | 2.648 | 264 |
| `standin`, defaults | 87.36 | 82.96 (83.91) | 3.40 | 169.29, 46.31 | 1.907 | 701/299 | 2.825 | 1355 |
| `standin`, `--options reltol=5e-4` | 125.44 | 108.18 (120.57) | 4.81 | 213.67, 68.35 | 1.887 | 701/299 | 1.572 | 1547 |
| `none`, defaults | 47.31 | 42.27 (43.22) | 4.04 | 140.24, 25.33 | 0.589 | 705/295 | 1.978 | 145 |
| `none`, `--options reltol=5e-4` | 56.79 | 52.14 (53.10) | 3.64 | 169.31, 41.15 | 0.589 | 705/295 | 0.255 | 55 |

(Tags: `r2-c1000-real-default`, `r2-c1000-real-reltol5e-4`, `r2-c1000-real-reltol2e-4`,
`r2-c1000-ref`, `c1000-standin-default`, `c1000-standin-reltol5e-4`, `r2-c1000-none-default`,
`r2-c1000-none-reltol5e-4`.) The peak memory of a process was 87 to 94 MB, and 144 MB for the
reference.

Each of the main decks was then timed five more times after a warm-up, run directly as
`ngspice -b standin.sp` in its build folder. "With load" is the whole process, and the transient
is ngspice's elapsed time across `tran` in each run's log. Medians, with the least and the
greatest in parentheses:

| deck (tag) | with load s | tran s |
|---|---|---|
| `real`, defaults (`r2-c1000-real-default`) | 64.11 (63.15 to 67.59) | 60.15 (59.21 to 63.38) |
| `real`, reltol 5e-4 (`r2-c1000-real-reltol5e-4`) | 80.54 (77.50 to 82.31) | 76.14 (73.57 to 78.54) |
| `real`, reltol 5e-4, merged fingers (`r2-c1000-real-reltol5e-4-merge`) | 61.04 (60.08 to 61.44) | 56.84 (56.22 to 57.40) |
| `real`, reltol 5e-4, xtrtol 2, merged fingers (`r2-c1000-real-reltol5e-4-xtrtol2-merge`) | 51.26 (49.78 to 52.38) | 46.85 (45.93 to 48.41) |
| `standin`, defaults (`c1000-standin-default`) | 88.84 (87.33 to 91.50) | 85.17 (83.71 to 87.71) |
| `none`, defaults (`r2-c1000-none-default`) | 44.80 (44.15 to 47.47) | 41.07 (40.61 to 43.64) |

The machine has 8 cores. Other ngspice jobs ran beside these runs at times, and the one-minute
load average, read between runs, was 0.4 to 8.5. At most three of this page's ngspice jobs ran at
once, except for about 30 s during the 1000-cycle reference run, when five did.

**The real comparator at reltol 5e-4 takes 80.5 s a conversion with the model load, 55.5 s
(a factor of 3.2) above the 25 s ceiling. At the defaults, which are not accurate enough, it
would take 64.1 s.** With the ideal sign in its place, the same tolerance takes 57 s (one run), so
about a third of the real deck's time goes to the comparator. The stand-in's comparator costs
more than the real one. The rest of the front end alone is already about twice the ceiling.

## Cuts with the real comparator

Each cut ran on 100 cycles first, against the reference at 100 cycles (same commit and files as
the convergence table), and the two fastest ran on 1000 cycles (same commit and files as the
conversions above). A cut that changes the circuit, the bridge edge time, is compared with a
reference of its own at reltol 1e-5 and 20 ns. Every run had 0 phase edges off the grid and
exit 0.

| cut | options (after `--cycles 100 --comparator real`) | 100 cycles: tran s, with load s | timepoints a cycle (accepted, rejected) | vx_end_mv | difference (uV) | count error per 1000 cycles | 1000 cycles |
|---|---|---|---|---|---|---|---|
| merged mirror fingers | `--options reltol=5e-4 --merge-fingers` | 5.99, 9.68 | 176.8, 44.8 | 1.280 | -5 | 0.02 | one run: 56.51 s tran, 62.42 s with load, 703/297 with the reference's 1000 decisions |
| xtrtol 2 | `--options reltol=5e-4 --set xtrtol=2` | 6.51, 10.75 | 146.7, 31.2 | 1.301 | +16 | 0.08 | not run |
| xtrtol 2, merged fingers | `--options reltol=5e-4 --set xtrtol=2 --merge-fingers` | 4.71, 8.73 | 146.8, 31.2 | 1.304 | +19 | 0.09 | one run: 46.41 s tran, 52.65 s with load, 703/297 with the reference's 1000 decisions, vx_end_mv 2.681 (+33 uV, 0.12 count) |
| xtrtol 2 at reltol 2e-4 | `--options reltol=2e-4 --set xtrtol=2` | 8.40, 12.60 | 185.2, 47.4 | 1.319 | +34 | 0.16 | not run |
| xtrtol 3 | `--options reltol=5e-4 --set xtrtol=3` | 5.95, 10.86 | 134.5, 29.2 | 1.279 | -6 | 0.03 | not run |
| xtrtol 7 at reltol 2e-4 | `--options reltol=2e-4 --set xtrtol=7` | 6.45, 9.67 | 135.3, 31.7 | 1.329 | +44 | 0.21 (over) | not run |
| xtrtol 7 at reltol 1e-4 | `--options reltol=1e-4 --set xtrtol=7` | 7.42, 11.60 | 162.6, 43.4 | 1.460 | +175 (2 pairs of decisions swapped) | 0.82 (over) | not run |
| largest step 5 us | `--options reltol=5e-4 --tmax-us 5` | 7.70, 11.38 | 175.8, 44.8 | 1.278 | -7 | 0.03 | not run (no fewer timepoints) |
| bridge edges 20 ns | `--options reltol=5e-4 --t-edge-ns 20` | 7.99, 11.53 | 172.5, 48.6 | 1.209 | +2 against its reference (1.207) | 0.01 | not run (no faster) |
| bridge edges 1 ns | `--options reltol=5e-4 --t-edge-ns 1` | 7.18, 10.61 | 173.7, 42.4 | 1.722 | +160 against its reference (1.562), 2 pairs of decisions swapped | 0.75 (over) | not run (no faster) |

The references of the two edge times are `--options reltol=1e-5 --tmax-us 0.02 --t-edge-ns 20`
(and `1`). The one for 1 ns edges printed commit 4e6a7e7, with `sharebal/devices/mim.py` and
`sharebal/devices/mos.py` uncommitted as well, and its deck is the same as the others'.

What each cut did:
- **Merged mirror fingers** cut the 1000-cycle transient by about a quarter and left the count
  and the decisions unchanged. This is the only cut that is both faster and as accurate as reltol 5e-4 alone.
- **xtrtol** (XSPICE's trtol, 1 by default) above 1 removes timepoints, and at 2 or 3 with
  reltol 5e-4 it stayed within 0.2 count for this comparator. Its error does not fall with reltol,
  however (+34 uV at 2e-4 against +16 uV at 5e-4), and with the earlier sizing xtrtol 2 exceeded
  0.2 count with merged fingers (+90 uV) and at reltol 2e-4 (+96 uV), and xtrtol 3 at reltol
  5e-4 gave -134 uV. It is listed, but not counted as a cut that keeps 0.2 count.
- **A largest step of 5 us** changed nothing, because the edges limit the steps.
- **Slower or faster bridge edges** are no faster. The edge time also changes the circuit: 20 ns
  edges move v_X by -78 uV and 1 ns edges by +277 uV against the 5 ns reference, so a change of
  edge time needs its own check of the injection.

**The best cut that keeps the error within 0.2 count is merged mirror fingers at reltol 5e-4:
61.0 s with the model load (median), 36.0 s above the ceiling. With xtrtol 2 as well it takes
51.3 s, still 26.3 s over, and its accuracy rests on this sizing alone.**

## The chosen switches of the sharing network

`--switches chosen` puts the sharing network's chosen switches (`DEVICES` of
`blocks/sensor/sharing_network.py`, commit 5807388) in place of the stand-in's own. The default,
`--switches drawn`, renders exactly the deck described above, and the bench prints which one ran
(`switches`).

| what | `--switches drawn` | `--switches chosen` |
|---|---|---|
| switches S1 to S9 | W 2 um, L 0.5 um | W 0.42 um, S6 and S8 0.84 um, S7 0.5 um, L 0.5 um |
| dummies | three of W 1 um on VX, on SHP, SHB and RST inverted by three inverters | D6 on PB and D8 on BB, W 0.42 um, L 0.5 um, on SHP_BN and SHB_BN |
| gates of the plate-B switches | PRE, SHP and SHB | PRE_B (S2, S4), SHP_B (S6) and SHB_B (S8) |
| fall of PRE, SHP and SHB | 5 ns | 2 ns |
| fall of PRE_B, SHP_B and SHB_B | | 5 ns, 20 ns after PRE, SHP or SHB (a d_buffer's fall_delay) |
| MOSFETs with `--comparator standin`, `real` | 59, 57 | 52, 50 |

Every phase rises over the bridge edge time (5 ns, `--t-edge-ns`), and RST, AZ, AZB and LAT keep
it for their falls too. The plate-B phases are bridged from the same event nets as PRE, SHP and
SHB, so `phases.v` and the phase check are the same for both decks. SHP_BN and SHB_BN are VDD less
SHP_B and SHB_B (two E sources), so each of their edges mirrors the phase's exactly.

The chosen deck first had the plate-B phases falling over 15 ns from the same event as the
plate-A phases, and the figures of that first version are given below it. The review of the
sharing network's choice then moved the plate-B falls 20 ns later (docs/sharing_network.md,
"Injection study"), which is the deck `--switches chosen` renders now.

The figures use the headline's comparator and tolerance over 100 cycles. The present decks are
from commit 44016b7, by

    python3 blocks/sensor/benches/speed/run.py --cycles 100 --comparator real --options reltol=5e-4 --switches drawn --tag c100-cost-drawn-K
    python3 blocks/sensor/benches/speed/run.py --cycles 100 --comparator real --options reltol=5e-4 --switches chosen --tag c100-cost-chosen-K

five times each (K = 1 to 5), the two decks of each K at once. Every run had 0 phase edges off the
grid and 70/30 shares. The bench reports the transient as ngspice's elapsed time across `tran`
scaled to 1000 cycles, and the figure with the model load adds the time up to the loaded circuit.

| deck | timepoints a cycle (accepted, rejected) | transient s per 1000 cycles (least, median, greatest) | with the model load s per 1000 cycles (least, median, greatest) |
|---|---|---|---|
| `--switches drawn` (5 runs) | 176.07, 44.50 | 72.9, 73.1, 76.7 | 76.1, 78.8, 90.0 |
| `--switches chosen`, plate B 20 ns later (5 runs) | 193.57, 42.35 | 64.7, 66.1, 70.3 | 67.7, 69.4, 84.4 |

The first version of the chosen deck (plate-B falls over 15 ns from the same event) was measured
at 5807388 with `run.py` and `standin.sp.j2` uncommitted (the bench printed `5807388-dirty`), by
the same commands with the tags c100-real-reltol5e-4-drawn and c100-real-reltol5e-4-chosen. Each
deck was then run as `ngspice -b standin.sp` in its build folder, the two decks in turn, in two
series of ten runs each, the first run of each deck in a series not counted. A hand copy of that
deck with every fall at 5 ns (`sed 's/t_fall=2e-09$/t_fall=5e-09/; s/t_fall=1.5e-08$/t_fall=5e-09/'`)
was run the same way with it, ten times in turn.

| deck | timepoints a cycle (accepted, rejected) | transient s per 1000 cycles (least, median, greatest) | with the model load s per 1000 cycles (least, median, greatest) |
|---|---|---|---|
| `--switches drawn` (18 runs) | 176.07, 44.50 | 76.0, 82.3, 99.9 | 80.3, 86.6, 104.9 |
| chosen, plate B over 15 ns from the same event (18 runs) | 171.33, 42.34 | 63.0, 67.8, 91.5 | 67.0, 71.8, 95.4 |
| chosen, every fall 5 ns (9 runs) | 153.18, 34.75 | 57.1, 59.6, 61.4 | 61.1, 64.0, 66.1 |

Every run of a deck took the same timepoints. The machine has 8 cores, and other ngspice jobs ran
beside these runs at times.

**With the chosen switches a conversion takes about 7 s less than with the stand-in's own (median
transient 66.1 s against 73.1 s). Against the same netlist with every fall at 5 ns, the 2 ns
plate-A falls and the 20 ns delay cost about 40 timepoints a cycle (26 %), and the delayed falls
about 22 timepoints a cycle more than the slower falls from the same event. The smaller switches
and seven fewer MOSFETs pay for the edges.**

## The cost of an idle device

The extracted front end will have dummies, and every dummy is a device of its own that ngspice
evaluates at every Newton iteration. `make bench-speed-devices` measures what one idle device
of each kind adds to a conversion. It runs the stand-in with `--comparator none` bare and then
with N idle devices of one kind, written as the extracted netlist has dummies (one instance line
each, every terminal on one supply). The idle devices are these:

| kind | N | terminals | size |
|---|---|---|---|
| pfet_01v8 | 20 | all on VDD | W 1 um, L 8 um (the sensing core's mirror unit) |
| pfet_01v8_lvt | 20 | all on VDD | W 1 um, L 0.5 um |
| nfet_01v8 | 20 | all on VSS | W 1 um, L 8 um |
| nfet_g5v0d10v5 | 20 | all on VSS | W 2 um, L 0.5 um (the stand-in's switch) |
| pnp_05v5_W3p40L3p40 | 20 | C, B and E on VSS | |
| cap_mim_m3_1 | 200 | both plates on VSS, as a dummy unit of an array is wired | 6.92 um square |

The 200 MIM units are an estimate of the dummies the capacitor array will add, because the array
is not drawn yet. Only the transient is timed (ngspice's elapsed time across `tran`, as in run 2
of the bench), so each run is one ngspice process. Each of the seven decks runs three times, the
runs go round the decks in turn, and at most three ngspice processes run at once. The cost of a
device is the difference from the bare deck divided by N, taken once from the least runs and once
from the medians. With `--cycles` below 1000 the bench scales every run linearly to 1000 cycles
and says so, but the run below is of 1000 cycles.

The figures come from `make bench-speed-devices` (that is, `python3
blocks/sensor/benches/speed/run.py --device-cost`) at commit 24a62f5, with no file uncommitted (it
printed `commit = 24a62f5`). The whole run took 383 s of wall time. Every run passed the phase
and share checks. Seconds are for one 1000-cycle conversion:

| deck | tran s: least, median, greatest | added by the N: least, median | a device: least, median |
|---|---|---|---|
| bare | 39.83, 40.20, 42.75 | | |
| 20 pfet_01v8 | 55.25, 56.27, 56.75 | 15.41, 16.08 | 0.771, 0.804 |
| 20 pfet_01v8_lvt | 56.43, 56.85, 57.02 | 16.60, 16.65 | 0.830, 0.832 |
| 20 nfet_01v8 | 53.73, 54.16, 54.18 | 13.90, 13.96 | 0.695, 0.698 |
| 20 nfet_g5v0d10v5 | 54.30, 54.63, 54.67 | 14.46, 14.43 | 0.723, 0.721 |
| 20 pnp_05v5_W3p40L3p40 | 44.11, 44.23, 44.33 | 4.27, 4.03 | 0.214, 0.201 |
| 200 cap_mim_m3_1 | 44.09, 44.38, 45.89 | 4.25, 4.18 | 0.021, 0.021 |

The three runs of the bare deck spread by 2.9 s (7 %), and those of every other deck by 1.8 s or
less. A spread of 2.9 s is 0.15 s a device for N = 20, so the MOSFET kinds cannot be told apart
from one another with confidence. The least and the median give the same cost within 0.04 s a
device. The one-minute load average was 0.05 before the run and 2.77 at its end, about this
bench's own three processes.

Every one of the 21 runs took 140,240 accepted and 25,332 rejected timepoints and 507,512 or
507,513 Newton iterations, and ended at the same v_X (1.9775 mV, 705/295 shares). Idle devices
therefore change the work of each iteration only, not the time steps. An idle MOSFET costs about
1.4 to 1.6 us an iteration, a pnp 0.4 us and a MIM unit 0.04 us.

**An idle MOSFET adds 0.70 to 0.83 s to a conversion, an idle pnp 0.20 s and an idle MIM unit
0.02 s. 20 idle MOSFETs add 13.9 to 16.7 s, more than half the 25 s ceiling, and 200 dummy MIM
units add 4.2 s.**

Note the following:
- The 200 MIM units with both plates on VSS add about 10 % to the bare deck, as much as 20 pnp,
  although they hold no charge. Each unit is the kit's subcircuit with a capacitor of its own,
  which ngspice evaluates like any other element.
- The figures are well under the earlier scratch runs, which found that 20 idle pfet_01v8 added
  3.6 s per 100 cycles (1.8 s a device a conversion) and 12 idle pnp_05v5 added 1.3 s per 100
  cycles (1.1 s a device). Here a pfet_01v8 costs 0.77 to 0.80 s (less than half) and a pnp
  0.20 to 0.21 s (about a fifth). The deck, comparator, sizes and timepoints of the scratch runs
  were not recorded, so the difference is not explained. The stand-in's own comparator takes
  1.3 times the timepoints of `none` (see "Conversions by comparator"), which alone would not
  account for it.
- Neither the real comparator nor the stand-in's was timed with idle devices. Since the cost
  is per iteration, it is expected to grow with the iterations a deck needs (reltol 5e-4 takes 1.2 to 1.3
  times the timepoints of the defaults).

## What it means for the plan

Architecture 7 counts about 230 conversions in one CI run:
- extracted: transfer 3 x 6 + wide 3 x 6 + conversion 9 + Monte Carlo 40 x 3 = 165;
- fault cvbe_doubled 18;
- before extraction 27;
- booster_match 18.

It budgets them at 20 s each, 230 x 20 s = 77 core-min, within 60 min on 2 cores.

- With the stand-in's default figures, about 100 s a conversion: 230 x 100 s = 23,000 s =
  383 core-min, at least 192 min on 2 cores. The conversions alone take more than three times the
  whole CI budget.
- The transfer bench alone, 6 conversions at each of 3 corners in one session per corner
  (one 3.5 s load per session): 18 x 93 to 111 s + 3 x 3.5 s = 28 to 34 core-min. The wide
  range doubles that, and the Monte Carlo rows take 120 x 100 s = 200 core-min.
- With attempt 4 (42 s transient, 45 s with the load): 230 x 45 s = 10,350 s = 173 core-min,
  86 min on 2 cores. That is still over 60 min, and it rests on xtrtol=7, whose effect on the
  result is open (above).
- With attempt 3 alone (merged fingers, about 80 s): 230 x 80 s = 307 core-min.
- With the real comparator at reltol 5e-4 (80.5 s with the load): 230 x 80.5 s = 18,515 s =
  309 core-min. With merged fingers as well (61.0 s): 234 core-min. The 25 s ceiling would
  allow 230 x 25 s = 96 core-min.

The extracted front end will have more nodes than the stand-in (the parasitic wiring as extracted,
not 35 lumped capacitors), so its conversion is unlikely to be faster.

Open:
- The stand-in does not meet the conversion row of architecture 7 (15 s, at most 20 s) or the
  CI row (60 min).
- With the real comparator, a conversion at the tolerance the count needs (reltol 5e-4) takes
  80.5 s, and 61.0 s with merged fingers. Both are over the 25 s ceiling, and so is the deck
  with an ideal comparator (44.8 s).
- Of the cuts in architecture 7's order:
  - "save fewer nets" is already at five vectors;
  - "fewer analog edges" was not tried;
  - "fewer devices" (attempt 3) gave about a quarter.
- The memory row (one run under 1 GB) is met: 89 MB.
