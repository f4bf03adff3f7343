..  ----------------------------------------------------------------------------
..  datasheet.rst  GWARM 16 x 16 SRAM macro datasheet
..  ----------------------------------------------------------------------------

=====================================
GWARM 16 x 16 SRAM macro datasheet
=====================================

GWARM is a 256-bit six-transistor SRAM hard macro (16 words of 16 bits) on
IHP SG13G2. It uses sg13_lv devices only, runs from one supply of 1.08 to
1.32 V over -40 to 125 C, and completes one read or one write in every cycle
of a 100 MHz clock.

Unless a table says otherwise, every figure in this datasheet is from the
sign-off run of commit c64d889 in CI on two cores on 2026-12-26
(`signoff run` of signoff/gwarm.toml, signoff/gwarm_array.toml,
signoff/gwarm_colio.toml and signoff/gwarm_sense.toml, all SIGNOFF PASS).
The plots are drawn from the eight-core CI run of commit c80c893, which
gave the same figures but stopped at the model bench (README, section 2).
In that run the bitcell array, the column I/O cells and the sense
amplifiers are simulated as extracted from their drawn layouts
(capacitance only) in every bench of the macro, and every other block
from its schematic. The sequencer is simulated as the kit's standard
cells at transistor level. The read SNM is from the bitcell's schematic.
Only the figures of section 8 marked as such are from the real-number
model. All margins and the sense differential are at trim code 0.

1. Function and architecture
============================

A word is a row, so every access drives all 16 columns and there is no
column multiplexer. The rising edge of CLK starts a cycle when CE is high.
The sequencer (gwarm_ctrl) registers A and WE, releases the precharge and,
on a write, enables the write drivers. The pulse generator (gwarm_pulsegen)
raises WLEN once the predecoded address and the far precharge gate have
settled, and an inverter chain ends the word-line pulse. On a read, SAE
rises with the fall of WLEN, the cross-coupled sense latches resolve, and
the output latches drive Q. The end of the chain (DONE) hands the cycle
back to the sequencer, which turns the precharge on again.

On a write the driver holds the falling bit line low and leaves the other
floating at its precharge level, while the sense amplifier is isolated from
both. Q changes only on reads and holds the last word read through write
cycles and standby. The word-line pulse width at trim code 0 is set by
most-probable-vector (MPV) margining of the dynamic write margin at the
slow-NMOS fast-PMOS corner, -40 C and 1.08 V.

The blocks and the signals between them are shown below.

::

      CLK  RST_N  CE  WE  A[3:0]
       |     |    |   |     |
    +--v-----v----v---v-----v--+
    |  gwarm_ctrl (std cells)  |<---------------------- DONE ----+
    +--+------+------+------+--+                                 |
     START    RD   PCH_N   WDE   AQ[3:0]                         |
       |      |                                                  |
    +--v------v-------------------------------------------+      |
    |  gwarm_pulsegen                                     |------+
    +--+----------------+---------------------------------+<-- TRIM[1:0]
      WLEN             SAE  ISOE
    +--v----------------|------+
    |  gwarm_rowdec     |      |<-- AQ[3:0]
    +--+----------------|------+
       | WL[15:0]       |
    +--v----------------|-----------------------------+
    |  gwarm_array, 16 x 16 gwarm_bitcell             |
    +--+----------------|-----------------------------+
       | BL[15:0] BLB[15:0]
    +--v----------------|-----------------------------+
    |  gwarm_colctl     |                             |<-- PCH_N WDE ISOE CLK
    +--+----------------|-----------------------------+
      PCL WEN WENB ISOG CKB
    +--v----------------|-----------------------------+
    |  16 x gwarm_colio |                             |<-- WDE CLK D[15:0]
    |  16 x gwarm_sense v                             |<-- SAE RST_N
    +--+----------------------------------------------+
       v Q[15:0]

