Run records
===========

Each figure below names the run that made it. Unless a section says otherwise, the bit slice is
the drawn slice's capacitance extraction and every other block is its hand-written schematic.

Sign-off run
------------

``bash .ci/run`` in a fresh clone of commit 2a2b093 with an empty HOME, which ran
``signoff run signoff/bitslice.toml`` and then ``signoff run signoff/akimbo_ram.toml`` on 8 cores.
The run took 22.9 minutes and 170.9 CPU minutes (user and system time of the whole of
``.ci/run``, as ``/usr/bin/time`` gave them), of which about 155 were ngspice, and ended with
exit status 0. The verdicts were SIGNOFF PASS for the slice and SIGNOFF PASS for the macro:
all 34 rows are met, including the model's agreement, the logic bench and reset test and the
flow's rows at full rate and in economy, and all three planted faults were caught. The flow ran
once (about 1 CPU minute) and the logic bench once (about 1 CPU second).

The runs before it gave the same figures on every row that they had: commit 9c57df3 (without
the flow's economy rows) in 23.2 minutes and 172.7 CPU minutes, also SIGNOFF PASS, and commit
d30eede (without the model, the logic bench and the flow) in 20.5 minutes and 158.3 CPU minutes,
SIGNOFF OPEN on those rows alone. The earlier runs of this record (commits 8e2caf1, 04fb83f and
02f97d4) took 197.7 to 205.6 CPU minutes; device bypass, klu in the margins bench, and the offset
search left out of the runs whose rows read no offset made the difference, while 60 margins runs
were added.

The slice's own configuration: zero DRC errors, an LVS match (netgen: 71 devices and 26 ports),
the layout fault caught, and its row:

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
     - 0.61302
     - ns
     - ss_cold
     - 0.31597
     - 0.61302
     - met

The macro's rows (``spec/table.md`` of the run, written out by ``doc/spec_table.py``). signoff
words the transistor rows' status "on the schematic" because four blocks have no layout; the bit
slice in these runs is extracted. The faults ``sae_write_end_tap`` (timing bench),
``mode_tap_inverted`` (model bench) and ``wake_count_zero`` (logic bench) were caught.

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
     - 2.9139
     - ns
     - ss_cold
     - 1.5356
     - 2.9139
     - met on the schematic
   * - Economy at 25 MHz and vdd_eco: bits read back wrong after the inverse checkerboard is written to 32 words
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Economy: clock edge to data out at 50% into 20 fF, slowest of the 32 reads
     - at most 12
     - 7.0109
     - ns
     - ss_cold
     - 3.107
     - 7.0109
     - met on the schematic
   * - Bitline differential at sense enable minus the sense amplifier's offset, mean minus 3 sigma of 30 seeds
     - at least 40
     - 992.21
     - mV
     - fs_hot mode=1, 3sigma of 30 samples
     - 992.21
     - 1390.5
     - met on the schematic
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed
     - at least 80
     - 98.963
     - %
     - sf_cold mode=0 sample 11
     - 98.963
     - 99.584
     - met on the schematic
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed
     - at most 30
     - 13.078
     - %
     - fs_hot mode=0 sample 26
     - 7.7301
     - 13.078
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
     - 27.266
     - ns
     - ss_cold
     - 25.906
     - 27.266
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
     - 0.7403
     - uA
     - ff_hot
     - 0.7403
     - 0.7403
     - met on the schematic
   * - Power at 100 MHz with an alternating pattern, the well-bias source included
     - at most 0.6
     - 0.3842
     - mW
     - tt
     - 0.3842
     - 0.3842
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
     - 4.6
     - %
     - ss_cold
     - 1.415
     - 4.6
     - met on the schematic
   * - Failed checks of the self-checking bench around the model
     - at most 0
     - 0
     - checks
     - tt
     - 0
     - 0
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - outputs
     - tt
     - 0
     - 0
     - met
   * - Violations of the routed wake sequencer: router DRC and antenna
     - at most 0
     - 0
     - violations
     - tt
     - 0
     - 0
     - met
   * - Worst setup slack at the slow and fast corners with a 5% derate
     - at least 0
     - 0.135
     - ns
     - tt
     - 0.135
     - 0.135
     - met
   * - Worst hold slack at the slow and fast corners with a 5% derate
     - at least 0
     - 0.1988
     - ns
     - tt
     - 0.1988
     - 0.1988
     - met
   * - Stretch: full-rate access at typical, drawn core extracted
     - at most 3
     - 1.9609
     - ns
     - tt
     - 1.9609
     - 1.9609
     - met on the schematic (stretch)
   * - Stretch: standby current at typical, 1.8 V and 85 C
     - at most 0.5
     - 0.0976
     - uA
     - tt temp=85
     - 0.0976
     - 0.0976
     - met on the schematic (stretch)
   * - Worst setup and recovery slack in economy at 25 MHz, ss at -40 C and 1.28 V with a 5% derate, SLEEP settled outside 2 ns of a falling edge and RST_N released no nearer than 5 ns to one
     - at least 0
     - 0.5009
     - ns
     - tt
     - 0.5009
     - 0.5009
     - met
   * - Worst hold and removal slack in economy at 25 MHz, ss at -40 C and 1.28 V with a 5% derate, SLEEP settled outside 2 ns of a falling edge and RST_N released no nearer than 5 ns to one
     - at least 0
     - 0.2101
     - ns
     - tt
     - 0.2101
     - 0.2101
     - met
   * - Model bench, block run at full rate: selected wordline at half supply to SAE at half supply, the slower of a read of 1 and a read of 0
     - at most 1.5
     - 1.4034
     - ns
     - ss_cold
     - 1.4034
     - 1.4034
     - met on the schematic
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
     - 100.99
     - %
     - ff_hot mode=0 temp=85
     - 100.99
     - 102.19
     - met on the schematic
   * - Timing block: width of SAE in a read that follows a write, its area over the supply
     - at least 0.45
     - 0.5429
     - ns
     - ff_hot mode=0 temp=0
     - 0.5429
     - 2.8204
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
     - 0.68317
     - ns
     - ff_hot mode=0 temp=0
     - 0.68317
     - 3.6818
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed
     - at most 0
     - 0
     - errors
     - fs_hot mode=0 sample 1
     - 0
     - 0
     - met on the schematic
   * - Stretch: read margin of each seed against the row's 40 mV
     - at least 40
     - 964.67
     - mV
     - fs_hot mode=1 sample 26
     - 964.67
     - 1361.4
     - met on the schematic (stretch)
   * - Stretch: sense amplifier offset of each seed, within four times the plan's sigma
     - at least -60, at most 60
     - 79.723
     - mV
     - sf_cold mode=1 sample 25
     - -56.048
     - 79.723
     - missed on the schematic (stretch)
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed, at ff_hot at full rate
     - at most 30
     - 14.145
     - %
     - ff_hot mode=0 offset_search=0 sample 26
     - 11.966
     - 14.145
     - met on the schematic
   * - Half-selected cells that flip, every seed, at ff_hot at full rate
     - at most 0
     - 0
     - cells
     - ff_hot mode=0 offset_search=0 sample 1
     - 0
     - 0
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed, at ff_hot at full rate
     - at most 0
     - 0
     - errors
     - ff_hot mode=0 offset_search=0 sample 1
     - 0
     - 0
     - met on the schematic
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed, at tt in economy
     - at least 80
     - 98.884
     - %
     - tt mode=1 offset_search=0 sample 23
     - 98.884
     - 99.606
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed, at tt in economy
     - at most 0
     - 0
     - errors
     - tt mode=1 offset_search=0 sample 1
     - 0
     - 0
     - met on the schematic

CPU time
--------

CPU time of each ngspice run of that sign-off run, read every 5 s from the process table (so
within 5 s), with up to eight runs sharing the 8 cores. A full-rate run is 8.3 to 10.1 CPU
minutes against the plan's 10.

.. list-table::
   :header-rows: 1

   * - Run (bench, corner)
     - CPU minutes
   * - fullrate, tt
     - 9.55
   * - fullrate, ss_cold
     - 9.38
   * - fullrate, ff_hot
     - 9.83
   * - fullrate, fs_hot
     - 8.30
   * - fullrate, sf_cold
     - 10.12
   * - economy, tt
     - 6.80
   * - economy, ss_cold
     - 6.68
   * - economy, ff_hot
     - 6.70
   * - economy, fs_hot
     - 6.28
   * - economy, sf_cold
     - 6.77
   * - wake, tt
     - 1.78
   * - wake, ss_cold
     - 1.67
   * - wake, ff_hot
     - 1.82
   * - wake, fs_hot
     - 1.55
   * - wake, sf_cold
     - 1.92
   * - addressing, tt
     - 2.47
   * - power, tt
     - 1.60
   * - standby, ff_hot
     - 0.80
   * - standby, tt at 85 C
     - 0.62
   * - margins, 180 runs
     - 50.7 in all, 16.9 s a run on average
   * - model, 5 corners and the planted fault at ss_cold (ngspice only)
     - 6.5 in all
   * - timing, 20 runs
     - 1.0 in all (runs under 5 s are undercounted)
   * - timing with the planted fault, 20 runs
     - 1.1 in all (as above)
   * - bitslice read, 3 corners (its own configuration)
     - 0.8

Margins over mismatch
---------------------

The read margin and the error count over the mismatch runs of the locked margin rows in the
sign-off runs of commits d30eede, 9c57df3 and 2a2b093 (the same figures in each), by corner and mode (mode 0 full rate, mode 1 economy). The offset is the sense
amplifier's input offset from the bench's search, resolved to 5 mV. The read margin column is the
mean over the seeds; the row takes the mean minus 3 sigma.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset mean (mV)
     - Offset sigma (mV)
     - Offset range (mV)
     - Read margin, mean (mV)
     - CLK to SAE, mean (ns)
     - Errors
   * - fs_hot, 0
     - 16.0
     - 33.9
     - -51.5 to 59.3
     - 1242
     - 1.868
     - 0
   * - fs_hot, 1
     - 21.3
     - 33.2
     - -48.0 to 67.1
     - 1073
     - 3.623
     - 0
   * - sf_cold, 0
     - 9.8
     - 33.2
     - -56.1 to 64.3
     - 1332
     - 1.977
     - 0
   * - sf_cold, 1
     - 31.3
     - 29.6
     - -29.3 to 79.7
     - 1089
     - 5.199
     - 0

The project's rows at ff_hot at full rate and at tt in economy ran 30 seeds each without the
offset search: the disturb reached 14.14% at ff_hot (sample 26) and the write level fell to
98.88% at tt in economy (sample 23), with no flip and no error.

The mirrored slice brought the offset's mean to 10 to 31 mV, against 28 to 50 mV on the first
drawn slice and 6 to 8 mV on the schematic (the note on the amplifier's symmetry). The sigma is
30 to 34 mV, against 24 to 32 mV on the first drawn slice and 10 to 15 mV in the plan; with 30
seeds a sigma is known to about 13%. The read margin, mean minus 3 sigma, is 992 mV at its
worst (fs_hot, economy), far above the 40 mV row, because SAE fires at more than a volt of
differential.

Nominal margins at the five corners
-----------------------------------

``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples 0 --at mode=MODE`` at
commit 0f89d85 (the circuits of the sign-off run above), once for each corner and mode, with no
mismatch sample. The last two columns compare CLK to SAE with the macro's reads in the sign-off
run (median and range over the full-rate bench's 64 reads in mode 0 and the economy bench's 32
in mode 1).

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
     - 1472
     - 99.13
     - 10.82
     - 0
     - 15.7
     - 1.487
     - 1.525 (1.496 to 1.532)
   * - ss_cold, 0
     - 1343
     - 99.19
     - 9.19
     - 0
     - 12.4
     - 2.167
     - 2.211 (2.188 to 2.247)
   * - ff_hot, 0
     - 1579
     - 99.24
     - 12.38
     - 0
     - 17.8
     - 1.186
     - 1.208 (1.190 to 1.215)
   * - fs_hot, 0
     - 1278
     - 99.28
     - 10.56
     - 0
     - 12.2
     - 1.866
     - 1.887 (1.878 to 1.927)
   * - sf_cold, 0
     - 1361
     - 99.03
     - 10.33
     - 0
     - 12.1
     - 1.975
     - 2.008 (1.974 to 2.030)
   * - tt, 1
     - 1148
     - 99.02
     - 9.92
     - 0
     - 20.3
     - 3.394
     - 3.513 (3.477 to 3.532)
   * - ss_cold, 1
     - 1102
     - 99.44
     - 7.84
     - 0
     - 38.6
     - 5.244
     - 5.489 (5.396 to 5.535)
   * - ff_hot, 1
     - 1232
     - 99.60
     - 11.42
     - 0
     - 16.8
     - 2.499
     - 2.527 (2.457 to 2.532)
   * - fs_hot, 1
     - 1096
     - 99.35
     - 9.32
     - 0
     - 19.6
     - 3.621
     - 3.676 (3.644 to 3.679)
   * - sf_cold, 1
     - 1102
     - 99.38
     - 8.10
     - 0
     - 27.1
     - 5.193
     - 5.348 (5.331 to 5.383)

At full rate the bench's CLK to SAE lies within the macro's range at sf_cold and 4 to 21 ps below
its fastest read elsewhere, inside the 30 ps match. In economy it lies within the range at
ff_hot, 23 ps below at fs_hot, and 83 to 152 ps below at tt, ss_cold and sf_cold. There the
bench fires SAE earlier than the macro, on less bitline differential, so its read margin errs on
the low side. The bench's SAE is a single read of row 15 with three dummy slices, and the macro's
reads differ by up to 140 ps with the address. The cause was found later in the step control of
both benches, and the model bench now holds the two within 30 ps (the note on the margins bench
against the whole macro).

The worst read margin is at fs_hot in both modes (1278 and 1096 mV), inside the rows' corners.
The greatest disturb is at ff_hot at full rate (12.38%) and the lowest write level at tt in
economy (99.02%, against 99.03% at sf_cold at full rate), so each has a project row of 30 seeds
there. Every corner and mode counts 0 errors.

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


Model parameter sets
--------------------

``make model-params`` on the files of commit e0f2889 (before it was committed, with the plan's
budgets in place of every corner's set) ran the model bench at the five corners, two at a time,
under ``build/model_corners``. Its first run stopped after the runs because it read signoff's
summary instead of the bench's output (the note on the parameter generator), and the committed
``rtl/akimbo_ram_corners.sv`` was then written from the same runs by
``rtl/model_corners.py --gather``. The model with the bench's measured delays read within 4.6%
of the transistors, as before, while the model with the plan's budgets read 16.1 to 47.0% off.
The last column runs the model in Icarus with its committed set for the corner against the same
runs' transistor figures (``measure.model.run_model`` with the corner, outside the bench). It
equals the measured delays' error, as it must with unchanged circuits. A model bench run with
the committed set, ``signoff sim signoff/akimbo_ram.toml model --corner ss_cold`` on commit
037dccd, gave 4.6% for model_agreement and for model_shipped_agreement (2.8000 and 6.5740 ns
against 2.8647 and 6.8910 ns). The other four corners have not been run with the row yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, full, economy (ns)
     - Measured delays, error (%)
     - Plan's budgets, error (%)
     - Committed set, error (%)
   * - tt
     - 1.9586, 4.3520
     - 2.788
     - 16.131
     - 2.788
   * - ss_cold
     - 2.8647, 6.8910
     - 4.600
     - 47.032
     - 4.600
   * - ff_hot
     - 1.5282, 3.0725
     - 1.415
     - 27.597
     - 1.416
   * - fs_hot
     - 2.4272, 4.6446
     - 1.886
     - 21.414
     - 1.886
   * - sf_cold
     - 2.5349, 6.5025
     - 3.129
     - 43.868
     - 3.130

Bit slice in both modes
-----------------------

``signoff sim signoff/bitslice.toml read --corner ss_cold --at mode=M`` on the files of commit
c3d1500 with the slice's deck taking the mode. SAE to Q was 0.613 ns at full rate (differential
at SAE 435 mV) and 1.263 ns in economy (1168 mV), against the row's 1.5 ns, with no read error
in either mode.

Sequencer with an unknown SLEEP
-------------------------------

``flow/run.sh`` (the flow bench's command) on commit c3d1500: 0 router DRC violations, read from
the detailed router's log and metrics with an empty report, 0 antenna nets, setup and hold slack
0.1350 and 0.1988 ns at the slow and fast corners, and 0.5009 and 0.2101 ns in economy. These
equal the sign-off run of 2a2b093, as they should for logic that Yosys proves equivalent. A
first version of the sequencer that set CLAMP and FBB from SLEEP alone, run on the files of
commit e0f2889 before they were committed, routed clean with 0.0201 ns of setup slack (0.0972 ns
in economy), which is why the committed version keeps the if chain's choices. The router's count
was also read from a copy of the log with its count line reworded, and from a report with an
entry under another name, and both failed.

``python3 tests/logic/run_logic.py`` on commit ad2ad32: 0 failures in the logic bench and 0
unknown outputs in the reset test. The planted faults of ``tests/test_logic.py`` gave 3 (unknown
FBB at reset), 2 (an unknown SLEEP taken as 0 for CLAMP), 2 (READY known while SLEEP is unknown)
and 8 (Q cleared at reset), and the fault ``wake_count_zero`` gave 16 failures in the logic bench.
