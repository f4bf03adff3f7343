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
-40 C and 1.08 V, on the worst data pattern. On a write the driver holds the
falling bit line low and leaves the other floating at its precharge level,
with the sense amplifier isolated from both. On a read the sense amplifier
is isolated from the bit lines before it fires.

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
```

The column control (gwarm_colctl) is drawn once for the 16 columns. It
buffers the precharge, forms the write enable and the isolation control,
and drives the clock of the data-in latches. The isolation control ISOG is
formed from ISOE, which the pulse generator takes from its SAE chain ahead
of SAE's drivers, so the isolation closes before the sense latch's tail
turns on.

## 2. Results

The figures below come from one run of `taskset -c 0,1 bash .ci/run` on a
clean clone of commit c64d889 (2026-12-26), which took 90.9 minutes on
two cores and exited 0. Its sign-off of signoff/gwarm.toml,
signoff/gwarm_array.toml, signoff/gwarm_colio.toml and
signoff/gwarm_sense.toml all ended SIGNOFF PASS. A run of `bash .ci/run`
on eight cores on commit c80c893, before the model's path deck was mended
(GWARM design failures, note 43), gave the same figure for every other
row, and the datasheet's plots are drawn from it. The array, the column
I/O cells and the sense amplifiers are simulated as extracted from their
drawn layouts (capacitance only) in every bench of the macro, and every
other block from its schematic. signoff labels such a figure "on the
schematic", because not every cell is extracted. The write bench, and
with it the MPV tool and the Monte Carlo, drives the macro through its
own wiring, with the synthesised sequencer raising START, PCH_N and WDE.
The read SNM is from the bitcell's schematic, as the specification asks.
The model, logic and flow rows are figures of the real-number model, of
Icarus and of the OpenROAD flow. All margins and the sense differential
are at trim code 0, and the write rows are on the worst data pattern
(section 5). The two isolation rows, the bit-line lead of the write and
the count of unwritten Monte Carlo samples are the project's own rows.

| Row                   | Figure                             | Limit             | Result                          | Corner |
|-----------------------|------------------------------------|-------------------|---------------------------------|--------|
| function              | pattern.bits_correct               | 512 of 512        | 512 at every corner       | tt ss ff sf fs |
| function_typical      | pattern.bits_correct               | 512 of 512        | 512                    | tt |
| active_power          | power.p_active_mw                  | at most 0.5 mW    | 0.260 mW                   | tt |
| write_margin_mpv      | write_mpv.wm_mpv4_ps               | at least 50 ps    | 117.3 ps                    | sf, -40 C, 1.08 V |
| write_margin_mpv45    | write_mpv.wm_mpv45_ps              | stretch, above 0  | 108.6 ps                   | sf |
| write_margin_mc_mean  | write.wm_ps, 50 samples            | printed           | 169.2 ps                  | sf |
| write_margin_mc_sigma | write.wm_ps, 50 samples            | printed           | 16.5 ps                 | sf |
| write_mc_unwritten    | write.unwritten, 50 samples        | printed (own row) | 0 of 50                 | sf |
| write_bitline_lead    | write.bl_lead_ps                   | above 0 (own row) | 29.2 ps (ff), 42.6 ps (fs), 43.8 ps (tt), 76.8 ps (sf), 101.8 ps (ss) | every corner |
| access_time           | read.t_access_ns                   | at most 4.0 ns    | 3.11 ns (125 C), 3.04 ns (-40 C) | ss, 1.08 V |
| access_time_stretch   | read.t_access_ns                   | stretch, 3.0 ns   | 3.11 ns (125 C), 3.04 ns (-40 C), missed | ss |
| bitline_differential  | read.dv_bl_mv                      | at least 80 mV    | 375.0 mV (125 C), 398.2 mV (-40 C) | ss, 1.08 V |
| isolation_lead        | read.isolation_lead_ps             | above 0 (own row) | 49.2 ps (125 C), 52.8 ps (-40 C) | ss, 1.08 V |
| isolation_lead_fast   | read.isolation_lead_ps             | above 0 (own row) | 25.9 ps                 | ff, 1.32 V, -40 C |
| sense_offset          | sense.offset_mv, 3 sigma of 30     | within 80 mV      | 43.4 mV (ff), 43.1 mV (tt), 42.5 mV (ss) | tt ss ff |
| read_snm              | snm.rsnm_mv, mean - 3 sigma of 200 | at least 100 mV   | 123.2 mV (worst, ff)         | every corner, 1.08 V, 125 C |
| standby_leakage       | leakage.i_leak_ua                  | at most 4.0 uA    | 3.74 uA                    | ff, 1.32 V, 125 C |
| array_leakage         | array_leakage.i_leak_ua            | at most 1.95 uA   | 1.85 uA (ff), 0.31 uA (tt), 0.034 uA (ss)                | gwarm_array alone, 125 C |
| colio_leakage         | colio_leakage.i_leak_na            | at most 12.5 nA   | 6.10 nA (ff), 1.74 nA (tt), 0.42 nA (ss)                | gwarm_colio alone, 125 C |
| sense_leakage         | sense_leakage.i_leak_na            | at most 18.5 nA   | 17.73 nA (ff), 4.26 nA (tt), 1.15 nA (ss)                | gwarm_sense alone, 125 C |
| model_access_error    | model.access_error_pct             | at most 10%       | 1.68% (tt), 3.38% (ss), 0.19% (ff)                     | tt ss ff |
| logic_bench           | logic.failures                     | 0                 | 0                      | Icarus |
| logic_reset           | logic.unknown_outputs              | 0                 | 0                      | Icarus |
| logic_slack_slow      | flow.slack_slow_ns                 | at least 0        | 0.099 ns              | slow Liberty, 5% derate |
| logic_slack_fast      | flow.slack_fast_ns                 | at least 0        | 0.123 ns              | fast Liberty, 5% derate |
| logic_route           | flow.route_violations              | 0                 | 0                      | routed sequencer |
| array_area            | gwarm_array.area_um2               | printed           | 1,636 um2                   | drawn |

In the same run the three drawn cells had no DRC error in the kit's
KLayout deck and matched their netlists in LVS, the rule script found no
LU.b or wide-metal violation on any of them, the track test found the
column cells' Metal2 tracks on the array's, and the six planted faults
were caught. The bitcell fault (pull-downs of 0.30 um) fails read_snm (81.4 mV at ff), the pulse-stage fault (code-0 delay stages left out of the pulse) fails bitline_differential (-0.87 mV at ss, -40 C, and -0.72 mV at 125 C), the isolation fault (ISOE taken from SAE's last driver) fails isolation_lead_fast (-78.4 ps at ff), the sequencer fault (RD decoded from the WE pin) fails logic_bench (4,169 failures), the array layout fault (a bit-line via drawn with its mirror flag at 0) fails LVS of the array, and the column I/O layout fault (the WENB bar without its poly contact) fails LVS of the column I/O cell. The Monte Carlo rows draw every device of the
write bench from the kit's mismatch models (threshold, mobility, width
and length), while the MPV vector moves only the thresholds of the
critical cell.

The typical parameters of the real-number model (rtl/gwarm_tt.params)
were copied from the model bench's `signoff sim` run at tt on the mended
path deck, which gave the same parameters as the run above, and the logic
bench and reset test passed on them.

The stretch row on access time is missed at both temperature ends. The
following table gives the read's slices at ss, 1.08 V, 125 C, from a copy
of the read bench's deck with WLEN and the sense latch of column 15 saved,
run by `signoff sim` on 2026-12-26 on the cells of the CI run, each slice
from one crossing to the next: CLK, WLEN and WL15 at half supply, SAE at
half supply, the latch's falling side at 10% of the supply, and Q at half
supply.

| Slice                  | Read of 1 (ns) | Read of 0 (ns) |
|------------------------|----------------|----------------|
| CLK to WLEN            | 1.305          | 1.306          |
| WLEN to WL15           | 0.223          | 0.222          |
| WL15 to SAE            | 0.567          | 0.567          |
| SAE to latch resolved  | 0.328          | 0.331          |
| Latch to Q             | 0.682          | 0.631          |
| CLK to Q               | 3.106          | 3.057          |

The latch-to-Q repair took that slice from 0.63 to 0.49 ns with the sense
amplifier on its schematic. The drawn sense amplifier's wiring gives it
back, and SAE's wiring slows the latch (GWARM design failures, note 38).
A more compact output latch in the sense amplifier is the next step.

## 3. Pins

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

## 4. Building and checking

The macro is checked with the commands in the following table, run from the
repository root.

| Command          | What it does |
|------------------|--------------|
| `make typical`   | Builds everything, runs the pattern, power, read, model and logic benches side by side at the typical corner (about 16 minutes on 8 cores, from single runs of each bench), and prints their figures against the limits |
| `make check`     | Builds everything, runs the tcltest suites and the rule script, then `signoff run` on every configuration in signoff/, and prints the pending list |
| `make rules`     | Measures LU.b and the wide-metal spacings on the GDS of every drawn cell with layout/rules.py, and fails on any violation |
| `make crossings` | Runs the shortest bench of each block once, without mismatch, at the crossings of the supply, temperature and passive corners, and writes build/crossings/summary.md |
| `make leakage-blocks` | Runs the per-block standby bench at ff, 1.32 V, 125 C |
| `make layout-plot` | Draws the drawn cells and writes doc/gwarm_array.png and doc/gwarm_columns.png |
| `make plots`     | Draws the datasheet's read, SNM and write-margin plots into doc/ from a finished sign-off run (PLOT_BUILD, default build/signoff/gwarm), with the Python named by PLOT_PYTHON, which must have matplotlib |
| `make model-params` | Runs the model bench at tt and copies its parameters into rtl/gwarm_tt.params |
| `make flow`      | Runs the stock OpenROAD flow on the sequencer into build/flow and prints its slack and route figures (section 12) |

The build netlists the xschem leaf cells (cells/*.sch) into build/xschem/,
synthesises the sequencer (rtl/gwarm_ctrl.sv) with Yosys to the kit's
standard cells and writes it as SPICE into build/rtl/, and checks that the
committed array netlist, its initial state and the macro wiring equal what
macro/gen_array.tcl types out. It then draws the bitcell array, the column
I/O cell and the sense amplifier with Magic (layout/gwarm_array.tcl,
layout/gwarm_colio.tcl, layout/gwarm_sense.tcl) into build/layout/. Every
bench simulates those three cells as extracted from their layouts, and
every other block from its schematic. CI runs `bash .ci/run`, which installs what is missing and runs
`make check`. The schematics were typed out once from the first SPICE
subcircuits of the cells by a conversion script, matched to them with
netgen, and have been edited as schematics since, so the script is not
kept.

Four configurations are signed off. signoff/gwarm.toml (kind models) holds
every row of the specification on the macro's benches, and the project's
own rows on the isolation lead. signoff/gwarm_array.toml,
signoff/gwarm_colio.toml and signoff/gwarm_sense.toml (kind analog) hold
each drawn cell alone to zero DRC errors in the kit's KLayout deck, an LVS
match against its netlist, and its share of the standby limit at 125 C
(1.95 uA for the array, 12.5 nA for a column I/O cell and 18.5 nA for a
sense amplifier). The locked limits of the row decoder, the pulse
generator, the column control, the wiring cell and the assembled macro are
copied into signoff/ already. Their blocks are not drawn yet, so each
stands in signoff/pending as a row of its own, and every bench simulates
those blocks from their schematics with estimated wire loads between
blocks.

The project needs these tools, as installed on the design machines: the IHP
SG13G2 kit under PDK_ROOT, ngspice 45 with the kit's OSDI models, Yosys,
xschem, Magic, Icarus Verilog 13, OpenROAD with its flow scripts under
FLOW_HOME and KLayout, Python with the klayout module (PYTHON_EXE), Tcl 8.6
with tcllib and tcltest, and `signoff`, the sign-off command that holds every
figure to the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which CI prints. `make plots` also needs
matplotlib, which CI does not use.

## 5. Word-line pulse

The code-0 pulse is set from the MPV tool's shortest pulse at sf, -40 C,
1.08 V on the worst data pattern, plus a guard for what the vector leaves
out. The vector moves only the six thresholds of the critical cell, while
a write under mismatch also varies the pulse generator, the row driver, the
write driver and mobility. The guard is what the 50-sample Monte Carlo of
the write bench asks (its mean less four sigma below the margin under the
vector, plus 10% of four sigma for the spread of a 50-sample sigma), and
never less than 40 ps. The code-0 delay is then the larger of what that
rule gives and what keeps the ff, 1.32 V, -40 C crossing with wcs wires at
50 ps under its own 4-sigma vector.

The write is taken on the worst data pattern. Before the shields were
drawn, BLB14 and BLB15 ran side by side in the mirrored column pair and
coupled 5.7 fF, so a driven BLB14 pulled the floating BLB15 of the
critical cell down, and the four patterns spread over 36 ps at the fast
crossing (GWARM design failures, note 28). With a grounded shield on every
column edge (section 7.1) the coupling is 0.17 fF. The following table
gives the nominal margins of the four patterns on the macro as wired, from
the MPV tool's nominal runs: at sf in the CI run of section 2, and at
ff_wcs in a `signoff sim` run of the write_mpv bench of the crossing
configuration (2026-12-26). The critical cell's value is written into
column 15, and the other value into columns 0 to 14.

| Critical cell writes | Other columns write | sf, -40 C, 1.08 V | ff_wcs, -40 C, 1.32 V |
|----------------------|---------------------|-------------------|-----------------------|
| 0                    | 0                   | 170.5 ps          | 93.1 ps               |
| 0                    | 1                   | 167.9 ps          | 92.1 ps               |
| 1                    | 0                   | 167.7 ps          | 92.0 ps               |
| 1                    | 1                   | 171.8 ps          | 94.2 ps               |

The neighbour's data moves the margin by up to 4.1 ps, and the worst case
is the write of 1 into the critical cell against 0 in the other columns at
both corners. The MPV tool runs all four patterns at nominal and builds the
vector on the least.

The write driver's bit line must be low before the far word line opens.
WDE leaves a flip-flop of its own at the clock edge, as PCH_N does, ahead
of START, which is buffered from PCH_N, and the column control's
write-enable NAND has 6 um NMOS, so the write path runs ahead of the
address set-up delay and the word-line path at every corner. Row
write_bitline_lead takes the word line at 30% of the supply, about where
the access devices start to conduct, against the falling bit line at 20%.
It holds 29.2 ps at ff, the least of the five corners, in the CI run, and
28.0 ps at ff_wcs, the least of the crossings (section 8). GWARM design
failures, note 42, gives the fault that this answers.

The code-0 delay is two inverters of 0.22 um length. It was set by the
rule above when the write bench still drove START, PCH_N and WDE from
buffers (GWARM design failures, notes 37 and 42). On the macro as wired
the MPV tool's shortest pulse is 292.7 ps and the code-0 pulse 360.0 ps, a
guard of 67.3 ps. The Monte Carlo asks for less than the 40 ps floor (its
mean less four sigma, 103.2 ps, lies 14.1 ps below the margin under the
vector, and 10% of four sigma is 6.6 ps), so the rule would now allow a
shorter delay. The delay was kept. The fast crossing keeps 78.9 ps under
its own 4-sigma vector (write_mpv bench of the crossing configuration), and
`make crossings` found every block working at every crossing (section 8).
The following table gives the figures at sf, -40 C, 1.08 V from the
write_mpv and write benches in the CI run of section 2.

| Figure                                   | Value    |
|------------------------------------------|----------|
| Shortest pulse for 50 ps at 4 sigma      | 292.7 ps |
| Code-0 pulse                             | 360.0 ps |
| Guard                                    | 67.3 ps |
| Margin, nominal                          | 167.7 ps |
| Margin under the 4-sigma vector          | 117.3 ps |
| Margin under the 4.5-sigma vector        | 108.6 ps |
| Monte Carlo mean, 50 samples             | 169.2 ps |
| Monte Carlo sigma, 50 samples            | 16.5 ps |
| Monte Carlo mean less four sigma         | 103.2 ps |
| Monte Carlo samples not written          | 0 of 50 |

The address set-up delay is two minimum inverters, because at ss, 1.08 V,
125 C the predecode lines settle 0.52 ns and the far precharge gate 0.67 ns
after CLK, while WLEN rises 1.30 ns after CLK (read bench with the address
changing, run by hand before the isolation change). Codes 1 to 3 add one,
two and three 0.4 um delay stages to the pulse.

## 6. Standby leakage by block

The following table gives each block's standby current at ff, 1.32 V and
125 C, from the leakage_blocks bench (`make leakage-blocks`, a `signoff sim`
run of 2026-12-26 on the cells of the CI run of section 2), with the array
and both column cells extracted and the other blocks from their
schematics, beside the block's
share of the 4.0 uA limit that the locked limits give. Each block has a
supply of its own, and the array's figure includes the pass-gate leakage
that the precharge supplies in the macro. The current is averaged from 150
to 200 ns, once the nodes inside stacks of off devices have settled. The
last column gives the figure of the drawn cell's own configuration in the
CI run of section 2, where one is drawn.

| Block                  | leakage_blocks (uA) | Locked share (uA) | Own configuration, ff (uA) |
|------------------------|---------------------|-------------------|----------------------------|
| gwarm_array            | 1.85                | 1.95              | 1.85            |
| gwarm_rowdec           | 0.24                | 0.30              | not drawn                  |
| gwarm_pulsegen         | 0.27                | 0.30              | not drawn                  |
| gwarm_colctl           | 0.097               | 0.10              | not drawn                  |
| 16 x gwarm_colio       | 0.16                | 0.20              | 0.098 (16 x 6.10 nA)            |
| 16 x gwarm_sense       | 0.30                | 0.296             | 0.284 (16 x 17.73 nA)            |
| gwarm_ctrl (kit cells) | 0.74                | 0.85              | not drawn                  |
| Sum                    | 3.66                | 4.0               |                            |

The drawn cells' shares are judged in their own configurations, one cell
alone with its own supply: array_leakage, colio_leakage (12.5 nA a cell)
and sense_leakage (18.5 nA a cell). In the leakage_blocks bench one column
cell and one sense amplifier share a bit-line pair that only the precharge
holds, so each carries some of the other's bit-line leakage, and 16 sense
amplifiers come to 18.5 nA each there. The others are judged when their
blocks are drawn. The column control has 2.5 nA left, because the 6 um
write-enable NAND of GWARM design failures, note 42, is paid for by a
0.25 um ISOG driver. The sequencer's seventh flip-flop, which launches
WDE, and the multiplexer at its input, in place of the AND gate that
formed WDE before, brought it from 0.64 to 0.74 uA. The sense amplifier
has 0.8 nA left
after its latch-to-Q repair (note 38).

The leakage bench gave 3.74 uA for the whole macro in the CI run. The
blocks are held in slightly different states when apart. Before the column
decode was shared, the column cells gave 0.73 uA and the sense amplifiers
0.59 uA (GWARM design failures, note 13). The plan's split was 1.6 uA for
the array, 0.8 uA for the sequencer, 0.2 uA for the data-in latches and
0.9 uA for the rest of the periphery, with 0.5 uA of margin. The array is
over its share because the 0.50 um pull-down that the read SNM needs leaks
3.5 nA in each cell.

## 7. Layout

The array and the two column cells are drawn by short Magic scripts under
the kit's logic rules, one script a cell (layout/gwarm_array.tcl,
layout/gwarm_colio.tcl and layout/gwarm_sense.tcl), and every bench of the
macro simulates them as extracted (capacitance only). The row decoder, the
pulse generator and the column control are still simulated from their
schematics, with the estimated wire loads between blocks of the wiring
file.

### 7.1 Column tracks

The three cells share one column pitch and one set of vertical Metal2
tracks, kept in layout/tracks.tcl, which every script sources. The
following table gives the tracks of an even column, from its left edge.
Odd columns are mirrored, so neighbouring columns face BL to BL or BLB to
BLB across a shield.

| Track  | Centre (um) | Width (um) | Net |
|--------|-------------|------------|-----|
| Shield | 0.000       | 0.20       | VSS |
| BL     | 0.410       | 0.20       | BL  |
| BLB    | 1.580       | 0.20       | BLB |
| Shield | 1.990       | 0.20       | VSS |

Each shield is centred on a column edge and shared by the two columns, and
lies 0.21 um from the bit lines beside it, the kit's least Metal2 space.
The shields keep a driven bit line of one column from pulling down a
floating one of the next (section 5). The column I/O cell abuts the array's
bottom edge and the sense amplifier abuts the column I/O cell's bottom
edge. tests/tracks.test reads the GDS of the three cells with
layout/tracks.py and checks that every Metal2 track reaching an abutting
edge lies exactly on the other cell's, in all 16 columns.

### 7.2 Array

The bitcell is 1.99 um by 2.745 um (5.46 um2). Its devices keep the
1.74 um core of the first drawing, centred in the column, and the margin
on each side holds half a shield. Odd rows are mirrored so that row pairs
share their bit-line and supply contacts, and odd columns are mirrored so
that neighbours share their edges. A 2.40 um edge column on each side
holds the substrate and NWell ties, the Metal2 supply straps, the
word-line contacts and a dummy gate, and dummy word lines lie beyond the
first and last rows, so the outer cells are drawn like the inner ones. The
shields land on the ground rail of every row through a via. The ties in
the two edge columns alone keep every N+ area within the 20 um of LU.b, as
the rule script finds. The row decoder sits beside column 0 and the column
circuits below row 0, so xcell_15_15 is the cell farthest from both. It is
the critical cell of the write bench, the read bench and the MPV tool.

The drawn outline is 36.64 um by 44.64 um (1,636 um2, gwarm_array.area_um2).
The word lines are unstrapped poly. The extraction gives 4.2 fF on each
word line and 14.8 fF on BL15 and 14.9 fF on BLB15, of which 11.7 fF lies
to the shields and 2.0 fF between the two lines of the column. BLB14 and
BLB15 couple 0.17 fF, against 5.69 fF without the shields
(`signoff run signoff/gwarm_array.toml` on 2026-12-26, extracted netlist).
Each word line is one node, so the write bench's word-line fall at WL15 is
the fall at the far cell. The poly resistance of the word line is not
simulated, and signoff/pending says so.

### 7.3 Column cells

The column I/O cell (gwarm_colio) is 1.99 um by 23.30 um and the sense
amplifier (gwarm_sense) 1.99 um by 29.80 um. Both are drawn as an even
column and placed mirrored in odd columns, and each carries its own
substrate and NWell ties. The control lines run across the full pitch in
Metal3, and the supplies in Metal1 and Metal3, so 16 abutting columns
connect without further wiring. The following table gives the ports of
the two cells.

| Cell       | Port                      | Layer  | Place |
|------------|---------------------------|--------|-------|
| gwarm_colio | BL, BLB, VSS (shields)   | Metal2 | tracks of section 7.1, full height |
| gwarm_colio | CLK, CKB, WEN, WENB, WDE, PCL | Metal3 | horizontal, full pitch |
| gwarm_colio | VDD                      | Metal1 | two rails, full pitch |
| gwarm_colio | D                        | Metal2 | bottom edge, x 0.895 to 1.095 um |
| gwarm_sense | BL, BLB                  | Metal2 | tracks of section 7.1, from the top edge to the isolation pair |
| gwarm_sense | VSS (shields)            | Metal2 | tracks of section 7.1, full height |
| gwarm_sense | SAE, ISOG, RST_N, VDD, VSS | Metal3 | horizontal, full pitch |
| gwarm_sense | Q                        | Metal2 | bottom edge |

In the column I/O cell the precharge devices, the equaliser and the write
drivers of BL and BLB are drawn as mirror images about the column centre.
In the sense amplifier the isolation pair, both latch pairs and the tail
are drawn as mirror images with the same gate direction, and SL and SLB
are wired alike (2.19 fF on SL and 2.16 fF on SLB extracted). The bit
lines of the sense amplifier end at its isolation pair, 1.6 um below its
top edge, so they carry only 0.7 fF of its wiring. Metal2 between the bit-line tracks is a
channel of 0.55 um, so the column I/O cell climbs to Metal4 for three of
its latch nets and for the link between its two wells, on tracks at 0.41,
0.82 and 1.23 um, and the sense amplifier for SAE, SLN, SLBN and the
nodes of its output latch on four tracks. The macro's power straps in Metal3 and Metal4
must keep off these tracks over the column strip, and Metal5 and above
stay free. The column I/O cell's D pin reaches its bottom edge between the
bit lines, and the sense amplifier keeps its Metal2 clear of the pin at
its top edge. How D crosses the sense amplifier's strip is left to the
assembly, whose wiring cell has a pin at every block port.

doc/gwarm_array.png shows the array and doc/gwarm_columns.png four columns
of column cells, turned so that the array would lie to their right
(`make layout-plot`).

### 7.4 Rule script

The rule script (layout/rules.py, `make rules`) measures LU.b and the
wide-metal spacings of the specification on the GDS of every drawn cell
with KLayout's Python module, and reports every violation. It found none
on the three cells. Its tests are in tests/rules.test, on small CIF
layouts in tests/cases/.

## 8. Corner crossings

Each block's shortest bench was run once, without mismatch, at the
crossings of the ranges: slow and cold, fast and hot at low supply, and the
wires and capacitors at their worst against fast transistors and at their
best against slow ones (`make crossings` on the cells of the CI run of
section 2, 2026-12-26, array and column cells extracted, 0.22 um code-0
delay). All 16 runs worked and no nominal figure missed its row's limit.
The least write margin was 92.0 ps nominal at ff, 1.32 V, -40 C with wcs
wires, and 78.9 ps there under the 4-sigma MPV vector on the worst
pattern. The bit line fell 28.0 ps ahead of the word line there, the least
of the crossings. The cases and every figure are in GWARM corner
crossings, section 2.

## 9. Run time

The following table gives the run time of every bench of signoff/gwarm.toml
in the two-core CI run of section 2 (`taskset -c 0,1 bash .ci/run` on a
clean clone, nothing else running on the machine, two runs at a time), from
the times of each run's files. The MPV command runs two simulations at a
time itself, so its span also holds the other core. The core time is the
sum of the runs' wall times.

| Bench          | Runs | Longest run (min) | Core time (min) | Span in the run (min) |
|----------------|------|-------------------|-----------------|-----------------------|
| pattern        |    5 |   17.4 |    81.6 |   0.0 to  48.2 |
| write          |   55 |    0.6 |    26.7 |  46.1 to  84.6 |
| sense          |   90 |    0.4 |    23.7 |  60.3 to  72.2 |
| model          |    3 |    4.2 |    12.2 |  72.2 to  80.2 |
| write_mpv      |    1 |    9.7 |     9.7 |  36.4 to  46.1 |
| snm            | 1000 |    0.0 |     5.3 |  76.3 to  81.1 |
| read           |    3 |    1.5 |     3.6 |  59.2 to  83.6 |
| power          |    1 |    3.0 |     3.0 |  33.4 to  36.4 |
| leakage        |    1 |    1.5 |     1.5 |  81.1 to  82.6 |
| flow           |    1 |    0.7 |     0.7 |  81.4 to  82.1 |
| logic          |    1 |    0.3 |     0.3 |  81.1 to  81.4 |

The spec check took 84.7 minutes and the four planted faults of
signoff/gwarm.toml 5.4 minutes. The build, the test suites, the rule
script and the three cell configurations took the other 0.8 minute, 90.9
minutes in all. The benches used about 168 core-minutes (the sum of the
table), against 169 in the two-core run of commit 997406d (93.3 minutes).

The write bench now drives the macro through its own wiring and
sequencer at a 12.5 ps largest step, and runs at the five corners for
row write_bitline_lead beside its 50 Monte Carlo samples at sf, so it rose
from 20.3 to 26.7 core-minutes, and the MPV command from 6.1 to 9.7
minutes. A 10 ps step would have cost about a fifth more (the write bench
alone on two cores, `signoff sim` run of 2026-12-26). The pattern bench,
whose deck did not change, took 81.6 core-minutes against 90.2 in the run
of 997406d, so the times of one bench move by some 10% between two runs
on the same machine.

The sense bench costs 23.7 core-minutes here, against 16.0 before the
column cells were drawn, because it runs the pulse generator and the
column control at every probe and lasts 4.5 ns in place of 3.5 ns. It
loads its bit lines with two kit devices a side in place of 16 idle
cells, and its search takes one probe across a near-metastable bracket
end (GWARM design failures, note 33), which brought a sample at ss from
15 runs to 7 to 10. It is the first place to look for time in the next
step.

The pattern bench at ss with the column I/O cell extracted was also run
with KLU (`options = "method=gear klu"` on a copy of the configuration),
side by side with the same run on the default solver, on the eight-core
machine with other simulations running (`signoff sim` runs of
2026-12-26). KLU took 13.6 minutes and the default solver 16.6 minutes,
both reading 512 of 512 bits. KLU was not taken, because on main 1e88234
it stopped the same bench at ss with 'timestep too small', and it was not
run at the other corners or benches. Both solvers had stopped at 245 ns at
the CLK pin driver before the bench's largest step was cut to 0.5 ns
(note 40).

The row decoder, the pulse generator and the column control still to be
drawn hold about 300 of the macro's 2,900 transistors. If their extraction
costs what the column cells' did, about 4% on the pattern bench, the
macro benches grow by some 5 to 8 core-minutes, which would take the
two-core run from 90.9 to about 94 to 95 minutes against the 100 minutes
allowed. That is an estimate from this run, not a measurement, and the
run-to-run spread above is of the same size. The sense bench is where
room must come from.

Each 10 ns macro cycle costs about 115 accepted timepoints and 4.5 Newton
iterations each over the 2,900 transistors, of which about 70 timepoints
are the access itself (ngspice on four- and eight-cycle copies of the
pattern deck at tt, before the column cells were drawn), so the pattern
bench (64 cycles at five corners) is bound by the specification's cycles
and corners rather than by the deck. The whole-macro decks change their
inputs at the falling edge of CLK, the read bench leaves its first write
and read to the reset and the array's initial state, and the sense search
places its probes from the latch's differential (GWARM design failures,
notes 29 and 30).

## 10. MPV tool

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

The write deck holds its data pattern in two lines, `.param data_cell`
(the value written into the critical cell) and `.param data_rest` (the
value written into the other fifteen columns). Before anything else the
tool runs the nominal write for the four patterns, each with those two
lines rewritten, keeps the one with the least margin, and prints it as
pattern_data_cell and pattern_data_rest. The perturbed and vector runs use
that pattern. A pattern line that is missing, repeated or not a plain 0 or
1 stops the tool, and so does a run whose log reports another pattern than
its deck was given, because a `.param` of the sign-off header would
override the deck's own line.

A write that does not flip at k = 4 or 4.5 is printed as a negative margin
(the word-line fall less the end of the run). The tool stops with an error
for an ngspice error, a missing or garbled input, or a write that does not
flip at nominal or at one sigma. On the extracted array it finds the cell's
six devices by their nets and renames the probes itself. It drops the
deck's includes of cells that the sign-off netlist supplies and keeps the
include of the synthesised sequencer, which that netlist does not hold, so
the write is driven by the macro's own sequencer. Its tests are in
tests/mpv.test, and `tclsh mpv/gwarm_mpv.tcl --vector FILE K` prints the
vector of a sensitivity file.

## 11. Real-number model and logic bench

The real-number model (rtl/gwarm.sv, module gwarm) has the pins of
section 3 without the supplies. It instantiates the sequencer
(rtl/gwarm_ctrl.sv) as it is synthesised, so the chip-level view runs the
real sequencer, and models the analog blocks behaviourally with `real`
variables and delays. The following table gives the model of each block.

| Block           | Model |
|-----------------|-------|
| Sequencer       | START, PCH_N and WDE rise t_clk_start_ns after CLK and fall t_done_start_ns after DONE. RD and AQ follow t_clk_start_ns after CLK |
| Data-in latches | Transparent while CLK is low, so D is held from the CLK rise |
| Pulse generator | WLEN rises t_setup_ns after START and is high for t_pulse{TRIM}_ns, with TRIM taken at the WLEN rise. SAE rises t_sae_ns after the WLEN fall on reads, and DONE t_done_ns after it. Both fall with START |
| Row decoder     | The word line of AQ rises t_wl_rise_ns after the WLEN rise and falls t_wl_fall_ns after the WLEN fall |
| Bit lines       | Precharged to vdd_v while PCH_N is low, with a linear ramp over t_precharge_ns after START falls. On a read the bit line of the stored 0 falls at i_cell_ua / c_bl_ff (V/ns) while the word line is high, clamped at 0. On a write the driver holds the bit line of the 0 data at 0 |
| Write           | The on-time at the far cell is t_on = t_pulse + t_wl_fall - t_wl_rise, and the margin is t_on - t_write. A negative margin leaves the word unknown and counts a write failure |
| Sense           | At the SAE rise, dv = abs(BL - BLB) of each column. Below offset_mv the bit of Q goes unknown after the later of t_q_rise_ns and t_q_fall_ns. Otherwise Q changes after t_q_rise_ns or t_q_fall_ns plus tau_sense_ns ln(dv_ref_mv / dv) |
| Output          | Q changes only on reads. RST_N low sets Q to 0 at once |

The model's access time from the CLK rise is therefore

    t_access = t_clk_start + t_setup + t_pulse + t_sae + t_q + tau_sense ln(dv_ref / dv)
    dv       = i_cell / c_bl * (min(t_pulse + t_sae, t_pulse + t_wl_fall) - t_wl_rise)

The word-line rise is not in the path to SAE, so it shortens the
differential but adds nothing to the access time. The bit lines are
updated in 5 ps steps while they move, and exactly at SAE and at every
edge of the control signals. The benches read dv_sae_mv (least
differential at the last SAE), write_margin_ns (last write) and
write_failures by hierarchical reference.

An unknown CE, WE, A or D at a clock edge is carried into the memory or Q
as X. The sequencer takes an unknown CE as low and starts no cycle, so the
model marks the word that the cycle may have written, or Q, unknown itself
(GWARM design failures, note 20). An unknown TRIM at the WLEN rise leaves
the word or the read unknown.

### 11.1 Parameter file

The model reads its parameters from the file named by the plusarg
+params=PATH. Each line holds a name and a plain number in the unit of
the name, `#` starts a comment, and blank lines are ignored. Every name of
the following table is required exactly once, and every value must be
positive. A missing plusarg or file, a missing, unknown or repeated name,
a value that is not a number and a value that is not positive each stop
the run with $fatal, which makes vvp exit with status 1.