The blocks are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Block
     - Contents
   * - gwarm_bitcell
     - Six-transistor cell under the kit's logic rules. Pass gate
       0.15/0.13 um, pull-down 0.50/0.13 um (cell ratio 3.3), pull-up
       0.15/0.20 um. Drawn 1.74 um by 2.745 um.
   * - gwarm_array
     - 16 rows of 16 bitcells, drawn in Magic. Odd rows and columns are
       mirrored, and an edge column on each side holds the ties and the
       word-line contacts.
   * - gwarm_rowdec
     - Two 2-to-4 predecoders, a NAND row gate of the two predecode lines
       and WLEN, and a word-line driver for each row.
   * - gwarm_pulsegen
     - Address set-up delay, word-line pulse delay with two trim steps,
       SAE on reads only, ISOE ahead of SAE for the isolation, and DONE.
   * - gwarm_colctl
     - Column control, drawn once for the 16 columns. It buffers the
       precharge, forms the write enable and the isolation control ISOG
       from ISOE and WDE, and drives the clock of the data-in latches.
   * - gwarm_colio
     - Precharge and equaliser, a long-channel data-in latch transparent
       while CLK is low, and the NMOS write driver on a footer.
   * - gwarm_sense
     - PMOS isolation, cross-coupled latch with an NMOS tail on SAE, a
       set-reset output latch cleared by RST_N, and the output driver.
   * - gwarm_ctrl
     - Sequencer with seven flip-flops (cycle, write-driver enable, WE
       and A), synthesised to the kit's standard cells with no port
       buffers. PCH_N and WDE each leave a flip-flop directly.

GWARM has no feedback amplifier and no self-biased block, so no stability
or start-up figure applies.

2. Pins
=======

The macro pins are listed in the following table. A, WE and CE are
registered, and D is latched, at the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. A cycle starts at the rising edge when CE is high. CLK must
       stay high until the write has ended, because the data-in latches
       are transparent while CLK is low.
   * - RST_N
     - input
     - Asynchronous reset, active low. Clears the sequencer and sets Q
       to 0.
   * - CE
     - input
     - Cycle enable.
   * - WE
     - input
     - Write (1) or read (0).
   * - A[3:0]
     - input
     - Word address.
   * - D[15:0]
     - input
     - Write data.
   * - TRIM[1:0]
     - input
     - Word-line pulse trim (section 6). Code 0 is the signed-off setting.
   * - Q[15:0]
     - output
     - Read data. Q changes only on reads.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

Standby is CLK and CE held low.

3. Cycle timing
===============

A read cycle at ss, 1.08 V and 125 C is drawn below, one character to
0.1 ns. The edges are placed at half supply as the read bench gives them
for the read of 0 of word 15, from a copy of the read bench's deck with
START, PCH_N, WLEN, ISOE, DONE and the sense latch of column 15 saved as
well, run by `signoff sim` on 2026-12-26 on the cells of the sign-off run
(array and column cells extracted, other blocks schematic). Q changes at
the X. A write cycle has the same word-line pulse, with WDE high from the
clock edge instead of SAE, and ISOG high from WDE.

::

    time (ns)     0         1         2         3         4         5         6
                  |         |         |         |         |         |         |
    CLK         __/-------------------------------------------------\__________
    WL15        _________________/----\________________________________________
    ISOG, read  _____________________/----------------------------------\______
    SAE, read   _______________________/----------------------\________________
    Q, read 0   =================================X=============================

ISOE rises 1.71 ns after CLK, ISOG 1.88 ns and SAE 2.10 ns, so the
isolation closes 0.21 ns before SAE crosses half supply and 0.15 ns
before the far word line has fallen (2.03 ns). The latch therefore holds
the differential of that moment, somewhat less than the one that the
bitline_differential row takes at SAE on the array side. The steps of a
cycle and their budgets are given in the following table. Each budget is
the design target at the slow corner, 1.08 V and 125 C. The measured
column gives the time after CLK at which each step ended in that run.

.. list-table::
   :header-rows: 1
   :widths: 6 50 12 16

   * - Step
     - Event
     - Budget
     - Measured end
   * - 1
     - CLK rises. The data-in latches close, the sequencer registers A
       and WE, raises START, releases precharge and, on a write, raises
       WDE.
     - 0.75 ns
     - 0.65 ns (START)
   * - 2
     - The write driver pulls one bit line low. WLEN rises once the
       predecoded address and the far precharge gate have settled.
     - 0.35 ns
     - 1.31 ns (WLEN)
   * - 3
     - WL15 rises.
     - 0.40 ns
     - 1.53 ns
   * - 4
     - The bit lines develop a differential, or the cell writes. WLEN
       falls after the pulse delay, and ISOG closes the isolation.
     - 0.80 to 1.20 ns
     - 2.10 ns (SAE)
   * - 5
     - On a read, SAE rises with the fall of WLEN, the latch resolves and
       the output latch drives Q.
     - 0.50 ns
     - 3.06 ns (Q)
   * - 6
     - DONE clears START, and precharge restores the bit lines before the
       next edge.
     - 3 ns available
     - 2.25 ns (DONE)

