Design review
=============

The plan was reviewed before design work by readers who had no part in it and got only the
specification and the plan. A later change to the cell and the word line (the bootstrapped
word line of the design notes) was reviewed the same way, partly by hand and partly with small
ngspice runs on the kit's models. A second reading of the plan added two verification cases.
Each finding is listed below with its failing case, its severity, the fix taken and the run
that covers it. A run marked as pending is not built yet and stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One NMOS cannot write a 1 when V_S feeds both pull-ups: at ss, -40 C, 1.08 V, N3 lifts
       Q to about 0.45 V and N2 sits at its threshold.
     - serious
     - V_S feeds P2 alone, P1 stays on VDD. Simulation then showed the write of 1 still short
       at ss, -40 C, so the word line is bootstrapped (design notes, attempts 1 to 3).
     - write bench, 20 mismatch samples at ss_cold, fs_cold and sf_hot
   * - R2
     - V_S dipped after WL rises leaves QB near 0.85 V, so P1 never turns on.
     - serious
     - V_S falls at timer tap D1, WL rises at D2.
     - write bench; node waveforms in the design notes
   * - R3
     - A V_S dip ended by the falling clock edge misses 2 ns, and precharge before WL falls
       can rewrite a fresh 0.
     - serious
     - Self-timed write from the timer taps: V_S low from D1 to D5, WL from D2 to D6 with
       the boost from D3, BL driven until D7, precharge once D8 clears the access flag.
     - write and pattern benches
   * - R4
     - Row lines that follow the clock reselect the previous row for about 0.3 ns.
     - serious
     - Row enable is timer tap D1. The timer starts from the access flag, a register of the
       same kind as the address registers, and D1 comes one timer stage (about 0.4 ns at tt)
       after it, while the address passes two gates of predecode and one of row select.
     - pattern bench (neighbouring rows are read back)
   * - R5
     - READY from a rising-edge controller races EN at the capture edge.
     - serious
     - The standby controller runs on the falling edge.
     - wake bench: a read presented together with SLEEP (figure sleep_read_bits, own row)
   * - R6
     - Wake-up counted from a rising-edge sample hides a full period (over 20 ns).
     - serious
     - Falling-edge controller. The wake bench lowers SLEEP 0.2 ns after a rising edge.
     - wake bench
   * - R7
     - The read bench can time an edge that never happened, from a mid-rail latch.
     - serious
     - Word to row 15, inverse to row 0, reads of row 0 and then row 15. Every cell and sense
       latch gets an initial condition in benches that do not write every row.
     - read bench
   * - R8
     - A timer of 34 fast inverters costs more simulation than the array.
     - serious
     - Eight long-channel stages with a gate-loaded slow node.
     - cost of one top cycle in the design notes
   * - R9
     - About 1,000 top cycles in CI exceed the CPU budget.
     - serious
     - Write bench of two cycles, wake bench of 12. The budget is still missed, because one
       top-level cycle costs 30 to 50 s of CPU, not 5 to 10 s (design notes).
     - CI log; wall and CPU times in the README; pending row ci_cpu_budget
   * - R10
     - SAE in writes and standby lets DOUT change without a read.
     - minor
     - SAE is gated by the registered read.
     - pattern bench (reads follow writes), wake bench
   * - R11
     - The first access stage is 0.7 ns, not 0.5 ns.
     - minor
     - Budget corrected.
     - read bench
   * - R12
     - A 0.13 um input pair carries about 5 mV of offset from length alone.
     - minor
     - Input pair 2.0/0.5 um.
     - sa_offset bench, 40 samples at every corner

