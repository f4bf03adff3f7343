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
sequencer, column cells, row decoder and pulse generator the write bench,
and the whole macro the read bench.

2. Results
==========

The following table gives every run of `make crossings` on 2026-12-26, on
the cells of the CI run of the README's section 2: the array on the
1.99 um pitch with a shield on every column edge, the column I/O cell and
the sense amplifier drawn, all three extracted from their layouts, the
other blocks from their schematics, the 0.22 um code-0 delay, and the
write bench driving the macro through its own wiring and sequencer on its
default pattern (1 written into xcell_15_15 against 0 in the other
columns). The write bench's bit-line lead and the read bench's isolation
lead are given as well, from the same runs' logs. Each
figure is one nominal run, so it shows that the block works there. The
rows of the specification for the SNM, the offset and the write margin
are statistics over mismatch, and the limit quoted beside each figure is
that row's, applied here to the nominal value.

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
     - offset_mv = -4.2172
     - offset_mv <= 80, offset_mv >= -80
   * - ss_cold
     - write
     - flipped = 1, wm_ps = 221.38, wl_pulse_ps = 455.06, bl_lead_ps = 101.84
     - flipped >= 1, wm_ps >= 50, bl_lead_ps >= 0
   * - ss_cold
     - read
     - t_access_ns = 3.0429, dv_bl_mv = 398.18, isolation_lead_ps = 52.79
     - dv_bl_mv >= 80, t_access_ns <= 4.0, isolation_lead_ps >= 0
   * - ff_hot_low
     - snm
     - rsnm_mv = 165.57
     - rsnm_mv >= 100
   * - ff_hot_low
     - sense
     - offset_mv = -4.271
     - offset_mv <= 80, offset_mv >= -80
   * - ff_hot_low
     - write
     - flipped = 1, wm_ps = 134.92, wl_pulse_ps = 295.46, bl_lead_ps = 30.64
     - flipped >= 1, wm_ps >= 50, bl_lead_ps >= 0
   * - ff_hot_low
     - read
     - t_access_ns = 1.9988, dv_bl_mv = 367.52, isolation_lead_ps = 37.63
     - dv_bl_mv >= 80, t_access_ns <= 4.0, isolation_lead_ps >= 0
   * - ff_wcs
     - snm
     - rsnm_mv = 261.53
     - rsnm_mv >= 100
   * - ff_wcs
     - sense
     - offset_mv = -5.0049
     - offset_mv <= 80, offset_mv >= -80
   * - ff_wcs
     - write
     - flipped = 1, wm_ps = 92.034, wl_pulse_ps = 194.51, bl_lead_ps = 28.00
     - flipped >= 1, wm_ps >= 50, bl_lead_ps >= 0
   * - ff_wcs
     - read
     - t_access_ns = 1.2869, dv_bl_mv = 483.07, isolation_lead_ps = 20.11
     - dv_bl_mv >= 80, t_access_ns <= 4.0, isolation_lead_ps >= 0
   * - ss_bcs
     - snm
     - rsnm_mv = 265.64
     - rsnm_mv >= 100
   * - ss_bcs
     - sense
     - offset_mv = -4.2583
     - offset_mv <= 80, offset_mv >= -80
   * - ss_bcs
     - write
     - flipped = 1, wm_ps = 224.2, wl_pulse_ps = 457.74, bl_lead_ps = 103.23
     - flipped >= 1, wm_ps >= 50, bl_lead_ps >= 0
   * - ss_bcs
     - read
     - t_access_ns = 3.0055, dv_bl_mv = 397.11, isolation_lead_ps = 64.14
     - dv_bl_mv >= 80, t_access_ns <= 4.0, isolation_lead_ps >= 0

No block stopped working and no nominal figure missed its row's limit. The
write margin is least at ff_wcs, where the fast pulse generator gives a
pulse of 194.5 ps while the wcs wires slow the write. The MPV tool was run
there to see what mismatch leaves: on its worst pattern (1 written into
the critical cell, 0 into the other columns) the margin under the 4-sigma
vector is 78.9 ps, with a shortest pulse of 165.7 ps (write_mpv bench of
the crossing configuration, `signoff sim` run on 2026-12-26). The bit line
also falls least ahead of the word line there, by 28.0 ps, and the
isolation lead is least there, 20.1 ps. The read's access time at
ss_cold, 3.043 ns, is that of the locked ss corner at -40 C, above the
3.0 ns of the stretch row, which is missed at both temperature ends
(README, section 2).