Steps 1 and 2 together take 1.31 ns against their 1.10 ns. Step 4 takes
0.57 ns against its budget of 0.80 to 1.20 ns, because the word-line pulse
was cut to what the write needs (section 6). Step 5 takes 0.96 ns against
its budget of 0.50 ns: the latch resolves 0.33 ns after SAE (its low side
at 10% of the supply) and Q follows 0.63 ns later, so Q follows CLK by
3.06 ns for the read of 0 and 3.11 ns for the read of 1, against the 3.2 ns
that the budgets add up to and the 3.0 ns of the stretch row.

4. Operating conditions
=======================

The macro is specified under the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - Parameter
     - Value
     - Note
   * - Supply VDD
     - 1.08 to 1.32 V
     - 1.20 V typical
   * - Temperature
     - -40 to 125 C
     - 27 C typical
   * - Clock
     - 100 MHz
     - The whole-macro benches run CLK at a 50% duty cycle
   * - Trim code
     - 0
     - Every margin of section 5 is at code 0
   * - Input drive
     - a kit buffer on a supply of its own
     - As in the benches, from sources with 50 ps edges
   * - Q load
     - one sg13g2_inv_1 input and 10 fF
     - As in the read bench

The process corners of the sign-off are given in the following table. A
row of section 5 may move the supply or the temperature of its corner, and
says so.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 16

   * - Corner
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff
     - 1.32 V
     - -40 C
     - bcs
   * - sf
     - 1.08 V
     - -40 C
     - typical
   * - fs
     - 1.08 V
     - 125 C
     - typical

5. Electrical characteristics
=============================

The main figures are given in the following table, with the specification's
limit and the corner of each. Every row of the table is met in that run
except the stretch row on access time, which gates nothing. The rows on
the real-number model and on the sequencer's logic bench and flow belong
to section 8. The Netlist column uses these keys: X is the array, the
column I/O cells and the sense amplifiers extracted from their drawn
layouts (capacitance only) with the other blocks from their schematics, B
is the bitcell's schematic, and L is a drawn cell alone.

.. list-table::
   :header-rows: 1
   :widths: 30 22 14 14 8

   * - Parameter
     - Corner
     - Value
     - Limit
     - Netlist
   * - Bits read back, checkerboard and inverse
     - tt, ss, ff, sf, fs
     - 512 of 512 at each
     - 512
     - X
   * - Access time, CLK to Q
     - ss, 1.08 V, 125 C
     - 3.11 ns
     - 4.0 ns or less (stretch 3.0 ns, missed)
     - X
   * - Access time, CLK to Q
     - ss, 1.08 V, -40 C
     - 3.04 ns
     - 4.0 ns or less (stretch 3.0 ns, missed)
     - X
   * - Bit-line differential at SAE
     - ss, 1.08 V, 125 C
     - 375.0 mV
     - 80 mV or more
     - X
   * - Bit-line differential at SAE
     - ss, 1.08 V, -40 C
     - 398.2 mV
     - 80 mV or more
     - X
   * - Isolation lead, ISOG at 80% before SAE at 20%
     - ss, 1.08 V, 125 C and -40 C
     - 49.2 ps and 52.8 ps
     - above 0 (own row)
     - X
   * - Isolation lead, ISOG at 80% before SAE at 20%
     - ff, 1.32 V, -40 C
     - 25.9 ps
     - above 0 (own row)
     - X
   * - Write margin, 4-sigma MPV vector
     - sf, 1.08 V, -40 C
     - 117.3 ps
     - 50 ps or more
     - X
   * - Write margin, 4.5-sigma MPV vector
     - sf, 1.08 V, -40 C
     - 108.6 ps
     - above 0 (stretch)
     - X
   * - Write margin, Monte Carlo mean, 50 samples
     - sf, 1.08 V, -40 C
     - 169.2 ps
     - printed
     - X
   * - Write margin, Monte Carlo sigma, 50 samples
     - sf, 1.08 V, -40 C
     - 16.5 ps
     - printed
     - X
   * - Monte Carlo samples not written, of 50
     - sf, 1.08 V, -40 C
     - 0
     - printed (own row)
     - X
   * - Bit line low ahead of the word line, least corner
     - ff, 1.32 V, -40 C
     - 29.2 ps
     - above 0 (own row)
     - X
   * - Read SNM, mean less 3 sigma of 200 samples, worst corner
     - ff, 1.08 V, 125 C
     - 123.2 mV
     - 100 mV or more
     - B
   * - Sense offset, 3 sigma of 30 samples, worst corner
     - ff
     - 43.4 mV
     - within 80 mV
     - X
   * - Standby current
     - ff, 1.32 V, 125 C
     - 3.74 uA
     - 4.0 uA or less
     - X
   * - Active power, alternating reads and writes at 100 MHz
     - tt
     - 0.260 mW
     - 0.5 mW or less
     - X
   * - Array area, drawn outline
     - drawn layout
     - 1,636 um2
     - printed
     - L