Findings on the bootstrapped word line
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A kick two gate delays after the WL enable lands on a word line still rising. At ss,
       -40 C the charge only finishes the rise, WL peaks at 1.02 V and every write of 1 fails.
     - serious
     - The kick starts at timer tap D3, one stage after WL.
     - write bench at ss_cold and fs_cold
   * - B2
     - A boost held only 0.5 ns before V_S returns loses 2 of 96 mismatch samples at ss, -40 C.
     - serious
     - V_S returns at D5, one and a half timer stages after the kick (the stage ahead of D5
       is half length, to keep the write of 0 within 2 ns).
     - write bench, 20 samples at ss_cold
   * - B3
     - The rail follows VDD, so at 1.32 V and -40 C the boosted word line reaches 1.63 to 1.69 V,
       above the 1.6 V gate limit of the kit's lv MOS parameters. The clamp at VDD + abs(Vtp)
       does nothing when cold.
     - serious
     - N3 widened to 1.5 um so that a smaller boost suffices (about 0.2 VDD), and the boost
       capacitor trimmed to 3.9 x 3.9 um after the first cut measured 1.6007 V. A limit that
       does not follow VDD is not built.
     - own row word_line_oxide (write bench at 1.32 V), pending while unmet
   * - B4
     - The rail load includes every driver's n-well and the drains of the unselected drivers,
       so the boost is about 0.22 VDD, not 0.28 VDD, and shrinks if the drivers grow.
     - minor
     - Boost capacitor sized from the simulated rail, drivers kept small.
     - write bench (wl_peak_v printed)
   * - B5
     - The wider N3 raises array standby leakage at ff, 85 C further above 0.5 uA.
     - minor
     - None in this cut. The stretch row is printed with its figure.
     - leakage bench
   * - B6
     - A switch with its gate at VDD conducts once the rail is more than abs(Vtp) above VDD.
     - minor
     - The switch gate is driven from the rail itself.
     - write bench

Verification cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A decoder that ignores ADDR[3:1] passes the plain pattern, because a checkerboard has
       only two words, so an alias rewrites a row with the word it already holds.
     - serious
     - The pattern writes the checkerboard everywhere, then reads each address and writes its
       inverse, then reads every address. An alias of two addresses then reads a word already
       inverted.
     - pattern bench
   * - V2
     - A wake bench that reads the same word before and after standby passes on the held DOUT,
       and one word read says nothing of the other rows.
     - serious
     - The read before standby returns the inverse of the word read after it, DOUT is timed
       from its edges, and every one of the 256 cells is compared with its expected value.
     - wake bench (wake_ns, own row wake_retention on lost_bits)

Findings on the simulated macro
-------------------------------

