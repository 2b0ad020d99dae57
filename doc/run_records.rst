Run records
===========

Each figure below names the run that made it. Unless a section says otherwise, the bit slice is
the drawn slice's capacitance extraction and every other block is its hand-written schematic.

Sign-off run
------------

``bash .ci/run`` in a fresh clone of commit 8e2caf1 with an empty HOME, which ran
``signoff run signoff/bitslice.toml`` and then ``signoff run signoff/akimbo_ram.toml`` on 8 cores.
The run took 28.4 minutes and 205.4 CPU minutes (user and system time of the whole of
``.ci/run``, as ``/usr/bin/time`` gave them), of which 194.7 were ngspice. The verdicts were SIGNOFF
PASS for the slice and SIGNOFF OPEN for the macro, whose failed rows are all in the pending list.
A run of the commit before (04fb83f, the same circuits and benches with a shorter pending list)
gave the same figures in 28.5 minutes and 205.6 CPU minutes, and a run of commit 02f97d4
(the same circuits and benches, with the documents and the pending list changed) gave the same
verdicts in 27.4 minutes and 197.7 CPU minutes. The CPU time of the same run varies by about 4%,
and two of the three runs were over 200 CPU minutes, so the budget stays in the pending list.

The slice's own configuration: zero DRC errors, an LVS match of 71 devices and 26 ports, the
layout fault caught, and its row:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - SAE to Q into 20 fF, the worse of a read of 0 and a read of 1 through the drawn slice, timed by the timing block
     - at most 1.5
     - 0.69855
     - ns
     - ss_cold
     - 0.3478
     - 0.69855
     - met