The write margin is the time from the rising cell node reaching 70% of VDD
to the word line falling to 50% of VDD, on the cell farthest from the row
decoder and the column circuits (xcell_15_15). The write bench drives the
macro through its own wiring: every pin comes through a kit buffer, the
synthesised sequencer raises START, PCH_N and WDE from CLK, and each Q
carries an inverter and 10 fF. The MPV vector moves only the six
thresholds of that cell. The Monte Carlo draws every device of the write
bench from the kit's mismatch models (threshold, mobility, width and
length), so its spread includes the sequencer, the pulse generator, the
row driver and the write driver, and all 50 samples were written. The
write is taken on the worst data pattern, which the MPV tool chooses from
the nominal margins of the four patterns (1 written into the critical cell
and 0 into the other columns in that run). A grounded shield on every
column edge keeps the pattern of the other columns from moving the margin
by more than a few picoseconds. Without mismatch the margin is 167.7 ps
(nominal run of the MPV tool in the sign-off run). The write driver pulls
the bit line below 20% of the supply before the far word line reaches 30%
at every corner, by 29.2 ps at ff and by 76.8 ps at sf. The Monte Carlo
margins and the MPV margins are compared below.

.. figure:: write_margin.png
   :width: 600px

   Dynamic write margin at sf, 1.08 V, -40 C. The histogram holds the 50
   Monte Carlo margins, and the lines mark the MPV margins at k = 4 and
   4.5, the nominal margin and the 50 ps limit. Sign-off run of commit
   c80c893, array and column cells extracted (capacitance only), other
   blocks schematic. Made by doc/plots.py.

The access time is the later of the read of 1 and the read of 0 of word 15,
each after a write of the other value. At ss, 1.08 V and 125 C the read of
1 took 3.11 ns and the read of 0 took 3.06 ns. The bit-line differential
is taken between BL15 and BLB15 on the array side of the isolation, in the
sense of the stored value, when SAE crosses half supply, and the lesser of
the two reads is given. The waveforms are shown below.

.. figure:: read_ss.png
   :width: 600px

   Read of 1 and read of 0 of word 15 at ss, 1.08 V, 125 C, trim code 0,
   from CLK. Read bench in the sign-off run of commit c80c893. Array
   and column cells extracted (capacitance only), other blocks schematic.
   Made by doc/plots.py.

The read SNM is the side of the largest square in the smaller lobe of the
butterfly curves, taken on axes rotated by 45 degrees, with the word line
and both bit lines at VDD. It was taken for 200 fixed-seed mismatch samples
at every process corner, 1.08 V and 125 C, as the following table gives.
The mean is the midpoint of the mean less and plus three sigma that the
run printed.

.. list-table::
   :header-rows: 1
   :widths: 12 18 24

   * - Corner
     - Mean (mV)
     - Mean less 3 sigma (mV)
   * - tt
     - 183.7
     - 151.6
   * - ss
     - 215.6
     - 182.9
   * - ff
     - 154.6
     - 123.2
   * - sf
     - 209.9
     - 177.3
   * - fs
     - 160.0
     - 128.8

