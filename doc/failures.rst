..  ----------------------------------------------------------------------------
..  failures.rst  design failures met while building GWARM
..  ----------------------------------------------------------------------------

=======================
GWARM design failures
=======================

Each failure met while building the macro is kept here with its cause and
its fix, in the order it was met. Every figure here is from a run made by
hand on 2026-12-25 while the design was built: a `signoff sim` run of the
named bench at the named corner, or, where a note says so, ngspice on a
deck in a scratch folder, or Icarus on the real-number model. Notes 1 to
10 and 13 to 17 are from the schematic, with the array from its generated
netlist. Notes 11, 18 and 19 are from the drawn layout, or from benches
with the array extracted from it, as each says. Notes 21 and 22 are from
the OpenROAD flow of the sequencer, and note 23 also quotes the CI run.
Notes 24 to 30 are from benches with the array extracted from its drawn
layout and the other blocks from their schematics. Notes 31 to 41 are
from runs of 2026-12-26 with the shielded array extracted, and from the
column cells as each says. The figures of the finished design are those of
the README, from the CI run.

1. Word-line enable of inverted polarity
========================================

The first pulse generator drew WLEN as a NOR of SU2B and PE followed by one
inverter, so WLEN was high outside the pulse and low inside it. It was found
by reading the netlist before the first simulation. The NOR output now goes
through two inverters to WLEN.

2. Operating point stalled on the array
=======================================

The first write bench spent 34 s of 53 s in the operating point (1,809
iterations) because each of the 256 cross-coupled cells settles at its
metastable point when nothing breaks the symmetry. Giving every cell an
initial condition made the operating point slower still (390 s). The
whole-macro and write benches now start the transient with uic from
macro/gwarm_array_ic.spice, in which every cell holds 0, and the transient
of the write bench takes about 15 s at tt.

3. Read SNM short at ff and fs
==============================

With a cell ratio of 2 (0.30 um pull-down against a 0.15 um pass gate) the
nominal read SNM at 1.08 V and 125 C was 134 mV at ff and 139 mV at fs, and
20 mismatch samples at fs gave a mean of 123.6 mV and a mean minus three
sigma of 85.9 mV. The pull-down was widened to 0.50 um (ratio 3.3), which
gives 165.6 mV nominal at ff, and 20 samples at ff gave a mean of 153.0 mV
with a mean minus three sigma of 123.4 mV (snm deck run by hand, schematic).

4. Word-line pulse too long
===========================

With three pulse stages the word line stayed on long enough to discharge a
bit line almost fully (dv_bl_mv of 1055 at ss, 1.08 V, 125 C), and the
access time at that corner was 4.06 ns against the limit of 4.0 ns (read
bench, schematic). The pulse delay was cut to two stages. At sf, -40 C,
1.08 V this gives a nominal pulse of 777 ps and a nominal write margin of
584 ps (write deck run by hand, schematic).

5. Expressions in measure bounds
================================

The first read deck gave measure bounds as expressions of vectors
(from=$&tck3-1e-9) inside .control, which ngspice does not evaluate, so
the access-time measures failed and no figure was printed. Every bound is
now computed into a vector first.

6. Leakage bench measured switching current
===========================================

The first leakage bench gave 15.6 uA at ff, 1.32 V, 125 C. Its address and
data sources kept toggling in standby, and the data-in latches are
transparent while CLK is low, so the figure held switching current. The
sources now stop after the written pattern, and the same bench gave
4.25 uA (leakage bench, schematic).

7. Standby leakage above the limit
==================================

Per block at ff, 1.32 V, 125 C, the first cut leaked 4.9 uA in all. The
kit's sg13_lv PMOS leaks 15 nA/um at L = 0.13 um and 5 nA/um at 0.18 um
there, while a longer NMOS leaks more (7 nA/um at 0.13 um, 17 nA/um at
0.18 um). Every large PMOS that is off in standby was lengthened to
0.18 um (word-line drivers, the precharge buffer, the SAE and WLEN drivers,
the sense output stage and latch), the data-in latch NMOS went back to the
minimum length with long PMOS, and the sense tail was halved. The macro
then gave 4.25 uA against 4.0 uA (leakage bench, schematic), which stayed
open until the column decode was shared (note 13).

8. Access time after the leakage fix
====================================

The longer word-line driver PMOS slowed the read, and the access time at
ss, 1.08 V, 125 C rose to 3.91 ns. The write margin at sf, -40 C under the
4-sigma vector was 564 ps with two pulse stages (MPV tool, schematic), far
more than the 50 ps needed, so the address set-up delay and the pulse delay
were each cut to one stage. The access time at that corner became 3.25 ns
and the bit-line differential at least 312 mV (read bench, schematic).

