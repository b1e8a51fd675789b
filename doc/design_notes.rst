Design notes
============

These notes keep each design failure met while building the macro, with its cause and fix,
and each attempt at a row that was missed. Figures name the run that made them. Probe runs
were made outside CI with small ngspice decks on the kit's models and are not repeatable from
the project.

Write of 1 at ss, -40 C
-----------------------

The first cell followed the plan's sizes (P1 and P2 0.30/0.13 um, N1 0.30/0.26 um, N2 0.30/0.13
um, N3 0.60/0.13 um). A probe of one row of 16 cells, each on its own bitline held at VDD, with
V_S dipped 0.45 ns before WL rose and WL held for 1.2 ns, wrote no 1 at ss, -40 C, 1.08 V, with
or without mismatch. It wrote every cell at tt and at sf, 85 C.

Cause. With V_S low and WL still low, QB falls only to about Q + abs(Vtp) of P2, because P2's
gate is Q and its n-well stays at VDD. That is about 0.6 V at ss, -40 C, which keeps N1 on.
When WL rises, N3 lifts Q to only about 0.3 V against N1, and the cell rests in an intermediate
state (Q near 0.3 V, QB near 0.57 V) until V_S returns and restores the old 0. The plan's margin
of VDD - 2 abs(Vtp) assumes that QB reaches abs(Vtp) while Q stays at 0, and it does not.

An early version of the probe hung all 16 cells on one bitline held by a single precharge
device. The bitline then sagged to 0.64 V during the write, which overstated the failure. The
figures below come from the probe with one bitline per cell.

Attempt 1, the plan's first step (P1 wider, N1 longer). P1 up to 1 um wide, N1 up to 0.15/1.0
um and N3 up to 1 um wide all still failed at ss, -40 C and at fs, -40 C. N1 at 0.13 um length
turned out weaker in subthreshold than at 0.26 um (reverse short-channel effect), so N1 is now
of minimum size (0.15/0.13 um).

Attempt 2, the plan's second step (V_S kicked below VSS). A V_S of -0.3 V, applied from an ideal
source in the probe only, changed nothing, because P2's threshold is referenced to its gate Q
and not to V_S. Placing P2's n-well on V_S let QB fall to about 0.49 V, which fixed fs, -40 C
but not ss, -40 C, at the cost of a separate well in every cell. Neither was kept.

Attempt 3, the plan's third step (bootstrapped WL). With WL held above VDD by an ideal source in
the probe, and N3 widened, every cell wrote at ss, -40 C in six mismatch seeds (96 cells):

.. list-table::
   :header-rows: 1

   * - N3 W (um)
     - WL (V)
     - cells written of 96
   * - 0.6
     - 1.08 to 1.20
     - 0 to 24
   * - 0.6
     - 1.30
     - 80
   * - 0.6
     - 1.40
     - 96
   * - 1.0
     - 1.20
     - 40
   * - 1.0
     - 1.30
     - 96
   * - 1.5
     - 1.08
     - 0
   * - 1.5
     - 1.24
     - 95
   * - 1.5
     - 1.28
     - 96

No width of N3 writes a 1 with WL at VDD. The cell therefore uses N3 at 1.5/0.13 um, which
needs the smallest boost (about 0.2 V at 1.08 V), and the row decoder bootstraps the selected
word line. The review of this change (design review, B1 to B6) found that the kick must wait
until WL has settled, that the boost must last about 0.8 ns before V_S returns, and that a rail
that follows VDD passes the kit's 1.6 V gate limit at 1.32 V when cold. The sequence was moved
to timer taps accordingly. The gate limit stands as a pending row.

Write of 0 at ss, -40 C
-----------------------

With equal timer stages (about 0.46 ns at ss, -40 C) the first top-level write bench at ss_cold
with 20 mismatch samples wrote every cell, but took 1.96 to 2.02 ns from WL at 50% (the 2 ns
limit), with the word line boosted to 1.31 V (``signoff sim signoff/sram.toml write --corner
ss_cold``, first cut). The write of 1 settled within 1.40 ns. The write of 0 was the slow one.

Cause. In a cell that held 1, V_S is low while N3 pulls Q down, and P2, whose gate Q is now low,
holds QB at V_S. QB can only rise once V_S returns, at D5, two stages after the kick at D3.

Fix. The stage from D4 to D5 is half length (pull-down of 0.5 um instead of 1.0 um), so V_S
returns about 0.16 ns sooner at ss, -40 C. The boost then lasts about 0.75 ns before V_S returns.
In the CI run on a clean clone of commit 182a33f the slowest of the 20 samples took 1.835 ns at
ss_cold, 1.497 ns at fs_cold and 1.895 ns at sf_hot, every cell written.

Word-line peak at 1.32 V
------------------------

The boost rail follows VDD, so the word line is highest at 1.32 V, and the clamp at VDD +
abs(Vtp) does little when cold. With a boost capacitor of 4.0 x 4.0 um, the own row
word_line_oxide measured 1.6007 V at ss, -40 C, 1.32 V, just above the kit's 1.6 V gate limit,
while the word line reached 1.31 V at 1.08 V (``signoff sim signoff/sram.toml write --corner
ss_cold``, second cut). The capacitor was reduced to 3.9 x 3.9 um, which lowers the boost by
about 5% at every supply. In the CI run on commit 182a33f the peak was 1.5911 V at ss, -40 C,
1.32 V, and every write sample still passed at 1.08 V. A limit that does not follow VDD (a supply detector, or a kick whose
swing shrinks at high VDD) would give more margin on both sides and is not built.

Sense amplifier offset
----------------------

The first sense amplifier put its NAND output latch directly on the StrongARM outputs. Its input
capacitance depends on the stored state, which gave a systematic offset of about 40 mV toward
the previous decision. Inverters now sit between the StrongARM and a NOR latch. Unequal loads on
the two latch inputs then left 1.5 mV (2.5 mV at ff), so the devices on those nodes are matched,
and the offset without mismatch is within 0.2 mV. The StrongARM's gain ahead of regeneration is
low with its inputs near VDD, so NMOS capacitors of about 40 fF on its integration nodes reduce
the offset that the cross-coupled pair refers to the input, at a cost of about 55 ps. In the CI
run of commit 182a33f the offset sigma over 40 samples was 7.4 to 10.3 mV across the corners,
against the limit of 15 mV. In the 40-sample runs made while sizing it (``signoff sim`` on a
scratch configuration of this bench alone), tt at 8.6 mV and ff_hot at 10.3 mV missed the plan's
target of 8 mV.

Simulation cost
---------------

One top-level cycle of the first cut (about 4,300 transistors) was timed on a 12 ns read run at
tt, 85 C (standalone ngspice on this machine, one thread):

.. list-table::
   :header-rows: 1

   * - Options
     - Transient iterations
     - Transient CPU (s)
     - Operating point CPU (s)
   * - gear, reltol 1e-4
     - 5,079
     - 167
     - 105
   * - gear, reltol 1e-3
     - 2,378
     - 76
     - 110
   * - trapezoidal, reltol 1e-3
     - 1,776
     - 56
     - 102

A load costs about 7 us for each transistor and Newton iteration, twice the plan's figure, and
a cycle takes about 1,500 iterations, so one cycle costs about 45 s of CPU. The operating point
alone costs about 100 s because it needs gmin stepping, so benches start from initial
conditions with ``uic`` instead, and the deck options are ngspice's defaults (trapezoidal,
reltol 1e-3).

Whole benches at tt with these settings, each a single ``signoff sim`` run on a loaded machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles
     - CPU (min)
   * - pattern
     - 64
     - about 51
   * - power
     - 10
     - 9.1
   * - wake
     - 12
     - 5.8
   * - read (one temperature)
     - 4.5
     - about 3.3
   * - write (one sample)
     - 2
     - 2.1
   * - leakage (blocks only)
     - none
     - 0.3

A top-level cycle therefore costs 30 to 50 s of CPU. A whole sign-off run (six pattern runs, 63
write runs, ten read runs, five wake runs, 200 offset runs and the rest) costs several CPU
hours, far above the 130 CPU minutes that the plan set. This stays open in the pending list.

Sense-amplifier kickback
------------------------

A review of the simulated macro (design review, W1) found a systematic offset toward reading 1.
BL carried about 38 fF and BLB about 16 fF, since the write access devices and the write driver
sit on BL alone. The input pair draws the same kickback charge from both floating lines when SAE
fires, so the lighter BLB dropped 367 mV and BL 182 mV at ss_cold. One column read a 0 only when
BL was at least 126 mV (ss_cold) or 154 mV (tt) below BLB. The offset bench of that time drove
the inputs from ideal sources through 2 kOhm into 30 fF a line, saw 2 to 3 mV and missed it.

Fix. Each sense amplifier carries an NMOS gate of 1.65/1.0 um on BLB, about 21 fF in inversion,
which balances the lines. The offset bench now loads the amplifier with one column as in the
array: 16 cells, the column I/O with its precharge and write driver, the extracted wire load of
the drawn array (BL 10.3 fF, BLB 9.9 fF), lines precharged and then floating, and the split made
by the selected cell's read current, a 0 or a 1 in turn. The search bisects the width of the RL
pulse and prints the signed split at which DOUT flips (offset_mv).

With 40 mismatch samples (``signoff sim signoff/sram.toml sa_offset --corner CORNER``, netlists
of this commit) the signed offset spans -16.5 to 19.5 mV at tt, -17.0 to 15.1 mV at ss_cold and
-16.4 to 24.7 mV at ff_hot, with sigma 8.6, 7.5 and 9.6 mV. The own row sa_offset_magnitude
(at most 60 mV in every sample) and the locked sigma row are met at these corners.

The first version of the column bench sampled every 20 ps to 2.6 ns and cost 16 s of CPU a
sample, 54 CPU minutes for the 200 samples of a sign-off. A maximum step of 44 ps (tstep 100 ps,
ngspice limits the step to a fiftieth of the run) and a stop at 2.2 ns, still 0.8 ns after the
slowest decision at ss_cold, cost 7.8 s and moved the offset of a test sample by 0.1 mV and
its decision time by 5 ps.

In the CI run of commit 1443c85 one sample (tt, sample 32) stopped the search with "splits of
-0.401 mV and -0.403 mV do not bracket the flip". Its trip point lay at a knob of 0, where both
ends of the bracket read no cell and see the same residual split, and the check, which wants the
split to grow with the knob, took a 2 uV difference for a broken search. The check now accepts a
bracket that shrinks by up to 10 uV, and the sample gives -0.40 mV. Over the other 199 samples
of that run the sigma was 7.5 to 9.5 mV and the largest magnitude 24.7 mV (ff_hot).

