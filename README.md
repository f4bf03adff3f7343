<!-- ------------------------------------------------------------------------
     README.md  GWARM 16 x 16 SRAM macro on IHP SG13G2
     ------------------------------------------------------------------------ -->

# GWARM

GWARM is a 256-bit six-transistor SRAM hard macro (16 words of 16 bits) for a
microcontroller on IHP SG13G2. It uses sg13_lv devices only, runs from one
supply of 1.08 to 1.32 V over -40 to 125 C, and completes one read or one
write in every cycle of a 100 MHz clock. A word is a row, so every access
drives all 16 columns.

The word-line pulse is self-timed. The rising clock edge starts a cycle, an
inverter chain ends the word-line pulse and fires the sense amplifiers, and
the end of the chain hands the cycle back to the sequencer, which turns the
precharge on again. The pulse width is set by most-probable-vector (MPV)
margining of the dynamic write margin at the slow-NMOS fast-PMOS corner,
-40 C and 1.08 V. On a write the driver holds the falling bit line low and
leaves the other floating at its precharge level, with the sense amplifier
isolated from both.

## 1. Block diagram

```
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
   WLEN             SAE
 +--v----------------|------+
 |  gwarm_rowdec     |      |<-- AQ[3:0]
 +--+----------------|------+
    | WL[15:0]       |
 +--v----------------|-----------------------------+
 |  gwarm_array, 16 x 16 gwarm_bitcell             |
 +--+----------------|-----------------------------+
    | BL[15:0] BLB[15:0]
 +--v----------------|-----------------------------+
 |  gwarm_colctl     |                             |<-- PCH_N WDE SAE CLK
 +--+----------------|-----------------------------+
   PCL WEN WENB ISOG CKB
 +--v----------------|-----------------------------+
 |  16 x gwarm_colio |                             |<-- WDE CLK D[15:0]
 |  16 x gwarm_sense v                             |<-- SAE RST_N
 +--+----------------------------------------------+
    v Q[15:0]
```

The column control (gwarm_colctl) is drawn once for the 16 columns. It
buffers the precharge, forms the write enable and the isolation control,
and drives the clock of the data-in latches.

## 2. Pins

The macro pins are listed in the following table. A, WE and CE are
registered, and D is latched, at the rising edge of CLK.

| Pin       | Direction | Function |
|-----------|-----------|----------|
| CLK       | input     | Clock. A cycle starts at the rising edge when CE is high. CLK must stay high until the write has ended, because the data-in latches are transparent while CLK is low |
| RST_N     | input     | Asynchronous reset, active low. Clears the sequencer and sets Q to 0 |
| CE        | input     | Cycle enable |
| WE        | input     | Write (1) or read (0) |
| A[3:0]    | input     | Word address |
| D[15:0]   | input     | Write data |
| TRIM[1:0] | input     | Word-line pulse trim. Code 0 is the signed-off setting, and codes 1 to 3 lengthen the pulse in equal steps |
| Q[15:0]   | output    | Read data. Q changes only on reads |
| VDD, VSS  | supply    | 1.08 to 1.32 V |

Standby is CLK and CE held low.

## 3. Building and checking

The macro is checked with two commands, run from the repository root.

| Command        | What it does |
|----------------|--------------|
| `make typical` | Builds everything and runs the pattern and read benches at the typical corner, printing their figures |
| `make check`   | Builds everything, runs the tcltest suites, then `signoff run` on every configuration in signoff/, and prints the pending list |
| `make rules`   | Measures LU.b and the wide-metal spacings on build/layout/gwarm_array.gds with layout/rules.py, and fails on any violation |
| `make crossings` | Runs the shortest bench of each block once, without mismatch, at the crossings of the supply, temperature and passive corners, and writes build/crossings/summary.md |