| Name                       | Meaning |
|----------------------------|---------|
| vdd_v                      | Supply and bit-line precharge level |
| t_clk_start_ns             | CLK rise to START rise, and the delay of every sequencer output after CLK |
| t_done_start_ns            | DONE rise to START fall |
| t_setup_ns                 | START rise to WLEN rise |
| t_wl_rise_ns               | WLEN rise to far word-line rise (50%) |
| t_wl_fall_ns               | WLEN fall to far word-line fall (50%) |
| t_pulse0_ns to t_pulse3_ns | WLEN high time at trim codes 0 to 3 |
| t_sae_ns                   | WLEN fall to SAE rise |
| t_done_ns                  | WLEN fall to DONE rise |
| i_cell_ua                  | Cell read current |
| c_bl_ff                    | Effective bit-line capacitance |
| offset_mv                  | Sense offset bound |
| dv_ref_mv                  | Differential at which t_q_rise_ns and t_q_fall_ns were taken |
| t_q_rise_ns, t_q_fall_ns   | SAE rise to Q rise and to Q fall at dv_ref_mv |
| tau_sense_ns               | Latch regeneration time constant |
| t_write_ns                 | Far word-line rise to the cell's rising node at 70% of VDD |
| t_precharge_ns             | START fall to bit lines restored |