The review of the changes (design review, A3 and A4) points out that the balance is gate
capacitance while the load it matches is junction capacitance, so the two drift apart by up to
3.7 fF over corners and voltage, about 7 to 10 mV of systematic offset, and that the gate draws
about 8 nA a column in standby at ff, 85 C. A balance from dummy drain junctions is not built.

Terminal voltages of the row decoder at 1.32 V
----------------------------------------------

The kit's lv MOS cards set every terminal-pair limit (VGS, VGD, VGB, VDS, VDB, VSB) to 1.6 V.
The review (design review, W2) found at ss_cold and 1.32 V, with WL at 1.59 V, 1.645 V on XPK2
and 1.643 V on XNK2, 1.621 V on XPK3 and XNK3, and 1.683 V from drain to source of XNW1 in every
unselected row. The own row word_line_oxide now takes the largest voltage between any two
terminals of every device of the row decoder and the boost, and of N3 of the written row, over
the write at 1.32 V, and holds it to 1.56 V.

Cause. Each row gate was a two-input NAND with the row select on top and the enable (WLEN, RDEN,
VSEN) at the bottom. When the enable fell, the channel charge of the lower device pulled the
floating inner node below VSS (MW to -0.22 V), while the output above sat on the boosted rail.
The same happened in the predecoder and row-select NANDs when both inputs fell together, by up
to 0.5 V (1.75 to 1.81 V across the top device), and at tt and 1.32 V a select glitch of an
unselected row pulled MR 0.29 V below VSS (1.608 V).

Fix, in three steps, each run with ``signoff sim signoff/sram.toml write --corner CORNER --at
vdd=1.32 --samples 0``:

1. Enable on top and row select at the bottom of the WL, RL and V_S gates, so the inner node of
   an unselected row rests near the enable minus a threshold. This removed the XNW1 case but left
   1.63 V on the V_S stack and 1.68 V on the WL stack.
2. An NMOS gate of 1.0/1.0 um on every inner stack node, about ten times the node's own
   capacitance. The largest voltage dropped to the boost's own devices.
3. The clamp widened from 1 um to 2 um, because at ff, 85 C the rail spiked 86 mV above the word
   line at the kick, and the boost capacitor and switch sized against the extracted word line
   (next section).

