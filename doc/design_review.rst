..  ----------------------------------------------------------------------------
..  design_review.rst  faults found in the GWARM plan
..  ----------------------------------------------------------------------------

=============================
GWARM design review findings
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it. Every
finding below held for the plan. The table gives the failing case, its
severity, the fix and the test or run that covers it. Every cover named
below is built and runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-cell data registers and a near-minimum cell put standby
       leakage near 5 uA at ff, 1.32 V, 125 C.
     - serious
     - Six sequencer flip-flops with no port buffers, long-channel
       data-in latches in gwarm_colio, a long cell pull-up, and a budget
       split per block.
     - Row standby_leakage (leakage bench) and the per-block leakage
       table in the README.
   * - R2
     - With the isolation open on writes, Q follows the written data and
       the sense latch holds the floating bit line high.
     - serious
     - Isolation open only while SAE and WDE are both low. The output
       latch is set or reset only while SAE is high. Each measured read
       follows a write of the other value.
     - The read bench, which prints t_access_ns only when Q held through
       the write before each read. Rows function and function_typical.
   * - R3
     - A write that does not flip at 4.5 sigma makes the MPV tool exit
       with an error, and wm_mpv4_ps is lost with it.
     - serious
     - A non-flip at k = 4 or 4.5 is a bounded negative margin with exit
       0, wm_mpv4_ps is printed first, and a non-flip at nominal or one
       sigma is an error.
     - The MPV tool's tcltest case on a non-flip log. Row
       write_margin_mpv45.
   * - R4
     - A command that runs the write deck's text finds no node in an
       extracted cell, or silently simulates the schematic array.
     - serious
     - The MPV tool composes header, supplied netlist and deck itself,
       drops the deck's cell includes, renames the probes and fails when
       the critical cell's devices or nets are missing.
     - The MPV tool's tcltest case on an extracted-style netlist. Row
       write_margin_mpv on the extracted array.
   * - R5
     - Reset leaves AQ, the WE register and Q unknown, and leaves the
       output latches metastable in the leakage bench.
     - serious
     - RST_N clears every flip-flop of gwarm_ctrl and sets Q to 0. Every
       whole-macro bench starts with RST_N low.
     - The leakage bench from reset. Row logic_reset (the reset test of
       the sequencer and the real-number model in Icarus).
   * - R6
     - Rows meant for the extracted array pass on the schematic.
     - serious
     - Those figures are labelled schematic, and signoff/pending carries
       the row gwarm_array until the array is drawn.
     - The pending list that CI prints, and the README results table.
   * - R7
     - The CI run-time budget was short, and the pattern run was near the
       30-minute default.
     - serious
     - The write and MPV decks drive the control lines from standard-cell
       buffers, the pattern bench sets minutes = 45, and the run time of
       every bench is recorded.
     - The run-time table in the README, from a CI run.
   * - R8
     - Step 1 of the access budget undercounted the standard-cell clock
       path.
     - minor
     - Step 1 is 0.75 ns and the address set-up delay is timed from the
       later of AQ and PCH_N.
     - The read bench and the pattern bench at ff, with the sequencer
       mapped by rtl/synth.tcl. The routed sequencer of the OpenROAD flow,
       with its clock tree, takes 1.06 ns from CLK to PCH_N at the slow
       corner, which no bench simulates.
   * - R9
     - The bit-line differential was taken where the latch already
       regenerates.
     - minor
     - BL minus BLB on the array side of the isolation when SAE crosses
       half supply.
     - Row bitline_differential.
   * - R10
     - Read SNM needs a higher mean than the plan's cell ratio gives.
     - minor
     - The pull-down is 0.50 um against a 0.15 um pass gate (cell ratio
       3.3), because a ratio of 2 gave 134 mV nominal at ff, 1.08 V, 125 C
       (snm deck run by hand, schematic).
     - Row read_snm at every corner.
   * - R11
     - The drawn array needs locked limits of its own.
     - minor
     - The analog configuration and its limits come with the drawing.
     - signoff lock and the analog configuration's lvs check (later
       delivery).

2. Second review
================

