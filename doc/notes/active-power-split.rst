Active power over the small-swing read's goal
=============================================

The small-swing read was planned to bring the power bench at tt to 0.34 mW or less. The sign-off
run of commit 6697080 gives 0.4208 mW, against 0.3842 mW before the read tap (the note on the read
tap: the bitlines' swing does not set it) and 0.392 mW before the amplifier's resize.

Where it goes
-------------

The power bench at tt was run with ``signoff sim signoff/akimbo_ram.toml power --corner tt`` on a
scratch copy of commit 7249aa8 whose top netlist feeds each block's VDD through its own 0 V
source, and whose timing block feeds the pull-ups of its four output drivers (PCH_B, SAE, WLEN
and WDEN) through one more. The bench's figure moved from 0.4208 to 0.4203 mW. Averages over the
bench's window (30 to 230 ns: ten writes and ten reads at 100 MHz), at 1.8 V:

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - Power (mW)
   * - timing block, its four output drivers
     - 38.2
     - 0.069
   * - timing block, the rest: input inverters, clock gate, write and read delay chains
     - 46.7
     - 0.084
   * - four bit slices (drawn, extracted), about the same each
     - 116.7
     - 0.210
   * - row decoder and wordline drivers
     - 19.3
     - 0.035
   * - column decoder
     - 11.8
     - 0.021
   * - array, through its VDD pin
     - 0.7
     - 0.001
   * - well bias source VPWB, at 0.3 V
     - 0.5
     - 0.0001

The wake sequencer draws nothing from VDD in this bench, whose input buffers have their own
supply. Half of the power is in the four slices, whose routed wiring puts about 17 fF on each
data line and 12 fF on each amplifier output (pending ``review_T4``), and whose precharge and
output latch switch in every access. The timing block's internal part, 0.084 mW, is a fifth of
the macro: its write chain (six inverters at l = 0.5 and two at 0.55), its read delay (six
stages) and its end-of-access chain (seven) all switch in every access, and their slow
long-channel edges may draw crossing current besides their charge; the split does not separate
the two.

Fix
---

None yet. The slices' share goes with the slice's redraw by placement, which takes its channel
wiring away; the timing block's chains were not changed here, since every row of the timing
block, the write level and the read margins would move with them. The goal stays open in the
pending list (``active_power_small_swing``); the specification's row of 0.6 mW is met.