The macro's rows (``spec/table.md`` of the run, written out by ``doc/spec_table.py``). signoff
words every status "on the schematic" because four blocks have no layout; the bit slice in these
runs is extracted. The timing block's fault (``tests/faults/sae_write_end_tap.patch``) was
caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Full rate at 100 MHz: bits read back wrong after a checkerboard is written to all 64 words (whole circuit)
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Full rate: clock edge to data out at 50% into 20 fF, slowest of the 64 reads (whole circuit)
     - at most 4.5
     - 3.0049
     - ns
     - ss_cold
     - 1.577
     - 3.0049
     - met on the schematic
   * - Economy at 25 MHz and vdd_eco: bits read back wrong after the inverse checkerboard is written to 32 words
     - at most 0
     - 96
     - bits
     - sf_cold
     - 0
     - 96
     - missed on the schematic
   * - Economy: clock edge to data out at 50% into 20 fF, slowest of the 32 reads
     - at most 12
     - 7.1438
     - ns
     - ss_cold
     - 3.2274
     - 7.1438
     - met on the schematic
   * - Bitline differential at sense enable minus the sense amplifier's offset, mean minus 3 sigma of 30 seeds
     - at least 40
     - 1019
     - mV
     - fs_hot mode=1, 3sigma of 30 samples
     - 1019
     - 1421.3
     - met on the schematic
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed
     - at least 80
     - 98.905
     - %
     - sf_cold mode=1 sample 5
     - 98.905
     - 99.582
     - met on the schematic
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed
     - at most 30
     - 13.049
     - %
     - fs_hot mode=0 sample 26
     - 7.7327
     - 13.049
     - met on the schematic
   * - Half-selected cells that flip, every seed
     - at most 0
     - 0
     - cells
     - fs_hot mode=0 sample 1
     - 0
     - 0
     - met on the schematic
   * - At 100 MHz: sleep release to the retained data out of the first read, 50% into 20 fF
     - at most 30
     - 27.313
     - ns
     - ss_cold
     - 25.958
     - 27.313
     - met on the schematic
   * - At 100 MHz: bits of the first read after sleep that differ from the data written before sleep
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Current from every supply in sleep with CLK held low and inputs static, from the settled end of a transient
     - at most 2
     - 0.5723
     - uA
     - ff_hot
     - 0.5723
     - 0.5723
     - met on the schematic
   * - Power at 100 MHz with an alternating pattern, the well-bias source included
     - at most 0.6
     - 0.378
     - mW
     - tt
     - 0.378
     - 0.378
     - met on the schematic
   * - Full rate at typical: bits read back wrong after the checkerboard
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Real-number model's access time against the transistors', worse of the two modes
     - at most 10
     - 
     - %
     - 
     - 
     - 
     - not measured
   * - Failed checks of the self-checking bench around the model
     - at most 0
     - 
     - checks
     - 
     - 
     - 
     - not measured
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 
     - outputs
     - 
     - 
     - 
     - not measured
   * - Violations of the routed wake sequencer: router DRC and antenna
     - at most 0
     - 
     - violations
     - 
     - 
     - 
     - not measured
   * - Worst setup slack at the slow and fast corners with a 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Worst hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Stretch: full-rate access at typical, drawn core extracted
     - at most 3
     - 2.0031
     - ns
     - tt
     - 2.0031
     - 2.0031
     - met on the schematic (stretch)
   * - Stretch: standby current at typical, 1.8 V and 85 C
     - at most 0.5
     - 0.0808
     - uA
     - tt temp=85
     - 0.0808
     - 0.0808
     - met on the schematic (stretch)
   * - Full rate at typical: bits read back wrong when each row's column 0 word holds the row's number and one row holds four distinct words
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Timing block: cycles with a wrong WLEN, SAE, WDEN or PCH_B when CEN and WEN take their values 0.5 ns before the edge (accesses, a CEN that rises at setup, READY low, CLAMP high)
     - at most 0
     - 0
     - cycles
     - tt mode=0 temp=0
     - 0
     - 0
     - met on the schematic
   * - Timing block: peak of SAE in a read that follows a write, as a share of the supply of the mode
     - at least 90
     - 101.4
     - %
     - ff_hot mode=0 temp=85
     - 101.4
     - 102.83
     - met on the schematic
   * - Timing block: width of SAE in a read that follows a write, its area over the supply
     - at least 0.45
     - 0.48492
     - ns
     - ff_hot mode=0 temp=0
     - 0.48492
     - 2.7284
     - met on the schematic
   * - Timing block with one sense amplifier on SAE: reads with the data lines 110 mV apart that leave the output latch wrong
     - at most 0
     - 0
     - reads
     - tt mode=0 temp=0
     - 0
     - 0
     - met on the schematic
   * - Timing block: width of WLEN in a read, the narrower of two, its area over the supply
     - at least 0.21, at most 5
     - 0.69262
     - ns
     - ff_hot mode=0 temp=0
     - 0.69262
     - 3.7289
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed
     - at most 0
     - 0
     - errors
     - fs_hot mode=0 sample 1
     - 0
     - 0
     - met on the schematic

The economy read-back at sf_cold and the CPU budget are not met and stand in the pending list.

CPU time
--------

CPU time of each ngspice run of that sign-off run, read every 5 s from the process table (so
within 5 s), with up to eight runs sharing the 8 cores. The total was 194.7 CPU minutes of
ngspice, and 205.4 for the whole of ``.ci/run``, 3% over the 200 that a 2-core machine allows.
A full-rate run is 11 to 13 CPU minutes against the plan's 10.

.. list-table::
   :header-rows: 1

   * - Run (bench, corner)
     - CPU minutes
   * - fullrate, tt
     - 12.6
   * - fullrate, ss_cold
     - 12.2
   * - fullrate, ff_hot
     - 12.7
   * - fullrate, fs_hot
     - 11.2
   * - fullrate, sf_cold
     - 13.2
   * - economy, tt
     - 6.8
   * - economy, ss_cold
     - 6.6
   * - economy, ff_hot
     - 6.8
   * - economy, fs_hot
     - 6.2
   * - economy, sf_cold
     - 7.3
   * - wake, tt
     - 2.6
   * - wake, ss_cold
     - 2.7
   * - wake, ff_hot
     - 2.8
   * - wake, fs_hot
     - 2.5
   * - wake, sf_cold
     - 2.8
   * - addressing, tt
     - 3.8
   * - power, tt
     - 2.4
   * - standby, ff_hot
     - 1.2
   * - standby, tt at 85 C
     - 1.0
   * - margins, 120 runs
     - 74.2 in all, 27 to 48 s a run
   * - timing, 20 runs
     - 1.2 in all (runs under 5 s are undercounted)
   * - timing with the planted fault, 20 runs
     - 1.2 in all (as above)
   * - bitslice read, 3 corners (its own configuration)
     - 0.7