9. Output latch left between rails near the offset
==================================================

One offset search at ss, -40 C (sample 5) stopped because Q ended at
0.71 V for an input of 5.6 mV, although the sense latch itself had split by
1.08 V. Close to the offset both sense nodes dip before one recovers, both
resolve detectors trip, and the set-reset output latch is released from
set and reset together. The search now takes the sense latch's own decision
when Q is between rails inside the bisection, which is the offset to within
one step (5.47 mV for that sample). A read always meets a differential far
above the offset (at least 312 mV at ss), but the hazard stays in the
output latch for inputs within a few millivolts of the offset.

10. Pattern bench too long for its time limit
=============================================

Checkerboard, inverse and sixteen different words in one deck took 96
cycles, about 33 minutes a corner with eight runs sharing the machine,
against 45 minutes allowed. The different-word pass became a bench of its
own (pattern_unique, 32 cycles, typical only, row function_unique), and
the pattern bench keeps the 64 cycles of the checkerboard and its inverse.
With the address decoder's A3 inputs tied high (rows 0 and 8 opened
together, and so on), the 96-cycle deck read all 512 checkerboard bits
correctly and 224 of the 256 different-word bits (ngspice run by hand on a
patched copy of the schematic netlist, tt), so the checkerboard alone
cannot see the fault.

11. Array layout, first cut
===========================

The bitcell is drawn 1.74 um wide and 2.745 um tall (4.78 um2) under the
kit's logic rules. With an edge column of 2.40 um on each side, which holds
the substrate and NWell ties and the word-line contacts, the array's pitch
is 32.64 um by 43.92 um (1,434 um2). The dummy word lines beyond the first
and last rows and the shared bit-line contacts of the outer rows bring the
drawn extent to 32.64 um by 44.64 um, which is the 1,457 um2 that
`signoff run signoff/gwarm_array.toml` reports as gwarm_array.area_um2.
Figures in this note are from the drawn layout, from runs made by hand.

The following failures were met on the way to a clean DRC and LVS.

* The pull-up gate was first widened from 0.13 um to 0.20 um at the edge of
  the PMOS band. Magic's own DRC found the gate end narrower than the
  channel (Gat.c), the drain extension short (Act.c) and a 0.125 um notch
  between the widened gate and its contact pad (Gat.b). The gate is now
  widened on its outer side only, 0.5 um below the band, and the cell grew
  from 1.68 um to 1.74 um to keep the drain contact clear of the gate.
* A second run of the script loaded the views that the first had left in
  build/layout/ and drew over them, which gave 16,591 Magic DRC errors in
  the array. The script now deletes the old views before it draws.
* The kit's KLayout deck found 32 violations of pSD.k (pSD area at least
  0.25 um2) at the substrate ties, whose 0.40 um square tap gave a pSD of
  0.21 um2. The tap is now 0.50 um square. The N+ NWell tie was enlarged
  to 0.40 um by 0.35 um for Act.d (Activ area at least 0.122 um2).

LVS matched on its first run (1,536 devices and 50 ports). Two slips that
were considered for the planted layout fault cannot be seen by LVS. A
bit-line contact left out of one cell is still drawn by its mirrored
neighbour, which shares it. BL crossed with BLB in one column only swaps
the names of Q and QB, since the cell is symmetric, and a scratch copy with
the BL3 and BLB3 labels crossed still matched. Such a crossing would show
only in simulation, as a column whose cells start from the opposite state.
The planted fault is therefore a bit-line via drawn without its mirror
flag, which leaves every BLB contact off its bit line.

12. Gap between two wide lines hidden by shielding
==================================================

The first rule script checked each wide-metal rule as the separation
between a metal layer and its own wide part, in the form that the kit's
DRC deck uses, with KLayout's default shielding. The wide part lies on the
line that it comes from, and their coincident edges shield the gap between
two lines that are both wide. Two Metal3 lines 12 um wide and 0.5 um apart
over 15 um (the test layout of M3.f) gave no violation, where the rule asks
for 0.6 um. With shielding off the script reports the gap once, at 0.500 um
(tests/rules.test, rules-metal3-1). The same two lines run through a
two-rule KLayout DRC script in batch mode gave no error for the check
written in the kit deck's form and one for its transparent form. The kit's
whole deck was not run on this layout, but it writes the wide-metal checks
of Metal1 to Metal5 and TopMetal2 in the shielded form, so it is expected
to miss such a gap, which the rule script reports.