.. figure:: snm_butterfly.png
   :width: 600px

   Read SNM. Left, butterfly curves of eight samples and of the sample
   with the least margin at ff, 1.08 V, 125 C, the worst corner. Right,
   the 200 samples of each corner with their mean and mean less three
   sigma. Sign-off run of commit c80c893, bitcell schematic. Made by
   doc/plots.py.

The sense amplifier's input offset was searched on 30 fixed-seed mismatch
samples at each of three corners, with the sense amplifier and its column
I/O cell extracted, ISOE and SAE from the pulse generator's own chain at
the corner through the column control (both from their schematics), and
the bit lines precharged and then left floating on the array's extracted
wiring (11.9 fF on BL, 12.0 fF on BLB and 2.0 fF between them). The
following table gives the mean less and plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 12 30

   * - Corner
     - Offset, mean less and plus 3 sigma (mV)
   * - tt
     - -43.1 to 40.3
   * - ss
     - -42.5 to 40.3
   * - ff
     - -43.4 to 40.3

The standby current of each block at ff, 1.32 V and 125 C is given in the
following table. It is from the leakage_blocks bench (`make
leakage-blocks`, a `signoff sim` run of 2026-12-26 on the cells of the
sign-off run), with the array and the column cells extracted and the
other blocks from their schematics, each block on a supply of its own. The array's figure includes
the pass-gate leakage that the precharge supplies in the macro. The blocks
sum to 3.66 uA, against 3.74 uA for the whole macro in the sign-off
run, because they are held in slightly different states when apart.

.. list-table::
   :header-rows: 1
   :widths: 30 16

   * - Block
     - Current (uA)
   * - gwarm_array
     - 1.85
   * - gwarm_rowdec
     - 0.24
   * - gwarm_pulsegen
     - 0.27
   * - gwarm_colctl
     - 0.097
   * - 16 x gwarm_colio
     - 0.16
   * - 16 x gwarm_sense
     - 0.30
   * - gwarm_ctrl (kit cells)
     - 0.74
   * - Sum
     - 3.66

Each drawn cell alone is held to its share of the 4.0 uA at 125 C in its
own configuration, on its extracted netlist, as the following table gives
from the sign-off runs of signoff/gwarm_array.toml, signoff/gwarm_colio.toml
and signoff/gwarm_sense.toml.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 16

   * - Cell
     - ff, 1.32 V
     - tt, 1.20 V
     - ss, 1.08 V
     - Share
   * - gwarm_array
     - 1.853 uA
     - 0.311 uA
     - 0.034 uA
     - 1.95 uA
   * - gwarm_colio, one cell
     - 6.10 nA
     - 1.74 nA
     - 0.42 nA
     - 12.5 nA
   * - gwarm_sense, one cell
     - 17.73 nA
     - 4.26 nA
     - 1.16 nA
     - 18.5 nA

The three drawn cells have no DRC error in the kit's KLayout deck and
match their netlists in LVS in the same runs. The array's outline of
36.64 um by 44.64 um holds the array only, on a column pitch of 1.99 um
with a grounded Metal2 shield on every column edge. The column I/O cell is
1.99 um by 23.30 um and the sense amplifier 1.99 um by 29.80 um, both one
column wide on the array's bit-line and shield tracks. The row decoder,
the pulse generator, the column control and the sequencer are not drawn,
so no macro area is given. The layouts are shown below.

.. figure:: gwarm_array.png

   Drawn bitcell array, from the GDS that layout/gwarm_array.tcl writes.
   Made by layout/plot_array.py (`make layout-plot`).

.. figure:: gwarm_columns.png

   Four columns of column cells, every other one mirrored, with the sense
   amplifier at the left and the column I/O cell to its right, where the
   array would abut. From the GDS that layout/gwarm_colio.tcl and
   layout/gwarm_sense.tcl write. Made by layout/plot_columns.py (`make
   layout-plot`).

Each block's shortest bench was also run once without mismatch at the
crossings of the ranges (slow and cold, fast and hot at low supply, and the
passives against the transistors), and every nominal figure met its row's
limit there (GWARM corner crossings, section 2). Under the 4-sigma MPV
vector the write at ff, 1.32 V, -40 C with wcs wires keeps 78.9 ps on its
worst data pattern, above the 50 ps that the specification asks at sf.