rtl/gwarm_tt.params is the set that the model bench fits at tt (section
11.3). `make model-params` runs that bench and copies its file, and the
logic bench runs on it.

### 11.2 Benches

The access testbench (benches/model/gwarm_access_tb.sv) runs six cycles on
word 15 at trim code 0: a write and a read of 0, then the four cycles of
the transistor read bench (a write and a read of 1, a write and a read of
0), whose transistor deck leaves the first two to its reset and initial
state to save run time. It prints
access_rise_ns, access_fall_ns, access_ns (the worse), dv_bl_mv (the
smaller differential of the two measured reads) and write_margin_ps (the
least of the three writes), and exits non-zero if a bit reads wrong or
unknown, if Q moves during a write, or if Q15 never changes.

    iverilog -g2012 -o build/model/access rtl/gwarm.sv rtl/gwarm_ctrl.sv benches/model/gwarm_access_tb.sv
    vvp build/model/access +params=rtl/gwarm_tt.params

The logic bench (benches/logic/gwarm_logic_tb.sv) writes every word and
then draws 4,000 random operations from a fixed seed, each in a slot of
10 ns (one to three slots for a stopped clock), against a reference memory.
They are reads and writes at random addresses, data and trim codes, runs
at one address, a read of the word just written in the next cycle, CE-low
standby cycles and slots with CLK stopped low. Inputs are driven 4 ns
before the edge and made unknown 0.2 ns after it, so a pin used outside
its register shows as X. Q is checked 5.5 ns after every edge, against the
reference on a read and against the last word read otherwise. It prints
failures, the count of wrong or unknown words plus the model's write
failures. The reset test (benches/logic/gwarm_reset_tb.sv) holds RST_N low
from time 0 in two models at once, one with CLK low and the inputs driven
and one with CLK running, CE high and the other inputs unknown. It counts
the unknown bits of START, RD, PCH_N, WDE, AQ0 to AQ3 and Q at the end of
reset, after the release, and after a write and a read of word 5, and
prints unknown_outputs. benches/logic/run_logic.tcl compiles and runs both
with the typical parameter file and is the bench `logic` of
signoff/gwarm.toml:

    signoff sim signoff/gwarm.toml logic --corner tt

