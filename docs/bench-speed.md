# bench-speed: how long one conversion takes

Design review R-2 and architecture section 7 set a budget for one 1000-cycle conversion of the
extracted front end: target 15 s, at most 20 s, one core, with the model load. The front end
does not exist yet, so `make bench-speed` times a stand-in netlist of its planned size.

**The stand-in takes about 104 s a conversion with the model load and 93 to 111 s without it,
five times the 20 s limit. The best of four attempts below took 45 s with the load (42 s without
it). That is still more than twice the limit.**

## The stand-in

`blocks/sensor/benches/speed/standin.sp.j2`, rendered by `run.py` into `build/bench-speed/standin.sp`.
It toggles the way the sensor does, but it is not the sensor. Counts as the bench printed them:

| what | count |
|---|---|
| MOSFETs (`n_mosfet`) | 61: 12 nfet_g5v0d10v5, 35 pfet_01v8, 14 nfet_01v8 |
| pnp (`n_pnp`) | 2 pnp_05v5_W3p40L3p40 (Q1, Q2) |
| MIM units (`n_mim`) | 210 cap_mim_m3_1, 6.92 um square, one instance each: C_X 200, C_PTAT 4, C_vBE 1, comparator offset storage 1, dummies 4 |
| wiring capacitors (`n_wire_c`) | 35, one lumped C per net, plus couplings into VX |

The blocks follow architecture 3.3:
- the reference: 4 long pfet_01v8 in triode and 3 more devices;
- the 1:10 mirror: 1 + 10 units and 8 dummies, one device each;
- nine thick-oxide switches for pre, SHP, SHB and RST, with three half-size dummies on the inverted
  phase on the VX side;
- a two-stage autozeroed comparator;
- six inverters.

The phases come from `phases.v`, compiled by Verilator (`ngspice vlnggen`) and run through
d_cosim. A d_osc in ngspice's event-driven part clocks it at 800 kHz, and CLKB is CLK inverted
there (see "A fault found on the way"). Bridges with 5 ns edges drive RST, PRE, AZ, SHP and SHB.
The run is tt, 27 C, VDD 1.8 V, `tran 1e-06 0.01` (10 ms = 1000 cycles at 100 kHz), on one
thread (`set num_threads=1`). Only five vectors are saved: v(xdut.VX), v(xdut.E1), v(SHP),
v(SHB), i(Vdd).

The bench runs the same deck twice, each time in a new ngspice process:
- Run 1 gives the wall time of the whole process (`wall_s_with_load`) and the time to the loaded
  circuit (`load_s`).
- Run 2 gives the transient alone, from ngspice's own elapsed-time counter read before and after
  `tran` (`wall_s_without_load`). Run 1's transient is also printed
  (`wall_s_without_load_first_run`) as the spread between two runs of one deck.

In both runs the phase outputs are dumped with `eprvcd` and every edge is checked against the
plan's tick grid (`phase_edges_off_grid`). A run with any edge off the grid, or without exactly
one share per cycle, prints its figures and exits 1.

## Command, commit, figures

    python3 blocks/sensor/benches/speed/run.py        # what `make bench-speed` runs

Run at commit c07b2cb, with the bench files uncommitted at that commit:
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

The extracted front end will have more nodes than the stand-in (the parasitic wiring as extracted,
not 35 lumped capacitors), so its conversion is unlikely to be faster.

Open:
- The stand-in does not meet the conversion row of architecture 7 (15 s, at most 20 s) or the
  CI row (60 min).
- Of the cuts in architecture 7's order:
  - "save fewer nets" is already at five vectors;
  - "fewer analog edges" was not tried;
  - "fewer devices" (attempt 3) gave about a quarter.
- The memory row (one run under 1 GB) is met: 89 MB.