A second reading of the plan gave two cases. The first held that alterparam
and reset in ngspice draw the kit's mismatch again, so that an offset search
would test a different amplifier at each step. It did not hold here: a
mismatch sample of one sg13_lv_nmos (0.15/0.13 um, seed 7, tt) drew
7.176 uA before and after alterparam and reset, against 6.675 uA without
mismatch (ngspice 45, run by hand). The sense bench searches with alter and
no reset in any case, and runs the two ends of its final bracket again,
which must resolve as they did in the search. The second case held and is
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A checkerboard holds two words chosen by row parity, so a row
       decoder that opens rows 0 and 8 together reads back all 512 bits.
     - serious
     - The pattern bench writes the checkerboard to every word, then
       reads each word and writes its inverse in turn, then reads the
       inverse words. Two addresses of equal parity sent to one row then
       lose bits (384 of 512 at tt on a patched copy, against 512 in the
       old order). A bench of different words with a row of its own
       served first and was folded into the pattern bench (GWARM design
       failures, note 30).
     - Rows function and function_typical, now at every corner.

3. Review of the first delivery
===============================

The first delivery was read as a design review: its netlists, benches, CI
report and a read waveform at tt. The findings and what answers each are
given in the following table. Figures are from `signoff sim` runs of the
named bench made on 2026-12-25 while the fixes were built, with the array
extracted from its drawn layout and the other blocks from their schematics,
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Standby leakage of 4.22 uA at ff, 1.32 V, 125 C against 4.0 uA.
     - serious
     - The decode that each column repeated (precharge buffer, write
       enable, isolation control, data-in clock buffer) is drawn once for
       the 16 columns in gwarm_colctl, with long PMOS in its large drivers.
       The write drivers sit on a footer gated by WDE, and their gate
       drivers are supplied from WEN, so neither leaks in standby. With
       the NAND row gate of D5 the macro gives 3.54 uA (leakage bench,
       ff, 1.32 V, 125 C).
     - Row standby_leakage, and the per-block leakage table in the README.
   * - D2
     - The code-0 word-line pulse was 465 ps at sf, -40 C, 1.08 V where
       the MPV tool asked for 309 ps, so bit-line energy and about 150 ps
       of access time were spent for nothing.
     - serious
     - The code-0 pulse is the shortest pulse that the MPV tool reports on
       the extracted array plus a guard of at least 40 ps. The code-0
       delay is two inverters of 0.19 um length, and the trim
       multiplexers were widened, which gives a pulse of 336.2 ps against
       a shortest pulse of 293.5 ps (write_mpv bench at sf, with the
       shared column decode of D1). The README says how the guard was
       chosen.
     - Rows write_margin_mpv and access_time_stretch on the extracted
       array.
   * - D3
     - Within a few millivolts of the sense offset the output latch was
       released from set and reset together, and Q ended at 0.71 V.
     - serious
     - The output latch is set only while SL is high and SLB has fallen,
       and reset the other way round, so set and reset are never asserted
       together. The sense bench now fails a search when Q ends more than
       10% of the supply from a rail at any step, and every sample of 30
       ended at a rail at tt, ss and ff (sense bench, three sigma of
       44.5 mV to 47.3 mV).
     - The sense bench, which prints no offset when Q ends more than 10%
       of the supply from a rail at any step of its search. Row
       sense_offset.
   * - D4
     - The MPV vector moves only the critical cell's thresholds, while the
       Monte Carlo also varies the periphery and mobility.
     - minor
     - The guard of D2 covers the difference. On the extracted array,
       before the pulse was cut, the 50-sample Monte Carlo gave a sigma of
       18.4 ps, so its mean less four sigma lay 27 ps below the vector's
       margin. The 40 ps guard adds about 10% for the spread of a
       50-sample sigma. After the cut the Monte Carlo gave a mean of
       136.9 ps and a sigma of 16.6 ps, a mean less four sigma of
       70.7 ps, against 92.7 ps under the vector (write and write_mpv
       benches at sf).
     - Rows write_margin_mc_mean and write_margin_mc_sigma beside
       write_margin_mpv.
   * - D5
     - The word line rose through the three series PMOS of a NOR row gate
       (0.53 ns from WLEN to WL15 at ss, 1.08 V, 125 C, read bench, with
       the array from its schematic).
     - minor
     - The predecoders now give active-high lines, and the row gate is a
       NAND of the two predecode lines and WLEN, with WLEN at the top of
       the stack, driving the word-line driver directly. WLEN to WL15
       became 0.29 ns at that corner. The address set-up delay was cut to
       two minimum inverters, because the predecode lines settled 0.52 ns
       and the far precharge gate 0.67 ns after CLK while WLEN rose only
       at 1.59 ns (read deck run by hand with the address changing, array
       from its schematic). Access time at ss fell from 3.25 ns to 2.68 ns (CI
       run of commit bf887cd).
     - Rows access_time and access_time_stretch, and the function rows at
       every corner.
   * - D6
     - Six decks and a test case named the kit by an absolute path.
     - minor
     - The kit paths were removed, and the configuration supplies the
       models and the standard cells.
     - A search of benches/ and tests/cases/ for /opt and the kit's
       folder, which finds nothing.