The planted fault sequencer_rd_unregistered decodes RD from the WE pin
rather than the write-enable register, and must fail row logic_bench. The
tests are tests/model.test (known answers, the cell current doubled and
halved, both orders of the output delays, a write failure, an offset above
the differential, bad parameter files and unknown inputs) and
tests/logic.test (the bench script on stand-in benches).

### 11.3 Model bench

The model bench (benches/model/gwarm_model.tcl, bench `model` of
signoff/gwarm.toml) runs at tt, ss and ff. It composes each of its decks
from the corner header and the netlist that signoff supplies, so the array
is the extracted one, and runs them one after another on one core. The
following table gives the decks and what each one sets.

| Deck            | Circuit | Parameters |
|-----------------|---------|------------|
| ctrl.sp         | Sequencer with its pin buffers, loaded by the pulse generator, row decoder, column control and 16 column cells, four reads at trim codes 0 to 3 | t_clk_start_ns, t_done_start_ns, t_pulse0_ns to t_pulse3_ns |
| path.sp         | Sequencer, pulse generator, row decoder, array, column control, 16 column cells and 16 sense amplifiers, pins from standard-cell buffers, word 15 written with 1, read, written with 0 and read | t_setup_ns, t_wl_rise_ns, t_wl_fall_ns, t_sae_ns, t_done_ns, dv_ref_mv, t_q_rise_ns, t_q_fall_ns, c_bl_ff, t_write_ns, t_precharge_ns |
| sense_delay.sp  | One column of the sense bench, SAE to Q with BLB stepped 100 mV and 200 mV down | tau_sense_ns |
| cell.sp         | One bitcell holding 0, both bit lines and the word line at the supply | i_cell_ua |
| benches/read.sp | The whole macro, the transistor read of section 2 | the transistor access time |

