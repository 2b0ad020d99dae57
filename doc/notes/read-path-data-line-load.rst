Read path with 6 fF on each data line
=====================================

A read fires SAE after the wordline has fallen, once the selected bitlines have shared their
charge with the data lines DL and DLB through the column mux, so the amplifier decides the
shared differential. The shared differential falls as the data lines' capacitance rises. The
drawn slice's routed wiring puts about 17.4 fF on each data line, and the slice's redraw by
placement is to bring it to about 6 fF, so the read tap that holds the window on the routed
slice will not hold on the redrawn one.

Runs
----

All figures are nominal margins runs, ``signoff sim signoff/akimbo_ram.toml margins --corner C
--samples 0 --at mode=M --at offset_search=0``, one per corner and mode, on the circuits of
commit 3d9425c:

- drawn slice: the sign-off run of commit 3d9425c, whose bit slice is the drawn slice's
  extraction (capacitance only) and whose other blocks are schematics.
- schematic slice, 17.4 fF: a scratch copy whose configuration lists the bit slice without its
  layout, so that the schematic slice is simulated, and whose ``bitslice`` subcircuit has a
  capacitor of 17.4 fF from each of DL and DLB to VSS, and one of 6 fF from each of its eight
  bitlines to VSS, for the bitline wire that the extraction also carries.
- schematic slice, 6 fF: the same with 6 fF on each data line.

The added capacitors go to VSS. The drawn slice couples about 6.8 fF of each data line's wire
to the slice's bitlines (note on the margins bench's data pattern), and the schematic cases
carry none of that coupling.

Results
-------