The cells are extracted with capacitance only. The word lines are
unstrapped poly, so each is one node in simulation, and the resistance of
the word line to the far cell is not simulated in any figure above.

6. Trim codes
=============

The word-line pulse is trimmed by TRIM[1:0]. TRIM0 adds one delay stage
and TRIM1 two, so each code adds one stage of 0.4 um length to the code-0
pulse. Code 0 is the signed-off setting. At sf, 1.08 V and -40 C the MPV
tool gives 292.7 ps as the shortest pulse that keeps 50 ps of margin under
the 4-sigma vector on the worst data pattern, and the code-0 pulse of
360.0 ps leaves a guard of 67.3 ps, more than the 40 ps that the rule of
the README's section 5 asks. The pulse and the nominal write margin of
each code are given in the following table. They are from the write bench
at sf, 1.08 V, -40 C without mismatch, on the worst data pattern (1
written into the critical cell and 0 into the other columns), with every
pin driven through a kit buffer and the macro's synthesised sequencer
raising START, PCH_N and WDE. Code 0 is from the MPV tool's nominal run in
the sign-off run, and codes 1 to 3 are from `signoff sim` runs of copies
of the write bench with the TRIM pins' drivers tied high and the run
lengthened by 1.3 ns (2026-12-26), array and column cells extracted,
other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 18 22

   * - Code
     - TRIM1
     - TRIM0
     - Word-line pulse (ps)
     - Nominal write margin (ps)
   * - 0
     - 0
     - 0
     - 360.0
     - 167.7
   * - 1
     - 0
     - 1
     - 574.1
     - 382.2
   * - 2
     - 1
     - 0
     - 797.0
     - 605.1
   * - 3
     - 1
     - 1
     - 1010.4
     - 818.5

Codes 1 to 3 were not run through the read or pattern benches, so their
access time is not given.

7. Views
========

The views delivered with the macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 34 40

   * - View
     - Files
     - Contents
   * - SPICE macro
     - macro/gwarm.spice, macro/gwarm_wiring.spice, macro/gwarm_array.spice
     - The hand-written top level (subcircuit gwarm with the pins of
       section 2), its wiring, and the array netlist and initial state
       typed out by macro/gen_array.tcl.
   * - xschem cells
     - cells/\*.sch, cells/\*.sym
     - The transistor-level leaf cells, netlisted by the build into
       build/xschem/.
   * - Magic layout scripts
     - layout/gwarm_array.tcl, layout/gwarm_colio.tcl,
       layout/gwarm_sense.tcl, layout/tracks.tcl, layout/column.tcl
     - Draw the bitcell array, the column I/O cell and the sense amplifier
       under the kit's logic rules on the shared column tracks, and write
       their GDS into build/layout/ (`make layout`).
   * - SystemVerilog sequencer
     - rtl/gwarm_ctrl.sv
     - The sequencer, synthesised by Yosys (rtl/synth.tcl) to the kit's
       standard cells and written as SPICE into build/rtl/.
   * - Real-number model
     - rtl/gwarm.sv, rtl/gwarm_tt.params
     - The macro in SystemVerilog with real-valued bit lines, around the
       sequencer's RTL, and its typical parameters (section 8).
   * - Sequencer layout flow
     - flow/
     - The stock OpenROAD flow's configuration for gwarm_ctrl and the
       script that runs it (section 8).

8. Model and flow
=================

The real-number model (rtl/gwarm.sv) runs in Icarus Verilog. It holds the
sequencer's RTL unchanged and models each analog block by the equations
below, with times in ns, currents in uA, capacitances in fF and
differentials in mV.

::

    START      = CLK + t_clk_start
    WLEN       = START + t_setup,           high for t_pulse(TRIM)
    WL         = WLEN + t_wl_rise,          falls t_wl_fall after WLEN
    SAE        = WLEN fall + t_sae          (reads)
    DONE       = WLEN fall + t_done,        START falls t_done_start later
    dV/dt      = i_cell / c_bl              on the bit line of the stored 0
    Q          = SAE + t_q + tau_sense ln(dv_ref / dv),  unknown if dv < offset
    write      fails if t_pulse + t_wl_fall - t_wl_rise < t_write