Where the two reads or the two writes of path.sp give two values of one
delay, the longer is kept. The sense delays are referred to the smaller
of the two read differentials with tau_sense_ns, and c_bl_ff is
i_cell_ua times the time from the word-line rise to SAE over the
differential at SAE, the larger of the two reads. The offset bound is
three sigma of the threshold mismatch of the sense latch's NMOS and PMOS
pairs (the kit's mismatch constants over the square root of the device
area), not a simulation. It gives 47.3 mV, where the sense bench's
30-sample run gives 44.5 to 47.3 mV. The bench writes the parameters to
gwarm.params in its run folder, runs the access testbench on them, and
prints access_error_pct (the magnitude of the model's access time less
the transistors', over the transistors'), access_model_ns,
access_transistor_ns, dv_bl_model_mv, dv_bl_transistor_mv and
write_margin_model_ps. A deck that fails, an event that was not found and
a model read that goes wrong each stop it with a non-zero exit. Its
parameter arithmetic is tested in tests/model_bench.test on typed-in logs
in tests/cases/model_*.log.

### 11.4 Figures

The following table gives the model bench's figures from the CI run of
section 2, where `signoff sim` runs at tt, ss and ff gave the same. The
parameters come from block decks
with the array and the column cells extracted from their layouts and the
other blocks from their schematics. The transistor figures are the whole
macro's read on the same netlists.

