Sense amplifier offset budget led by the NMOS, not the latch PMOS
=================================================================

The small-swing read needs an amplifier offset sigma of 12 mV or less at fs_hot and sf_cold in
both modes. A budget from the kit's threshold constants alone (nfet 3.36 mV um, pfet 7.36 mV um
at L = 0.15 and 0.3 um) blamed the latch PMOS (w = 0.84, l = 0.15, 29 mV for the pair) for most
of the 30 mV measured. Lengthening them to w = 1.4, l = 0.5 and the latch NMOS to l = 0.5 left
the sigma at 13 to 16 mV (one amplifier, floating data lines, 30 seeds).

Cause
-----

Two things that the threshold budget leaves out.

The kit's NMOS mismatch model also varies voff, at 7 mV um, twice the threshold constant. In
strong inversion it acts as part of a threshold shift, so an NMOS pair mismatches by more than
3.36 mV um gives. The 30-seed runs fit an effective constant near 5.5 mV um.

The latch NMOS are in series with the input pair from the moment SAE rises, because the outputs
start at the supply, so their mismatch reaches the input almost whole. The latch PMOS turn on
only after the outputs have split. A 10 mV source in series with one gate of a pair moved the
nominal offset by:

.. list-table::
   :header-rows: 1

   * - Device
     - fs_hot, 0
     - fs_hot, 1
     - sf_cold, 0
     - sf_cold, 1
   * - Input pair (xindl)
     - 9.4 mV
     - 10.5 mV
     - 9.4 mV
     - 10.5 mV
   * - Latch NMOS (xndl)
     - 9.4 mV
     - 8.2 mV
     - 7.7 mV
     - 7.0 mV
   * - Latch PMOS (xpdl)
     - under 0.6 mV
     - under 0.6 mV
     - under 0.6 mV
     - 1.2 mV
   * - Precharge, set pull-up, set NMOS
     - under 0.6 mV
     - under 0.6 mV
     - under 0.6 mV
     - under 0.6 mV

Fix
---

The input pair went to w = 8, l = 0.3 um and the latch NMOS to w = 4, l = 0.3 um. The latch PMOS
are w = 1, l = 0.3 um: their gain to the input is 0.12 or less, and l = 0.5 um bought nothing
measurable in offset or in speed. The tail stays at w = 6 um, so SAE's load is unchanged. Budget
per pair, input-referred:

.. list-table::
   :header-rows: 1

   * - Pair
     - Size (um)
     - Threshold sigma of the pair
     - Gain to the input
     - Input-referred
   * - Input pair
     - 8 / 0.3
     - 3.1 mV (7.1 mV with voff at full weight)
     - 1.0
     - 3.1 to 7.1 mV
   * - Latch NMOS
     - 4 / 0.3
     - 4.3 mV (9.9 mV with voff at full weight)
     - 0.7 to 0.94
     - 4.1 to 9.3 mV
   * - Latch PMOS
     - 1 / 0.3
     - 19 mV
     - 0.12 or less
     - 2.3 mV or less

The sum is 5.3 mV from the threshold constants alone and 12 mV with voff at full weight. The
30-seed runs below fall between.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset mean (mV)
     - Offset sigma (mV)
     - Range (mV)
   * - fs_hot, 0
     - -2.8
     - 8.3
     - -19.4 to 14.7
   * - fs_hot, 1
     - -2.8
     - 7.4
     - -17.0 to 13.5
   * - sf_cold, 0
     - -2.0
     - 7.5
     - -16.5 to 14.2
   * - sf_cold, 1
     - 0.0
     - 6.9
     - -13.5 to 14.7

The runs are ``signoff sim CONFIG senseamp_offset --corner CORNER --samples 30 --at
mode=MODE`` with the amplifier of commit 3d821e2, where CONFIG is a copy of the models
configuration with ``benches/blocks/senseamp_offset_tb.sp`` added as the bench senseamp_offset.
The gains come from the same bench at samples 0, with the series source added to a copy of the
amplifier. With 30 seeds a sigma is known to about 13%.

The offset search reads the output latch 2.5 ns after SAE. Read at 1 ns, as the margins bench
does, it counted late decisions near the flip as a 0 and moved the mean by 10 to 35 mV with
slow latch sizes.
