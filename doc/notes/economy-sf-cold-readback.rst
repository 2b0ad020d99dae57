Economy read-back wrong at sf_cold
==================================

In the sign-off run of commit 8e2caf1 the economy bench read back 96 bits wrong at sf_cold
(1.33 V, 0 C), and none at the other four corners. The first eight reads (rows 0 and 1) were
right, and every read from word 8 (row 2) on returned the inverse of the word written there,
which the read order makes equal to the previous read's value. The same bench at commit c1a5734
on the extracted slice gave the same 96 bits, with an access of 6.8289 ns and CLK to SAE of
5.5624 ns (``signoff sim`` economy at sf_cold, about 7.5 CPU minutes).

What was seen
-------------

A copy of that run to 1850 ns, with the column selects, wordlines, bitlines, data lines, the
output latch and four cells saved, showed that the reads were right and the cells were wrong.
Each economy access holds its wordline for about 4 ns, so the selected cell and the
half-selected cells of its row take one bitline of every column to 0 V. During the read of word 6
(row 1, column 2, clock edge at 1640 ns) bit 0 of words 8 and 9 (row 2, array columns 0 and 1)
lost its value in both cells between two accepted time points, 1644.307 and 1644.835 ns, the
high node falling from 1.330 V to 0.043 V. Their wordline stayed within 4 mV of ground, and the
bitline on each high node's side at 0.3 and 0.9 mV.

In the reads of words 8 to 11 the data lines stood 1.13 to 1.15 V apart at SAE in the direction
of the flipped cells, SAE peaked at 1.34 V or more, and the output latch followed within 0.95 ns
of SAE, so the amplifier read the flipped cells correctly. The select of column 0 stayed below
10 mV through the write of word 9, because between accesses the bench holds the address of
column 3. The bitline pair of column 0 moved then only because the half-selected cell of word 8
discharged one side, so a late column select is ruled out.

A single cell at sf, 0 C and 1.33 V, holding 1 with its wordline at 0 V, its bitline at -50 mV
and the well at 0.3 V, keeps 1.33 V for 50 ns at a 10 ps step. Its pass gate leaks 12 pA against
the pull-up's 15 pA, so no device can flip the cells in half a nanosecond.

Cause
-----

The bench ran at trtol 7, set through ``xtrtol`` over the limit of 1 that the XSPICE devices
impose. ngspice judges the truncation error of each device charge against a tolerance whose
floor is set by chgtol (1e-14 C), well above the charge of a storage node of about 1 fF, and
trtol multiplies that tolerance. In a step of 0.53 ns such a node's capacitance is a
conductance of a few uS against the latch's tens of uS, so the flipped state of a cell whose
high node faces a 0 V bitline is also a solution of the step's equations. The Newton iteration
reached that solution, and at trtol 7 the error check accepted the step. No circuit is at
fault.

Fix
---

The economy bench now runs at trtol 3. At sf_cold the whole bench read back every bit at trtol
1, 3 and 5, and at trtol 7 with chgtol 1e-15, and a copy of the failing run to 1700 ns at trtol 7
with chgtol 1e-16 kept every cell. None of these is shown to rule a flip out, so they are
compared by how often they take a step longer than 0.5 ns, like the 0.53 ns step in which the
cells flipped. Over the 64 accesses, from 2 to 6 ns after each clock edge while a wordline is high, trtol 7 took 178
steps longer than 0.5 ns, trtol 5 took 15, trtol 3 took 3, and trtol 1 and chgtol 1e-15 took
none. Trtol 3 costs about 1.45 times the CPU time of trtol 7, trtol 1 and chgtol 1e-15 about
twice. The bench's own error count detects a flip, because every word is written before it is
read, so a flip fails the row rather than hiding a fault. The other whole-macro benches keep
trtol 7 and were not checked for the same hazard.

The step control also moves the access time. At sf_cold it was 6.8289 ns at trtol 7, 6.7325 ns
at trtol 5, 6.6967 ns at trtol 3, 6.5177 ns at trtol 1 and 6.4963 ns at trtol 7 with chgtol
1e-15, so trtol 7 read 4.8% and trtol 3 2.7% slower than trtol 1.

Runs
----

Runs on the extracted slice, circuits of commit c1a5734, each with signoff's start-up file.
CPU time is that of the single ngspice process, from ``time`` for the copies run by hand and for
``signoff sim`` from the process table or the run's wall time, which agreed within 2% where both
were read.