| Corner           | Model access | Transistor access | Error  | Model dv | Transistor dv | Model write margin |
|------------------|--------------|-------------------|--------|----------|---------------|--------------------|
| tt, 1.20 V, 27 C | 1.905 ns     | 1.938 ns          | 1.68%  | 346 mV   | 429 mV        | 142 ps             |
| ss, 1.08 V, -40 C| 2.940 ns     | 3.043 ns          | 3.38%  | 340 mV   | 398 mV        | 226 ps             |
| ff, 1.32 V, -40 C| 1.271 ns     | 1.273 ns          | 0.19%  | 375 mV   | 484 mV        | 96 ps             |

The model is early at every corner, by 2 ps at ff to 103 ps at ss. No
run has split that difference by block. Note that ctrl.sp takes the
clock-to-START delay with no array on the bit lines. The model's write
margin is the word line's on-time at
the far cell less the nominal write time, so it carries no mismatch and no
4-sigma vector, and is not the MPV figure of section 5. path.sp writes the
same data into every column, so the write time behind it is that of the
equal-data pattern, not of the worst pattern of section 5.

The logic bench with the typical parameters of the tt run printed
failures = 0 (1,958 reads, 1,572 writes, 327 standby cycles, 312 with CLK
stopped, no write failure) and the reset test unknown_outputs = 0
(benches/logic/run_logic.tcl run by hand, and the same in the CI run of
section 2). The planted sequencer fault (RD decoded from the WE pin) gave
failures = 4,169 on a patched copy, there too.