With the extracted array the largest voltage at 1.32 V is 1.549 V at ss_cold (XNK2), 1.514 V at
fs_cold, 1.521 V at ff_hot and 1.517 V at sf_hot (nominal, this commit's netlists). The row's
corners include tt and sf_hot, since the select glitch that gave 1.608 V was seen at tt.

Write of 0 after the review
---------------------------

The review (design review, W3) set a target of 1.6 ns for the slowest of 20 mismatch samples at
each write corner, against the 2.0 ns limit, before the array was drawn. It is not met. Each
attempt below was run with ``signoff sim signoff/sram.toml write --corner ss_cold --samples 0``
on the schematic of its time unless noted:

1. A larger V_S driver (last stage 6.0/3.0 um, each stage about four times its load). The
   nominal write at ss_cold went from 1.74 to 1.655 ns. Kept.
2. A faster WL path (larger WL gate stage). The word line rose sooner but the kick then landed on
   a rail that was still being charged, and the write slowed. Reverted.
3. A shorter stage from D2 to D3, to kick sooner. The kick landed on a sagging rail, WL peaked
   at 1.17 V and the write took 1.97 ns. Reverted.

The extracted array then added about 24 fF of wire to each word line. WL peaked at 1.12 V at
ss_cold and 8 cells of the written row failed to write 1. The rail switch went from 4 to 8 um
and the boost capacitor from 3.9 to 4.8 um square, which gave 1.227 V and 2.006 ns. A probe of
one cell showed that the 0.3 fF from the drawn word line to QB lifts QB at the kick and delays
the write of 1 by about 0.8 ns, so N2 was widened from 0.30 to 0.60 um, which pulls QB down once
Q passes a threshold. The nominal write at ss_cold is now 1.757 ns with WL at 1.247 V, 1.776 ns
at sf_hot, 1.419 ns at fs_cold and 1.177 ns at ff_hot. The 20-sample figures are those of the
CI run named in the README.

Write driver release
--------------------

WL fell 854 ps after D6 at ss_cold and WEN released BL 136 ps before WL was below 10% of VDD
(design review, W4). The first fix moved WEN to the end of the access flag at D8, which gave a
margin of 0.98 ns at ss_cold. WL now spans D2 to D7, to give the write of 0 one stage more with
the word line high, and WEN is a buffered copy of the registered write that falls when the access
flag clears at D8. The own row write_release takes the time from WL at 10% of VDD to WEN at 50%
and must be positive. It was 0.354 ns at ff_hot, the fastest corner (nominal, this commit).

Monitored effects
-----------------

The review (design review, W7) also found these effects, none of which fails a row:

- The read row's high QB dips 64 mV at ss_cold and 85 mV at tt by coupling from V_R as it falls.
- V_R sits 55 mV above ground while SAE fires, from the read current of 16 columns.
- BLB floats through a write and droops from 1.36 to 1.17 V at ff_hot.
- When PCHOFF rises, the lines start a read 24 mV apart.

VDD of the top-level testbenches is now fed through 1 ohm, as an estimate of pad, bond wire and
grid, so that the supply bounce of an access shows in every figure. Each bench prints the supply
at 1 ns.

Simulator settings
------------------

A profile of the read bench (design review of the CI cost) found that ngspice 45 defaults to the
SPARSE solver, and that the d_cosim controller, an XSPICE device, makes ngspice cut trtol from 7
to 1 for the whole circuit, which doubles the time points. KLU gives the same figures 1.36 times
faster, and ``set xtrtol=N`` sets trtol back.

With the extracted array, trtol 7 is not robust. The read bench at tt, -40 C stopped at 17.01 ns,
just after SAE fired, with "Timestep too small", with KLU and with SPARSE alike, and the pattern
at tt stopped the same way at 11.2 ns. The settings tried on the read bench at tt, -40 C (``signoff
sim`` on scratch copies of signoff/sram.toml that differ in [spice] alone, one run each):

.. list-table::
   :header-rows: 1

   * - Options
     - CPU (s)
     - access_ns
     - split_mv
   * - reltol 1e-3, SPARSE or KLU, trtol 7
     - failed
     -
     -
   * - reltol 1e-3, KLU, trtol 1
     - not timed
     - 2.2011
     - 505.84
   * - reltol 1e-3, KLU, trtol 4
     - not timed
     - 2.2352
     - 505.45
   * - reltol 1e-3, KLU, trtol 5
     - 164
     - 2.2482
     - 511.89
   * - reltol 1e-3, KLU, gear, trtol 7
     - 196
     - 2.2114
     - 491.18
   * - reference: reltol 1e-4, KLU, trtol 1
     - about 540
     - 2.1938
     - 504.02

signoff/sram.toml uses reltol 1e-3, KLU and trtol 5. In the CI run of commit 1443c85 the power
bench at tt still stopped at 86.9 ns with "Timestep too small" at trtol 5. Its deck, rerun by
hand, passed at trtol 4 (423.75 uW, 446 s of CPU), at trtol 3 (423.68 uW, 488 s) and with gear
steps at trtol 5 (424.53 uW, 636 s), so the power bench alone now sets gear steps, and every
other bench keeps the settings with which it passed in that run. A longer maximum step (a print step of 1 ns
instead of 100 ps) changed neither the CPU time nor the figures beyond 26 ps, because the local
truncation error and not the step limit sets the step.

The CI settings against the reference on the read and write benches at tt and ss_cold, nominal
models, extracted array (``signoff sim CONFIG read --corner C`` and ``signoff sim CONFIG write
--corner C --samples 0``, the two configurations differing in [spice] alone):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - CI
     - Reference
     - Difference
     - Margin of the reference
   * - read, tt, -40 C
     - access_ns, split_mv
     - 2.2482, 511.89
     - 2.1938, 504.02
     - +0.054, +7.9
     - 2.81, 384
   * - read, tt, 85 C
     - access_ns, split_mv
     - 2.6941, 713.10
     - 2.6571, 721.83
     - +0.037, -8.7
     - 2.34, 602
   * - read, ss_cold, -40 C
     - access_ns, split_mv
     - 3.3053, 340.18
     - 3.2547, 337.19
     - +0.051, +3.0
     - 1.75, 217
   * - read, ss_cold, 85 C
     - access_ns, split_mv
     - 3.9111, 552.96
     - 3.8461, 554.63
     - +0.065, -1.7
     - 1.15, 435
   * - write, tt
     - write_ns, neighbour_bump_pct, release_margin_ns
     - 1.3934, 3.74, 0.414
     - 1.3426, 4.44, 0.394
     - +0.051, -0.70, +0.020
     - 0.66, 5.6, 0.39
   * - write, tt, 1.32 V
     - oxide_v
     - 1.5241
     - 1.5290
     - -0.0049
     - 0.031
   * - write, ss_cold
     - write_ns, neighbour_bump_pct, release_margin_ns
     - 1.7150, 3.82, 0.470
     - 1.6934, 3.86, 0.462
     - +0.022, -0.04, +0.008
     - 0.31, 6.1, 0.46
   * - write, ss_cold, 1.32 V
     - oxide_v
     - 1.5423
     - 1.5404
     - +0.0019
     - 0.020

Every cell was written in all of these runs. The largest differences against their margins are
the oxide voltage at tt (5 mV of 31 mV, the CI settings reading low) and the write time at tt
(51 ps of 0.66 ns, reading high). A read run costs about 165 s of CPU with the CI settings and
about 600 s with the reference, a write run about 125 s against about 330 s.

Read bench stopped by the simulator
-----------------------------------

In the CI run of commit 8a7695c the planted fault sense_inputs_swapped was not caught: its copy's
read at tt, -40 C stopped at 6.75 ns with "Timestep too small", so read_access had no value
there and signoff counts the row as not run, not as failed. The other nine reads of that copy
gave 10 ns and two wrong bits, as they should. The deck, rerun by hand from its run folder,
stopped at the same time. The last accepted step ran from 6.650 to 6.750 ns, the full 100 ps
that the bench's print step allows, and in it KICKEN went from 0 to 1.06 V and the control's
kick gate from 1.22 to -0.04 V: the step crossed the whole self-timed kick edge of the write
cycle, and from that state no step converged. Swapping one sense amplifier's inputs moves 21 fF
of line balance from one bitline to the other, which is enough to change the sequence of steps.
The unpatched deck passed at the same corner.

Three settings were tried on the stopped deck (one run each, three at a time): the largest step
50 ps (112 s of wall time), trtol 3 (127 s) and gear steps (137 s). All three ran through, with a
split of 371.6, 375.2 and 373.2 mV. The read bench now limits its step to 50 ps, the cheapest
of them. On the unpatched macro at tt, -40 C this costs 111 s of CPU against 104 s, and moves
access from 2.2422 to 2.2167 ns and the split from 536.4 to 531.8 mV; at 85 C access goes from
2.7002 to 2.6847 ns and the split from 714.8 to 726.8 mV (``signoff sim signoff/sram.toml read
--corner tt``). The other benches keep their 100 ps print step: the same kind of step can stop
them too, and none has in the runs so far.

Write bench stopped by the simulator
-----------------------------------

With D5 from the temperature-flat stage, sample 3 of the write at sf_hot
(``signoff sim signoff/sram.toml write --corner sf_hot -j 3`` on commit 9a2643e) stopped at
17.39 ns with "Timestep too small", 0.1 ns after WL rose in the first write and at the kick, as
the read deck had at tt, -40 C. The deck's measures then gave 15.65 ns and 32 wrong cells. The
other 19 samples took 1.26 to 1.37 ns. The same sample, rerun by hand from its run folder with
the largest step at 50 ps, ran through and took 1.336 ns with no wrong cell. The write decks and
the pattern deck, which has 32 kicks, now take the 50 ps step of the read deck. The wake and power
decks keep their 100 ps print step, the power deck with gear steps.

Offset test stopped by the simulator
------------------------------------

The CI run of commit 5618636 stopped in the offset test, because the known-answer deck
planted_zero printed no figures. The CI run of commit bd1c755, which has the same test and
circuits, had passed it. The deck itself is not at fault. Run 35 times in a row on one machine, a copy of the
planted deck (a 0.7 mV plant, search range 0.352 ns) ended 12 times with "Internal Error:
incomplete CKTunsetup()" and exit 1, always at the same transient of the search, and never when
run with echo lines added, which only move memory. The same copy ran 35 times without a stop on
Sparse 1.3 instead of KLU, 42 times without alterparam and reset, and 35 times with the lossless
line that lags DOUT replaced by a resistor. The stop therefore needs all three: KLU, the
re-parse of alterparam and reset, and a transmission line. Only the test decks have that line,
as the fixture that delays one DOUT edge by a known time, and the bench ran 35 times at tt
without a stop.

The test decks now run on Sparse 1.3 (48 runs of the four planted decks without a stop), and a
test case that prints nothing now shows the simulator's first error line. The bench keeps KLU.
Its results do not depend on the solver (offset -0.277 mV at tt on both).

Corners at their crossings
--------------------------

The five corners of the sign-off pair each process with one end of the supply and of the
temperature range. The read, write and offset benches were run once more, outside CI, at the
other crossings that the specification's ranges allow, and with the kit's resistor and capacitor
corners opposite to those of the transistors. Nominal models, extracted array, the netlists of
this commit, with a scratch copy of signoff/sram.toml that adds two corners (ss_cold_rc_best: ss,
1.08 V, -40 C with res, cap and hbt at bcs; ff_hot_rc_worst: ff, 1.32 V, 85 C with them at wcs)::

    signoff sim build/me/cross.toml BENCH --corner CORNER [--at ...] --samples 0 -j 1

The write bench also runs at 1.32 V at each of these for the oxide row. The read bench runs at
both temperatures unless --at fixes one.

.. list-table::
   :header-rows: 1

   * - Crossing (corner, --at)
     - read access_ns, split_mv
     - write_ns, WL peak (V)
     - oxide_v at 1.32 V
     - offset_mv
   * - ss, 1.08 V, 85 C (ss_cold, temp=85)
     - 3.911, 553.0
     - 2.174, 1.249 (miss)
     - 1.532
     - -5.09
   * - ff, 1.08 V, 85 C (ff_hot, vdd=1.08)
     - 2.688, 597.0
     - 1.488, 1.188
     - (1.241 at 1.08 V)
     - 0.43
   * - ff, 1.08 V, -40 C (ff_hot, vdd=1.08)
     - 2.277, 409.4
     -
     -
     -
   * - ss, 1.32 V, -40 C (ss_cold, vdd=1.32)
     - 2.253, 625.7
     - 1.230, 1.518
     - 1.542
     - -1.34
   * - ss, 1.32 V, 85 C (ss_cold, vdd=1.32)
     - 2.770, 850.1
     -
     -
     -
   * - ff, 1.32 V, -40 C (ff_hot, temp=-40)
     - 1.631, 635.0
     - 0.888, 1.424
     - 1.510
     - 4.39
   * - sf, 1.08 V, -40 C (sf_hot, temp=-40)
     - 2.745, 359.4
     - 1.423, 1.243
     - 1.522
     - -1.90
   * - fs, 1.08 V, 85 C (fs_cold, temp=85)
     - 3.261, 632.3
     - 1.799, 1.206
     - 1.515
     - -0.64
   * - ss_cold_rc_best, -40 C and 85 C
     - 3.307, 340.3 and 3.908, 553.1
     - 1.739, 1.193
     - 1.518
     - -3.30
   * - ff_hot_rc_worst, -40 C and 85 C
     - 1.632, 634.8 and 2.040, 818.5
     - 1.162, 1.492
     - 1.5605 (miss)
     - 2.39

Every cell was written and read at every crossing, every neighbour bump stayed between 3.5% and
4.5% of VDD, and release_margin_ns stayed between 0.29 ns (ff, 1.32 V, -40 C) and 0.66 ns.

Two crossings miss a row:

- At ss, 1.08 V, 85 C the write took 2.174 ns against 2.0 ns. The write of 0 (QB of column 0 at
  90%) came 2.17 ns after WL rose, the write of 1 0.84 ns after it. The write of 0 waits for V_S
  to return at D5, and the timer's long-channel stages are slowest at this crossing, so D5 comes
  later after WL than at ss_cold. The first run of the bench ended 6 ns after the clock edge,
  before WEN fell (7.0 ns after the edge), and measured nothing, so the write bench now runs
  8 ns past the edge; the figure above is from that deck. The case is kept as the own row
  write_time_slow_hot and stands in signoff/pending.
- At ff, 1.32 V, 85 C with the capacitors at wcs, the largest terminal voltage was 1.5605 V on
  XPK2 (rail at 1.514 V, its gate KB 87 mV below ground at the kick), 0.5 mV over the row's
  1.56 V and 40 mV under the kit's limit. This is the reader's case A1 of the design review.
  Two mends were tried on that run's deck. A stronger KB inverter (0.6/0.3 um) gave 1.5548 V,
  and 100 um2 of MOS decoupling on the macro's VDD gave 1.5369 V but would draw about 0.5 uA of
  gate current in standby at ff, 85 C. A boost capacitor of 4.75 um square instead of 4.8 um
  gave 1.5570 V there, but it lowers the boost by about 2%, and the write of 1 at ss_cold with
  mismatch already fails with 4.8 um (write of 1 with mismatch, below). The capacitor stays at
  4.8 um and the case stands in signoff/pending.

The write and write_ones decks were run again at the three crossings named above once the cell
was sized to 4 sigma and redrawn, with the 4.5 um capacitor and XCS at 2.0/1.0 um (``signoff
sim`` of each bench with ``--samples 0``, the same scratch corner ff_hot_rc_worst, netlists of
the commit that brings this cell):

.. list-table::
   :header-rows: 1

   * - Crossing
     - write_ns, WL peak (V)
     - oxide_v of write (V)
     - oxide_v of write_ones (V)
   * - ss, 1.08 V, 85 C (ss_cold, temp=85)
     - 2.279, 1.243 (miss)
     - 1.270 (at 1.08 V)
     - 1.523 (at 1.32 V)
   * - ss, 1.32 V, -40 C (ss_cold, vdd=1.32)
     - 1.309, 1.508
     - 1.530
     - 1.546
   * - ff, 1.32 V, 85 C, capacitors at wcs
     - 1.241, 1.514
     - 1.5805 (miss)
     - 1.536

The write of 0 at ss, 1.08 V, 85 C is slower than with the first cell (2.174 ns), because QB now
carries the long N1 gate and the wide N2 drain; it stays in signoff/pending as
write_time_slow_hot. At ff, 1.32 V, 85 C with the capacitors at wcs the largest voltage is again
on XPK2 of the boost, now 1.5805 V. The write bench's second write, a lone 1 over its inverse,
leaves that word line 43 mV above the checkerboard's (1.514 V against 1.471 V), which the first
bench did not write. Three mends were tried on that run's deck with the netlist edited:

1. The rail clamp XPCL at 4 um instead of 2 um: 1.5776 V.
2. XPCL at 6 um: 1.5747 V. The clamp acts too slowly for the kick.
3. The boost capacitor at 4.2 um instead of 4.5 um: 1.5571 V, but the 4 sigma lone 1 at
   ss_cold then takes 1.909 ns (worst split, the deck of write_sigma with the same edit),
   91 ps inside its limit instead of 344 ps.

None is built. The case is outside the five corners of the sign-off, it stays 19 mV under the
kit's 1.6 V, and the third mend would spend most of the margin of the write of 1 that the cell
was resized for. oxide_rc_crossing stayed in signoff/pending with 1.5805 V.

With the timer cleared at once and D5 from the temperature-flat stage (commit c6f0606, the same
scratch corner ff_hot_rc_worst in a copy of signoff/sram.toml, ``signoff sim build/me/cross.toml
write --corner ff_hot_rc_worst --samples 0 -j 1`` and the same for write_ones) the write took
1.369 ns with no wrong cell, and the largest terminal voltage was 1.5248 V in the write deck and
1.5119 V in write_ones, so the case is met and oxide_rc_crossing leaves signoff/pending. At
ss, 1.32 V, -40 C the write took 1.551 ns and its largest voltage was 1.5323 V (``signoff sim
signoff/sram.toml write --corner ss_cold --samples 0``, commit 9a2643e), and at ss, 1.08 V, 85 C
the write took 1.608 ns (same run). Which edge of the new timing lowers the peak at the crossing
was not traced.

Cost of a sign-off
------------------

The whole of CI must take at most 45 minutes of wall time on 8 cores and 240 CPU minutes. The CI
run of commit 182a33f took 6,269 s on 8 cores and about 8.8 CPU hours. Three attempts were made:

1. Solver. KLU instead of SPARSE, 1.36 times faster with the same figures, and reltol 1e-3.
2. Time step. trtol 5 instead of the 1 that the XSPICE controller forces: the read bench at tt,
   -40 C took 164 s instead of about 300 s. trtol 7 is faster still but stopped two benches with
   "Timestep too small" once the array was extracted (simulator settings, above).
3. Benches. The write bench writes one row once, after one idle cycle, on a checkerboard, so
   that every mismatch sample writes both values, and ends once WEN has fallen. The wake bench
   starts from its stored words as initial conditions. The offset bench stops at 2.2 ns with a
   44 ps step (sense-amplifier kickback, above). The extracted array, the column bench of the
   offset and the own rows of the review added runs at the same time.

With these, one run of each bench costs (``signoff sim`` at tt, CI settings, extracted array, on
a machine running 6 to 8 other simulations):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a whole sign-off
     - CPU of one run (min)
   * - pattern (64 cycles)
     - 6
     - about 45
   * - read (one temperature)
     - 10
     - 2.7
   * - write (one sample)
     - 71
     - 2.1
   * - wake
     - 5
     - about 3.8
   * - sa_offset (one sample)
     - 200
     - 0.13

The pattern alone, which the specification asks for at every corner and at 1.0 V, costs about
4.5 CPU hours, and one top-level cycle of the extracted macro still costs about 40 s of CPU.
In the CI run of commit b9db13a the whole ``.ci/run`` took 5,017 s on 8 cores, and
signoff/sram.toml 464 CPU minutes. The 45 minutes and 240 CPU minutes are therefore missed, and
ci_cpu_budget stays in signoff/pending with these figures. The pattern at 1.0 V, a stretch row,
only starts when a core frees, which adds about 40 minutes of wall time at the end. The CI run of
commit ca70603, which adds the model bench (five runs of about 7 CPU minutes), the all-ones
write, the controller's bench and flow, and a second planted circuit fault (ten more reads),
took 6,277 s and 527 CPU minutes for the whole ``.ci/run``, and 6,148 s and 523 CPU minutes for
signoff/sram.toml. The CI run of commit 9f67f8a, which starts the six pattern runs
first and adds the write_sigma and hold_margin benches, the lone 1 in each write sample and the
read bench's 50 ps step, took 3,481 s and 405 CPU minutes for the whole ``.ci/run``, and 3,400 s
and 403 CPU minutes for signoff/sram.toml (spec 2,818 s, planted faults 581 s). The wall time
is within the 100 minutes that CI must keep; the 45 minutes and 240 CPU minutes are not. The CI
run of commit bd1c755, whose model and write_sigma benches use signoff's ngspice start-up file,
gave the same figures in 3,488 s and 408 CPU minutes. The CI run of commit 5e02a16, with the
temperature-flat timer, the 50 ps step in the pattern and write decks, the clock gate, the wake
bench at the latest SLEEP phase with its own run at ss, 85 C, and the leakage bench of the whole
macro run to 1 us, took 4,010 s and 469 CPU minutes for the whole ``.ci/run``, and 3,883 s and
467 CPU minutes for signoff/sram.toml (spec 3,304 s, planted faults 578 s). The six pattern runs
took 1,991 to 2,397 s each, against 1,649 to 2,045 s in the run of commit bd1c755.

Write of 1 with mismatch at ss_cold
-----------------------------------

The first 20-sample write at ss_cold on the extracted array (``signoff sim signoff/sram.toml
write --corner ss_cold``, netlists of this commit) misses the write row: 13 samples take 1.70 to
2.00 ns, four take 2.38 to 2.76 ns, and in three (samples 5, 15 and 17) one cell of the row
writing 1 is still 0 when WEN falls. sf_hot (1.759 to 1.836 ns) and fs_cold (1.374 to 1.445 ns)
pass. The word line peaks at 1.22 to 1.24 V in these samples. The write of 0 is not the slow one
here, since at ss_cold every slow sample is a column that writes 1.

This is the case A1 of the design review. The reader found with a probe of one cell that the
write of 1 at ss, -40 C, 1.08 V wants WL at about 1.28 to 1.35 V, while a boost that follows VDD
and reaches that at 1.08 V puts about 1.6 V on the boost devices at 1.32 V. The extracted word
line carries about 24 fF of wire, and the 0.3 fF from the drawn word line to QB lifts QB at the
kick, so the boost fell from the schematic's 1.31 V to about 1.25 V.

Attempts, each rerun from the deck of the failing samples with one change:

1. The V_S dip one half stage longer (the stage from D4 to D5 at full length), so that a slow
   write of 1 has longer before V_S returns. Sample 5 still failed, sample 15 wrote in 2.62 ns
   and sample 13 in 2.21 ns, and the nominal write of 0 slowed from 1.715 to 1.923 ns. Not kept.
2. For scale only, a boost capacitor of 5.4 um square instead of 4.8 um: WL reached 1.281 V and
   sample 5 wrote in 1.710 ns. At 1.32 V this boost would pass the 1.56 V of the oxide row by
   about 50 mV, so it is not a fix.

3. A second boost capacitor of 3.2 um square, kicked together with XCB only while a supply
   monitor reads a low supply. Two equal long PMOS diodes halve VDD, and a 0.60/0.13 um NMOS
   compares the half with its threshold. A DC sweep of the monitor alone puts its trip at 1.20 V
   at ss, -40 C and at most 1.14 V at the other corners, and it draws 1 to 4.4 uA, which no
   bench measures. WL reached 1.31 to 1.33 V at ss_cold, and samples 5, 15, 17 and 1 wrote in
   1.710, 1.755, 1.748 and 1.708 ns (ngspice on the sample decks of the CI run of commit
   b9db13a with the change, the added devices placed at the end of the macro so that every
   other device keeps its mismatch draw; a deck with two unconnected gates added this way
   reproduced sample 5 exactly). oxide_v at 1.32 V fell to 1.524 V (ss_cold) and 1.502 V
   (ff_hot), because the idle capacitor loads the rail, and the ff, 1.32 V, 85 C crossing with
   the capacitors at wcs gave 1.510 V. At 1.08 V where the monitor stays off, WL came out
   10 to 17 mV lower at fs_cold and sf_hot.

The row is now met by the cell sized to 4 sigma with one capacitor (write of 1 at 4 sigma): the
20 samples at ss_cold took 1.755 to 1.854 ns and those at sf_hot 1.821 to 1.929 ns with both
writes of the new bench (``signoff sim signoff/sram.toml write --corner CORNER -j 4``).

Attempt 3 meets the row on the samples that failed. It is not built here: it is a change of the
architecture (a supply monitor in the row decoder) that wants its own review, its static
current adds to the standby current, and the 20-sample run with it and the write replica below
(``signoff sim signoff/sram.toml write --corner ss_cold`` on a scratch copy) wrote 18 samples in
1.742 to 1.850 ns while two stopped with a time step too small at the kick under the CI solver
settings (both finished with gear steps, in 1.782 and 1.808 ns). The read, pattern, wake, power
and leakage benches were not run with it. The row stands in signoff/pending with these figures.

Write of 0 at ss, 1.08 V, 85 C
------------------------------

At this crossing V_S returns 0.69 ns after D5, 0.43 ns of it in the control gates and 0.26 ns
in the row driver, and the write of 0 ends 0.27 ns later. The timer is 35% slower here than at
ss, -40 C, where the write of 1 with mismatch wants the dip as long as it is, so a return that is
earlier at both temperatures trades one row against the other. Figures come from ``signoff sim
signoff/sram.toml write --corner ss_cold --samples 0`` on scratch copies with one change each,
and from ngspice on samples 1, 5, 15 and 17 of the CI run of commit b9db13a with the same change.

1. The stage from D4 to D5 at minimum length (pull-down 0.30/0.13 um). The write took 2.009 ns
   at 85 C, and sample 1 at ss_cold went from 1.997 to 2.036 ns. Not kept.
2. VSEN ended through one gate, NOR(D5, NAND3(WRITE, D1, VSHB)), which gave 2.044 ns, since the
   NOR's edge slowed the row driver. With a NOR2 ahead of the VSEN buffer and XPV2 at 1.2 um it
   gave 1.996 ns, 4 ps inside the limit, and sample 1 took 2.035 ns. Not kept.
3. A write replica in the row decoder: the array cell with N3 at 0.60 um and its gate on the
   boost rail, which writes a 1 from the kick. The rows take VSEN gated by its flipped Q, so the
   dip ends once the replica has written or at D5, whichever is first. The write took 1.798 ns
   at 85 C and 1.769 ns at ss_cold (1.715 ns before), sample 1 1.924 ns, sf_hot 1.260 ns and
   fs_cold 1.447 ns, and oxide_v at 1.32 V was 1.534 V (ss_cold) and 1.494 V (ff_hot). At
   ss, -40 C the replica's Q rests 0.1 to 0.2 V under its detector's trip, so a replica that
   mismatch makes stronger could end the dip early there; this was not sampled.

Attempt 3 meets the row nominally. It is an architecture change (a replica timing path beside
the timer) that wants its own review and a whole sign-off, which were not made, so it is not
built and the row stands in signoff/pending with 2.174 ns.

With the cell sized to 4 sigma the write of 0 here takes 2.279 ns (``signoff sim signoff/sram.toml
write --corner ss_cold``, its temp=85 deck), since QB carries more capacitance. With D5 from
the temperature-flat stage it takes 1.608 ns and the row is met (timer clear and the return of
V_S, below).

Model bench
-----------

The model bench (benches/model.tcl) takes the model's parameters from runs of the blocks at
each corner and compares the model's read with a read of the whole macro. Three of its first
runs failed and were mended (``signoff sim signoff/sram.toml model --corner CORNER``, on the
netlists of this commit):

- The first read of the macro gave no access time at tt: two bits whose output latch already
  held the word's value never crossed half of VDD. The deck now starts every output latch at the
  inverse of the first word, so all 16 bits move in both reads.
- At ss_cold the run of the control block stopped on its operating point (singular matrix in the
  row drivers, whose outputs are unloaded in that run). The control, sense and timer runs now
  start from zero, and each edge is looked for only after its own clock or enable edge, because
  from zero every timer tap rises once while the chain settles; the timer fit first read that
  spurious edge and gave a negative stage delay at ss_cold and fs_cold.
- Started from zero, the one-cell run at ss, -40 C read 1.2 nA a cell, the current that still
  charged the inner nodes of the read stacks at 5 ns. From its operating point the same cell
  leaks 0.7 to 1.8 pA, so the cell run starts from its operating point.

The planted fault timer_pull_down_long first drew the pull-down 10 um long. Every access then
overlapped the next cycle, and the model bench stopped at tt instead of moving its figure. At
2 um the model's access at tt moved from 2.446 to 3.523 ns (the macro's from 2.489 to 3.569 ns),
and the read at ss_cold overlaps the next cycle, which fails read_access (``signoff sim
signoff/sram.toml read model --corner tt,ss_cold`` on a patched copy; the fault check of the CI
run of commit ca70603 caught it).