.. list-table::
   :header-rows: 1

   * - Run
     - Step control
     - Bits wrong
     - Access (ns)
     - CLK to SAE (ns)
     - CPU minutes
   * - economy, sf_cold, ``signoff sim``
     - trtol 7
     - 96
     - 6.8289
     - 5.5624
     - 7.5
   * - copy to 1850 ns
     - trtol 7
     - cells of words 8 and 9 flipped at 1644.5 ns
     -
     -
     - 4.6
   * - copy to 1700 ns
     - trtol 1
     - no cell flipped, word 8 read right
     -
     -
     - 9.7
   * - copy to 1700 ns
     - trtol 7, chgtol 1e-16
     - no cell flipped, word 8 read right
     -
     -
     - 14.9
   * - economy, sf_cold, ``signoff sim``
     - trtol 1
     - 0
     - 6.5177
     - 5.2614
     - 16.1
   * - economy, sf_cold, ``signoff sim``
     - trtol 3
     - 0
     - 6.6967
     - 5.4026
     - 10.9
   * - economy, sf_cold, ``signoff sim``
     - trtol 5
     - 0
     - 6.7325
     - 5.4576
     - 8.3
   * - economy, sf_cold, ``signoff sim``
     - trtol 7, chgtol 1e-15
     - 0
     - 6.4963
     - 5.2468
     - 14.5

The economy bench at trtol 3 then ran at every corner with ``signoff sim``, on the same circuits.
The CPU minutes at trtol 7 are those of the sign-off run of commit 8e2caf1, whose circuits differ
from these only in comments.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits wrong
     - Access (ns)
     - CLK to SAE (ns)
     - Well dip (mV)
     - CPU minutes, trtol 3
     - CPU minutes, trtol 7
   * - tt
     - 0
     - 4.3654
     - 3.4582
     - 31.68
     - 9.6
     - 6.8
   * - ss_cold
     - 0
     - 7.0652
     - 5.5056
     - 32.58
     - 9.3
     - 6.6
   * - ff_hot
     - 0
     - 3.1585
     - 2.5036
     - 30.37
     - 9.5
     - 6.8
   * - fs_hot
     - 0
     - 4.6578
     - 3.6022
     - 33.88
     - 9.1
     - 6.2
   * - sf_cold
     - 0
     - 6.6967
     - 5.4026
     - 27.18
     - 10.9
     - 7.3

The five runs take 48.4 CPU minutes against 33.7 at trtol 7, and the run at sf_cold is over the
10 CPU minutes that a whole-macro run is planned at. The slowest access is 7.0652 ns at ss_cold,
against 7.1438 ns at trtol 7 in the sign-off run. The circuits did not change, so the timing
bench (``signoff sim`` timing at sf_cold, every row met) and the full-rate bench were not run
again for this fix.

Step limit in place of trtol 3
------------------------------

After the SAE driver was doubled for the mirrored slice (note on the amplifier's symmetry) and
device bypass was added to every whole-macro bench, a copy of ``signoff sim
signoff/akimbo_ram.toml economy --corner sf_cold`` was run with four step controls:

.. list-table::
   :header-rows: 1

   * - Step control
     - Bits wrong
     - Access (ns)
     - CLK to SAE (ns)
     - CPU seconds
   * - trtol 3
     - 0
     - 6.4085
     - 5.3345
     - 492
   * - trtol 5
     - 0
     - 6.5999
     - 5.4496
     - 404
   * - trtol 7, steps of 0.4 ns at most
     - 0
     - 6.6503
     - 5.4683
     - 394
   * - trtol 7, steps of 0.25 ns at most
     - 0
     - 6.5473
     - 5.3832
     - 439

The bench now runs at trtol 7 with no step over 0.25 ns. That bounds every step, with a wordline
high or not, to under half the 0.53 ns step that flipped the cells, where trtol 3 still left 3
steps over 0.5 ns at sf_cold, and it takes a tenth less CPU time. The access that it gives is
2% slower than at trtol 3, on the safe side of the row.

Step limit after the read tap
-----------------------------

With the read tap a read leaves its bitlines within a few hundred millivolts of the supply, and
only the write of an access takes a bitline to 0 V. To bring the sign-off run under its CPU
budget the limit went from 0.25 to 0.4 ns, still under the 0.53 ns step that flipped the cells.
The sign-off run of commit 6697080 read back every bit at all five corners; against the sign-off
run of commit d04814f at 0.25 ns the access moved by -0.5% to +1.6% and the greatest
differential at SAE at sf_cold from 491.6 to 506.8 mV (run records, step control after the read
tap). The bench's own error count still fails any flip.
