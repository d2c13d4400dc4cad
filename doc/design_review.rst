Second review of the plan: cases that held
==========================================

A second review of the plan (architecture and specification, read side by
side; nothing simulated) filed four cases. Each was checked here with the
shortest simulation or calculation that bears on it; the studies, their
decks and their commands are in ``blocks/sensor/benches/studies/``
(``offset.md``, ``injection.md``, ``reset.md``), run on the tree at commit
69e5c96. None of the four parts (comparator, switches, logic, ports) is
built yet, so each case's rule is written into the description of its part
in ``signoff/pending`` (a ``brief:`` row) and is to be built and gated with
that part. All four held for the plan.

1. Offset and a dead autozero
-----------------------------

The gating rows run on extracted netlists at process corners, where matched
devices carry no random offset, so a comparator whose autozero does nothing
still passes them. Recursion (2) over 1000 cycles at 27 C (vBE 0.619 V,
\|dv\| 60.3 mV, 20 : 0.4 : 0.1 pF) gives N_PTAT 717 without offset, 699 with
the threshold moved by +5 mV and 737 with -5 mV: about 18 to 20 counts
against the 3 allowed (``offset.py``). The offset acts on vBE as well as on
dv; the plan's budget line names dv alone, which leaves out about 9 % of the
effect. Rule for the comparator item: the offset bench plants threshold
shifts of at least +-10 mV in each comparator stage's input devices at every
corner, requires the residual offset within 0.1 mV, and gates
(``brief:bench/offset``).

Built with the comparator. The offset bench finds the threshold with two
staircases of v_X, with v_X at 0 and at +-1 mV before each decision. The row
comparator_offset of ``signoff/sensor.toml`` holds it within 100 uV at tt, ss
and ff, 0, 27 and 60 C, on the extracted netlists, and comparator_offset_mc
over 10 fixed-seed mismatch samples. Shifts cannot be planted on the
extracted netlist, whose devices are renumbered, so ``make check-offset``
plants -15 and +15 mV in M1, M2 and MAN on the schematic at every corner and
fails above 100 uV. The fault autozero_disabled (SAZ's gate on VSS) fails
comparator_offset in ``signoff run``. Figures: "comparator: the sensor's
autozeroed comparator", section Results.

2. VX-side dummies cannot cancel the charge left on VX
------------------------------------------------------

Held, with a correction to the suggested fix. With a 1 um nfet_g5v0d10v5
share switch (0.5 um dummies) and ideal precharge switches, the charge left
on VX per cycle is +0.76 to +0.87 fC with no dummy and +0.77 to +0.89 fC with
the plan's VX-side dummy (about 9 to 10 counts either way, tt/ss/ff): the
VX-side dummy gives and takes back the same charge within a cycle. A
plate-A dummy brings it to -0.04 to -0.06 fC, still over the 0.03 fC
allowance; and with real precharge switches as wide as the share switch, the
plate-A dummy over-compensates to about -0.9 fC (about -10 counts), because
the precharge side's own turn-off charge already does much of the
cancelling (the separate contributions of the three precharge switches were
not run). Rule for the switches item: the dummy arrangement and the
precharge-switch sizes are chosen by an injection bench over a whole cycle
on a floating C_X, from before PRE until after sharing, with the real
precharge switches, at every corner (``brief:cell/switches``,
``brief:bench/injection``). The study ran with the share step of one sign
only (E2 below E1 in the bench, where the front end's dv has the other sign).

3. The dummies' inverted phases have no port
--------------------------------------------

Held by reading: the plan's front end has ports RST, PRE, SHP, SHB, AZ and
CMP only, so the dummies' inverted phases would have to be made inside the
block from VDD, which cannot swing them to the booster's 3.6 V rail; and
booster_match compares two front ends with the same fault. Nothing was
simulated for this case. Rule for the front end and booster items: the
front end gets ports for the inverted phases, driven by the shifters'
complementary outputs on the booster and by 1.8 V logic in the sensor's
rows, and n_error is also judged on sensor_boosted
(``brief:cell/sensor_frontend``, ``brief:cell/gate_shifters``,
``brief:bench/boosted``).

4. RST has no defined length
----------------------------

Held: the plan gives RST no length, and every simulated conversion starts
from an operating point with v_X at 0. The reviewer's figures assumed a
0.9 MOhm switch; a 1 um nfet_g5v0d10v5 RST switch across 20 pF charged to
-0.65 V brings \|v_X\| below 1 mV in 2.9 us at ss, 0 C (time constant
0.57 us; 3.5 us at ss, -40 C), so one whole 10 us cycle is enough at that
size. Rule for the logic and conversion items: RST lasts whole cycles, at
least enough to bring v_X from -vBE to below 1 mV at ss, 0 C with the switch
as drawn, and one conversion bench starts with C_X charged to -vBE
(``brief:bench/conversion``).
