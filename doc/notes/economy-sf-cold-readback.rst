Economy read-back wrong at sf_cold
==================================

In the sign-off run of commit 8e2caf1 the economy bench read back 96 bits wrong at sf_cold
(1.33 V, 0 C), and none at the other four corners. The first eight reads (rows 0 and 1) were
right, and every read from word 8 (row 2) on returned the inverse of the stored word, which the
read order makes equal to the previous read's value. The same bench at commit c1a5734 on the
extracted slice gave the same 96 bits, with an access of 6.8289 ns and CLK to SAE of 5.5624 ns
(``signoff sim`` economy at sf_cold, about 7.5 CPU minutes).

What was seen
-------------

A copy of that run to 1850 ns, with the column selects, wordlines, bitlines, data lines, the
output latch and four cells saved, showed that the reads were right and the cells were wrong.
Each economy access holds its wordline for about 4 ns, so the selected cell and the half-selected
cells of its row take one bitline of every column to 0 V. During the read of word 6 (row 1,
column 2, clock edge at 1640 ns) the cells of words 8 and 9 (row 2, columns 0 and 1) lost their
values between two accepted time points, 1644.307 and 1644.835 ns, from 1.330 V to 0.043 V on
the high node. Their wordline stayed within 4 mV of ground and their bitline at 0.3 mV. From
then on the amplifier read the flipped cells correctly and set its output latch within 1 ns of
SAE. In the write of word 9 the select of column 0 stayed below 10 mV; its bitline moved only
because the half-selected cell of word 8 discharged it, so a late column select is ruled out.

A single cell at sf, 0 C and 1.33 V, holding 1 with its wordline at 0 V, its bitline at -50 mV
and the well at 0.3 V, keeps 1.33 V for 50 ns at a 10 ps step. Its pass gate leaks 12 pA against
the pull-up's 15 pA, so no device can flip the cells in half a nanosecond.

Cause
-----

The bench ran at trtol 7, set through ``xtrtol`` over the limit of 1 that the XSPICE devices
impose. ngspice limits the step by the truncation error of each charge, with chgtol (1e-14 C)
as its absolute floor. A storage node holds about 1.3 fC, so its charge never limits the step.
In a step of 0.53 ns the storage node's capacitance is a conductance of about 3 uS against the
latch's tens of uS, and the flipped state of a cell whose high node faces a 0 V bitline is then
also a solution of the step's equations. The Newton iteration reached that solution, and the
error check, blind to those nodes, accepted it. No circuit is at fault.

Fix
---

The economy bench now runs at trtol 3. A copy of the failing run to 1700 ns at trtol 7 with
chgtol 1e-16 kept every cell and read word 8 right, and so did the whole bench at trtol 1, but
they took about 3.5 and 2.1 times the CPU time of trtol 7. Trtol 3 is the largest value
that was tried and passed, at about 1.45 times the CPU time. It is still a step control that no
error check covers on these nodes, so a flip stays possible in principle. The bench's own error
count detects one, because every word is written before it is read, so a flip fails the row
rather than hiding a fault. The other whole-macro benches keep trtol 7 and were not checked for
the same hazard.

The step control also moves the access time. At sf_cold it was 6.8289 ns at trtol 7, 6.6967 ns
at trtol 3 and 6.5177 ns at trtol 1, so trtol 7 read 4.8% slow and trtol 3 2.7% slow against
trtol 1.

Runs
----

Runs on the extracted slice, circuits of commit c1a5734, each with signoff's start-up file.
CPU time is that of the single ngspice process.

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
