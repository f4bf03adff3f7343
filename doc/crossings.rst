..  ----------------------------------------------------------------------------
..  crossings.rst  GWARM benches at the crossings of the ranges
..  ----------------------------------------------------------------------------

===========================
GWARM corner crossings
===========================

1. Cases
========

The locked corners pair the slow process with low supply and the fast
process with high supply, and keep the passives with their transistors.
Before the corners were closed, the shortest bench of each block was run
once, without mismatch, at the crossings that the ranges allow. The cases
are given in the following table. The two cases of passives against
transistors keep the supply and temperature of their locked corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 20

   * - Case
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs

The corners are defined in signoff/crossings/gwarm_crossings.toml, which
the sign-off loop does not run. Note that ss_cold is the locked ss corner
itself. It is kept as a case because the sign-off runs the snm bench at
ss only at 125 C and the write bench at sf only, so those two meet slow
and cold here. The sense and read benches already run at this corner in
the sign-off. Each block has one bench: the bitcell the
snm bench, the sense amplifier the sense bench, the write path of the
column cells, row decoder and pulse generator the write bench, and the
whole macro with the sequencer the read bench.

2. Results
==========

The following table gives every run of `make crossings` on 2026-12-25, on
the cells with the isolation enable, the 0.30 um code-0 delay and the
write bench on its worst data pattern (0 written into xcell_15_15 against
1 in the other columns), with the array extracted from its drawn layout
and the other blocks from their schematics. Each figure is one nominal
run, so it shows that the block works there. The rows of the specification
for the SNM, the offset and the write margin are statistics over mismatch,
and the limit quoted beside each figure is that row's, applied here to the
nominal value.

.. list-table::
   :header-rows: 1
   :widths: 12 8 40 30

   * - Case
     - Bench
     - Figures
     - Limit of the row
   * - ss_cold
     - snm
     - rsnm_mv = 265.64
     - rsnm_mv >= 100
   * - ss_cold
     - sense
     - offset_mv = -0.12623
     - offset_mv <= 80, offset_mv >= -80
   * - ss_cold
     - write
     - flipped = 1, wm_ps = 261.04, wl_pulse_ps = 508.31
     - flipped >= 1, wm_ps >= 50
   * - ss_cold
     - read
     - t_access_ns = 2.8098, dv_bl_mv = 768.1
     - dv_bl_mv >= 80, t_access_ns <= 4.0
   * - ff_hot_low
     - snm
     - rsnm_mv = 165.57
     - rsnm_mv >= 100
   * - ff_hot_low
     - sense
     - offset_mv = -0.48919
     - offset_mv <= 80, offset_mv >= -80
   * - ff_hot_low
     - write
     - flipped = 1, wm_ps = 123.98, wl_pulse_ps = 364.44
     - flipped >= 1, wm_ps >= 50
   * - ff_hot_low
     - read
     - t_access_ns = 1.9351, dv_bl_mv = 818.2
     - dv_bl_mv >= 80, t_access_ns <= 4.0
   * - ff_wcs
     - snm
     - rsnm_mv = 261.53
     - rsnm_mv >= 100
   * - ff_wcs
     - sense
     - offset_mv = -1.0204
     - offset_mv <= 80, offset_mv >= -80
   * - ff_wcs
     - write
     - flipped = 1, wm_ps = 86.611, wl_pulse_ps = 232.99
     - flipped >= 1, wm_ps >= 50
   * - ff_wcs
     - read
     - t_access_ns = 1.2434, dv_bl_mv = 1021.8
     - dv_bl_mv >= 80, t_access_ns <= 4.0
   * - ss_bcs
     - snm
     - rsnm_mv = 265.64
     - rsnm_mv >= 100
   * - ss_bcs
     - sense
     - offset_mv = -0.12816
     - offset_mv <= 80, offset_mv >= -80
   * - ss_bcs
     - write
     - flipped = 1, wm_ps = 266.73, wl_pulse_ps = 512.05
     - flipped >= 1, wm_ps >= 50
   * - ss_bcs
     - read
     - t_access_ns = 2.7591, dv_bl_mv = 813.86
     - dv_bl_mv >= 80, t_access_ns <= 4.0

No block stopped working and no nominal figure missed its row's limit. The
write margin is least at ff_wcs, where the fast pulse generator gives a
pulse of 233.0 ps while the wcs wires slow the write, and the worst pattern
costs more there than at sf (GWARM design failures, notes 27 and 28). The
MPV tool was run there to see what mismatch leaves. Under the 4-sigma
vector the margin was 35.5 ps at ff_wcs (shortest pulse 247.5 ps), below
the 50 ps that the specification asks at sf, -40 C, 1.08 V (write_mpv
bench of the crossing configuration, `signoff sim` run on 2026-12-25,
extracted array). The specification sets that row at sf only, so the miss
stands in the pending list as a row of the project's own. Before the worst
pattern was taken, the same case gave 72.8 ps without mismatch and 60.3 ps
under the vector with the 0.19 um delay.
