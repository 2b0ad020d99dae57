Active power over the small-swing read's goal
=============================================

The small-swing read was planned to bring the power bench at tt to 0.34 mW or less. The sign-off
run of commit 6697080 gives 0.4208 mW, against 0.3842 mW before the read tap (the note on the read
tap: the bitlines' swing does not set it) and 0.392 mW before the amplifier's resize. The same
bench on commit f086439, run with ``signoff sim`` on a clone and not as a sign-off run, gives
0.4615 mW, and the sign-off run of commit 3d9425c, whose read delay and leakage were tuned after
f086439, 0.4705 mW.

Where it goes
-------------

The power bench at tt was run with ``signoff sim signoff/akimbo_ram.toml power --corner tt`` on
scratch copies whose top netlist feeds each block's VDD through its own 0 V source, and whose
timing block feeds the pull-ups of its four output drivers (PCH_B, SAE, WLEN and WDEN) through
one more. The first split was made on commit 7249aa8, where the bench's figure moved from 0.4208
to 0.4203 mW. The second was made on commit f086439, where SAE fires after the wordline has
fallen and the mux pmos is low-vt at w = 3.36, l = 0.35. Its scratch copy also saves the 32
bitlines and measures the lowest of them in each read cycle, and gives 0.4614 mW against 0.4615
mW for the same bench on f086439 unchanged. Both runs use the drawn slice's extraction
(capacitance only) and schematics for the other blocks. Averages over the bench's window (30 to
230 ns: ten writes and ten reads at 100 MHz), at 1.8 V:

.. list-table::
   :header-rows: 1

   * - Block
     - 7249aa8, current (uA)
     - 7249aa8, power (mW)
     - f086439, current (uA)
     - f086439, power (mW)
   * - timing block, its four output drivers
     - 38.2
     - 0.069
     - 39.3
     - 0.071
   * - timing block, the rest: input inverters, clock gate, write and read delay chains
     - 46.7
     - 0.084
     - 48.4
     - 0.087
   * - four bit slices (drawn, extracted), about the same each
     - 116.7
     - 0.210
     - 119.7
     - 0.215
   * - row decoder and wordline drivers
     - 19.3
     - 0.035
     - 19.1
     - 0.034
   * - column decoder
     - 11.8
     - 0.021
     - 29.4
     - 0.053
   * - array, through its VDD pin
     - 0.7
     - 0.001
     - 0.4
     - 0.001
   * - well bias source VPWB, at 0.3 V
     - 0.5
     - 0.0001
     - 0.2
     - 0.0001
   * - total through VDD, and the power with VPWB
     - 233.4
     - 0.420
     - 256.3
     - 0.461

Most of the rise on f086439 is in the column decoder, whose select lines now drive the gates of
the wider low-vt mux pmos in four slices, 17.6 uA more. The slices take 3.0 uA more and the
timing block 2.8 uA more.

Bitline swing
-------------

The scratch copy of f086439 above measures, in the same run, the lowest of the 32 bitlines
from each read's clock edge to the next. Every cell of the selected row pulls its bitline, so
the lowest bitline is that of any of the 16 columns, not only the four read. The swing below the
1.8 V supply, in mV, for the bench's ten reads (row, column):

.. list-table::
   :header-rows: 1

   * - Read
     - 0, 0
     - 0, 1
     - 0, 2
     - 0, 3
     - 1, 0
     - 1, 1
     - 1, 2
     - 1, 3
     - 2, 0
     - 2, 1
   * - Greatest bitline swing (mV)
     - 1131
     - 1093
     - 1288
     - 1238
     - 1054
     - 1273
     - 1283
     - 1217
     - 1133
     - 1087

The bitlines now swing 1.05 to 1.29 V in a read at tt and full rate, while the amplifier
decides a differential of about 0.29 V there. The swing is what the row's cells draw from their
bitlines while the wordline is open, from PCH_B to the read tap. The margins bench gives 1354 mV
at tt and full rate for its own data pattern (the note on the read path with 6 fF on each data
line). The charge that restores the
bitlines is drawn by the precharge devices in the slices, so it is inside the slices' 0.215 mW,
and the split above does not separate it from the slices' other parts. A split of the slices'
supply into the bitline precharge and the rest was not measured here, since the extracted
slice has no separate precharge supply.

The wake sequencer draws nothing from VDD in this bench, whose input buffers have their own
supply. Half of the power is in the four slices, whose routed wiring puts about 17 fF on each
data line and 12 fF on each amplifier output (pending ``review_T4``), and whose precharge and
output latch switch in every access. The timing block's internal part, 0.084 mW on 7249aa8 and
0.087 mW on f086439, is a fifth of the macro: its write chain (six inverters at l = 0.5 and two at 0.55), its read delay (six
stages on 7249aa8, four and a three-stage wordline-off detect on f086439) and its end-of-access chain (seven) all switch in every access, and their slow
long-channel edges may draw crossing current besides their charge; the split does not separate
the two.

Fix
---

None yet. The slices' share goes with the slice's redraw by placement, which takes its channel
wiring away; the timing block's chains were not changed here, since every row of the timing
block, the write level and the read margins would move with them. The goal stays open in the
pending list (``active_power_small_swing``); the specification's row of 0.6 mW is met.