In mV, apart from the share in %. The differential at SAE is the least of the read of 0 and the
second read of 1, and its greatest is that of the three reads. The share is the data lines'
differential over the selected bitlines' at SAE. The bitline differential is that of the
selected pair at SAE, and the swing is the greatest drop of any of the slice's eight bitlines
below the supply during a read.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Slice
     - Differential at SAE
     - Greatest at SAE
     - Share
     - Bitline differential
     - Bitline swing
   * - sf_cold, economy
     - drawn slice (extracted)
     - 345.8
     - 427.6
     - 92.6
     - 371.6
     - 1322.1
   * - sf_cold, economy
     - schematic slice, 17.4 fF on each data line
     - 458.2
     - 466.9
     - 98.6
     - 463.8
     - 1273.0
   * - sf_cold, economy
     - schematic slice, 6 fF on each data line
     - 553.9
     - 557.0
     - 95.8
     - 576.2
     - 1273.0
   * - ss_cold, economy
     - drawn slice (extracted)
     - 254.9
     - 319.5
     - 98.7
     - 258.3
     - 1127.8
   * - ss_cold, economy
     - schematic slice, 17.4 fF on each data line
     - 337.2
     - 338.3
     - 99.8
     - 337.7
     - 1016.0
   * - ss_cold, economy
     - schematic slice, 6 fF on each data line
     - 399.0
     - 403.8
     - 99.8
     - 399.9
     - 1015.0
   * - tt, economy
     - drawn slice (extracted)
     - 311.0
     - 388.4
     - 98.6
     - 315.5
     - 1301.8
   * - tt, economy
     - schematic slice, 17.4 fF on each data line
     - 409.8
     - 415.7
     - 99.8
     - 410.2
     - 1217.0
   * - tt, economy
     - schematic slice, 6 fF on each data line
     - 489.4
     - 497.5
     - 99.8
     - 489.4
     - 1217.0
   * - ff_hot, economy
     - drawn slice (extracted)
     - 270.2
     - 338.7
     - 99.0
     - 272.6
     - 1233.2
   * - ff_hot, economy
     - schematic slice, 17.4 fF on each data line
     - 359.6
     - 359.7
     - 99.7
     - 359.7
     - 1134.0
   * - ff_hot, economy
     - schematic slice, 6 fF on each data line
     - 429.0
     - 429.4
     - 99.8
     - 428.4
     - 1133.0
   * - fs_hot, economy
     - drawn slice (extracted)
     - 225.8
     - 263.8
     - 98.5
     - 227.9
     - 1000.9
   * - fs_hot, economy
     - schematic slice, 17.4 fF on each data line
     - 282.3
     - 283.1
     - 98.9
     - 284.1
     - 907.3
   * - fs_hot, economy
     - schematic slice, 6 fF on each data line
     - 335.1
     - 335.4
     - 98.8
     - 337.3
     - 916.0
   * - sf_cold, full rate
     - drawn slice (extracted)
     - 351.7
     - 446.5
     - 98.3
     - 356.8
     - 1538.8
   * - sf_cold, full rate
     - schematic slice, 17.4 fF on each data line
     - 439.5
     - 459.9
     - 97.5
     - 450.7
     - 1434.0
   * - sf_cold, full rate
     - schematic slice, 6 fF on each data line
     - 528.2
     - 554.1
     - 97.6
     - 541.2
     - 1434.0
   * - ss_cold, full rate
     - drawn slice (extracted)
     - 276.1
     - 347.4
     - 99.3
     - 278.1
     - 1257.2
   * - ss_cold, full rate
     - schematic slice, 17.4 fF on each data line
     - 368.6
     - 373.2
     - 99.8
     - 369.5
     - 1143.0
   * - ss_cold, full rate
     - schematic slice, 6 fF on each data line
     - 441.2
     - 446.9
     - 99.9
     - 441.8
     - 1143.0
   * - tt, full rate
     - drawn slice (extracted)
     - 370.6
     - 469.8
     - 99.7
     - 371.4
     - 1620.5
   * - tt, full rate
     - schematic slice, 17.4 fF on each data line
     - 451.1
     - 458.9
     - 96.5
     - 467.2
     - 1480.0
   * - tt, full rate
     - schematic slice, 6 fF on each data line
     - 538.8
     - 548.4
     - 96.3
     - 559.4
     - 1477.0
   * - ff_hot, full rate
     - drawn slice (extracted)
     - 353.2
     - 448.1
     - 99.0
     - 355.6
     - 1668.1
   * - ff_hot, full rate
     - schematic slice, 17.4 fF on each data line
     - 425.3
     - 430.5
     - 93.7
     - 453.2
     - 1530.0
   * - ff_hot, full rate
     - schematic slice, 6 fF on each data line
     - 503.6
     - 511.7
     - 93.0
     - 541.2
     - 1529.0
   * - fs_hot, full rate
     - drawn slice (extracted)
     - 259.4
     - 312.6
     - 99.1
     - 260.5
     - 1164.2
   * - fs_hot, full rate
     - schematic slice, 17.4 fF on each data line
     - 323.9
     - 324.0
     - 98.4
     - 328.2
     - 1062.0
   * - fs_hot, full rate
     - schematic slice, 6 fF on each data line
     - 385.4
     - 385.6
     - 98.4
     - 390.5
     - 1062.0

Discussion
----------

On the schematic slice, 6 fF in place of 17.4 fF on each data line raises the differential at
SAE by 18 to 21% at every corner, to 553.9 mV at sf_cold and 399.0 mV at ss_cold in economy, and
its greatest passes the 500 mV of row sae_swing at tt and ff_hot at full rate and at sf_cold in
both modes (up to 557.0 mV). The share stays above 93%, and the bitlines' swing does not move,
since it is set by the unselected bitlines, which the data lines do not load.

The drawn slice gives less than the schematic slice with the same 17.4 fF, 57 to 112 mV less at
the five corners in both modes, because its wiring couples the unselected bitlines into the data
lines and loads the amplifier's own nets, which the schematic cases leave out. The schematic
figures with 6 fF are therefore an estimate. The read tap is derived again on the redrawn
slice's own extraction, where a shorter read pulse can take the window back under 500 mV.