The build netlists the xschem leaf cells (cells/*.sch) into build/xschem/,
synthesises the sequencer (rtl/gwarm_ctrl.sv) with Yosys to the kit's
standard cells and writes it as SPICE into build/rtl/, and checks that the
committed array netlist, its initial state and the macro wiring equal what
macro/gen_array.tcl types out. It also draws the bitcell array with Magic
(layout/gwarm_array.tcl, `make layout`) into build/layout/, and from then
on every bench simulates the array as extracted from that layout, with the
other blocks from their schematics. CI runs `bash .ci/run`, which installs what
is missing and runs `make check`. The schematics were typed out once from
the first SPICE subcircuits of the cells by a conversion script, matched to
them with netgen, and have been edited as schematics since, so the script
is not kept.

The project needs these tools, as installed on the design machines: the IHP
SG13G2 kit under PDK_ROOT, ngspice 45 with the kit's OSDI models, Yosys,
xschem, Tcl 8.6 with tcllib and tcltest, and `signoff`, the sign-off command
that holds every figure to the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which CI prints.

## 4. Results

The figures below come from one run of `bash .ci/run` on a clean clone of
commit c6ccec7 (2026-12-25, 34 minutes on 8 cores), whose sign-off of
signoff/gwarm.toml ended SIGNOFF OPEN. Every figure is from the schematic:
the leaf cells are simulated from their xschem netlists and the array from
its generated netlist with estimated wire loads, because no layout is drawn
yet. The rows that the specification sets on the extracted array
(write_margin_mpv, access_time, bitline_differential) therefore stand as
schematic figures, and signoff/pending says so. All margins and the sense
differential are at trim code 0.

| Row                   | Figure                          | Limit          | Result                  | Corner |
|-----------------------|---------------------------------|----------------|-------------------------|--------|
| function              | pattern.bits_correct            | 512 of 512     | 512 at every corner     | tt ss ff sf fs |
| function_typical      | pattern.bits_correct            | 512 of 512     | 512                     | tt |
| function_unique       | pattern_unique.unique_correct   | 256 of 256     | 256                     | tt |
| active_power          | power.p_active_mw               | at most 0.5 mW | 0.209 mW                | tt |
| write_margin_mpv      | write_mpv.wm_mpv4_ps            | at least 50 ps | 206.4 ps                | sf, -40 C, 1.08 V |
| write_margin_mpv45    | write_mpv.wm_mpv45_ps           | stretch, above 0 | 198.0 ps              | sf |
| write_margin_mc_mean  | write.wm_ps, 50 samples         | printed        | 262.8 ps                | sf |
| write_margin_mc_sigma | write.wm_ps, 50 samples         | printed        | 22.8 ps                 | sf |
| access_time           | read.t_access_ns                | at most 4.0 ns | 3.25 ns (125 C), 3.09 ns (-40 C) | ss, 1.08 V |
| access_time_stretch   | read.t_access_ns                | stretch, 3.0 ns | 3.25 ns, missed        | ss |
| bitline_differential  | read.dv_bl_mv                   | at least 80 mV | 312 mV (-40 C), 508 mV (125 C) | ss, 1.08 V |
| sense_offset          | sense.offset_mv, 3 sigma of 30  | within 80 mV   | 34.9 mV                 | tt ss ff |
| read_snm              | snm.rsnm_mv, mean - 3 sigma of 200 | at least 100 mV | 123.2 mV (worst, ff) | every corner, 1.08 V, 125 C |
| standby_leakage       | leakage.i_leak_ua               | at most 4.0 uA | 4.22 uA, missed         | ff, 1.32 V, 125 C |

The MPV tool gave a nominal write margin of 259 ps and a word-line pulse of
465 ps at sf, -40 C, 1.08 V, and reports that a pulse of 309 ps would still
give 50 ps under the 4-sigma vector. The Monte Carlo rows draw every device
of the write bench from the kit's mismatch models (threshold, mobility,
width and length), while the MPV vector moves only the thresholds of the
critical cell. The rows model_access_error, logic_bench, logic_reset,
logic_slack_slow, logic_slack_fast and logic_route have no bench yet, and
array_area needs the drawn array. They stand in signoff/pending.

Since that run the column decode has been shared by the 16 columns in
gwarm_colctl and the output latch of the sense amplifier is set only from
a resolved sense latch (GWARM design failures, notes 11 to 15). The
figures below come from `signoff sim` runs by hand of the benches named,
on the schematic, and replace those of the table above until the next CI
run. The sense offset is
three sigma of 30 samples, and every sample ended with Q at a rail at every
step of its search. The pattern bench was run at ss only.

| Row                  | Figure                                   | Corner            |
|----------------------|------------------------------------------|-------------------|
| standby_leakage      | 3.555 uA, met                            | ff, 1.32 V, 125 C |
| access_time          | 3.30 ns (125 C), 3.07 ns (-40 C)         | ss, 1.08 V        |
| bitline_differential | 400 mV (125 C), 280 mV (-40 C)           | ss, 1.08 V        |
| write_margin_mpv     | 203.5 ps (4 sigma), 194.5 ps (4.5 sigma) | sf, -40 C, 1.08 V |
| write.wm_ps          | 256.7 ps, nominal                        | sf, -40 C, 1.08 V |
| sense_offset         | 44.5 mV (ss), 46.2 mV (tt), 47.3 mV (ff) | tt ss ff          |
| function             | 512 of 512                               | ss                |
| function_unique      | 256 of 256                               | tt                |
| active_power         | 0.199 mW                                 | tt                |

## 5. Standby leakage by block

The following table gives each block's standby current at ff, 1.32 V and
125 C, from the leakage_blocks bench (`make leakage-blocks`, schematic, run
by hand on 2026-12-25 with the cells of this branch, before the next CI
run). Each block has a supply of its own, and the array's figure includes
the pass-gate leakage that the precharge supplies in the macro.

| Block                  | Current (uA) |
|------------------------|--------------|
| gwarm_array            | 1.85         |
| gwarm_rowdec           | 0.33         |
| gwarm_pulsegen         | 0.25         |
| gwarm_colctl           | 0.08         |
| 16 x gwarm_colio       | 0.37         |
| 16 x gwarm_sense       | 0.28         |
| gwarm_ctrl (kit cells) | 0.66         |
| Sum                    | 3.83         |

The leakage bench gives 3.555 uA for the whole macro in the same
conditions (schematic, run by hand). The sum is 0.27 uA above it, because
the blocks are held in slightly different states when apart, and because
the block bench runs only 10 ns from rest, so the nodes inside stacks of
off devices (the write-driver footers, for example) have not yet risen to
the level that makes those stacks leak little. Before the column decode
was shared, the column cells gave 0.73 uA and the sense amplifiers
0.59 uA. The table holds Q and D at 0. With Q held at 1 the sense
amplifiers give 0.29 uA, and with D at 1 the column cells give 0.37 uA
(the same deck run by hand with those states set).

The split inside the macro is given in the following table. It comes from
the leakage bench's own deck, run by hand in ngspice with a supply of its
own on each block instance (ff, 1.32 V, 125 C, schematic). Here the column
cells carry the bit-line pass-gate leakage, about 0.57 uA, which the
precharge supplies.

| Block                  | Current (uA) |
|------------------------|--------------|
| gwarm_array (cells)    | 1.288        |
| gwarm_rowdec           | 0.267        |
| gwarm_pulsegen         | 0.244        |
| gwarm_colctl           | 0.080        |
| 16 x gwarm_colio       | 0.680        |
| 16 x gwarm_sense       | 0.241        |
| gwarm_ctrl (kit cells) | 0.756        |
| Sum                    | 3.555        |

The plan's split was 1.6 uA for the array, 0.8 uA for the sequencer, 0.2 uA
for the data-in latches and 0.9 uA for the rest of the periphery, with
0.5 uA of margin. The array is over its share because the 0.50 um pull-down
that the read SNM needs leaks 3.5 nA in each cell.

## 6. Run time

The following table gives the run time of every bench in the same CI run,
with eight runs at a time on 8 cores. The pattern bench at five corners sets
the length of the run, and the unique-word bench runs last because its row
is the configuration's own and follows the locked rows.

| Bench          | Runs | Longest run (min) | Core time (min) | Span in the run (min) |
|----------------|------|-------------------|-----------------|-----------------------|
| pattern        |    5 |   22.4 |   108.3 |   0.0 to  22.4 |
| sense          |   90 |    0.5 |    39.0 |  12.5 to  23.8 |
| write          |   50 |    0.7 |    26.2 |   0.0 to  12.5 |
| pattern_unique |    1 |    9.4 |     9.4 |  24.4 to  33.8 |
| write_mpv      |    1 |    5.8 |     5.8 |   0.0 to   5.8 |
| power          |    1 |    5.1 |     5.1 |   0.0 to   5.1 |
| snm            | 1000 |    0.0 |     4.7 |  23.3 to  24.4 |
| read           |    2 |    2.2 |     4.3 |  12.3 to  14.5 |
| leakage        |    1 |    1.4 |     1.4 |  24.4 to  25.8 |

The build and the tcltest suites take under a minute. The whole run used
197 core-minutes, against the plan's budget of 180.

## 7. MPV tool

The dynamic write margin is the time from the rising cell node reaching 70%
of VDD to the word line falling to 50% of VDD, as defined in "Evaluating the
Accuracy of SRAM Margin Simulation Through Large Scale Monte-Carlo
Simulations with Accurate Compact Models" (Asenov et al.), section III. The
MPV tool (mpv/gwarm_mpv.tcl) builds the most-probable mismatch vector of
section III.A of that paper for the critical cell (xarray.xcell_15_15). It
runs the write bench at nominal and with each of the cell's six thresholds
moved by plus and minus one sigma (the kit's sg13g2_lv_nmos_delvto_mm or
sg13g2_lv_pmos_delvto_mm over the square root of W times L), writes the
gradients to sensitivity.txt, moves each threshold by
du_i = -k G_i s_i^2 / s_M and simulates the write at k = 4 and k = 4.5.
It prints wm_mpv4_ps, wm_mpv45_ps, the nominal margin, the word-line pulse
and the shortest pulse that would still give 50 ps at k = 4.

A write that does not flip at k = 4 or 4.5 is printed as a negative margin
(the word-line fall less the end of the run). The tool stops with an error
for an ngspice error, a missing or garbled input, or a write that does not
flip at nominal or at one sigma. On an extracted array it finds the cell's
six devices by their nets and renames the probes itself. Its tests are in
tests/mpv.test, and `tclsh mpv/gwarm_mpv.tcl --vector FILE K` prints the
vector of a sensitivity file.

## 8. Repository

The folders follow the blocks and views, as the following table shows.

| Folder   | Contents |
|----------|----------|
| cells/   | xschem leaf cells (.sch and .sym) and the script that netlists them |
| macro/   | gwarm.spice (hand-written top level), and the array netlist, its initial state and the shared wiring, typed out by gen_array.tcl |
| rtl/     | gwarm_ctrl.sv and its Yosys script and SPICE writer |
| benches/ | ngspice decks and the SNM post script |
| mpv/     | MPV tool |
| tests/   | tcltest suites and their cases |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/     | design review table and design failure notes |