Margins over mismatch
---------------------

The four margins rows and the error count over the 120 mismatch runs of that sign-off run, by
corner and mode (mode 0 full rate, mode 1 economy). The offset is the sense amplifier's input
offset from the bench's search, resolved to 5 mV.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset mean (mV)
     - Offset sigma (mV)
     - Offset range (mV)
     - CLK to SAE, mean (ns)
     - Errors
   * - fs_hot, 0
     - 32.9
     - 31.6
     - -31.6 to 107.7
     - 1.837
     - 0
   * - fs_hot, 1
     - 36.7
     - 29.5
     - -26.4 to 107.1
     - 3.573
     - 0
   * - sf_cold, 0
     - 27.7
     - 29.4
     - -23.2 to 96.8
     - 1.961
     - 0
   * - sf_cold, 1
     - 50.5
     - 24.2
     - 4.1 to 103.2
     - 5.187
     - 0

The sigma stays at 24 to 32 mV, twice the plan's, and the drawn slice adds a mean of 28 to
50 mV, against 6 to 8 mV on the schematic. The slice's routing is not alike on the two sides
(the amplifier's inner nodes carry 7.8 and 6.5 fF, QLAT and QLAT_B 5.3 and 7.8 fF), which is the
likely cause. The read margin, mean minus 3 sigma, is still 1019 mV at its worst.

Against the whole macro, the margins bench's CLK to SAE in these runs lies within the spread of
the macro's reads in economy (fs_hot 3.562 to 3.625 ns, sf_cold 5.182 to 5.562 ns, over the
economy bench's 32 reads) and 26 and 13 ps below the macro's fastest read at full rate (fs_hot
1.863 ns, sf_cold 1.974 ns, over the full-rate bench's 64 reads). The macro's own reads spread
by 25 to 380 ps with the address, so the bench, which reads row 15 of one slice, is compared with
that spread. At tt, ss_cold and ff_hot the nominal runs below give the bench's side.

Nominal margins at the five corners
-----------------------------------

``make margins-corners`` after that sign-off run (``signoff sim signoff/akimbo_ram.toml margins
--corner CORNER --samples 0 --at mode=MODE``), once for each corner and mode, with no mismatch
sample. The last two columns compare CLK to SAE with the macro's reads in the sign-off run
(median and range over the full-rate bench's 64 reads in mode 0 and the economy bench's 32 in
mode 1).

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Read margin (mV)
     - Write level (%)
     - Disturb (%)
     - Errors
     - Offset (mV)
     - CLK to SAE, bench (ns)
     - CLK to SAE, macro (ns)
   * - tt, 0
     - 1485
     - 99.16
     - 10.95
     - 0
     - 30.5
     - 1.469
     - 1.519 (1.498 to 1.527)
   * - ss_cold, 0
     - 1353
     - 99.19
     - 9.26
     - 0
     - 25.4
     - 2.143
     - 2.202 (2.174 to 2.246)
   * - ff_hot, 0
     - 1590
     - 99.24
     - 12.47
     - 0
     - 32.4
     - 1.177
     - 1.213 (1.195 to 1.224)
   * - fs_hot, 0
     - 1277
     - 99.29
     - 10.63
     - 0
     - 31.3
     - 1.834
     - 1.878 (1.863 to 1.903)
   * - sf_cold, 0
     - 1373
     - 99.03
     - 10.42
     - 0
     - 24.7
     - 1.961
     - 1.999 (1.974 to 2.017)
   * - tt, 1
     - 1166
     - 99.02
     - 9.76
     - 0
     - 32.7
     - 3.374
     - 3.478 (3.351 to 3.586)
   * - ss_cold, 1
     - 1095
     - 99.44
     - 7.91
     - 1
     - 64.8
     - 5.216
     - 5.452 (5.301 to 5.617)
   * - ff_hot, 1
     - 1236
     - 99.59
     - 11.49
     - 0
     - 29.8
     - 2.473
     - 2.498 (2.471 to 2.563)
   * - fs_hot, 1
     - 1114
     - 99.33
     - 9.40
     - 0
     - 37.1
     - 3.572
     - 3.595 (3.562 to 3.625)
   * - sf_cold, 1
     - 1099
     - 99.40
     - 8.15
     - 0
     - 48.4
     - 5.190
     - 5.319 (5.182 to 5.562)

The bench's CLK to SAE is 13 to 31 ps below the macro's fastest read at full rate and lies within
or 85 ps below the macro's range in economy, so the 30 ps match holds only against some of the
macro's reads. The bench's SAE is a single read of row 15 with three dummy slices, and the macro's
reads differ by up to 380 ps with the address. No further cause was found.

The worst read margin at full rate is at fs_hot and in economy at ss_cold (1095 mV) with sf_cold
next (1099 mV); the greatest disturb is at ff_hot at full rate (12.47%), outside the rows'
corners, but far from the 30% limit. At ss_cold in economy one read left the output latch unset
1 ns after SAE (the error count is 1), a corner outside the margins rows' fs_hot and sf_cold.
It stands in the pending list.

Step control and initial conditions
-----------------------------------

The power bench at tt was copied from a ``signoff sim signoff/akimbo_ram.toml power --corner tt``
run folder and rerun by hand with signoff's own start-up file, each copy changed in one respect
and ending with ``rusage all``. CPU time is that of the ngspice process, on a shared machine, so
within about 15%. The power is the bench's own figure from ``measure.supply``; every run found
0 balanced storage nodes of 520 unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Initial conditions
     - Well junction
     - Step control
     - Power (mW)
     - Initial solution (s)
     - Transient (s)
     - Accepted steps
   * - .ic on both nodes of each cell
     - kit's diode
     - trtol 1 (forced)
     - 0.2662
     - 50, from a 1 ns copy
     - about 155, from the whole run's 215 s
     - not recorded
   * - .nodeset on both nodes
     - kit's diode
     - trtol 1
     - 0.2654
     - 18
     - 225
     - 3286
   * - .nodeset on both nodes
     - capacitance
     - trtol 1
     - 0.2829
     - 19
     - 163
     - 3065
   * - .nodeset on both nodes
     - capacitance
     - trtol 1, reltol 1e-3
     - 0.2830
     - 19
     - 207
     - 4209
   * - .nodeset on both nodes
     - capacitance
     - trtol 7
     - 0.2758, 384 nodes balanced
     - 19
     - 
     - 
   * - .ic on one node of each cell
     - capacitance
     - trtol 1
     - 0.2839
     - 16
     - 177
     - 3072
   * - .ic on one node of each cell
     - capacitance
     - trtol 4
     - 0.2809
     - 16
     - 86
     - 1437
   * - .ic on one node of each cell
     - capacitance
     - trtol 7
     - 0.2797
     - 16
     - 77
     - 1105

   * - .ic on one node of each cell
     - capacitance
     - trtol 7, gear
     - 0.2795
     - 16
     - 106
     - 1682

The kit's well diode lowered the power by 6% through a false current (the note on the well
junction diode has the cause), so every earlier power figure was low by about that much.
A .nodeset is released during the initial solution and can leave a symmetric cell at its
metastable point, as 384 nodes were in one run, so the benches keep .ic, on one node a cell.
A reltol of 1e-3 moved the power by 0.04% against 2e-3.

The step control was then tried on the full-rate bench at tt, with the well capacitance and one
.ic a cell, over its first 720 ns (the 64 writes and the first five reads), and in full at trtol
1. The delays below are those of the five reads, from CLK at 50% to SAE and to the last Q at 50%.

.. list-table::
   :header-rows: 1

   * - Step control
     - Reads that fired SAE
     - CLK to SAE (ns)
     - Access (ns)
     - CPU seconds
   * - trtol 1, trapezoidal (whole 1320 ns)
     - 5 of 5 (64 of 64 in the whole run, 0 errors, slowest access 1.7364 ns)
     - 1.417 to 1.427
     - 1.691 to 1.719
     - 974 for 1320 ns
   * - trtol 7, trapezoidal
     - 1 of 5
     - 
     - 
     - 233 for 720 ns
   * - trtol 7, trapezoidal, xmu 0.4
     - 0 of 5
     - 
     - 
     - 211 for 720 ns
   * - trtol 7, gear
     - 5 of 5
     - 1.421 to 1.438
     - 1.670 to 1.743
     - 328 for 720 ns

At trtol 7 the trapezoidal rule rang on the clock net by about 0.1 V from one step to the next
and the clock gate dropped accesses that trtol 1 made, so the trapezoidal rule is not used at
that tolerance. Gear integration at trtol 7 kept every read, came within 25 ps of trtol 1 on each
access and within 1.5% on power, and takes about a third of the CPU time, and the whole-macro
benches use it.

Device bypass and the other options
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rusage all`` on the full-rate bench at tt (a copy of a ``signoff sim`` run folder of commit
c1a5734, run with signoff's start-up file) put 565 of its 710 s of transient into loading the
matrix, over 10290 accepted and 2933 rejected time points and 75265 iterations. The options below
were each tried on a copy of the deck, first over its first 240 ns, then over the whole run where
the short run looked worth it. CPU time is the ngspice process's user time on the shared machine,
so within about 15%.

.. list-table::
   :header-rows: 1

   * - Bench at tt, options added
     - CPU seconds
     - Figures against the same deck without the change
     - Taken
   * - full rate, bypass
     - 567 against 714
     - 0 errors, access 2.0019 against 2.0031 ns, CLK to SAE 1.5265 ns in both, well dip 32.41
       against 32.75 mV
     - yes
   * - economy, bypass
     - 301 against 388
     - 0 errors, access 4.5226 against 4.5187 ns, CLK to SAE 3.5862 against 3.5861 ns
     - yes
   * - power, bypass
     - 134
     - 0.3775 against 0.3780 mW
     - yes
   * - wake, bypass
     - 
     - 26.3858 against 26.3934 ns (the sign-off run of commit 04fb83f)
     - yes
   * - standby at ff_hot, bypass
     - 
     - 0.5766 against 0.5723 uA (as above)
     - yes
   * - full rate, bypass and trtol 12
     - 449
     - access 1.9602 ns, CLK to SAE 1.5712 ns, 45 ps off
     - no
   * - full rate, bypass and chgtol 1e-13
     - 246
     - a read at 670 ns fired no SAE
     - no
   * - full rate over 240 ns, bypass and itl4 of 4 or 30
     - 98, as bypass alone
     - the same time points and iterations, so no step was cut for want of convergence
     - no
   * - full rate over 240 ns, bypass and abstol 1e-10, or vntol 1e-5
     - 94 and 104 against 98
     - 
     - no
   * - margins, klu and bypass
     - 24.3 against 31.3 (mode 0), 24.0 against 43.9 (mode 1)
     - read margin 1485.28 against 1485.38 mV and 1166.37 against 1166.25 mV, offset within
       0.01 mV, CLK to SAE within 0.5 ps
     - yes
   * - margins at fs_hot economy, seed 1: klu, bypass and chgtol 1e-13
     - 22.3 against 35.6
     - CLK to SAE 62 ps late
     - no
   * - as above, klu, bypass and gear
     - 23.2
     - CLK to SAE 29 ps late, no faster than klu and bypass (23.1)
     - no
   * - as above, klu, bypass, trtol 1 and a step limit of per/50
     - 28.8
     - offset 46.0 against 51.0 mV
     - no

The rejected time points are those of the truncation error, as the itl4 runs show, and chgtol
and trtol, which set that error, moved the delays. Device bypass and, in the margins bench, klu
were taken. The full-rate bench and the margins bench keep their step control.

At trtol 7 the economy bench at sf_cold flipped idle cells of row 2 (the two that were probed)
in one 0.53 ns step of a read of row 1, and read back 96 bits wrong (the note on the economy read-back at sf_cold has the cause),
so the economy bench ran at trtol 3, and now runs at trtol 7 with no step over 0.25 ns, which took
439 CPU seconds at sf_cold against 492 at trtol 3 (the note has the comparison). With ``signoff sim`` on the circuits of commit c1a5734 it
read back every bit at all five corners, with the slowest access 7.0652 ns at ss_cold, in 9.1 to
10.9 CPU minutes a run and 48.4 in all, against 33.7 at trtol 7 (both without device bypass). At sf_cold the access was
6.8289 ns at trtol 7, 6.6967 ns at trtol 3 and 6.5177 ns at trtol 1, so the economy bench's step
error is larger than the 25 ps found at full rate on tt.

Model bench
-----------

``signoff sim signoff/akimbo_ram.toml model --corner C`` on commit c5fc665, one run at each
corner (a run at tt on commit eba1d69, with the model as the logic bench has it, gave the same
figures), with the drawn slice's extraction and the other blocks' schematics. The block runs
(``benches/model/blocks.sp``, bit 0 with the other three slices as loads) give the model its
delays, each the slower of a read of 1 and a read of 0, and the whole macro's three reads in each
mode (``benches/model/read_full.sp`` and ``read_economy.sp``) give the transistors' access. The
model's access is the sum of its three delays for the mode, measured in Icarus from the CLK edge
to Q. Delays are in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to wordline, full, economy
     - Wordline to SAE, full, economy
     - SAE to Q, full, economy
     - Full rate, model, transistors
     - Economy, model, transistors
     - Error (%)
     - CPU (s)
   * - tt
     - 0.5076, 0.9545
     - 0.9797, 2.4552
     - 0.4163, 0.8397
     - 1.904, 1.9586
     - 4.249, 4.352
     - 2.788
     - 73.6
   * - ss_cold
     - 0.7644, 1.6093
     - 1.4034, 3.6375
     - 0.6325, 1.3268
     - 2.800, 2.8647
     - 6.574, 6.891
     - 4.600
     - 73.0
   * - ff_hot
     - 0.4488, 0.7518
     - 0.7383, 1.7472
     - 0.3267, 0.6173
     - 1.514, 1.5282
     - 3.116, 3.0725
     - 1.415
     - 82.7
   * - fs_hot
     - 0.6228, 1.0326
     - 1.2457, 2.5987
     - 0.5462, 0.9258
     - 2.415, 2.4272
     - 4.557, 4.6446
     - 1.886
     - 67.9
   * - sf_cold
     - 0.6798, 1.4271
     - 1.2961, 3.7600
     - 0.5253, 1.1120
     - 2.501, 2.5349
     - 6.299, 6.5025
     - 3.129
     - 100.6

The CPU time is the user and system time of the whole ``signoff sim`` run as ``/usr/bin/time``
gave it, 6.6 minutes over the five corners, with two runs at a time on the machine. At tt the
two block runs took 6 s each, the full-rate read of the macro 28 s and the economy read 39 s.
READY rose 0.435 to 0.519 ns after its falling CLK edge in the full-rate reads, which the model
takes as its ready delay.

The model is faster than the transistors in every case but economy at ff_hot, by up to
0.32 ns in economy at ss_cold. That gap is the whole-macro read's step control, which is the full-rate and economy
benches' own (trtol 7 through ``xtrtol``, and in economy no step over 0.25 ns). Runs of the same
decks outside the bench at ss_cold with shorter steps (user time of ngspice alone):

.. list-table::
   :header-rows: 1

   * - Whole-macro read at ss_cold
     - Access (ns)
     - Against the model
     - CPU (s)
   * - full rate, as in the bench
     - 2.8647
     - 2.3% slower
     - 25
   * - full rate, no step over 0.02 ns
     - 2.7967
     - 0.1% faster
     - 80
   * - economy, as in the bench
     - 6.891
     - 4.6% slower
     - 32
   * - economy, no step over 0.1 ns
     - 6.6375
     - 1.0% slower
     - 50
   * - economy, no step over 0.05 ns
     - 6.5645
     - 0.1% faster
     - 86

The same decks with finer steps put the macro's economy delays at 1.626 to 1.635 ns from CLK
to wordline, 3.626 to 3.633 ns from wordline to SAE and 0.869 to 1.313 ns from SAE to Q, where
the bench's step gave 1.737 to 1.761, 3.757 to 3.772 and 0.913 to 1.390 ns. The block run's own
step (per/200) put its delays 0.03, 0.005 and 0.03 ns above a run at per/800. The bench keeps
the whole-macro benches' step control, because a finer step would double its CPU time, so its
error is an upper bound and the access rows of those benches read a few percent slow at
ss_cold.

The inverted mode tap (``tests/faults/mode_tap_inverted.patch``), planted in a copy of the
project with its build, moved the full-rate wordline-to-SAE delay at ss_cold from 1.4034 to
1.8089 ns, and the row that bounds it at 1.5 ns missed (``signoff sim`` at ss_cold, 76 CPU
seconds). The economy reads still worked with the full-rate tap, and the model's error was 5.0%.

Crossings
---------

Each block's shortest bench ran once, outside CI, at corners that the specification's ranges
allow but the lock does not hold: fast and hot at the low supply, slow and hot, slow and cold at
the high supply, and the passives (res and cap) of the other extreme against slow and fast
transistors. The corners were added to scratch copies of ``signoff/akimbo_ram.toml`` and
``signoff/bitslice.toml`` and run with ``signoff sim`` on the extracted slice, with the circuits of
the sign-off run above. The timing bench
runs each corner at 0 C and 85 C in both modes, so its corner temperature does not apply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, economy supply, temperature, res and cap
     - Timing bench (20 runs a row)
     - Slice read, SAE to Q (ns)
     - Address check (bits wrong)
   * - x_ff_hot_low
     - ff, 1.62 V, 1.33 V, 85 C, low
     - every row met
     - 0.488
     - 0
   * - x_ss_hot
     - ss, 1.62 V, 1.33 V, 85 C, high
     - every row met
     - 0.691
     - 0
   * - x_ss_cold_high
     - ss, 1.98 V, 1.47 V, 0 C, high
     - every row met
     - 0.441
     - 0
   * - x_ss_rc_low
     - ss, 1.62 V, 1.33 V, 0 C, low
     - every row met
     - 0.699
     - 0
   * - x_ff_rc_high
     - ff, 1.98 V, 1.47 V, 85 C, high
     - every row met
     - 0.348
     - 0

Over the five crossings the timing bench gave 0 setup errors and 0 read errors, SAE's peak at
101.4% or more, SAE at least 0.485 ns wide and WLEN 0.693 to 3.633 ns wide, the same bounds
as at the locked corners. The address check ran at the crossings with the sense amplifier as it
was before its pull-down devices were doubled and its set pull-ups changed, and was not run
again. No block stopped working, so no crossing became a project row.

Block check decks
-----------------

``make blocks``, the decks under ``benches/blocks/``. Apart from the well junction decks, these
figures are from the first landing's netlists (commit efef69c) and were not run again; the
timing block and the sense amplifier have changed since.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
   * - bitcell_leakage_tb (ff_hot, 1.98 V, 85 C)
     - 0.67 nA a cell holding 1 with the wordline low, the bitlines at VDD and the well
       grounded; the pull-up at L = 0.18 um leaks 0.64 nA alone, against 3.7 nA at
       L = 0.15 um (single-device runs)
   * - wellswitch_tb (ss_cold, 1.33 V)
     - one quarter passes VPWB to the well through 1.47 kOhm and grounds it through
       0.61 kOhm (operating points at 10 mV across the switch)
   * - senseamp_tb
     - SAE to Q 0.324 ns into 20 fF at 99 mV of input, 0 errors, 0.028 nA leakage
   * - timing_tb
     - CLK to WLEN 0.362 ns, WLEN high 1.030 ns, WLEN fall to SAE 0.042 ns, 0 errors
   * - wakeseq_tb
     - release edge to READY 10.59 ns with WAKE at 2, READY, FBB and CLAMP within 58 ps of
       each other at sleep entry, 0 errors over 37 checks