13. Column decode repeated in every column
==========================================

Each of the 16 column cells buffered PCH_N into PCB and PCL and gated WDE
with PCL into WENB, and each sense amplifier formed ISOO and ISOG from SAE
and WDE, so the same decode leaked 16 times. The decode now sits once in
gwarm_colctl, with long PMOS drivers sized for the 16 columns and their
wire. The write drivers were put over a footer, and the driver gates are
supplied from the shared WEN, so neither leaks in standby. With the
output latch of note 17, the macro gave 3.80 uA (leakage bench, ff,
1.32 V, 125 C, schematic). Sharing the data-in latch clock buffer as well,
lengthening the PMOS of the output latch and detectors and stacking the
sense tail gave 3.66 uA (same bench).

14. Block bench misleads on stacked devices
===========================================

The leakage_blocks bench runs 10 ns from zero, and the node between a
stack of off devices charges through nanoamperes, so it has not settled by
then. In that bench the write-driver footer node was still at 4 mV and the
stack looked no better than a single device. The macro's own leakage deck,
run by hand with a supply of its own on each block instance, gave the
figures that guided the later steps: 48 nA for each column cell, of which
about 35 nA is bit-line pass-gate leakage that the precharge supplies,
16.8 nA for each sense amplifier and 82 nA for gwarm_colctl (ff, 1.32 V,
125 C, schematic, cells of note 13). The block bench now runs 200 ns and
averages from 150 ns, and with the final cells its blocks sum to 3.48 uA
against 3.54 uA for the whole macro (leakage_blocks and leakage benches,
ff, 1.32 V, 125 C, array extracted).

15. Write margin lost to a slow shared write enable
===================================================

Weaker shared drivers (PCL driver 3 um, WEN driver 4 um) and a 1.5 um
footer under 1.5 um drivers brought the macro to 3.59 uA, but the write
margin at sf, -40 C, 1.08 V fell from 257 ps to 25.4 ps (write bench,
`--samples 0`, schematic). WENB waited for PCL, which rose in 400 ps, and
WEN rose only as the word line did. WENB is now gated by PCH_N, which
rises with PCL's own input, and the footer is gated by WDE, so the footer
is on from the start of the write. The margin returned to 256.7 ps and the
macro gave 3.50 uA. The footer now turns off before the driver gate at
the end of a write, which leaves the footer node near 0.31 V in standby,
so the stack leaks very little.

16. Access time after sharing the isolation control
===================================================

The shared ISOG rose 350 ps after SAE at ss, 1.08 V, 125 C, against
210 ps when each column had its own, and the sense latch, with a stacked
tail, long detector PMOS and a three-stage output, took 310 ps from SAE
to a resolve detector against 221 ps before. The access time rose from
3.25 ns to 3.48 ns (read bench, schematic). Q is now driven from QIB by
one inverter, QI sits at the top of its stack because it arrives last,
the isolation driver was strengthened and the tail went back to one
0.5 um device, which gave 3.30 ns at 125 C and 3.07 ns at -40 C with a
bit-line differential of 400 mV and 280 mV (same bench), and 3.555 uA
standby (leakage bench). A tail gated by ISOG, so that the latch fires
only once isolated, was tried and dropped, because near the offset the
latch still sank to about 0.5 V on both nodes and resolved as slowly
(sample 5 at ss, ngspice run by hand on the sense deck).

17. Output latch set only from a resolved sense latch
=====================================================

The set gate of the output latch now needs SL high as well as SLB low, and
the reset gate the opposite, so set and reset can never be asserted
together and the latch is never released from both (note 9). The sense
bench takes no decision from the sense latch any more, and fails a search
when Q ends more than 10% from a rail at any step. With runs of 2.5 ns,
2 and then 5 of 30 samples at ss failed with Q still moving (0.18 V for
-7.8 mV in sample 5), because within a millivolt of the offset the latch
resolved about 1 ns after SAE and the output took another 0.35 ns. Each
run now lasts 3.5 ns, and 30 of 30 samples at ss ended at a rail, with a
three-sigma offset of 44.5 mV (sense bench, ss, 30 samples, schematic).
The same bench gave 46.2 mV at tt and 47.3 mV at ff, every sample again
ending at a rail. The sample sigma is 14 to 15 mV, against about 12 mV
before. The shared isolation closes about 280 ps after SAE in the macro,
so the latch starts to decide while the bit lines still load it, which
is the likely cause, but no run has separated it yet.

