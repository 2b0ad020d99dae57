Amplifier offset and output latch timing on the drawn slice
===========================================================

The sense amplifier of the drawn slice is placed and routed as a mirror image about one vertical
axis. Each device on the side of DL has a twin on the side of DLB at the mirrored slot, drawn
with its contacts swapped. The input pair and the latch NMOS pair are two fingers each, placed a
b a b between shorted dummies, and the latch PMOS pair a b a b between the two output precharge
devices. The tail device is split into two fingers of 3 um either side of the axis. The common
centroid of the earlier a b b a order is given up, because only a b a b maps DL onto DLB under
the mirror.

The router of ``layout/bitslice.tcl`` puts the metal3 trunks on a grid that has a slot on the
axis. The pairs that reach more than one channel (DL and DLB, the amplifier's inner drains, its
outputs, QLAT and QLAT_B) take two slots mirrored about the axis, the tail takes the axis, and
SAE takes two trunks mirrored about it. In each channel the pairs and these two nets take one
block of adjacent metal2 tracks, nested so that twins lie at equal distances from the middle of
the block, with the tail or SAE in the middle. The set and reset nodes are a pair of the same
kind within their one channel.

The high-threshold implant is drawn over each run of such devices in a row rather than as one
box a row, because the output row now has a standard-threshold pull-up between its keepers and
the Q driver.

Offset from unlike wiring
-------------------------

The first drawn slice placed every trunk at the free slot nearest the mean position of its net's
pins, so the two halves of the amplifier had different trunk slots, track spans and neighbours.
At nominal the amplifier's offset was 25 to 32 mV at full rate and 30 to 65 mV in economy,
against 6 to 8 mV on the schematic.

A first mirrored trial still had a single SAE trunk on the DL side of the axis. It coupled 1.19
fF into OUT_DL and 0.21 fF into OUT_DLB, and the offset at tt rose to 116 mV. A second trial put
SAE on the axis and the tail on two trunks. It kept SAE's wiring at 8.9 fF, but the SAE trunk
ran beside both drain trunks (1.38 fF each), the tail's wiring grew to 12.6 fF, and QLAT 1 ns
after SAE at ss_cold in economy was 0.27 V further from its value than with the layout kept.

The totals of Magic's wiring capacitors on each net, and the couplings between some of them,
from the extracted slice of the margins runs at tt (the same extraction as the slice's own
sign-off run, capacitance only):

.. list-table::
   :header-rows: 1

   * - Net
     - First drawn slice (fF)
     - Mirrored (fF)
     - Mirrored, with the latch changes below (fF)
   * - DL, DLB
     - 18.54, 18.05
     - 16.90, 16.23
     - 17.21, 16.57
   * - inner drains
     - 9.01, 7.60
     - 7.81, 7.87
     - 7.81, 7.87
   * - amplifier outputs
     - 13.19, 13.55
     - 11.25, 11.65
     - 11.48, 11.68
   * - QLAT, QLAT_B
     - 5.92, 8.51
     - 5.91, 8.21
     - 6.36, 9.79
   * - set, reset
     - 1.26, 1.16
     - 1.05, 1.20
     - 1.08, 1.15
   * - tail
     - 10.55
     - 9.10
     - 9.69
   * - SAE
     - 9.65
     - 15.06
     - 15.49
   * - SAE to DL, DLB
     - 1.41, 0.23
     - 1.46, 1.45
     - 1.56, 1.55
   * - SAE to the amplifier outputs
     - 1.09, 0.98
     - 1.38, 1.21
     - 1.38, 1.21
   * - tail to the inner drains
     - 2.40, 1.44
     - 2.42, 2.15
     - 2.42, 2.15
   * - QLAT to OUT_DL, QLAT_B to OUT_DLB
     - 0.54, 1.66
     - 0.93, 1.21
     - 0.18, 0.56

QLAT_B stays the heavier of the latch nodes because it drives the Q driver. SAE's wiring grew by
5.8 fF a slice with its second trunk. The margins bench then still loaded SAE with the other
three slices' wiring as 9.0 fF each and their tails as 2 um each, light on SAE by about 20 fF of
wiring and 12 um of gate. The section on SAE's load below has what that hid.

Output latch late at ss_cold in economy
---------------------------------------

The nominal margins run at ss_cold in economy (1.33 V, 0 C) counted 1 error on the first drawn
slice and on the mirrored one. The read of 0 in cycle 2 left QLAT at 1.03 V 1 ns after SAE. A
copy of the run folder, probed by hand with signoff's start-up file, gave for the mirrored
slice:

.. list-table::
   :header-rows: 1

   * - Step of the read of 0
     - Time (ps)
   * - SAE, 10% to 90%
     - 672
   * - SAE's 50% crossing to OUT_DLB's
     - 512
   * - OUT_DLB to QLAT_B rising through half the supply
     - 321
   * - QLAT_B to QLAT falling through half the supply
     - 250

A read of 0 passes through both sides of the NAND latch, and QLAT_B carries the Q driver, its
wiring and the coupling to a falling OUT_DLB beside it. Trials on copies of the extracted
netlist showed that no single change brought QLAT below half the supply in time. The latch is
set in time with all four of these together:

* The QLAT pair is crossed in the router, so QLAT_B's trunk and tracks run beside OUT_DL and
  QLAT's beside OUT_DLB, neighbours that fall together in a read.
* The set pull-ups (xsetp1, xrstp1) are 3 um wide instead of 2 um.
* The high-threshold keepers (xsetp2, xrstp2) are 0.42 um wide instead of 1 um.
* The tail is 6 um wide instead of 4 um.

