Clock gate misses the 0.5 ns setup at ss_cold in economy
========================================================

The ports allow CEN to take its value 0.5 ns before the rising edge of CLK, and the benches
drive it that way from the kit's buffers. In the first timing block, CEN passed an inverter,
the NAND3 of READY, CEN and CLAMP, the transmission gate of the clock-gate latch and the
latch's inverter before the keeper closed on the clock edge. At ss_cold in economy (1.33 V,
0 C) that path was too slow, so accesses were dropped. The economy bench read back 72 bits
wrong, and the timing bench at ss_cold in economy found 3 wrong cycles at 0 C and 1 at 85 C
(block of commit dc1e998).

Note that the buffers use part of the 0.5 ns. At ss_cold in economy the CEN buffer's output
crosses half supply about 0.36 ns after its input begins to move and the CLK buffer's about
0.25 ns after, so CEN leads CLK by about 0.4 ns at the block's pins.

Fix
---

The enable is now formed in two parts. READY and CLAMP, which change on falling edges half a
cycle ahead, give ok_b through a NAND2. The latch is a clocked NOR of CEN and ok_b that is
open while CLK is low, with CEN on the devices next to the latch node, so a late CEN passes
one gate. The latch node feeds the gated-clock NAND3 directly.

A first version closed the latch's pull-up and its keeper on CLK. It still dropped 3 cycles
at ss_cold in economy and 0 C: the latch node had reached 65% of the supply at the edge, the
inverter that drives the keeper had not switched, and the keeper pulled the node back low.
The pull-up and the keeper's pull-down now close on clk_d, a copy of CLK two inverters late,
and the keeper is made weak (L = 0.5 um). A latch still rising at the edge then completes,
and its access starts a little later instead of being lost. The pull-down side still closes
on clk_b, so a CEN that rises at setup blocks the access as before.

Results
-------

Timing bench with a 20 ps step, block of commit ccb39f3, schematic:

.. list-table::
   :header-rows: 1

   * - Run
     - Setup errors
     - Latch at the edge, worst
   * - Every corner, both modes, 0 C and 85 C, 0.5 ns of setup
     - 0
     - 69% (sf_cold, economy, 0 C)
   * - ss_cold and sf_cold, economy, 0 C, 0.2 ns of setup
     - 0
     - 2% and 3%
   * - ss_cold and sf_cold, economy, 0 C, 0.1 ns of setup
     - 3 and 4
     - below 0

The latch level is the latch node at the clock edge as a share of the supply toward the value
that the cycle needs. Below about 50% the access still happens because the latch completes
after the edge, so the count of wrong cycles is the criterion and the level is printed beside
it.