The planted pulse-stage fault (tests/faults/pulse_stages.patch) joins the
code-0 input of the first trim multiplexer to SU2, so the two code-0 delay
inverters drop out of the pulse. The following table gives its figures at
ss. The read rows are from the CI run of section 2 and its fault run. The
model rows are from `signoff sim` runs on a patched copy of the earlier
circuits, with the 0.19 um code-0 delay and without the isolation enable,
and were not run again.

| Figure                                   | Clean     | With the fault |
|------------------------------------------|-----------|----------------|
| read.dv_bl_mv, ss, 1.08 V, -40 C         | 402.0 mV  | -0.86 mV       |
| read.dv_bl_mv, ss, 1.08 V, 125 C         | 376.9 mV  | -0.70 mV       |
| model parameter t_pulse0_ns, ss          | 0.437 ns  | 0.179 ns       |
| model parameter t_pulse2_ns, ss          | 0.954 ns  | 0.751 ns       |
| model write margin, ss, t_pulse0_ns only changed | 201.8 ps | -56.2 ps, every read unknown |

With the fault the far word line never reaches half supply, so the path
deck finds no word-line edge and the model bench stops with an error after
its ctrl deck has logged the moved pulses. The last row is the access
testbench run by hand on the clean ss parameter file with t_pulse0_ns set
to the faulty value. The read bench prints no access time with the fault,
because every read goes wrong.