The read and write benches were run at tt, ss_cold and ff_hot, and the write bench at ss_cold
with 1.32 V, on nominal models with every node saved, and the waveforms were read against the
sequence of the plan. W8 was found later, while the benches were reworked.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Kickback offset toward reading 1. BL carried about 38 fF and BLB about 16 fF, because
       the write access devices and the write driver sit on BL alone. When SAE fired, the
       floating high line dropped 367 mV on BLB but 182 mV on BL (ss_cold), and one column read
       a 0 only when BL was at least 126 mV (ss_cold) or 154 mV (tt) below BLB. The offset bench
       of that time drove the inputs from ideal sources through 2 kOhm and saw 2 to 3 mV.
     - serious
     - A gate capacitor of about 21 fF on BLB in each sense amplifier balances the lines. The
       offset bench now loads the amplifier with one column of 16 cells, the column I/O and
       the extracted wire load, precharged and then floating, and makes the split with the
       cell's read current in both directions.
     - sa_offset bench, 40 samples at every corner; own row sa_offset_magnitude (at most 60 mV);
       the locked row sa_offset_sigma
   * - W2
     - At ss_cold and 1.32 V, with WL at 1.59 V, XPK2 and XNK2 saw 1.645 V, XPK3 and XNK3
       1.621 V, and XNW1 of every unselected row 1.683 V from drain to source, because its
       stack node was pulled to -0.22 V when WLEN fell.
     - serious
     - Enable on top and row select at the bottom of every row stack, gate capacitors on the
       stack nodes, and the boost sized against the extracted word line (design notes, word
       line oxide).
     - own row word_line_oxide: every terminal pair of every row-decoder and boost device and
       of N3 of the written row, at 1.32 V, at most 1.56 V, at ss_cold, fs_cold and ff_hot
   * - W3
     - The write of 0 waited for V_S: 1.895 ns at sf_hot in CI against 2.0 ns, 1.78 ns at
       ss_cold without mismatch. QB was undriven while V_S was low, and V_S took 240 ps from
       50% to 90% on its return.
     - serious
     - Larger V_S driver, N2 0.60 um, larger boost switch and capacitor for the extracted word
       line. The target of 1.6 ns for the slowest of 20 samples is not met (design notes,
       write of 0 after the review).
     - locked row write_time, 20 samples at ss_cold, fs_cold and sf_hot; with the drawn array
       the write of 1 at ss_cold misses it (design review, A1), which stands in signoff/pending
   * - W4
     - WL fell 854 ps after D6 at ss_cold, and WEN released BL 136 ps before WL was below 10%
       of VDD.
     - minor
     - WL ends at D7, and WEN is released when the access flag clears at D8.
     - own row write_release (release_margin_ns at least 0), write bench at every corner
   * - W5
     - The write bench measured the last crossing of each storage node only, with no check of
       the final value and none of other rows.
     - serious (bench)
     - The bench counts the written row's cells that end wrong and prints the largest bump on
       the storage nodes of the two neighbouring rows.
     - own rows write_wrong_cells (0) and write_neighbour_bump (under 10% of VDD)
   * - W6
     - The read bench took abs() of the split and measured the second read only.
     - minor (bench)
     - The split is signed in the expected direction and both reads are measured; a wrong bit
       counts as a 10 ns access.
     - read bench, rows read_access and bitline_split
   * - W7
     - Monitored, not failing: the read row's high QB dips 64 mV (ss_cold) and 85 mV (tt) by
       coupling from V_R, V_R sits 55 mV above ground during SAE, BLB floats through a write and
       droops from 1.36 to 1.17 V at ff_hot, and PCHOFF leaves the lines 24 mV apart at the
       start of a read. The benches fed VDD from an ideal source.
     - minor
     - Recorded in the design notes. VDD of the top-level benches is fed through 1 ohm.
     - read, write, wake and pattern benches (supply figure printed)
   * - W8
     - The generated benches wrote times with four significant digits, so an edge after 100 ns
       moved by up to 50 ps and a measurement window could open after the event it wanted.
     - minor (bench)
     - Times are written in ns with four decimals.
     - tests/bench_measure_test.tcl

Findings on the changes after the review of the simulated macro
---------------------------------------------------------------