Its parameters are made at each corner by the model bench from block
decks (the sequencer with its loads, the read and write path with the
array extracted, one sense column and one bitcell), and the bench compares
the model's access time with the whole macro's transistor read of word 15.
The offset bound is three sigma of the sense latch's threshold mismatch
from the kit's constants, 47.3 mV at every corner, against 42.4 to 43.3 mV
from the sense bench's 30-sample runs. The following table
gives the parameters that the model bench made at the three corners in
the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12

   * - Parameter
     - tt, 1.20 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, -40 C
   * - t_clk_start (ns)
     - 0.402
     - 0.663
     - 0.264
   * - t_setup (ns)
     - 0.395
     - 0.610
     - 0.268
   * - t_wl_rise (ns)
     - 0.140
     - 0.220
     - 0.094
   * - t_pulse, codes 0 to 3 (ns)
     - 0.298, 0.501, 0.713, 0.915
     - 0.456, 0.712, 0.972, 1.226
     - 0.203, 0.339, 0.483, 0.619
   * - t_sae (ns)
     - 0.198
     - 0.260
     - 0.139
   * - t_q rise, fall (ns)
     - 0.607, 0.576
     - 0.948, 0.905
     - 0.394, 0.372
   * - tau_sense (ns)
     - 0.028
     - 0.042
     - 0.018
   * - i_cell (uA)
     - 63.5
     - 36.3
     - 103.7
   * - c_bl, effective (fF)
     - 54.4
     - 48.7
     - 55.4
   * - t_write (ns)
     - 0.154
     - 0.231
     - 0.104

The model's figures beside the transistors' are given in the following
table, from the same run. Row model_access_error holds the access time
within 10% at each of the three corners. Access time and dv in the model
columns are model figures, and those in the transistor columns are
figures of the transistors with the array and the column cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 10 14 14

   * - Corner
     - Model access (ns)
     - Transistor access (ns)
     - Error
     - Model dv (mV)
     - Transistor dv (mV)
   * - tt
     - 1.905
     - 1.938
     - 1.68%
     - 346
     - 429
   * - ss
     - 2.940
     - 3.043
     - 3.38%
     - 340
     - 398
   * - ff
     - 1.271
     - 1.273
     - 0.19%
     - 375
     - 484

The sequencer and the model pass a self-checking logic bench of 4,000
random operations against a reference memory (failures = 0) and a reset
test that finds no unknown output of the sequencer and no unknown bit of
Q (unknown_outputs = 0), both in Icarus on the typical parameters.

The sequencer alone goes through the kit's stock OpenROAD flow with the
slow and fast libraries, a 100 MHz clock, a 5% derate and no port
buffers. The routed sequencer has a worst slack of 0.099 ns at the slow
corner (hold, at the removal of RST_N) and 0.123 ns at the fast one
(hold), and no detailed-route violation. Note that it takes 0.90 ns from
CLK to PCH_N and START at the slow corner with its clock tree (the flow's
slow-corner report in the sign-off run), where the benches of section 5
simulate the Yosys netlist of rtl/synth.tcl without one. No run has put
the routed sequencer's delay into the access times of section 5, which
have 0.89 ns in hand against the 4.0 ns limit.

Two planted faults check that these views see a slip. A sequencer that
decodes RD from the WE pin instead of its register fails the logic bench
(4,169 failures in the sign-off run). A pulse generator whose code-0
delay stages are left out of the pulse gives a transistor read with
-0.87 mV of bit-line differential at ss, -40 C and -0.72 mV at 125 C, so
row bitline_differential fails (sign-off run). On earlier circuits, with
the 0.19 um code-0 delay and without the isolation enable, the same fault
shortened the model bench's t_pulse0 at ss from 0.437 ns to 0.179 ns, and
with that pulse the model gave a write margin of -56.2 ps in place of
201.8 ps and no read resolved (`signoff sim` of the model bench on a
patched copy, and the access testbench by hand on the ss parameters with
t_pulse0 changed). That was not run again. With the fault the far word
line never reaches half supply, so the model bench's path deck finds no
word-line edge and the bench stops with an error after logging the moved
pulses. A column control whose ISOE comes from SAE's last driver gives an
isolation lead of -78.4 ps at ff, so row isolation_lead_fast fails
(sign-off run).
