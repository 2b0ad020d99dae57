Read path with 6 fF on each data line
=====================================

A read fires SAE after the wordline has fallen, once the selected bitlines have shared their
charge with the data lines DL and DLB through the column mux, so the amplifier decides the
shared differential. The shared differential falls as the data lines' capacitance rises. The
drawn slice's routed wiring puts about 17.4 fF on each data line, and a redraw of the slice is
to bring it to about 6 fF. The effect of that load was measured on the schematic slice, with the
drawn slice beside it for comparison.

Runs
----

All figures are nominal margins runs, ``signoff sim signoff/akimbo_ram.toml margins --corner C
--samples 0 --at mode=M --at offset_search=0``, one per corner and mode, on commit f086439 and
two scratch copies of it:

- drawn slice: commit f086439 as it is, so the bit slice is the drawn slice's extraction
  (capacitance only) and the other blocks are schematics.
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

In mV, apart from the transfer in %. The differential at SAE is the least of the read of 0 and
the second read of 1, and its greatest is that of the three reads. The bitline differential is
that of the selected pair at SAE, and the swing is the greatest drop of any of the slice's eight
bitlines below the supply during a read.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Slice
     - Differential at SAE (sae_diff_mv)
     - Greatest at SAE (sae_diff_max_mv)
     - Transfer (transfer_pct)
     - Bitline differential (bl_diff_mv)
     - Bitline swing (bl_swing_mv)
   * - sf_cold, economy
     - drawn slice (extracted)
     - 120.6
     - 164.7
     - 99.3
     - 121.3
     - 637.0
   * - sf_cold, economy
     - schematic slice, 17.4 fF on each data line
     - 167.3
     - 178.4
     - 100.0
     - 167.2
     - 573.2
   * - sf_cold, economy
     - schematic slice, 6 fF on each data line
     - 196.5
     - 214.2
     - 100.0
     - 196.5
     - 573.8
   * - ss_cold, economy
     - drawn slice (extracted)
     - 111.5
     - 149.8
     - 99.3
     - 112.2
     - 548.5
   * - ss_cold, economy
     - schematic slice, 17.4 fF on each data line
     - 156.3
     - 164.6
     - 99.9
     - 156.4
     - 508.4
   * - ss_cold, economy
     - schematic slice, 6 fF on each data line
     - 186.6
     - 196.9
     - 99.9
     - 186.7
     - 511.1
   * - tt, economy
     - drawn slice (extracted)
     - 219.7
     - 280.7
     - 99.0
     - 221.8
     - 1036.9
   * - tt, economy
     - schematic slice, 17.4 fF on each data line
     - 288.2
     - 292.3
     - 100.0
     - 288.0
     - 910.2
   * - tt, economy
     - schematic slice, 6 fF on each data line
     - 341.6
     - 350.2
     - 100.0
     - 340.8
     - 910.0
   * - ff_hot, economy
     - drawn slice (extracted)
     - 162.8
     - 202.0
     - 99.1
     - 163.8
     - 795.1
   * - ff_hot, economy
     - schematic slice, 17.4 fF on each data line
     - 213.1
     - 213.8
     - 99.6
     - 213.2
     - 708.7
   * - ff_hot, economy
     - schematic slice, 6 fF on each data line
     - 255.4
     - 256.6
     - 99.8
     - 255.0
     - 708.4
   * - fs_hot, economy
     - drawn slice (extracted)
     - 160.8
     - 189.6
     - 98.3
     - 162.4
     - 738.8
   * - fs_hot, economy
     - schematic slice, 17.4 fF on each data line
     - 206.0
     - 206.1
     - 98.7
     - 207.4
     - 678.8
   * - fs_hot, economy
     - schematic slice, 6 fF on each data line
     - 244.4
     - 246.2
     - 98.6
     - 246.1
     - 685.9
   * - sf_cold, full rate
     - drawn slice (extracted)
     - 208.8
     - 272.1
     - 99.4
     - 209.7
     - 1051.5
   * - sf_cold, full rate
     - schematic slice, 17.4 fF on each data line
     - 286.8
     - 287.6
     - 97.0
     - 288.6
     - 942.1
   * - sf_cold, full rate
     - schematic slice, 6 fF on each data line
     - 344.9
     - 345.8
     - 96.8
     - 346.7
     - 942.4
   * - ss_cold, full rate
     - drawn slice (extracted)
     - 189.5
     - 246.0
     - 99.5
     - 190.4
     - 909.7
   * - ss_cold, full rate
     - schematic slice, 17.4 fF on each data line
     - 244.1
     - 255.9
     - 99.3
     - 245.8
     - 794.7
   * - ss_cold, full rate
     - schematic slice, 6 fF on each data line
     - 291.9
     - 306.6
     - 99.3
     - 293.9
     - 795.0
   * - tt, full rate
     - drawn slice (extracted)
     - 287.3
     - 365.8
     - 99.8
     - 287.7
     - 1353.6
   * - tt, full rate
     - schematic slice, 17.4 fF on each data line
     - 365.8
     - 365.8
     - 96.0
     - 370.4
     - 1199.4
   * - tt, full rate
     - schematic slice, 6 fF on each data line
     - 437.7
     - 437.9
     - 95.6
     - 444.0
     - 1199.4
   * - ff_hot, full rate
     - drawn slice (extracted)
     - 235.2
     - 305.5
     - 97.7
     - 239.6
     - 1204.1
   * - ff_hot, full rate
     - schematic slice, 17.4 fF on each data line
     - 287.2
     - 288.8
     - 92.3
     - 309.5
     - 1071.0
   * - ff_hot, full rate
     - schematic slice, 6 fF on each data line
     - 339.6
     - 341.6
     - 91.4
     - 369.2
     - 1070.5
   * - fs_hot, full rate
     - drawn slice (extracted)
     - 203.5
     - 243.1
     - 99.0
     - 204.7
     - 935.8
   * - fs_hot, full rate
     - schematic slice, 17.4 fF on each data line
     - 258.8
     - 259.2
     - 98.3
     - 260.6
     - 845.8
   * - fs_hot, full rate
     - schematic slice, 6 fF on each data line
     - 307.8
     - 308.5
     - 98.2
     - 309.9
     - 845.4

Discussion
----------

On the schematic slice, 6 fF in place of 17.4 fF on each data line raises the differential at
SAE by 29 to 30 mV at sf_cold and ss_cold in economy (167.3 to 196.5 and 156.3 to 186.6 mV),
and by 38 to 72 mV at the other corners and at full rate. The transfer stays between 91 and
100%, and the bitline differential at SAE rises with the data lines' differential, because the
selected bitlines share their charge with a smaller load. The bitline swing moves by 7.1 mV
at most.

The drawn slice gives 45 to 47 mV less than the schematic slice with the same 17.4 fF at
sf_cold and ss_cold in economy (120.6 against 167.3, and 111.5 against 156.3 mV), and misses
the differential row's 150 mV at both. Its wiring couples the unselected bitlines into the data
lines and loads the amplifier's own nets, which the schematic cases leave out, and its bitlines
swing 40 to 154 mV further. The schematic figures with 6 fF are therefore no prediction for the
redrawn slice, whose own extraction has to be run before the differential row at ss_cold in
economy can be taken as met.
