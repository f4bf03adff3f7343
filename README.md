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
 |  16 x gwarm_colio |                             |<-- PCH_N WDE CLK D[15:0]
 |  16 x gwarm_sense v                             |<-- SAE WDE RST_N
 +--+----------------------------------------------+
    v Q[15:0]
```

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

The build netlists the xschem leaf cells (cells/*.sch) into build/xschem/,
synthesises the sequencer (rtl/gwarm_ctrl.sv) with Yosys to the kit's
standard cells and writes it as SPICE into build/rtl/, and checks that the
committed array netlist, its initial state and the macro wiring equal what
macro/gen_array.tcl types out. CI runs `bash .ci/run`, which installs what
is missing and runs `make check`.

The project needs these tools, as installed on the design machines: the IHP
SG13G2 kit under PDK_ROOT, ngspice 45 with the kit's OSDI models, Yosys,
xschem, Tcl 8.6 with tcllib and tcltest, and `signoff`, the sign-off command
that holds every figure to the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which CI prints.

## 6. MPV tool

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

## 7. Repository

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
