Wiring capacitance of the drawn slice
=====================================

.. image:: ../bitslice_layout.png
   :alt: layout of the bit slice

The picture is made from the slice's GDS by ``layout/plot.py`` (``make layout-image``), so it
must be remade after a change to the layout script.

The slice is drawn by ``layout/bitslice.tcl`` as rows of single-finger devices from the kit's
generators, on a 1.2 um slot, so each column of precharge, equalize and mux devices sits on
the array's 2.4 um column pitch. A channel router joins them. Gate stubs in metal1 rise to
metal2 tracks above their row, drain and source stubs fall to tracks below it, and nets that
reach several channels run on metal3 trunks. The slice is 9.93 um wide and 74.4 um tall
(738 um2), because the trunks take slightly more than the 9.6 um of four columns.

The amplifier's input pair and its two latch pairs are each split into two fingers. The
amplifier is now drawn as a mirror image about one axis, and its wiring is given in the note on
the amplifier offset and output latch timing on the drawn slice.

Extraction (capacitance only) of the first drawn slice gave far more wiring than the
schematic's estimates:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
     - Schematic estimate (fF)
   * - DL, DLB
     - 17.7, 17.2
     - 2 each (now removed)
   * - amplifier outputs
     - 12.5, 12.9
     - none
   * - QLAT, QLAT_B
     - 5.3, 7.8
     - none
   * - amplifier tail
     - 8.6
     - none
   * - SAE
     - 9.0
     - part of 8 at the top level
   * - PCH_B
     - 5.9
     - part of 8 at the top level

These are the totals of Magic's wiring capacitors on each net in the slice's own sign-off run
(``signoff run signoff/bitslice.toml``, drc, lvs and pex). The routing runs every net over
full-height channels, so each net of the amplifier collects 20 um of metal2 and 10 to 20 um of
metal3. The first row order spread the amplifier over five rows with the well switch between
its NMOS and PMOS, and its outputs carried 17 to 19 fF. Grouping the amplifier and the output
latch into adjacent rows, and splitting the Q driver so that the output rows are as short as
the latch's, brought them to the figures above. A denser layout with shared diffusion and
local interconnect inside the amplifier would have to cut these nets further.

The data lines lose about half of the read differential to this wiring. On the slice's read
bench at tt, a 15 uA cell for the wordline pulse gave 289 mV at SAE on an earlier routing,
against 691 mV on the schematic, with SAE from a source.