18. Pulse guard lost to the shared write enable
===============================================

The code-0 delay stage was first set to 0.17 um, which gave a pulse of
329.6 ps against a shortest pulse of 284.4 ps at sf, -40 C, 1.08 V, a guard
of 45 ps (write_mpv bench, extracted array, column cells of the first
delivery). With the shared column decode of note 13 the write took longer
and the pulse a little shorter, and the same stage gave 322.1 ps against
293.1 ps, a guard of 29 ps. The stage was lengthened to 0.19 um, which
gives 336.2 ps against 293.5 ps (write_mpv bench, sf, extracted array,
final cells).

19. No read waveform in the sign-off run
========================================

The read bench saved its nodes but wrote no data file, so the run folder
of the read at ss, 125 C in the sign-off run of commit bf887cd holds only
the deck, the cells and the log, and no plot of the read could be drawn
from it. The bench now saves WL15 as well and writes CLK, WL15, SAE, BL15,
BLB15 and Q15 with wrdata into read_waves.dat in its own run folder, right
after the transient. The measures are unchanged, and a `signoff sim` run of
the read bench at ss, 1.08 V, 125 C printed t_access_ns = 2.68229 and
dv_bl_mv = 494.938, as the sign-off run did (array extracted). That run
names its folder ss_temp_125.0, where the sign-off run names it
ss_temp_125, so doc/plots.py accepts both.
=======
20. Unknown CE hidden in the logic simulation
=============================================

The cycle flip-flop of the sequencer is loaded under `if (CE)`, which an
unknown CE takes as false, so in Icarus a CE left unknown at a clock edge
would start no cycle and leave no trace. It was found by reading the
sequencer while the model was written. The model now marks the word that
such a cycle may have written, and Q when it may have read, as unknown
itself. The sequencer is unchanged, because the hazard lies in the RTL
simulation only.
=======
21. Sequencer core too small for the platform's power grid
==========================================================

The first floorplan of the sequencer had a 45 um core, about 18% utilised.
The platform's grid stopped the flow with PDN-0185, because its TopMetal1
straps (offset 13.6 um, 40 um of strap width) need more than the 44.64 um
that the core offered. A 58 um core failed the same way on TopMetal2, whose
straps run across the 52.92 um of 14 rows. The core was set to 61 um
nominal, which the rows and sites cut to 60.5 um by 56.7 um (15 rows), and
the flow then ran through (make -C $FLOW_HOME by hand into build/flow, on
the configuration of flow/).

22. Sequencer outputs later than the step 1 budget
==================================================

The first constraints asked for the outputs 0.8 ns after CLK (an output
delay of 9.2 ns), taken from the 1.1 ns budget of cycle steps 1 and 2 less
0.3 ns for the periphery's buffers. The routed sequencer missed it by
0.344 ns at the slow corner on all eight outputs, with 0.94 ns from CLK to
WDE, and the flow's repair could not close it (RSZ-0062, worst setup slack
-0.344 ns in the flow's final metrics, same run as note 21). About 0.27 ns
of the delay is the clock tree built for six registers, and the rest is
the register and the 60 fF load. The output delay is now based on the
4.0 ns access limit less the 2.45 ns of steps 2 to 5, which gives 8.5 ns
and a worst setup slack of 0.238 ns (flow bench, commit 4bbfac7). The
step 1 budget of 0.75 ns is still not met by the routed sequencer, as
GWARM, section 11, says.

23. A wrong read voided the read bench's run
============================================

The read bench printed its read checks as lines starting with "error:", so
a read that went wrong voided the whole run, and its bit-line differential
was lost with the access time. With the code-0 delay stages left out of the
pulse generator (the pulse-stage fault), the read at ss gave
dv_bl_mv = -3.1 mV at 125 C, but signoff reported no value for
bitline_differential rather than a miss (`signoff sim` of the read bench on
a patched copy). The checks now print "read check failed" and withhold
t_access_ns, and the bench lists tq1 and tq0, which find no Q edge after a
wrong read, in may_fail. A wrong read still fails access_time, now with no
value, and the differential is judged on its figure (-4.2 mV at -40 C and
-3.1 mV at 125 C in the fault run of the CI run of commit 44cff98).

24. Model bench measures named like the nodes they read
========================================================