The changes made for W1 to W4 and for the drawn array (a wider N2, the balance capacitor on BLB,
the swapped row stacks with their gate capacitors, the larger boost, WL to D7 and WEN to D8) were
reviewed by a reader who had no part in them and got only the specification and a list of the
changes. The reader worked each case with a hand estimate or a small ngspice probe of its own on
the kit's models. The list did not say that V_S feeds P2 alone, so A1 and A2 were worked both
with the pull-ups at VDD and with the pull-up source lowered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With the pull-ups at VDD, the write of 1 at ss, -40 C, 1.08 V needs WL at about 1.35 V,
       which the same capacitive divider turns into 1.65 V at 1.32 V. The clamp passes 1 uA
       only from 1.59 V (ff, 85 C) to 1.83 V (ss, -40 C), so the 1.56 V limit rests on the
       divider alone.
     - serious
     - Confirmed. V_S feeds P2 alone and dips from D1 to D5, which the reader's second probe
       found to write the 1 at 1.28 V, but the extracted word line reaches only 1.22 to 1.24 V
       at ss_cold, and 3 of 20 mismatch samples leave a cell unwritten. One attempt (a longer
       V_S dip) did not mend it. A boost that does not follow VDD is not built (design notes,
       write of 1 with mismatch). The oxide case at ff, 85 C with the capacitors at wcs gave
       1.5605 V. The all-ones word, now the bench write_ones, gave 1.589 V at ss_cold, 1.32 V
       (design notes, word line with all ones).
     - row write_time at ss_cold (missed, in signoff/pending); row word_line_oxide at every
       corner at 1.32 V; row word_line_oxide_all_ones (missed, in signoff/pending); the
       crossing at ff, 85 C with the capacitors at wcs, rerun outside CI and met once the timer
       was changed (1.5248 V, design notes, corners at their crossings)
   * - A2
     - N2 is off once Q falls, so a wider N2 cannot speed the write of 0 (probe: 0.15 to
       0.17 ns with the pull-ups at VDD).
     - serious until shown
     - Agreed. N2 was widened for the write of 1, whose QB the drawn word line lifts at the
       kick (design notes, write of 0 after the review); the list of changes gave the wrong
       reason. The write of 0 rests on the V_S driver.
     - row write_time, 20 samples at ss_cold, fs_cold and sf_hot
   * - A3
     - The balance is gate capacitance and the load it matches is junction capacitance; their
       difference runs from -3.7 fF (ff, -40 C, 1.32 V) to +1.3 fF (ss, 85 C), about 7 to
       10 mV of systematic offset.
     - minor
     - Not changed. The column bench measures the offset with the real column at every corner,
       and at the crossings ff at 1.32 V and -40 C and ss at 1.08 V and 85 C.
     - own row sa_offset_magnitude; crossings table in the design notes
   * - A4
     - The balance gate leaks about 8 nA a column at ff, 85 C, 1.32 V, and the wider N2 adds
       67 nA for a checkerboard and 134 nA for all zeros.
     - minor
     - Not changed. The array's standby leakage is already a missed stretch row.
     - stretch row standby_leakage; leakage with all-zero data is not run
   * - A5
     - The stack capacitors slow a gate whose bottom input arrives last by 25 to 35 ps, about
       70 ps over predecoder and row select, taken from the margin between SEL and D1.
     - minor
     - Not changed. A wrong row selected at D1 would fail the pattern's read-back of
       neighbouring rows.
     - pattern bench at every corner; the SEL to D1 margin is not printed
   * - A6
     - Precharge returns one tap after WL falls (about 0.29 ns at ff, -40 C, 1.32 V), and WEN
       and precharge change on the same D8 event, so the write driver and precharge can
       overlap for the buffer delay.
     - minor
     - Not changed. release_margin_ns prints the margin from WL low to WEN; the overlap of
       the write driver and precharge is not measured.
     - own row write_release at every corner; crossing ff at 1.32 V, -40 C
   * - A7
     - If the extraction lumps coupling to ground, bitline crosstalk (about 8 mV) and the kick
       of the written word line into neighbouring rows are hidden.
     - minor
     - Checked: the extracted array keeps coupling capacitance (9,294 of its 9,903 capacitors
       lie between two signal nets). A read with the worst neighbour pattern is not run.
     - write bench (neighbour_bump_pct on rows 5 and 7); read bench with coupling kept

Findings on the drawn macro
---------------------------