4. Review of the second delivery
================================

The signed-off macro with its array drawn was read as a design review: its
netlists, a read waveform at ss, 1.08 V, 125 C with the sense and column
nodes saved, the extracted array's coupling capacitors, four writes at sf,
-40 C, 1.08 V with other data patterns, and the plan of the drawn periphery
and the assembled macro. The findings and what answers each are given in
the following table. Figures are from `signoff sim` runs of the named bench
made on 2026-12-25 while the fixes were built, with the array extracted
from its drawn layout and the other blocks from their schematics, unless
the row names the CI run of the README's section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - ISOG was formed from SAE, so at ss, 1.08 V, 125 C it crossed half
       supply 0.25 ns after SAE and the sense latch fired into both bit
       lines.
     - serious
     - The pulse generator gives ISOE from the NAND of RD and the pulse
       end, ahead of SAE's driver stages, and the column control forms
       ISOG from it. ISOG led SAE by 66.1 ps at ff, -40 C and by 80.8
       and 118.4 ps at ss, -40 C and 125 C in the CI run, and by 63 to
       118 ps in nine read runs over the five corners with the earlier
       0.19 um code-0 delay. ISOG now closes about 0.12 ns before SAE, so
       the latch holds the differential of that moment. The sense
       bench drives ISOE ahead of SAE and loads the latch with the
       extracted 7.0 fF and 10.4 fF bit lines.
     - Rows isolation_lead (ss, -40 C and 125 C) and isolation_lead_fast
       (ff), from the read bench, and the planted fault isolation_late,
       which feeds ISOE from SAE's last driver and must fail
       isolation_lead_fast. Row sense_offset.
   * - E1
     - BLB14 and BLB15 couple 5.7 fF, and the write bench never drove
       them apart. Writing 0 into xcell_15_15 while column 14 writes 1
       gave 122.2 ps at sf, -40 C, 1.08 V without mismatch, against
       139.3 ps for the write of 1 that was signed off.
     - serious
     - The write bench takes the critical cell's data and that of the
       other columns as parameters, and its default is the worst of the
       four patterns at sf (0 against 1). The MPV tool runs the four
       patterns at nominal and builds the vector on the least margin. The
       code-0 delay was lengthened from 0.19 to 0.30 um (GWARM design
       failures, notes 27 and 28). The cell of column 14, which has a
       coupled neighbour on both sides, gave 142.5 ps under the 4-sigma
       vector against 147.3 ps for xcell_15_15 (MPV tool on an edited
       copy, outside sign-off), so the signed-off critical cell stays the
       far one and that difference is stated in the README.
     - Rows write_margin_mpv, write_margin_mpv45 and the Monte Carlo rows
       on the worst pattern. The MPV tool's tests of the pattern choice.
   * - E2
     - The routed sequencer (clock buffer, hold cells, 1.06 ns from CLK
       to PCH_N at the slow corner) is not the one that the benches
       simulate, and its block does not fit the macro outline.
     - serious
     - Answered by the step that assembles the macro, which routes the
       sequencer in its slot and simulates the routed netlist in every
       bench. Until then the README and the datasheet say that the
       benches simulate the synthesised netlist.
     - Pending row gwarm_macro.
   * - E3
     - The CI run took 106 minutes on two cores against CI's limit of 120,
       before the periphery is extracted.
     - serious
     - The sense search places its probes from the latch's differential
       and checks its final bracket in place of a second search, the
       whole-macro decks change their inputs at the falling edge of CLK,
       and the pattern bench reads each word before writing its inverse,
       which folds the different-word bench into it (GWARM design
       failures, notes 29 and 30). The read bench runs four cycles in
       place of six, and the write bench starts its write earlier. No
       corner, sample count, figure, tolerance or limit changed. The
       two-core CI run of commit 54d53bf took 84.7 minutes, and its
       benches 157 core-minutes against 206. The extracted periphery is
       expected to add 20 to 40 core-minutes, which the next step must
       find room for.
     - The run-time table of the README, from a CI run on two cores.
   * - E4
     - A layout key on the whole macro would change nothing for the
       benches, which include the wiring file at their top level, and
       would hide every child's layout.
     - serious
     - Answered by the steps that draw the periphery and the wiring cell
       gwarm_wires as leaf cells with layout keys. Their locked limits are
       copied now.
     - Pending rows gwarm_colio, gwarm_sense, gwarm_rowdec,
       gwarm_pulsegen, gwarm_colctl and gwarm_wires.
   * - E5
     - Block leakage rows locked at 4.0 uA could not fail.
     - minor
     - The locked rows are each block's share of the 4.0 uA, and the
       array's configuration holds it to its 1.95 uA share (1.85 uA at
       ff, 125 C). The other blocks get their configurations when drawn.
     - Row array_leakage, and the pending rows of the undrawn blocks.
   * - E6
     - The least write margin lies at the ff, 1.32 V, -40 C crossing with
       wcs wires.
     - minor
     - The crossings were run again on the worst pattern. At ff_wcs the
       0.30 um delay gives 86.6 ps without mismatch and 35.5 ps under the
       4-sigma vector, which missed 50 ps and stood in the pending list
       with its attempts (GWARM design failures, note 28). The shields of
       row F3 met it (66.6 ps), and the pending row was removed.
     - The crossings document, and the write_mpv bench of the crossing
       configuration.
   * - E7
     - LU.b is measured on the array alone, while column 15 of the column
       strip would lie about 28 um from the column control's ties.
     - minor
     - Answered by the step that assembles the macro, which runs the rule
       script on the macro's GDS.
     - Pending row gwarm_macro.