## 12. Sequencer flow

The sequencer (rtl/gwarm_ctrl.sv) is placed and routed by the stock
OpenROAD flow of the kit, configured in flow/ and run by
`tclsh flow/run_flow.tcl`. The flow repairs and times the slow and fast
Liberty corners together, and the script prints the worst of setup and hold
slack at each corner and the detailed-route violation count. The settings
that bear on the figures are given in the following table.

| Setting          | Value |
|------------------|-------|
| Clock            | CLK, 10 ns (100 MHz), uncertainty 0.2 ns setup and 0.05 ns hold |
| Derate           | 0.95 early, 1.05 late, on cells and nets |
| Corners          | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, in one run |
| Inputs           | CE, WE, A0 to A3 and RST_N at 4.0 ns maximum and 0.2 ns minimum after CLK |
| Outputs          | 8.5 ns output delay (valid 1.5 ns after CLK), with 60 fF on PCH_N and WDE and 10 fF on the others |
| DONE             | 1.0 ns maximum delay to the cycle register, no hold or removal check |
| Die and core     | 96 um by 96 um die, core of 60.5 um by 56.7 um (15 rows) inside the platform's core ring |
| Utilisation      | 11% after synthesis, 14% routed (483 um2 of cells) |
| Port buffers     | none (DONT_BUFFER_PORTS) |

The output delay gives the sequencer what the 4.0 ns access limit leaves
after cycle steps 2 to 5 at their slow-corner budgets (2.45 ns). Note that
the routed sequencer does not meet the 0.75 ns budget of cycle step 1 at
the slow corner. Its clock-to-output delay is 0.90 ns to PCH_N and START,
of which about 0.27 ns is the clock tree that the flow builds for the seven
registers (the flow's slow-corner report of a `signoff sim` run of the flow
bench, 2026-12-26). WDE leaves a flip-flop of the same kind on the same
clock branch and was not timed apart.

The figures below come from the CI run of section 2, where the stock flow
ran for 44 s on one thread. A `signoff sim` run of the flow bench on the
same RTL gave the same figures.

| Row              | Figure                | Limit     | Result |
|------------------|-----------------------|-----------|--------|
| logic_slack_slow | flow.slack_slow_ns    | at least 0 | 0.099 ns (hold, removal of RST_N), setup 0.395 ns |
| logic_slack_fast | flow.slack_fast_ns    | at least 0 | 0.123 ns (hold), setup 0.841 ns |
| logic_route      | flow.route_violations | at most 0 | 0       |

The worst setup path at the slow corner runs from the cycle register to
PCH_N. The flow added six delay cells for hold on CE, WE and A0 to A3 and
a clock tree of three buffers, and no repair buffer on an output. The
routed netlist (21 instances) therefore differs from the one that the
macro's benches simulate, which rtl/synth.tcl maps without a clock tree.
The report readers of the script are tested in tests/flow.test.

## 13. Repository

The folders follow the blocks and views, as the following table shows.

| Folder   | Contents |
|----------|----------|
| cells/   | xschem leaf cells (.sch and .sym) and the script that netlists them |
| macro/   | gwarm.spice (hand-written top level), and the array netlist, its initial state and the shared wiring, typed out by gen_array.tcl |
| layout/  | Magic scripts of the array and the two column cells, the shared column tracks (tracks.tcl) and drawing procedures (column.tcl), the LU.b and wide-metal rule script, the track script that compares abutting edges, and the scripts that plot the layouts |
| rtl/     | gwarm_ctrl.sv and its Yosys script and SPICE writer, the real-number model gwarm.sv and its typical parameters |
| flow/    | OpenROAD flow configuration, constraints and hooks of the sequencer, and its run script |
| benches/ | ngspice decks and the SNM post script, the model's access testbench (model/) and the logic bench, reset test and their script (logic/) |
| mpv/     | MPV tool |
| tests/   | tcltest suites, the input checks of the plot script (plots_test.py), their cases, and the planted faults (faults/) |
| signoff/ | the configurations, the copied limits, the pending list, and the crossing corners (crossings/) |
| doc/     | datasheet, design review table, design failure notes, corner crossings, the layout plots, and the datasheet plots with plots.py, which draws them |