The first run of the model bench at tt found no clock, START, SAE or DONE
edge in its ctrl and path decks, and the cell deck no end state, so every
dependent parameter came out as -1 and the bench stopped. The measures were
named clk, start, sae and done, the names under which ngspice keeps the
saved node voltages, and the cell deck's final `find` asked for the very
last time point of the run. The measures now carry a ``t_`` or ``m_`` prefix, each
is printed under its own event name once, and the cell deck reads its
current and state 50 ps before the end (`signoff sim` of the model bench at
tt, 2026-12-25). The bench reads every event it needs and stops on a
missing one, so no -1 reached a parameter.

25. Sense latch fired into the bit lines
========================================

ISOG was formed from SAE in gwarm_colctl, so at ss, 1.08 V, 125 C it
crossed half supply 0.25 ns after SAE, and for that time the latch's tail
pulled both bit lines through the open isolation. The pulse generator now
gives ISOE, an inverter from the NAND of RD and the pulse end, and the
column control forms ISOG from it. ISOE alone was not enough: the column
control's NOR and inverter took 230 ps from ISOE to ISOG, and ISOG still
came 23 ps after SAE at ss, 125 C (read deck run by hand in a scratch
folder). The NOR's pull-down on ISOE was widened to 2.5 um, its PMOS
narrowed to 1.5 um and the inverter's NMOS to 0.6 um, since the reopening
is not timed, the RD side of the NAND was widened to 1.2 um, and the PMOS
of SAE's first inverter was lengthened from 0.18 to 0.35 um to hold SAE
behind. A first fix with two more inverters in the SAE chain gave a lead
of 142 ps, but put the pulse generator at 0.290 uA and the column control
at 0.098 uA in standby against their shares of 0.30 and 0.10 uA, so it
was dropped. ISOG now leads SAE by 115 ps at ss, 125 C and by 63 ps at
ff, -40 C, the least of the nine cases run, and access at ss, 125 C grew
from 2.68 to 2.83 ns (read bench at every corner, 0.19 um code-0 delay).
SAE to Q is 30 to 40 ps longer with the early isolation than with the late
one, which no run has explained.

26. Model bench timed a power-up glitch on SAE
==============================================

Once the column control's NOR no longer loaded SAE, the sense-delay deck
of the model bench stopped at tt with two equal differentials (72.91 mV),
because the start-up glitch of SAE's buffer lifted it to 0.63 V at time
zero and the deck timed that glitch. The deck now looks for the SAE and Q
edges from 0.5 ns on (`signoff sim` of the model bench at tt).

27. The worst write pattern took the pulse guard
================================================

The write bench wrote 1 in every column, so every BLB fell together, while
BLB14 and BLB15 run side by side in the mirrored column pair and couple
5.7 fF in the extracted array. At sf, -40 C, 1.08 V without mismatch,
writing 0 into xcell_15_15 while the other columns write 1 gave 122.2 ps,
against 139.3 ps for the write of 1 that was signed off, and under the
4-sigma vector the shortest pulse for 50 ps rose from 293.5 to 318.6 ps,
so the 0.19 um code-0 delay kept only 17.6 ps of guard. The write bench
now takes the data pattern as two parameters, the MPV tool runs all four
patterns and keeps the least nominal margin, and the rule of the README's
section 5 asked for 0.23 um (pulse 363.1 ps, guard 47.2 ps; write and
write_mpv benches at sf).

28. Write crossing at ff, 1.32 V, -40 C with wcs wires
======================================================

With the worst pattern the ff_wcs crossing lost 44 ps of margin against
17 ps at sf. With the 0.23 um delay of the rule it gave 48.0 ps without
mismatch and 16.6 ps under the 4-sigma vector (write and write_mpv
benches of the crossing configuration). The code-0 delay was lengthened in
steps: 0.26 um gave 66.0 ps and 0.28 um 75.8 ps without mismatch, and
0.30 um 87.3 ps without mismatch and 36.4 ps under the vector, at a cost of
about 0.07 ns of access at ss. Each 0.07 um buys only about 20 ps under
the vector there, so the pulse alone is a poor fix. The likely cause is
the coupled-down floating BLB15 that the fast pass gate of the written
cell follows, which no run has separated. The 0.30 um delay was kept. With
the isolation enable of note 25 as well, the case gives 86.6 ps without
mismatch and 35.5 ps under the vector (write_mpv bench of the crossing
configuration), and it stands in the pending list. Shielding the
facing BLB14 and BLB15 lines in the array is the fix left to the drawn
periphery.

29. CI over its budget on two cores
===================================