5. Review of the isolation step
===============================

The signed-off macro of the isolation step was read as a design review: a
read at ss, 1.08 V, 125 C and at ff, 1.32 V, -40 C with the sense latch,
ISOE and WLEN saved, the write crossing at ff, 1.32 V, -40 C with wcs wires,
a read with a 1.5 ns CLK high time, and the netlists and benches. The plan's
amendment for the drawn periphery was then read once more for faults
between its parts (G1 to G5). The findings and what answers each are given
in the following table. Figures are from the CI run of the README's section
2, with the array and the two column cells extracted from their drawn
layouts and the other blocks from their schematics, unless the row names a
`signoff sim` run of 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The isolation lead was judged at half supply, where neither the
       isolation PMOS nor the tail NMOS switches. Taken with ISOG at 80%
       against SAE at 20%, it was -3.2 ps at ss, 1.08 V, 125 C and -19.1 ps
       at ss, -40 C.
     - serious
     - The isolation rows take ISOG at 80% of the supply against SAE at
       20%. The ISOE driver, the SAE chain's third stage and the column
       control's ISOG path were resized (GWARM design failures, note 35).
       With the 0.25 um ISOG driver of note 42 the leads are 49.2 ps at
       ss, 125 C, 52.8 ps at ss, -40 C and 25.9 ps at ff.
     - Rows isolation_lead and isolation_lead_fast, and the planted fault
       isolation_late, which fails the fast row.
   * - F2
     - The sense bench stepped ISOE 0.21 ns ahead of SAE at every corner
       and held each bit line through 1 kohm from a source.
     - serious
     - The sense bench runs gwarm_pulsegen, whose own chain times ISOE and
       SAE at the corner, with the loads of the other 15 amplifiers as kit
       devices. The bit lines are precharged by the column's extracted
       gwarm_colio and then float on the array's extracted wiring
       capacitance, and the searched step reaches them through a 1 fF
       coupling capacitor. The search takes one probe across a
       near-metastable bracket end (note 33).
     - Row sense_offset (43.4 mV, 3 sigma of 30). The bench costs 23.7
       core-minutes against 16.0 before, which misses the aim of holding
       its cost (README, section 9).
   * - F3
     - The worst write pattern kept 35.5 ps under the 4-sigma vector at
       ff, 1.32 V, -40 C with wcs wires, below 50 ps, because the driven
       BLB14 pulled the floating BLB15 down through 5.7 fF.
     - serious
     - A grounded Metal2 shield lies on every column edge of the array and
       of both column cells, on a column pitch of 1.99 um. BLB14 to BLB15
       coupling fell from 5.69 to 0.17 fF, and the spread of the four
       patterns' nominal margins at that crossing from 36 ps to
       4.6 ps with the 0.22 um delay. On the macro as wired the crossing
       keeps 78.9 ps under the vector (write_mpv bench of the crossing
       configuration, 2026-12-26).
     - `make crossings`, the write_mpv bench of the crossing configuration
       (GWARM corner crossings, section 2), and row write_margin_mpv.
   * - F4
     - A fifth of the read (0.63 ns at ss, 1.08 V, 125 C) was spent from
       the resolved latch to Q.
     - minor
     - The detector pull-ups, the set and reset stacks, the QIB pull-up
       and the output PMOS were resized within the amplifier's leakage
       share (0.63 to 0.49 ns on the schematic), and the drawn cell was
       redrawn to cut the wiring on SAE and the output path. The read's
       slices are tabled in the README's section 2 from a named run.
     - Rows access_time and access_time_stretch (3.11 ns at ss,
       125 C). The drawn sense amplifier's wiring gave the saving back,
       so the stretch row is missed at both temperature ends (GWARM
       design failures, note 38).
   * - F5
     - The data latch reopens at the CLK fall inside a write, and its hold
       at the CLK rise is not timed.
     - minor
     - Answered by the step that assembles the macro, whose pin-timing
       search gives the least CLK high time and the hold of D at each
       trim code.
     - Pending row gwarm_macro.
   * - G1
     - The pulse generator's planted faults patch only its schematic, so
       they stop moving their rows once the block is drawn.
     - serious
     - Answered by the step that draws gwarm_pulsegen, whose faults patch
       the layout script as well. The block is simulated from its
       schematic until then, so both faults still act.
     - Pending row gwarm_pulsegen, and the faults check of
       signoff/gwarm.toml.
   * - G2
     - The two-core budget had almost no room for the extracted
       periphery.
     - serious
     - The column cells were drawn first and the pattern bench timed at ss
       with them extracted. KLU was timed on the same run. The sense bench
       loads its bit lines with kit devices in place of 16 idle cells and
       searches faster (note 33).
     - The run-time table and projection in the README's section 9, from
       the two-core CI run.
   * - G3
     - Re-setting the pulse by the sf rule alone would reopen the fast
       crossing.
     - serious
     - The code-0 delay is the larger of the sf rule and what keeps the
       crossing at 50 ps under the vector, found with the shields drawn
       and the column cells extracted: 0.22 um (GWARM design failures,
       note 37). On the macro as wired its guard at sf is 67.3 ps. `make crossings` found
       every block working at every crossing with it.
     - Row write_margin_mpv, the write_mpv bench of the crossing
       configuration, and `make crossings`.
   * - G4
     - The shield did not fit the 1.74 um column, and mirrored column
       cells would run a driven BLB14 beside a floating BLB15 again.
     - serious
     - The tracks were fixed in layout/tracks.tcl before either column
       cell was drawn: a 1.99 um pitch, BL and BLB 0.20 um wide at 0.41
       and 1.58 um, and shields centred on the column edges. The array and
       both column cells source that file, and the shields run on through
       gwarm_colio and gwarm_sense.
     - tests/tracks.test, which reads the GDS of the three cells.
   * - G5
     - The routed sequencer may not fit its 0.85 uA share.
     - serious
     - Answered by the step that assembles the macro, which measures the
       routed netlist before it enters the benches.
     - Pending row gwarm_macro.

6. Review of the write path
===========================

The write bench was made to drive the macro through its own wiring and
sequencer, and it found the fault in the following table, in `signoff
sim` runs on the circuit before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - WDE came through an AND gate loaded by 16 footers, so BL15 fell
       117 ps after WL15 rose at sf and the 4-sigma write failed.
     - serious
     - WDE from its own flip-flop, and a 6 um write-enable NAND (GWARM
       design failures, note 42).
     - Rows write_bitline_lead and write_margin_mpv.