Standby controller
------------------

rtl/fag9t_standby.sv needed no change for its bench: READY drops at the first falling edge that
samples SLEEP high, the three holds follow at the next, and on wake-up the holds drop and READY
rises at the same falling edge. The self-checking bench around the model (benches/logic) steps
SLEEP across a whole clock period, presents SLEEP and EN together, resets during standby, holds
a long standby and repeats requests back to back, and compares all 16 words after each wake-up.
In ``signoff sim signoff/sram.toml logic --corner tt`` it saw 404 wake-ups with no failure, the
slowest 17.131 ns from SLEEP falling (SLEEP falling 5.25 ns after a rising edge) against 20 ns.
The reset test found no unknown output in 265 samples. The planted fault ready_before_holds,
in which READY rises a falling edge before the holds drop, gave 1,288 failures on a patched copy.

Controller through the flow
---------------------------

flow/run_flow.tcl takes the controller through the kit's OpenROAD flow (platform ihp-sg13g2)
with both Liberty corners (slow, 1.08 V, 125 C and fast, 1.32 V, -40 C) and a 10 ns clock.
flow/flow_bench.tcl then times the routed block at each corner alone with a 5% derate on cells
and nets. In ``signoff sim signoff/sram.toml flow --corner tt`` the worst setup slack was
2.812 ns (slow corner, SLEEP into a falling-edge register), the worst hold slack 0.166 ns (fast
corner), and the detailed router, the antenna check and the kit's DRC deck found no violation.
The stock grid's TopMetal1 straps stopped the floorplan on a core of 36 um (PDN-0185), so the
core is 60 um square and the 15 cells fill about 5% of it. The kit's DRC deck runs with its
density rules off: a 100 um block holds no fill, so every density rule flags the whole die, and
fill is a matter of the chip that places the macro. That check is left out for this reason.