The CI run of commit e301d67 took 106 minutes on two cores, of which the
pattern bench used 95 core-minutes and the sense search 47. The sense
search ran two full bisections of 12 transients each. It now places each
probe from the latch's differential shortly after SAE, which is close to
linear in the input near the offset, falls back to bisection where that
differential is saturated, and runs the final bracket's two ends again in
place of the second search. On the same ten samples at tt and at ss the
offsets moved by 0.27 mV at most, within the 0.5 mV bracket, and a sample
took 9.7 transients against 24. The whole-macro decks changed their inputs
4 ns before each edge, an event of its own that cost about 18 timepoints a
cycle, and now change them at the falling edge of CLK, which saved 7% to
10% of a run. The different-word bench was folded into the pattern bench
(note 30). A CI run of these changes on six cores still used 181
core-minutes of processor time, so two more cuts followed. The read bench
dropped its first write and read of 0, which reset and the array's
initial state already give, and runs four cycles in place of six (the
access time at ss, 125 C stayed 2.943 ns and the differential moved from
820.88 to 820.92 mV). It runs nine times in CI, in the read rows, the
model bench and two faults. The write bench starts its write 0.6 ns
earlier and ends 0.6 ns earlier, so its run past the word-line fall keeps
its length (the nominal margin at sf moved from 199.70 to 199.89 ps).
KLU took more Newton iterations than the default solver on the pattern
deck here (8,967 against 5,430 on eight cycles at tt) and was slower.
Sources written as smooth functions of time, which set no breakpoints,
cut the timepoints of four pattern cycles from 622 to 227 but raised the
Newton iterations from 2,835 to 6,302 (ngspice on a copy of the deck), so
neither was taken. The two-core CI run of commit 54d53bf then took 84.7
minutes, against 91.3 minutes for commit f25770d before the read and write
benches were shortened.

30. Address aliasing in the pattern bench
=========================================

Note 10 found that a checkerboard written to every word before any is
read cannot see two rows of equal parity opened together. The pattern
bench now writes the checkerboard to all 16 words, then reads each word
and writes its inverse in turn, then reads the 16 inverse words, which
keeps 64 cycles and 512 bits. On a patched copy where the decoder sends
addresses w and w + 8 to row w + 8 (the A3 inputs of two predecoder gates
tied low and of the other two tied high), the old order read 512 of 512
bits and the new order 384 (pattern bench at tt), so the different-word
bench and its row were removed. The fault of note 10, the A3 inputs tied
high, now reads only 256 of 512 bits in the new order, because two rows
open on every write pull both bit lines of a written column to 0 V and no
cell flips. The old order was not run on that copy, and note 10's figures
came from the 96-cycle deck of the time.

31. Dummy gate over the NWell tie
=================================

When the bitcell was widened to the 1.99 um pitch, its core moved 0.125 um
inwards and the tie column's dummy gate was moved with it, to keep its
distance to the neighbouring gate. The dummy gate then overlapped the
NWell tie's diffusion by 0.055 um. Magic extracted 32 varactors, the kit's
deck took the well as thick-gate oxide, and every PMOS of the array became
a high-voltage device (LVS 512 sg13_hv_pmos, and nine DRC rules failed in
signoff/gwarm_array.toml). The dummy gate keeps its old place in the tie
column, 0.07 um from the tie.

32. Write enable late with the extracted column cells
=====================================================

