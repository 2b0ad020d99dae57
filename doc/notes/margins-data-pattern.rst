The margins bench's data pattern
================================

Failure
-------

The margins bench read its target, row 15 of column 3, with the neighbours in columns 0 to 2
holding 0, 1 and 0 in every read. The whole-macro economy bench at tt printed differentials at
SAE from 263.7 to 396.5 mV over its 32 reads, and column 3's reads averaged 365.0 mV, where the
margins bench printed 255.8 and 299.4 mV for the same column. A pattern of the neighbours that
the bench did not hold takes 86 mV more from a read of 1, and with it, on the same mismatch
draws, the read margin row gave 2.4 mV at sf_cold in economy, under its 40 mV.

Cause
-----

A read opens every cell of the row, so all four columns' bitlines of a slice are pulled apart
(about 0.9 V between bl3 and blb3 at SAE at tt in economy), not only the selected one. The drawn
slice's routed wiring couples the unselected bitlines into the data lines: its capacitance
extraction (``cells.spice`` of the sign-off run of commit 3ee4aa3) puts 0.45, 1.59, 0.88 and
0.69 fF between dl and bl0 to bl3, and 1.55, 0.65, 0.71 and 0.30 fF between dl and blb0 to blb3,
6.8 fF of the 17.4 fF of wire that it puts on dl (16.8 fF on dlb, with like values), besides the
devices' own capacitance. What the neighbours hold decides
which way each unselected bitline pair swings, and so adds to or takes from the selected pair's
differential.

The margins bench at tt in economy, nominal, without the offset search, run with ngspice on a copy
of its run folder from the sign-off run of commit 3ee4aa3 with only the neighbours' initial
values changed (reads of column 3 of row 15; the read of 0 and the last read of 1, in mV):

.. list-table::
   :header-rows: 1

   * - Columns 0, 1, 2 hold
     - Read of 0
     - Read of 1
   * - 0, 0, 0
     - 297.1
     - 257.3
   * - 0, 0, 1
     - 319.6
     - 228.7
   * - 0, 1, 0 (the bench's pattern before this note)
     - 255.8
     - 299.4
   * - 0, 1, 1
     - 277.3
     - 270.8
   * - 1, 0, 0
     - 311.3
     - 240.9
   * - 1, 0, 1
     - 335.3
     - 213.3
   * - 1, 1, 0
     - 270.0
     - 282.9
   * - 1, 1, 1
     - 293.1
     - 255.3

Each neighbour adds its own share, within 1.5 mV of a sum: for a read of 1, -16.4 mV for column 0
at 1, +42.1 mV for column 1 and -28.6 mV for column 2, and the opposite signs, a little smaller,
for a read of 0. So 0, 1, 0 is the worst pattern for a read of 0 and 1, 0, 1 the worst for a read
of 1, 86.1 mV under the bench's. The same bench with the schematic slice (``signoff sim ...
margins --corner tt --schematic``, on the bench of commit c8ac74a) reads 629.5 and 628.9 mV at
full rate and 696.4 and 695.3 mV in economy for the read of 0 beside 0, 1, 0 and the read of 1
beside 1, 0, 1: without the drawn wiring the two reads differ by under 1.2 mV, where the drawn
slice puts 50 and 43 mV between them, so the coupling is the drawn slice's.

The whole-macro economy bench at tt, run with ngspice on a copy of its run folder from the same
sign-off run with the step limit at 0.05 ns and stopped at 1700 ns (its first eight reads, 765
CPU seconds), shows the same: in bit 0, column 3's read of 0 in row 0, whose neighbours hold 1,
0, 1, gave 354.3 mV and its read of 1 in row 1, neighbours 0, 1, 0, 318.7 mV, while the reads of
1 in columns 0 and 2 of row 0 gave 269.4 and 266.5 mV. The same eight reads at the bench's 0.4
ns step limit printed 264.8 to 396.5 mV, so its coarse steps add a further spread of up to 43 mV
(the run records list the reads by column).

Effect on the rows
------------------

With 1, 0, 1 beside the target in every read (the bench of commit 78a63c9 with only the initial
values changed, ``signoff sim signoff/akimbo_ram.toml margins --corner C --samples 30 --at mode=M
--at offset_search=1``, 31 runs each), the read margin row, mean minus 3 sigma, gave 2.4 mV at
sf_cold in economy, 99.5 mV at fs_hot in economy, 54.5 mV at sf_cold at full rate and 119.8 mV at
fs_hot at full rate, against 61.9, 166.3, 120.5 and 162.7 mV with 0, 1, 0. No seed fell under
78.2 mV, but at sf_cold in economy the seeds spread widely (the run records, margins over
mismatch), and 3 sigma of that spread reaches below zero.

Fix
---

The bench (commit c8ac74a) now reads each value with its worst neighbours: the read of 0 from row
15, whose neighbours hold 0, 1, 0 as before, and the last read of 1 from row 14, whose neighbours
hold 1, 0, 1, by taking a2 low for that cycle. The initial values come from
``netlist/array.py --ic margins``. The schematic lumps the bitlines, so rows 14 and 15 are alike
but for their cells' own mismatch. The first read of 1, from row 15 with 0, 1, 0, has the
neighbours that take the least from a read of 1, and the row sae_swing now takes the greatest of
the three reads. The read of 0 with its best neighbours, 1, 0, 1, is not in the bench (335.3 mV
at tt in economy, 423.8 mV at sf_cold in economy, under the 500 mV of sae_swing).

This makes the bench stricter; it does not mend the design. In the sign-off run of commit
4badd18 the rows sae_differential and economy_read_tap miss at ss_cold (116.5 mV in economy and
140.1 mV at full rate), and the planted fault on the mode taps, which economy_read_tap catches,
cannot be shown caught while that row misses on the design itself (all three in
signoff/pending). The read margin row is met there at 47.4 mV at sf_cold in economy, on the
mismatch draws that the added a2 buffer brought (it changed every later device's draw), against
2.4 mV on the earlier draws with the worst pattern for a read of 1: 3 sigma of 30 seeds there
moves by tens of mV with the draw, and the row is met without margin (``read_margin_draws`` in
the pending list). The coupling goes with the slice's redraw by
placement, whose data lines run straight with at most 6 fF of wire (pending ``review_T4``); the
read tap was not lengthened to cover the drawn wiring's coupling, since the redraw takes it away
and the swing at the best corner is bounded.

Only column 3 was surveyed, and only at tt in economy; the other columns of the slice as target
and the neighbouring slice's columns, which the margins bench holds as loads, were not.