Word line with all ones
-----------------------

The review asked for the device voltages with an all-ones word (design review, A1). The bench
write_ones writes 0xffff into a row that holds 0, in rows that all hold 0, and is otherwise the
write bench. At 1.32 V (``signoff sim build/me/ones.toml write --corner CORNER --at vdd=1.32
--samples 0``, the deck that benches/gen_benches.tcl now writes as benches/write_ones.sp) the
word line peaked higher than with the checkerboard, and at ss_cold it passed the row's 1.56 V:

.. list-table::
   :header-rows: 1

   * - Corner at 1.32 V
     - WL peak (V)
     - largest device voltage (V)
   * - tt
     - 1.496
     - 1.524
   * - ss_cold
     - 1.562
     - 1.589
   * - ff_hot
     - 1.456
     - 1.500
   * - sf_hot
     - 1.495
     - 1.514
   * - fs_cold
     - 1.502
     - 1.533

Every cell was written, in at most 0.48 ns. The 1.589 V stays under the kit's 1.6 V but not
under the 40 mV margin of the own row, which now runs in CI as word_line_oxide_all_ones and stands in
signoff/pending. The boost rail follows VDD, and its level is set for the write of 1 at ss_cold,
1.08 V, which already misses with mismatch; a smaller boost capacitor would trade one row for the
other (design notes, corners at their crossings, and write of 1 with mismatch).

The first cut of the generator wrote the write deck before write_ones, which left the all-ones
words in the variables that tests/bench_measure_test.tcl reads from it, and eight write cases of
that test failed. The write deck is now written last.

Three changes that mended the oxide case at ff, 1.32 V, 85 C with the capacitors at wcs were
tried on it, each on a scratch copy of the project at commit ca70603 (``signoff sim
signoff/sram.toml write_ones --corner ss_cold --at vdd=1.32 --samples 0``):

1. A boost capacitor of 4.75 um square instead of 4.8 um: 1.5849 V, WL peak 1.558 V.
2. A stronger KB inverter (0.60/0.30 um instead of 0.30/0.15 um): 1.5884 V, WL peak 1.562 V.
3. The second boost capacitor switched by the supply monitor (write of 1 with mismatch, attempt
   3), whose idle capacitor loads the rail at 1.32 V: 1.5663 V, WL peak 1.538 V.

Every cell was written in each. None reaches 1.56 V, and the first two lower the boost that the
write of 1 at ss_cold already lacks. A boost whose level is limited at high supply by more than
the loading of an idle capacitor is needed, and is not built. The row stays missed with 1.589 V
(1.566 V the best reached).

With the cell sized to 4 sigma and redrawn, and the boost capacitor at 4.5 um, all ones over all
zeros at ss_cold, 1.32 V gave 1.546 V (``signoff sim signoff/sram.toml write_ones --corner ss_cold
--at vdd=1.32 --samples 0``), and the row is met (write of 1 at 4 sigma).

Standby leakage at ff, 85 C
---------------------------

The stretch row standby_leakage asks for at most 0.5 uA at ff_hot and the array draws 1.103 uA
(CI run of commit b9db13a, extracted array). A one-cell deck at ff, 1.32 V, 85 C, with device
currents read from the kit's models, gives 5.71 nA for a cell holding 0 and 2.30 nA for a cell
holding 1, 1.028 uA over the checkerboard. The leakage bench reads 1.183 uA on the schematic
array and 1.028 uA when averaged from 1.9 to 2.0 us instead of 20 to 30 ns: its window still
holds about 0.155 uA of current that charges the inner nodes of the read stacks after the start
from zero, so its figure is high by that much. The paths of the settled current:

.. list-table::
   :header-rows: 1

   * - Path
     - Cell state
     - nA a cell
     - uA for the array
   * - N3 subthreshold, BL to Q, through N1
     - Q = 0
     - 3.03
     - 0.387
   * - P1 subthreshold, VDD to Q
     - Q = 0
     - 1.59
     - 0.204
   * - P2 subthreshold, V_S to QB
     - Q = 1
     - 1.59
     - 0.204
   * - N2 subthreshold
     - Q = 0
     - 1.05
     - 0.134
   * - N1 subthreshold
     - Q = 1
     - 0.52
     - 0.067
   * - gate tunnelling, mostly N2 when on
     - both
     - about 0.3 for the pair
     - about 0.03