With gwarm_colio extracted, the read bench at ss, 1.08 V, 125 C failed its
write of the critical word. Both reads returned the word that reset left,
and bitline_differential was -453.8 mV. The extracted cell adds 1.6 fF to
WENB and 1.2 fF to WEN in every column, each coupled to the other and to
CKB, which switch the other way. WENB, pulled down through two 1 um NMOS
in series, fell about 0.15 ns later, and WEN rose about 0.3 ns later (an
ngspice rerun of the bench's deck with the column nodes saved). The write
driver's gate follows WEN, so BLB15 only fell after WL15 had risen and
the cell had started to read. The two NMOS of the write-enable NAND are
now 3 um wide. They are off and in series in standby, so they add little
leakage.

33. Sense search slowed by a near-metastable probe
==================================================

Once the sense bench took ISOE and SAE from the pulse generator, a search
at ss took 15 runs where the old bench took about 10. A placed probe had
landed within 0.3 mV of the offset, the latch had not resolved 400 ps
after SAE (SL less SLB about 4 mV at every look time), and Q fell to 0.
With no bracket end showing a negative differential, the search bisected
down from the far end of the range. A placed probe that leaves SL and SLB
within 1% of the supply 400 ps after SAE is now followed, once, by a probe
just under the bracket width on its other side. Four samples at ss took
7, 7, 10 and 10 runs, and the two samples rerun from the old search moved
by 0.03 and 0.08 mV, within the 0.5 mV bracket.

34. Operating point of the pulse generator at ss, -40 C
=======================================================

With the pulse generator in the sense bench, the DC operating point failed
at ss, -40 C, with every node not a number. The schematic of the previous
pulse generator does the same, and the read bench never meets it because
it starts from its initial conditions. The sense bench sets the pulse
generator's standby nodes with .nodeset.

35. Isolation lead at the switching thresholds
==============================================

Taken with ISOG at 80% of the supply against SAE at 20%, the isolation
lead was -3.2 ps at ss, 1.08 V, 125 C, -19.1 ps at ss, -40 C and 10.7 ps
at ff, 1.32 V, -40 C (read bench), where half supply had given 118.4, 80.8
and 66.1 ps. The slow part was ISOE, 131 ps from SAEB at ss. The ISOE
driver is now a 3.6 um PMOS of 0.18 um (1.2 um of 0.13 um before), whose
longer channel holds its standby current, the SAEC pull-up is 0.9 um of
0.20 um (1.2 um of 0.35 um), which unloads SAEB while SAE keeps its
timing, the column control's NOR pull-up on ISOE is 0.6 um (1.5 um), and
its ISOG driver is 9 um of 0.20 um (0.25 um). The leads became 55.4, 52.4
and 29.3 ps there, with the access time at ss, 125 C unchanged at 2.94 ns
(schematic periphery, 0.30 um code-0 delay).

36. Column I/O cell layout
==========================

Four faults were met while the column I/O cell's script was written, each
reported by Magic's DRC or the kit's deck and mended in the script. Vias
painted over contacts replaced them, since Magic keeps one contact type in
a place, so every via now sits beside its contact or offset from it.
Metal1 jogs that started at lane centres left gaps and notches. A Metal2
pad at the edge of the channel between BL and BLB lacked its via's
enclosure, and the pads are now 0.29 um tall. The NWell tie lay 0.30 um
from the precharge gates against Magic's 0.33 um, and moved up 0.03 um.


37. Guard lost to the extracted sense amplifier
===============================================

With the shields drawn and the column I/O cell extracted, the pulse rule
gave a 0.24 um code-0 delay (pulse 373.6 ps against a shortest pulse of
329.6 ps at sf, and 312.0 ps once the write-enable NAND of note 32 was
widened). Extracting the sense amplifier added 11.2 fF of wiring to each
bit line, the nominal margin at sf fell from 162.1 to 122.2 ps, and the
shortest pulse rose to 358.6 ps, a guard of 16.6 ps (write_mpv bench at
sf). A 0.28 um delay gave a pulse of 401.2 ps and a guard of 43.2 ps,
and 76.8 ps under the vector at the ff_wcs crossing (write_mpv bench of
the crossing configuration). The redrawn sense amplifier of note 38 ends
its bit lines at the isolation pair, which leaves 0.7 fF of its wiring on
each, and the shortest pulse fell back to 314.4 ps. The code-0 delay is
now 0.22 um, with a pulse of 360.5 ps, a guard of 46.1 ps and 66.6 ps
under the vector at ff_wcs.

38. Sense amplifier wiring slowed the read
==========================================

The latch-to-Q repair brought the read at ss, 1.08 V, 125 C from 2.94 to
2.80 ns with every block but the array on its schematic: the detector
pull-ups PK1 and PK2 went from 0.15 to 0.30 um, the set and reset stacks
from 0.45 to 0.60 um, the QIB pull-up PO3 to 0.80 um of 0.20 um, and the
output PMOS PQ2 to 1.20 um of 0.18 um (read bench, slices in the README's
section 2). The first drawing of the cell then gave 3.29 ns extracted.
SAE carried 5.2 fF of wiring in each amplifier (WL15 to SAE +113 ps),
SLN, SLBN, QI, QIB and RSTB 3 to 5 fF each on long Metal4 runs (latch to
Q +295 ps), and the cell used Metal5, which the macro leaves to the chip.
The cell was redrawn in steps, each run through the read bench at ss,
125 C: Metal5 removed and the bit lines ended at the isolation pair
(3.316 ns), SAE moved to Metal4 (3.284 ns), the set and reset PMOS moved
under the SAE-gated NMOS on its gate poly (3.246 ns), SAE on the outer
Metal4 track (3.212 ns), and PK1 and PK2 widened to 0.45 um (3.155 ns)
and 0.60 um (3.129 ns), which leaves 0.77 nA of the 18.5 nA leakage share
at ff. SAE fell to 3.56 fF, but QI, QIB and RSTB still run 10 to 14 um
apart on Metal4, and access_time_stretch stays missed by about 0.13 ns. A
more compact output latch is the next step.

39. Sense amplifier layout
==========================

Faults met while the sense amplifier's script was written and redrawn,
each reported by the kit's deck, LVS or the read bench and mended in the
script: a Metal2 riser that ended short of its via, SAE on the BL track
beside a shield (6.77 fF, slower than before), SAE on the middle Metal4
track between RY and SLN (1.8 and 1.5 fF more), a Metal3 pad that missed
the moved SAE track and split the net in LVS, a cell height taken from the
wrong row offset, and a widened PK diffusion that ran into the edge well
tie, now grown upwards with an offset contact.

40. Pattern run stopped at a CLK edge
=====================================

With the column I/O cell extracted, the pattern bench at ss stopped at
245.2 ns with 'timestep too small' at the internal node of the CLK pin
driver (xbclk.net1), with the default solver and with KLU alike. The
deck's largest step was 1 ns. Copies of the deck run to 250 ns (ngspice in
a scratch folder) passed the edge with a largest step of 0.5 ns in the
same time, and with reltol=1e-4 in 2.2 times the time, while maxord=2
stopped at the same point. The pattern bench now takes a largest step of
0.5 ns, and all five corners read 512 of 512 bits with both column cells
extracted.