In those trials QLAT was still at 0.80 V without the wider pull-ups and at 0.50 V without the
narrower keepers. In the nominal run the read of 0 now leaves QLAT at 0.35 V 1 ns after SAE. SAE
to Q on the slice's read bench is 0.657 ns at worst (ss_cold), against 0.699 ns before. Standby
current at ff_hot (``signoff sim signoff/akimbo_ram.toml standby --corner ff_hot``) is 0.739 uA,
against the 0.57 uA given in the note on the output latch not set within the SAE pulse, and the
2 uA row.

Results
-------

Nominal margins runs (``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples 0
--at mode=MODE``) on the drawn slice's extraction, every other block its schematic. The offsets
before are the run records' nominal runs of the first drawn slice, of which tt at full rate and
ss_cold in economy were rerun here with the same figures.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset, first slice (mV)
     - Offset, mirrored (mV)
     - Offset, final (mV)
     - Read margin (mV)
     - Write level (%)
     - Disturb (%)
     - Errors
   * - tt, 0
     - 30.5
     - 10.9
     - 15.9
     - 1477
     - 99.14
     - 10.82
     - 0
   * - ss_cold, 0
     - 25.4
     - 7.3
     - 7.4
     - 1338
     - 99.19
     - 9.19
     - 0
   * - ff_hot, 0
     - 32.4
     - 8.1
     - 17.8
     - 1579
     - 99.24
     - 12.38
     - 0
   * - fs_hot, 0
     - 31.3
     - 7.1
     - 12.1
     - 1269
     - 99.28
     - 10.56
     - 0
   * - sf_cold, 0
     - 24.7
     - 7.0
     - 12.1
     - 1361
     - 99.03
     - 10.32
     - 0
   * - tt, 1
     - 32.7
     - 15.4
     - 20.4
     - 1153
     - 99.02
     - 9.90
     - 0
   * - ss_cold, 1
     - 64.8
     - 38.6
     - 38.6
     - 1104
     - 99.44
     - 7.85
     - 0
   * - ff_hot, 1
     - 29.8
     - 12.0
     - 16.9
     - 1232
     - 99.60
     - 11.40
     - 0
   * - fs_hot, 1
     - 37.1
     - 19.7
     - 19.7
     - 1107
     - 99.33
     - 9.33
     - 0
   * - sf_cold, 1
     - 48.4
     - 32.0
     - 31.8
     - 1100
     - 99.40
     - 7.57
     - 0

In economy the offset search's decision is whether QLAT has risen 1 ns after SAE, and at ss_cold
and sf_cold QLAT rises only part of the way near the flip, so those offsets include the
amplifier's slow resolution of a small input as well as its offset. The latch changes moved the
full-rate offsets up by 0 to 10 mV. The timing bench at ss_cold (``signoff sim
signoff/akimbo_ram.toml timing --corner ss_cold``) met its five rows on the schematic.

On the whole macro with the final slice, the economy bench at ss_cold read back every bit, with
the slowest clock edge to data out at 7.326 ns against 7.144 ns in the run records' sign-off
run. The full-rate bench at tt read back every bit, with the slowest access at 2.003 ns as
before. The standby bench gave 0.014 uA at tt and 0.092 uA at tt and 85 C, against 0.081 uA.

SAE's load and driver
---------------------

Once the margins bench carried the mirrored slice's SAE wiring (15.5 fF a slice) and the other
three slices' 6 um tails, SAE at ss_cold in economy rose slower, CLK to SAE grew from 5.216 to
5.378 ns, and the read of 0 again left QLAT at 0.86 V 1 ns after SAE (1 error). SAE's driver
was still the 6 um high-threshold PMOS sized for the first slice. With 12 um (and the NMOS
from 2 to 3 um) QLAT was at 0.20 V and the error count 0. Widening the NAND3 before it from
1.5 to 2.5 um moved SAE 70 ps earlier and gained nothing at the latch, so it was left. The
timing bench now loads SAE, PCH_B and WDEN with the drawn slices' wiring as well (106, 126 and
31 fF), and every one of its rows is met at all five corners, at 0 C and 85 C and in both modes
(SAE at least 0.543 ns wide, ff_hot, full rate, 0 C).

Nominal margins runs with the SAE driver of 12 um and the bench's SAE load corrected, run as
above:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset (mV)
     - Read margin (mV)
     - Write level (%)
     - Disturb (%)
     - Errors
     - CLK to SAE (ns)
   * - tt, 0
     - 15.7
     - 1472
     - 99.13
     - 10.82
     - 0
     - 1.487
   * - ss_cold, 0
     - 12.4
     - 1343
     - 99.19
     - 9.19
     - 0
     - 2.167
   * - ff_hot, 0
     - 17.8
     - 1579
     - 99.24
     - 12.38
     - 0
     - 1.186
   * - fs_hot, 0
     - 12.2
     - 1278
     - 99.28
     - 10.56
     - 0
     - 1.866
   * - sf_cold, 0
     - 12.1
     - 1361
     - 99.03
     - 10.33
     - 0
     - 1.975
   * - tt, 1
     - 20.3
     - 1148
     - 99.02
     - 9.92
     - 0
     - 3.394
   * - ss_cold, 1
     - 38.6
     - 1102
     - 99.44
     - 7.84
     - 0
     - 5.244
   * - ff_hot, 1
     - 16.8
     - 1232
     - 99.60
     - 11.42
     - 0
     - 2.499
   * - fs_hot, 1
     - 19.6
     - 1096
     - 99.35
     - 9.32
     - 0
     - 3.621
   * - sf_cold, 1
     - 27.1
     - 1102
     - 99.38
     - 8.10
     - 0
     - 5.193

The greatest disturb is at ff_hot at full rate and the lowest write level at tt in economy
(99.024% against 99.032% at sf_cold at full rate), both outside the margin rows' fs_hot and
sf_cold, so each has a project row of 30 seeds there.