A longer NMOS leaks more in this kit at these lengths (N3 at 0.15, 0.18 and 0.25 um gave 1.19,
1.51 and 2.23 uA for the array in the one-cell deck), so a longer write access device or N2 was
ruled out before any attempt. The attempts below were run on scratch copies of the project at
ff_hot with the schematic array (``signoff sim`` of the leakage bench on a copy of
signoff/sram.toml whose benches name the schematic array's nets), each with the write at ss_cold
and at ss, 1.08 V, 85 C, and the read at ss_cold, nominal.

1. Bitlines left floating in standby. Precharge was released once the holds were on (PCHOFF the
   OR of START and PCH_HOLD), so BL no longer feeds N3 of the cells holding 0. BL sank to 0.66 V
   after 1 us and 0.10 V after 10 us, and the array drew 0.735 uA averaged from 9 to 10 us. The
   off precharge devices, the equaliser and the read stacks still feed BL. Write (1.619 ns), read
   (3.295 and 3.910 ns) and wake-up (13.061 ns, no bit lost) at ss_cold were unchanged, but the
   wake bench holds standby for only about 35 ns, so a restore from 0.1 V was not simulated. Not
   kept, since it misses 0.5 uA.
2. Longer pull-ups. P1 and P2 at 0.30/0.20 um instead of 0.30/0.13 um. The PMOS of this kit
   leaks less when longer: 0.899 uA in the bench's window and 0.744 uA settled. The write at
   ss_cold took 1.650 ns instead of 1.622 ns. The one-cell deck puts 0.30 um at 0.691 uA, so
   length alone cannot meet the row. Not kept.
3. Source-biased array ground. N1 and N2 source from a new net VSSA, with every NMOS body on the
   substrate. A 40 um footer, off while VS_HOLD is high, and a 1.0/0.13 um diode clamp let VSSA
   settle at 0.278 V at ff, 85 C, so N3 of a cell holding 0 sees a negative gate-source voltage
   and N1 and N2 a body bias. The array drew 0.418 uA settled (0.353 uA at 1.08 V) with all 256
   cells held, and the write (1.622 ns), read (3.310 and 3.906 ns, splits 538 and 745 mV) and
   wake-up (13.059 ns, no bit lost) at ss_cold kept their figures. With the longer pull-ups as
   well the array drew 0.208 uA. This meets the stretch target on the schematic, but the drawn
   array has no VSSA apart from its substrate ties, so every bench of the extracted array and
   its LVS would break. Pattern, power, offset, the mismatch writes and the writes at sf_hot and
   fs_cold were not run with it. Not kept until the array is redrawn with its own VSSA.

The row stays printed as missed with 1.103 uA (extracted, as in CI), and the footer's 0.418 uA
(schematic, settled) is the best figure reached.

The cell sized to 4 sigma leaks more: the array draws 2.40 uA at ff_hot (``signoff sim
signoff/sram.toml leakage --corner ff_hot``, extracted array), because N2 is 2.5 times and P2
twice as wide, and the schematic array with N1 at 0.80 um and N2 at 1.50 um alone gave 2.17 uA
against 1.03 uA with the first sizes. The source-biased ground of attempt 3 is the lever left.

Hold margin
-----------

The static noise margin in hold is measured on the schematic cell alone (benches/hold_margin.sp,
written by benches/gen_hold_margin.tcl from spice/fag9t_cell.sp) by Seevinck's method: the gate
of each storage inverter is moved to a port of its own, and two equal noise sources in series
with the two gates sweep from -VDD to +VDD and back over 50 us a side, so the cell flips once
each way. The lines sit at their hold levels (BL, BLB, V_S and V_R at VDD, WL and RL at 0)
through 200 ohm. A 0.2 us side read 29 mV high at ss_cold, 5 us 3 mV, and 50 us stayed within
1 mV of a butterfly probe (the largest square between the DC transfer curves of the two halves,
run outside CI on the cell with P2 at 0.30 um, and not committed) at every corner. Nominal
models, ``signoff sim signoff/sram.toml hold_margin --corner CORNER`` on the final cell
(N1 0.15/0.80 um, N2 1.50 um, P2 0.60 um):

.. list-table::
   :header-rows: 1

   * - Corner
     - stored 1 (mV)
     - stored 0 (mV)
   * - tt
     - 505.3
     - 424.0
   * - ss_cold
     - 454.7
     - 468.9
   * - ff_hot
     - 572.3
     - 356.3
   * - sf_hot
     - 459.3
     - 369.9
   * - fs_cold
     - 422.4
     - 426.0

A stored 0 is the weaker side except when cold, since the long N1 holds Q low more weakly than
P1 holds it high. With 20 mismatch samples at ff_hot (``--samples 20``) the least margin was
343.5 mV, with a sigma of 6.6 mV. The own row hold_margin asks for at least 300 mV at every
corner, nominal: a cell 4 sigma out at ff_hot holds about 330 mV, and the rest is left for the
extracted cell, whose margin is not measured, as the margin in read is not. With P2 at 0.30 um
the stored 0 at ff_hot had 331.0 mV.

Write of 1 at 4 sigma
---------------------

A die holds 256 cells, so the write of 1 is designed for a cell 4 sigma out, not for the
slowest of 20 samples (design review, D1). The case is a lone 1 (0x8000, column 15, at the far
end of the word line from its driver) written over its inverse at ss, -40 C, 1.08 V, with the
thresholds of N1, N2 and N3 of that one cell shifted together: N1 stronger, N2 and N3 weaker,
the squares of the three shifts in sigma adding up to 16. Each sigma comes from the kit's
mismatch coefficient for the drawn size (3.9 mV um over the root of W L). The bench
write_sigma (benches/write_sigma.tcl) copies the extracted array of the run, finds the three
devices of xr9c15 by their connections, sets each shift as a delvto and checks that ngspice
prints it back, and times the cell from WL at 50%. Every other cell is nominal.

The first cell had N1 at 0.15/0.13 um (27.9 mV), N2 at 0.60 um and Q coupled to QB by 0.435 fF;
with the 4.8 um boost capacitor the 4 sigma lone 1 stayed unwritten, and a 20-sample run left
3 cells unwritten (write of 1 with mismatch at ss_cold). Its window was closed in four steps,
each probed with ``signoff sim`` of the named bench on a scratch copy of the project, ss_cold
unless named, nominal models, extracted array.

1. N1 long and N2 wide, on the old drawing. N1 at 0.15/0.80 um (11.3 mV) and N2 widened, with
   the widths and lengths edited in the extracted netlist of the first drawing and its
   0.435 fF kept, capacitor 4.8 um, equal split (2.309 sigma each):

   .. list-table::
      :header-rows: 1

      * - N2 width (um)
        - lone 1 at 4 sigma (ns)
        - write of 0, nominal (ns)
      * - 3.0
        - 1.563
        - 1.916
      * - 1.5
        - 1.755
        - 1.855
      * - 1.0
        - 2.297
        - 1.834

   N2 at 1.5 um, as wide as N3, was taken: it closes the window with room for the smaller
   capacitor that the ceiling wants, and every extra width slows the write of 0 (QB carries
   N2's drain). The write of 0 with the first cell took 1.714 ns.

2. The redrawn cell (layout/fag9t_array.tcl). N1 lies on its side, Q is wired along the top
   and QB along the bottom with the supplies between, and the extraction gives 0.101 fF from Q
   to QB and 18.35 fF of wire on a word line (24.36 fF before). With the 4.8 um capacitor the
   lone 1 at 4 sigma took 1.536 ns (equal split), but all ones over all zeros at ss_cold,
   1.32 V put 1.577 V on the decoder (write_ones). A 4.6 um capacitor gave 1.560 V, and
   4.5 um 1.552 V, with the lone 1 at 1.719 ns (equal) and 1.775 ns (0.8, 2.8 and 2.74 sigma).
   The nominal write of 0 had slowed to 1.918 ns at sf_hot and 1.888 ns at ss_cold, because
   the long N1 gate and the wide N2 drain load QB, which P2 lifts once V_S returns.

3. P2 wider. Edited in the extracted netlists of step 2, P2 at 0.45 and 0.60 um gave a write
   of 0 at sf_hot of 1.867 and 1.853 ns, and a lone 1 at 4 sigma of 1.675 and 1.631 ns: the
   wider P2 also pulls QB down towards V_S in the dip. P2 was drawn at 0.60 um. All ones at
   ss_cold, 1.32 V then gave 1.543 V, and the write of 0 1.861 ns at sf_hot and 1.822 ns at
   ss_cold (write, nominal).

4. The row decoder at 1.32 V. The new write bench leaves a written row for the next one, and
   at ss_cold, 1.32 V the select stack node MS of the row left fell to -0.176 V while its
   SELB stood at 1.385 V, 1.561 V across XNS1. XCS at 2.0/1.0 um instead of 1.0/1.0 um holds
   MS at -0.119 V, and the largest voltage fell to 1.534 V (on XPK2 of the boost), probed on
   the deck of that run with the capacitor edited.

The split of the 4 sigma was searched at step 2 and again at step 3 (times in ns, at step 3
with P2 at 0.60 um):

.. list-table::
   :header-rows: 1

   * - N1, N2, N3 (sigma)
     - step 2
     - step 3
   * - 4, 0, 0
     - 1.416
     -
   * - 0, 4, 0
     - 1.629
     -
   * - 0, 0, 4
     - 1.563
     -
   * - 0, 2.828, 2.828
     - 1.758
     - 1.644
   * - 0, 3.464, 2
     - 1.752
     -
   * - 0, 2, 3.464
     - 1.713
     -
   * - 0.5, 2.806, 2.806
     - 1.772
     - 1.652
   * - 0.8, 2.8, 2.74
     - 1.775
     - 1.655
   * - 0.8, 3.0, 2.52
     - 1.777
     - 1.656
   * - 0.8, 2.5, 3.02
     - 1.768
     -
   * - 1.2, 2.698, 2.698
     - 1.774
     - 1.654
   * - 2.309, 2.309, 2.309
     - 1.719
     - 1.627

The single-device shifts are the mildest, since a weak N2 or N3 alone is made up by the other.
The slowest splits put under 1.2 sigma on N1 and share the rest about equally between N2 and
N3, and the time is flat near that ridge (1.768 to 1.777 ns at step 2). The bench runs the equal
split and 0.8, 3.0 and 2.52 sigma, the slowest found, and its figure is the slower of the two.

Figures of the cell sized to 4 sigma
------------------------------------

Taken from the runs named, with the final cell (N1 0.15/0.80 um, N2 1.50 um, P2 0.60 um), the
4.5 um boost capacitor and XCS at 2.0/1.0 um, on the extracted array. Times are from WL at 50%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - write of 0, sf_hot, nominal and slowest of 20 samples
     - 1.854 ns and 1.929 ns (sample 2)
     - ``signoff sim signoff/sram.toml write --corner sf_hot -j 4``
   * - write of 0, ss_cold, nominal and slowest of 20 samples
     - 1.817 ns and 1.854 ns (sample 2)
     - ``signoff sim signoff/sram.toml write --corner ss_cold -j 4``
   * - write of 1, ss_cold, nominal: slowest cell and the lone 1
     - 1.238 ns and 1.228 ns
     - the same run
   * - lone 1 with its N1, N2 and N3 4 sigma out, ss_cold
     - 1.656 ns (0.8, 3.0 and 2.52 sigma), 1.627 ns (equal split)
     - ``signoff sim signoff/sram.toml write_sigma --corner ss_cold``
   * - read at ss_cold: bitline split at SAE (-40 C) and access (85 C)
     - 352.0 mV and 3.891 ns
     - ``signoff sim signoff/sram.toml read --corner ss_cold --samples 0``
   * - array standby leakage, ff_hot
     - 2.40 uA, 9.4 nA a cell on average over the checkerboard
     - ``signoff sim signoff/sram.toml leakage --corner ff_hot``
   * - hold margin, least over the corners
     - 356.3 mV (ff_hot, stored 0)
     - hold margin, above

The write of 0 is now the slow write at every corner, and with it the write row's margin sits
at sf_hot (71 ps in the slowest sample); the write of 1 at ss_cold has 0.34 ns left at 4 sigma.
The bitline split at ss_cold, -40 C was 340 mV with the first cell, and the longer bitline of the
taller cell (12.33 fF of wire against 10.56 fF) has not reduced it.
In the CI run of commit 9f67f8a, whose read bench limits its step to 50 ps (read bench stopped by
the simulator), the split at ss_cold, -40 C is 347.4 mV and the access at ss_cold, 85 C
3.856 ns; its slowest 20-sample writes, write_sigma, leakage and hold margin equal those above.

Temperature-flat timer stage
----------------------------

The timer's stages take their delay from a long-channel NMOS discharging a gate load, and the
chain is about 35 % slower at 85 C than at -40 C. The write of 1 at ss, 1.08 V, -40 C needs the
V_S dip as long as it is, while at ss, 1.08 V, 85 C the same chain stretches the write of 0 to
2.28 ns against its 2.0 ns limit. ``fag9t_timer_flat`` (in the timer's netlist) times the return
of V_S with a delay that holds over temperature, set to the chain's delay at ss_cold.

IN drives an inverter (INB) and a wide driver (DRV), which charges a 132 um2 MIM capacitor
through a series pair of poly resistors, XR1 (rppd, 1.0/23.65 um) and XR2 (rhigh, 2.0/0.7 um).
A long-channel inverter (XP1 4.5/0.5 um, XN1 1.5/0.5 um) senses the RC node, and two short
inverters sharpen its edge into a NOR with INB, so OUT is IN and the sensed ramp. When IN falls,
INB turns OUT off two gates later and XNR empties the capacitor, so the reset does not wait for
the RC node.

The RC node passes the threshold at about 0.2 V/ns. Short-channel inverters and Schmitt triggers
were tried on this ramp in probe runs at ss, 1.08 V. Their trip points on the ramp lay 0.15 to
0.3 V above their DC switching points and fell by about 50 mV from -40 to 85 C, because at ss and
1.08 V the transistors are faster when hot, and that alone made T 5 to 10 % shorter at 85 C. The
long-channel inverter has the gain to switch within about 0.14 V of its DC point, and that offset
hardly moves with temperature. Its pull-up is three times as wide as its pull-down, because in
the probes its trip point on a 0.27 V/ns ramp then moved by less than 5 mV over temperature at
ss and tt (it falls with a balanced inverter and rises with a stronger pull-up).

A Schmitt trigger is not used, because its trip point is what moved with temperature. The two
inverters after the sensing inverter give OUT a single edge of 53 to 120 ps, and every run of the
record checks that OUT stays below 10 % of the supply until 150 ps before its edge and above 90 %
from 150 ps after it until IN falls. Supply noise during the ramp is not simulated, and the
stage has no hysteresis against it.

Delay and reset
~~~~~~~~~~~~~~~

T is from IN rising to OUT rising and the reset from IN falling to OUT falling, both at 50 % of
the supply. IN comes from a sg13g2_buf_1 with 100 ps edges, and OUT drives 3 fF of wire, a
sg13g2_inv_1, a fag9t_timer_stage and one input of a sg13g2_and4_2. The figures in this section
come from ``make timer-flat``, which writes build/records/timer_flat_corners.csv and
build/records/timer_flat_options.csv, except those marked as probe runs.

.. list-table::
   :header-rows: 1

   * - Corner (MOS, resistor and capacitor)
     - Supply
     - T at -40 / 27 / 85 C (ns)
     - Spread of T
     - Reset, worst (ns)
     - OUT rise / fall, worst (ps)
   * - tt, typ, typ
     - 1.20 V
     - 1.522 / 1.535 / 1.563
     - 2.7 %
     - 0.103
     - 85 / 79
   * - tt, typ, typ
     - 1.08 V
     - 1.639 / 1.639 / 1.656
     - 1.0 %
     - 0.126
     - 99 / 93
   * - ss, wcs, wcs
     - 1.08 V
     - 2.042 / 2.031 / 2.038
     - 0.6 %
     - 0.157
     - 120 / 107
   * - ff, bcs, bcs
     - 1.32 V
     - 1.170 / 1.193 / 1.229
     - 5.0 %
     - 0.073
     - 62 / 64
   * - ff, bcs, bcs
     - 1.08 V
     - 1.306 / 1.314 / 1.338
     - 2.5 %
     - 0.102
     - 80 / 82

T at ss_cold is 2.042 ns. The reset is at most 0.157 ns, within the 0.2 ns that lets the whole
timer clear together when START falls, and every edge of OUT is under 150 ps. A second pulse
after 5 ns low gives the same T within 0.4 ps, and a 1 ns pulse, shorter than T, leaves OUT below
15 mV at every corner.

Choice of resistor
~~~~~~~~~~~~~~~~~~

Each option was sized for about 2.0 ns at ss_cold with the same capacitor, and its spread is that
of T from -40 to 85 C in percent of the least T.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Squares
     - Spread at ss, 1.08 V
     - Spread at tt, 1.20 V
   * - rppd 1.0/25.8 um
     - 25.8
     - 1.75 %
     - 4.68 %
   * - rhigh 0.5/1.7 um
     - 3.4
     - 20.2 %
     - 17.6 %
   * - rppd 1.0/22.85 um and rhigh 2.0/0.7 um
     - 22.85 and 0.35
     - 0.56 %
     - 2.72 %

rhigh falls by about 0.23 %/K and T follows it. rppd rises by about 0.017 %/K, and rhigh in
series with it at about a tenth of the resistance cancels that, so the pair is used. The stage
takes 22.85 squares of rppd, 0.35 squares of rhigh and 132 um2 of MIM (11.5 by 11.5 um), besides
15 transistors.

The remaining spread has these sources, taken from the split of T into the driver (IN to DRV),
the ramp (DRV to the RC node at half the supply) and the sensing gates (the rest):

* The ramp, which holds the resistor pair, the capacitor and the driver's on-resistance, changes
  by less than 0.6 % at every corner (1.4355 to 1.4431 ns at ss, 1.08 V). The MIM's temperature
  coefficient (3.6 ppm/K) accounts for under 0.05 % of it.
* The driver's delay changes by at most 2.2 ps.
* The sensing gates are the main remainder. At ss, 1.08 V their part is 0.458, 0.445 and 0.448 ns
  at -40, 27 and 85 C. At tt, 1.2 V it grows by 37 ps and at ff, 1.32 V by 58 ps from -40 to 85 C,
  because at these corners the transistors are slower when hot. That gives the 5.0 % at ff,
  1.32 V. In a probe run a narrower sensing pull-up (3.5 um) took it to 4.2 % but opened 1.1 %
  at ss, 1.08 V, and was not kept.

Trim and mismatch
~~~~~~~~~~~~~~~~~

At ss_cold T is 1.897, 2.001 and 2.104 ns with XR1 20.85, 22.85 and 24.85 um long, so T moves
by 51.8 ps for each micrometre of XR1 (2.6 % a micrometre).

The kit's mismatch sections cover both resistors (sheet resistance, width and length) and the
MIM (area), as well as the transistors. Over 30 samples at ss_cold (mismatch sections of mos_ss,
res_wcs and cap_wcs, seeds 1 to 30) the mean of T is 2.007 ns and its standard deviation 20.0 ps
(1.0 %). The record does not split the sigma between the transistors, the resistors and the
capacitor.

XR1 was then made 23.65 um long, 0.8 um more than in the trim and option runs above, which sets
T at ss_cold to the chain's 2.04 ns there before the stage. The corner table and the mismatch
figures below it are of the netlist with 23.65 um (``make timer-flat`` on commit c64c96e, with
the timer stage in the load given its START pin). Over 30 samples at ss_cold the mean of T is
then 2.048 ns and its standard deviation 20.3 ps. The stage's wiring and its results in the
macro are in the next section.

Timer clear and the return of V_S
---------------------------------

Tap times came from the write deck at ss_cold and its 85 C copy, rerun by hand from the run
folders of ``signoff sim signoff/sram.toml write --corner ss_cold --samples 0`` on commit
5aded2a with the taps saved. START rose 0.46 ns after the clock at both temperatures. A stage
took 0.53 to 0.57 ns at -40 C and 0.71 to 0.76 ns at 85 C, and D1 to D5 was 2.043 ns against
2.704 ns. V_S returned 0.68 ns after D5 at both temperatures, so the whole 0.66 ns of the chain's
heat reached the write of 0. START fell 0.50 ns after D8, and the taps then fell one after
another, 0.33 to 0.37 ns apart, so D8 fell 2.83 ns after START. After the write it fell 1.95 ns
before the next edge at -40 C and 0.49 ns before it at 85 C.

Two changes answer this. Each chain stage has a PMOS that pulls its slow node up while START is
low, as strong as the stage's own pull-up, so every tap falls one fast stage after START instead
of in turn. D5 comes from D1 through the temperature-flat stage instead of from D4 through a
short chain stage. In the same change RL ends at D4, a stage after SAE rises, instead of at D5,
and SAE is driven by a sg13g2_buf_16 from a sg13g2_and3_2 instead of a sg13g2_buf_4 from a
sg13g2_and3_1.

The figures below come from ``signoff sim signoff/sram.toml read --corner ss_cold --samples 0``,
its write and write_sigma benches at the same corner, on commit 1ac1f83 (the clear alone) and
commit 9a2643e (the clear and the flat stage). The 20-sample writes at sf_hot and fs_cold are in
the next table.

.. list-table::
   :header-rows: 1

   * - Figure at ss_cold
     - Before
     - Clear at once
     - Clear and flat D5
   * - access flag margin, -40 / 85 C (ns)
     - 1.95 / 0.49
     - 4.028 / 2.729
     - 4.034 / 3.404
   * - read access, -40 / 85 C (ns)
     - 3.856 at 85 C (CI run of commit bd1c755)
     - 3.219 / 3.810
     - 3.294 / 3.898
   * - bitline split, -40 / 85 C (mV)
     - 347.4 at -40 C (CI run of commit bd1c755)
     - 337.1 / 535.8
     - 342.4 / 539.3
   * - write at 85 C, row write_time_slow_hot (ns)
     - 2.279
     - not run
     - 1.608
   * - write, nominal, -40 C (ns)
     - not run
     - not run
     - 1.788
   * - write_sigma (ns)
     - 1.656 (CI run of commit bd1c755)
     - not run
     - 1.645 (equal split 1.608)
   * - word_line_oxide at 1.32 V (V)
     - 1.530
     - not run
     - 1.532

In the CI run of commit 5e02a16, with the 50 ps step of the write decks and the clock gate,
write_sigma took 1.757 ns (equal split 1.711 ns), the slowest of 20 samples 1.836 ns at ss_cold,
1.339 ns at sf_hot and 1.427 ns at fs_cold, and the write at ss, 1.08 V, 85 C 1.587 ns. The
difference from the 1.645 ns above was not traced to one of the two changes.

The flat stage's input inverter loads D1 more than a chain stage did, which slows D1's edge and
moves D2, D3 and SAE by about 70 ps, and with it the access. In a hand rerun of the read deck at
ss_cold, -40 C on commit 9a2643e, D1 to D5 was 2.096 ns, SAE rose from 10 to 90 % of the supply
in 112 ps into the 16 amplifiers (430 ps with the buf_4 in the design review, C14), RL fell
0.94 ns after SAE rose and 0.08 ns after SAE fell, and every tap fell within 0.56 ns of START.


The read deck at ss, 1.08 V, 85 C, with every timer tap wire and START at 6 fF instead of 3 fF,
was rerun once by hand from the run folder of the read bench above (commit 9a2643e). The read
after the write came back with no wrong bit, the access took 4.034 ns and the smallest split was
578.5 mV, and D8 cleared 3.153 ns before the next edge. Before the clear and the flat stage the
same change lost that read (design review, C9).

At the other corners the read bench (``signoff sim signoff/sram.toml read --corner C --samples 0``,
commit c6f0606) gave an access of 2.726 / 3.222 ns, a split of 362.8 / 539.8 mV and a flag margin
of 5.138 / 4.567 ns at sf_hot (-40 / 85 C), and 1.638 / 2.056 ns, 651.2 / 852.9 mV and 6.919 /
6.387 ns at ff_hot. The 20-sample writes at sf_hot and fs_cold (``signoff sim signoff/sram.toml
write --corner sf_hot -j 3``, and fs_cold, commit 9a2643e with the 100 ps step) took at most
1.37 and 1.45 ns, apart from the sample at sf_hot that the simulator stopped (previous section).
The write of 0 at sf_hot, 1.93 ns before, now ends with the shorter dip.

The average power at tt (``signoff sim signoff/sram.toml power --corner tt``, commit c6f0606) rose
from 427.2 to 475.0 uW, within the 500 uW limit. Most of the rise is the flat stage, whose
200 fF capacitor is charged and emptied once an access (about 29 uW at 100 MHz and 1.2 V) and
whose sensing inverter conducts while the slow ramp passes its threshold. For that reason SAE
stays on D3 of the chain: a second flat stage for SAE would shorten the read at 85 C but take
about as much power again.

The planted fault timer_pull_down_long draws the pull-down of every chain stage 2 um long. With
D5 from the flat stage and SAE high from D3 to D5, D3 then came after D5 and SAE never rose. The
read deck first left such a read unmeasured, because its measures of SAE and of the lines at SAE
found nothing, and then because a DOUT bit that a failed first read left at the second read's
word had no edge to find. signoff counts an unmeasured row as not run, so the fault would not
have been caught. The deck now counts a read without SAE as a split of 0 mV (the bench lists the
two SAE measures in may_fail), and a bit that already holds its value 0.5 ns after the edge as
wrong. On a patched copy of commit e69a242 (``signoff sim signoff/sram.toml read --corner ss_cold
--samples 0``) the read gave 32 wrong bits, an access of 10 ns and a split of 0 mV at both
temperatures. The model bench on the same copy stopped, because it had no SAE edge to take, so
the model's access was not moved.

SAE now ends at D7 instead of D5. D7 follows D3 by the flat stage's delay whatever the speed of
the chain (two chain stages before D5 against two after it), so a slow chain delays SAE and the
read instead of leaving SAE unfired, and SAE stays high 1.5 to 2 ns, far longer than a decision.
On a patched copy of commit ba4023c the read at ss_cold took 4.696 ns at -40 C and left 32 wrong
bits at 85 C (access 10 ns, access flag margin 0.854 ns), so read_access and access_flag_margin
fail, and the model bench at tt (``signoff sim signoff/sram.toml model --corner tt``) gave a
stage of 0.8435 ns against 0.4816 ns and a model access of 3.683 ns against 2.474 ns, 1.86 % from
the patched macro's 3.753 ns. Unpatched, the read at ss_cold gave 3.459 / 4.096 ns, 343.1 /
540.9 mV and a flag margin of 3.807 / 3.216 ns, and at ff_hot 1.706 / 2.136 ns, 650.6 / 856.2 mV
and 6.850 / 6.310 ns (-40 / 85 C), with the clock gate merged.

Standby current and wake-up phase
---------------------------------

The review of the drawn macro found three faults in standby (design review, C12, C13 and C15).
With the clock running, the 22 registers of the control block and their clock buffer kept
switching, and the macro drew 45.3 uA at ss, 1.08 V, 85 C against about 1.1 uA for the array.
The wake bench lowered SLEEP 0.2 ns after a rising edge, the kindest phase, and reported
13.08 ns at ss_cold, while SLEEP falling 0.25 ns after a falling edge took 18.64 ns at ss,
1.08 V, 85 C. The leakage bench left the read-stack nodes free, so its window held their
start-up. The figure of 13.08 ns is superseded by the runs below.

The clock of the registers now passes the kit's clock-gating cell sg13g2_lgcp_1, with READY as
its enable, ahead of the sg13g2_buf_8 that drives the 22 clock pins (about 61 fF). The cell's
latch is open while CLK is low, which is when the standby controller moves READY, so the
registers see no edge from the first rising edge after READY falls to the first rising edge
after it rises. The cell adds two gate delays to the path from CLK to the register clock pins.
In a probe of the control block and timer alone (ngspice on the kit's models, outside CI, the
same loads before and after):

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to register clock (ps)
     - CLK to START (ps)
   * - ss, 1.08 V, -40 C
     - 124, now 306
     - 447, now 629
   * - ss, 1.08 V, 85 C
     - 123, now 303
     - 442, now 623
   * - ff, 1.32 V, -40 C
     - 67, now 140
     - 199, now 272

The address registers and the access flag share the gated clock, so the timer still starts no
earlier than the decoder, and the time from the access flag clearing to the next capture edge
does not change. These runs were made on commit caf57eb, with the gate and before the timer
was cleared at once and D5 came from the flat stage. The read at ss_cold (``signoff sim
signoff/sram.toml read --corner ss_cold --samples 0 --out build/me/read``) took 3.467 ns at -40 C and 4.055 ns at 85 C, against 3.268
and 3.856 ns in the CI run of commit 9f67f8a, with a bitline split of 348.3 and 547.5 mV. The
other benches rerun with the gate kept their figures within the same margins: the write at
ss_cold released the driver 0.484 ns after WL was low and took 2.279 ns at 85 C as before
(``signoff sim signoff/sram.toml write --corner ss_cold --samples 0``), the model's access
differed from the macro's by 1.01% at tt (``signoff sim signoff/sram.toml model --corner tt``),
and the average power at tt rose from 427.16 to 430.92 uW (``signoff sim signoff/sram.toml
power --corner tt``).

Every top-level bench holds RST_N low from 0.5 to 1.5 ns, which raises READY at once, and its
first access edge is at 5 ns. In the read deck of that run at ss_cold, -40 C, cut to 7 ns and
rerun by hand with the gate's latch saved, READY crossed half the supply at 0.71 ns and the
latch node at 0.88 ns, 4.1 ns before the first edge.

The wake bench now lowers SLEEP 0.25 ns after the falling edge at 50 ns. That edge still samples
it high, READY rises at the falling edge at 60 ns, and the first read lands at the rising edge at
65 ns. Writes are attempted at every edge from 15 to 55 ns, the last after SLEEP has fallen
while READY is still low. The bench also prints standby_current_ua, the average current from
v_vdd from 27.5 to 47.5 ns, two whole periods with the holds on (from 20 ns) and SLEEP still
high.

The leakage bench prints the same figure with CLK held low. fag9t_macro sits in the deck beside
the array's own circuit with a supply of its own, READY is driven low and the holds high by kit
buffers on the macro's supply (as from the controller), every input is held low through
200 ohm, and DOUT carries the load of the top-level benches. The macro's array shares the
macro's ground, so the array's own figure still needs the separate circuit. Driving the holds
from sources needs neither the controller nor a clock, and both figures come from one run.
Q, QB, RB and RBB of every cell in both arrays, the sense latches, the bitlines and V_S and V_R
start at their standby levels, and the deck takes the tolerances of the array's own bench
(gear, reltol 1e-5, vntol 1e-9, abstol 1e-15). Copies of the deck were run by hand at ff_hot:

.. list-table::
   :header-rows: 1

   * - Deck
     - Array, 20 to 30 ns (uA)
     - Array, settled (uA)
     - Macro, 20 to 30 ns (uA)
     - Macro, settled (uA)
   * - cells and latches started
     - 2.3281
     - 2.3202 at 1 us
     - 5.517
     - 5.194 at 1 us
   * - lines started as well
     - 2.3202
     - 2.3200 at 1 us
     - 5.488
     - 5.1935 at 1 us
   * - the bench, run on to 5 us
     - 2.3202
     - 2.3197 at 5 us
     -
     - 5.1918 at 2 us, 5.1915 at 5 us

The array's window agrees with the settled array within 0.34% once the read-stack nodes start at
VDD, and within 0.01% with the lines started as well: from zero, V_R rose after an open read
device had pulled its stack node 0.19 V down. The macro's window stayed 5.7% high. Its periphery
holds nodes that an NMOS charges towards VDD - Vt, such as the tail of each sense amplifier
(1.193 V at 20 ns and 1.220 V at 300 ns in the copy with the lines started) and the stacks of
the row selects and predecoders, whose current falls off about as 1/t. The bench therefore runs
to 1 us with a 1 ns step (about 3.5 minutes of CPU at ff_hot), averages the macro from 990 to
1000 ns and the array from 20 to 30 ns. At ff_hot the macro's figure agrees with the 5 us copy
within 0.04%. At ss_cold, -40 C, where the macro draws about 10 nA, the same tail is a larger
part: 0.0130 uA at 1 us, 0.0109 uA at 2 us and 0.0096 uA at 5 us, so the figures there are upper
bounds by a few nA. An operating point instead of the start from initial conditions was tried at
ss_cold, -40 C, with the cells' nodes held by their initial conditions, and was stopped after 10
minutes of CPU in gmin stepping.

Figures (``signoff sim signoff/sram.toml wake --corner CORNER --samples 0`` and ``signoff sim
signoff/sram.toml leakage --corner CORNER``, ss at 85 C with ``--at temp=-40,85`` for the
leakage and through the row wake_up_hot for the wake):

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns
     - Standby, clock running (uA)
     - Standby, CLK low (uA)
     - Array alone (uA)
   * - ss_cold, -40 C
     - 18.205
     - 1.210
     - 0.0130
     - 0.0017
   * - ss, 1.08 V, 85 C
     - 18.793
     - 1.337
     - 0.0852
     - 0.0305
   * - ff_hot
     - 16.816
     - 6.872
     - 5.194
     - 2.320

No cell lost its word and the read presented together with SLEEP read all 16 bits in every wake
run. The gate adds about 0.15 ns to the wake-up at ss, 1.08 V, 85 C (18.64 ns before it), which
leaves 1.21 ns of the 20 ns. With the clock running, the macro draws about 1.2 uA more than with
CLK low at 1.08 V, for the inner clock nodes of the gating cell, about 11 fF switched at 100 MHz
(its clock pin is charged from the clock's own source). The wake bench's window still holds some
start-up current of the periphery, since its lines start from zero, about 0.2 uA at ff_hot by
that difference, so its figure is on the high side.

The own row standby_current holds the wake bench's figure at ff_hot, where the macro leaks most,
to at most 8 uA: the array's 2.3 uA, 2.9 uA of leakage in the periphery and 1.45 uA of clock into
the gating cell make about 6.6 uA, and the rest is left for the start-up current in the bench's
window and the wiring of a drawn periphery. The own row wake_up_hot holds the wake-up at ss,
1.08 V, 85 C, where the access is slowest, to the 20 ns of the locked row wake_up.