41. Model bench lost the sense latch in the extracted netlist
=============================================================

Once the sense amplifier was extracted, the model bench at ss stopped with
"gwarm_sense has no latch device xnl1": it took the latch pairs' sizes for
its offset bound by their schematic names, and the extraction renumbers
devices. It now finds each latch device by its kind, gate and channel nets,
adds the widths of fingers, and fails where a device is missing or its
fingers differ in length (tests/model_bench.test). The bench then gave
2.56% at ss on the first drawing of the sense amplifier (`signoff sim`).

42. Write driver late against the word line in the macro as wired
=================================================================

With the write bench driving the macro through its own wiring and the
synthesised sequencer, the critical cell at sf, 1.08 V, -40 C kept only
3.1 ps of margin without mismatch, and it was not written under the
4-sigma vector. BL15 fell through half supply 117 ps after WL15 had
risen. The sequencer formed WDE in an AND gate after its cycle register,
and that gate carried the footers of the 16 column I/O cells, so WDE rose
118 ps after START with a slow edge. The write-enable NAND of the column
control then took 180 ps more. The write bench had driven START, PCH_N and
WDE from separate buffers on one source, where WDE rose with START, so it
read 146.4 ps.

Three changes were tried, each with a `signoff sim` run of the write
bench at sf. Moving the column I/O footers from WDE to WEN gave -2.2 ps,
because WEN then rose later, and was not kept. WDE from a flip-flop of its
own (sg13g2_dfrbp_2), set at the clock edge like PCH_N and ahead of the
buffered START, gave 148.7 ps with BL15 73 ps ahead of WL15. The
write-enable NAND's NMOS widened from 3 to 6 um then gave 166.0 ps, with
BL15 163 ps ahead at half supply. Both are kept. The wider NAND's stack
took the column control from 97.0 to 105.6 nA in standby at ff, 1.32 V,
125 C, over its 0.10 uA share, so the ISOG driver's PMOS was lengthened
from 0.20 to 0.25 um (97.4 nA). That cost isolation lead: 41.0 to 25.9 ps
at ff, -40 C, and 52.8 and 49.2 ps remain at ss at the two temperature
ends (read bench, `signoff sim` runs). The write bench, and with
it the MPV tool and the Monte Carlo, now drive the macro through
gwarm_wiring.spice, and row write_bitline_lead holds the bit line low
before the word line opens at every corner.

43. Model path deck started no write at ss
==========================================

Once the model's path deck ran the sequencer netlist, its first CLK edge
at 1.5 ns, with reset released 0.5 ns before it, started no write at ss,
1.08 V, -40 C. The word line first rose in cycle 1, the cell kept its
initial 0, the read of 1 found no Q edge, and the model bench stopped in
the eight-core CI run of commit c80c893. With START from a buffer the
deck had not depended on the macro settling from rest. The first edge now
comes 3 ns in, with reset released 1 ns before it, as in the read bench,
and the model bench gave 3.38% at ss (`signoff sim` run). The write bench
has the same hazard: its write edge at 0.8 ns moved the bit-line lead at
ss by 31 ps, so it comes at 1 ns, which agreed with 1.5 ns and 3 ns within
2 ps of lead and 0.4 ps of margin at ss.