The drawn macro (the extracted array with the schematic periphery) was rerun with the write at
ss_cold in 20 samples, the failing samples again with every cell node saved, and the read,
offset, wake, leakage and model benches at ss_cold, ff_hot and ss at 85 C. The write-path
revision that answers C1 to C5 and C8 (a cell sized to 4 sigma with one boost capacitor, and
write benches that take both ends of the word-line level) was then reviewed by a reader who had
no part in it and got only the specification and the revised plan; its findings are D1 to D4.
C7, C9 and C14 are fixed by the timer cleared at once and the temperature-flat stage (design
notes, timer clear and the return of V_S), and C12, C13 and C15 by the clock gating and the
reworked wake and leakage benches (design notes, standby current and wake-up phase). C10 and C11
belong to the model, which is not reworked yet, and stand in ``signoff/pending`` under
review_open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The write of 1 stalls at ss_cold. Sample 17 left row 6, column 3 at 0 (5.68 ns). WL
       peaked at 1.237 V, Q rested at 0.50 to 0.55 V where N3 balanced N1, QB floated up 47 mV
       through 0.435 fF from Q, and V_S returned 1.445 ns after WL and restored the 0.
     - serious
     - The cell is resized to 4 sigma (N1 0.15/0.80 um, N2 1.50 um, P2 0.60 um) and redrawn
       with Q and QB apart (design notes, write of 1 at 4 sigma).
     - row write_sigma at ss_cold; locked row write_time, 20 samples at ss_cold, fs_cold and
       sf_hot; row write_wrong_cells
   * - C2
     - The stalling cells have a strong N1, a weak N2 or a weak N3, and any one of them at
       nominal writes sample 17. N1 at minimum size carried the cell's largest sigma, 27.9 mV.
     - serious
     - N1 long (11.3 mV), N2 as wide as N3 (8.8 mV each). The 4 sigma shift is split over the
       three devices, and the split that slows the write most was searched (design notes).
     - row write_sigma (equal split and the slowest split found)
   * - C3
     - The write of 1 needs an absolute word-line level of about 1.27 V for the slowest of 20
       samples, at 1.08 V as at 1.20 V.
     - serious
     - As C1. The resized cell lowers the level that it needs, so one capacitor serves both
       supplies.
     - rows write_sigma and word_line_oxide_all_ones
   * - C4
     - The checkerboard is the worst case of neither end. A lone 1 lowers WL by 27 mV at
       1.08 V, and all ones lift it 44 mV at 1.32 V.
     - serious (bench)
     - The write bench writes the checkerboard and then a lone 1 over its inverse in the far
       column, write_ones writes all ones over all zeros (D4).
     - write bench (both writes in every sample), write_ones bench at every corner,
       tests/bench_measure_test.tcl
   * - C5
     - No single capacitor met both ends: the write of 1 at 1.08 V wanted more than 1.1 times
       the capacitor, all ones at 1.32 V at most 0.85 times.
     - serious
     - One capacitor, sized for the all-ones ceiling at 1.32 V, with the window closed in the
       cell (D1).
     - rows word_line_oxide_all_ones and word_line_oxide at every corner, row write_sigma
   * - C6
     - A supply-switched second capacitor has a trip band of 1.17 to 1.246 V, an estimated
       28 mV sigma of trip and 1 to 4.4 uA of standby current.
     - serious
     - Not taken (D2).
     - none, nothing is built
   * - C7
     - The write of 0 at ss, 1.08 V, 85 C takes 2.174 ns, because the V_S dip is 2.70 ns at
       85 C against 2.01 ns at -40 C.
     - serious
     - D5, which ends the dip, comes from D1 through a poly resistor pair into a MIM capacitor
       whose delay moves by 0.6 % from -40 to 85 C at ss (design notes, temperature-flat timer
       stage), set to the chain's 2.04 ns at ss_cold. The write at ss, 1.08 V, 85 C takes
       1.608 ns (design notes, timer clear and the return of V_S).
     - row write_time_slow_hot; locked row write_time at ss_cold, fs_cold and sf_hot; row
       write_sigma; make timer-flat for the stage over corners
   * - C8
     - The boost rail sits 52 to 67 mV under VDD at the kick, and Q couples to QB through
       0.435 fF.
     - minor
     - Q and QB are kept apart in the drawn cell, with the supplies between them: 0.101 fF in
       the extraction (design notes, write of 1 at 4 sigma). The boost rail is not changed.
     - signoff/array.toml (extraction), row write_sigma
   * - C9
     - The access flag clears 0.5 ns before the next edge at ss, 1.08 V, 85 C, and a read after
       a write is lost with 6 fF tap wires.
     - serious
     - Every chain stage has a PMOS that pulls its slow node up while START is low, so all
       taps fall within 0.56 ns of START, and D5 no longer waits for the hot chain. D8 clears
       3.40 ns before the next edge at ss, 1.08 V, 85 C. With the tap wires doubled to 6 fF the
       read deck at that corner was rerun once by hand (design notes, timer clear and the
       return of V_S).
     - row access_flag_margin at every corner and both temperatures, from the read bench
   * - C10
     - The model has no temperature term (16% error at 85 C with ss_cold parameters).
     - moderate
     - Open, in the model work.
     - review_open in signoff/pending
   * - C11
     - The model's split comes from one idealised cell (650 mV against 340 to 375 mV).
     - moderate
     - Open, in the model work.
     - review_open in signoff/pending
   * - C12
     - Wake-up is measured at the kindest SLEEP phase (18.64 ns at the late phase against
       13.075 ns).
     - moderate
     - The wake bench lowers SLEEP 0.25 ns after a falling edge, and the first read lands at
       the first rising edge after READY rises: 18.79 ns at ss, 1.08 V, 85 C with the clock
       gate.
     - own row wake_up_hot (wake bench at ss_cold, 85 C) and the locked row wake_up, both
       met in ``signoff sim signoff/sram.toml wake --corner ss_cold --samples 0``
   * - C13
     - The macro draws 45.3 uA in standby with the clock running.
     - moderate
     - The clock of the control block's registers passes the kit's gating cell with READY as
       its enable. The wake bench prints the standby current with the clock running: 1.34 uA
       at ss, 1.08 V, 85 C and 6.87 uA at ff_hot.
     - own row standby_current at ff_hot (at most 8 uA), met in ``signoff sim
       signoff/sram.toml wake --corner ff_hot --samples 0``
   * - C14
     - SAE fires 0.42 to 0.82 ns after the split reaches 120 mV and rises in 430 ps.
     - minor
     - SAE is driven by a sg13g2_buf_16 and rises in 112 ps at ss_cold, RL ends at D4, a stage
       after SAE, and SAE ends at D7, which a slow chain cannot bring ahead of D3. SAE stays on
       the chain's D3: a second temperature-flat stage would cost
       about as much power as the first, which took the average power at tt from 427.2 to
       475.0 uW against the 500 uW limit (design notes, timer clear and the return of V_S).
     - rows read_access and bitline_split at every corner and both temperatures, row
       average_power
   * - C15
     - The leakage bench leaves the read-stack nodes free, so its window holds their start-up
       (1.103 uA against 1.026 uA settled).
     - minor
     - The read-stack nodes, bitlines, V_S and V_R start at VDD, with the tolerances of the
       array's own bench. The array's window agrees with a 1 us run within 0.01%. The macro
       beside it is averaged at the end of a 1 us run.
     - leakage bench (array_leakage_ua, standby_current_ua), 1 us and 5 us copies in the design
       notes; the stretch row standby_leakage stays missed for the cell's own leakage
   * - C16
     - Data inverting each written bit and DOUT draws over 0.5 mW; an input changing just
       after CLK rises can be captured new.
     - minor
     - Datasheet and README name the power data; setup and hold not characterised.
     - datasheet and README
   * - D1
     - 20 samples reach about 1.9 sigma of the lone-1 cell, where a die of 256 cells needs
       about 4 sigma.
     - serious
     - The write of 1 is designed to 4 sigma, with the thresholds of N1, N2 and N3 of the
       lone-1 cell shifted together, and met by the cell with one capacitor.
     - row write_sigma (benches/write_sigma.tcl, tests/write_sigma_test.tcl)
   * - D2
     - A supply comparator refers to a threshold, its divided offset puts 3.5% of dies outside
       the band, and a wrong decision at 1.32 V gives 1.65 V on the word line.
     - serious
     - The two-level boost is not taken.
     - none, nothing is built
   * - D3
     - No write replica serves both temperatures.
     - serious
     - Not taken. The dip is timed by a temperature-flat stage from D1 (C7).
     - row write_time_slow_hot
   * - D4
     - The floating word line's level depends on the old word, all ones over all zeros 27 to
       54 mV above all ones over ones, and a lone 1 over its inverse about 30 mV low.
     - medium
     - As C4.
     - write and write_ones benches
