..  ----------------------------------------------------------------------------
..  failures.rst  design failures met while building GWARM
..  ----------------------------------------------------------------------------

=======================
GWARM design failures
=======================

Each failure met while building the macro is kept here with its cause and
its fix, in the order it was met.

1. Word-line enable of inverted polarity
========================================

The first pulse generator drew WLEN as a NOR of SU2B and PE followed by one
inverter, so WLEN was high outside the pulse and low inside it. It was found
by reading the netlist before the first simulation. The NOR output now goes
through two inverters to WLEN.

2. Operating point stalled on the array
========================================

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
