Run records
===========

Every figure below comes from the schematic (hand-written netlists with estimated wire loads,
no layout yet). Each table names the run that made it.

Sign-off run
------------

``bash .ci/run`` in a fresh clone of commit efef69c with an empty HOME, which ran
``signoff run signoff/akimbo_ram.toml`` (81.7 minutes on 8 cores, 508 CPU minutes). Every row
at every corner of the row, on the schematic. The verdict was SIGNOFF FAIL, because the
economy rows at ss_cold and the four margins rows (one run of 120 gave no figure) were not
yet in the pending list; they are now, with their reasons.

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
     - 2.5675
     - ns
     - ss_cold
     - 1.3839
     - 2.5675
     - met on the schematic
   * - Economy at 25 MHz and vdd_eco: bits read back wrong after the inverse checkerboard is written to 32 words
     - at most 0
     - 
     - bits
     - 
     - 
     - 
     - not measured
   * - Economy: clock edge to data out at 50% into 20 fF, slowest of the 32 reads
     - at most 12
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Bitline differential at sense enable minus the sense amplifier's offset, mean minus 3 sigma of 30 seeds
     - at least 40
     - 
     - mV
     - 
     - 
     - 
     - not measured
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed
     - at least 80
     - 
     - %
     - 
     - 
     - 
     - not measured
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed
     - at most 30
     - 
     - %
     - 
     - 
     - 
     - not measured
   * - Half-selected cells that flip, every seed
     - at most 0
     - 
     - cells
     - 
     - 
     - 
     - not measured
   * - At 100 MHz: sleep release to the retained data out of the first read, 50% into 20 fF
     - at most 30
     - 26.923
     - ns
     - ss_cold
     - 25.775
     - 26.923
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
     - 0.1965
     - uA
     - ff_hot
     - 0.1965
     - 0.1965
     - met on the schematic
   * - Power at 100 MHz with an alternating pattern, the well-bias source included
     - at most 0.6
     - 0.2662
     - mW
     - tt
     - 0.2662
     - 0.2662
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
     - 1.7361
     - ns
     - tt
     - 1.7361
     - 1.7361
     - met on the schematic (stretch)
   * - Stretch: standby current at typical, 1.8 V and 85 C
     - at most 0.5
     - 0.0504
     - uA
     - tt temp=85
     - 0.0504
     - 0.0504
     - met on the schematic (stretch)
   * - Full rate at typical: bits read back wrong when each row's column 0 word holds the row's number and one row holds four distinct words
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic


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

Crossings
---------

Each block's shortest bench ran once, outside CI, at corners that the specification's ranges
allow but the lock does not hold: fast and hot at the low supply, slow and hot, slow and cold at
the high supply, and the passives (res and cap) of the other extreme against slow and fast
transistors. The corners were added to scratch copies of ``signoff/akimbo_ram.toml`` and
``signoff/bitslice.toml`` and run with ``signoff sim`` on the extracted slice. The timing bench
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
     - 0.655
     - 0
   * - x_ss_hot
     - ss, 1.62 V, 1.33 V, 85 C, high
     - every row met
     - 0.952
     - 0
   * - x_ss_cold_high
     - ss, 1.98 V, 1.47 V, 0 C, high
     - every row met
     - 0.622
     - 0
   * - x_ss_rc_low
     - ss, 1.62 V, 1.33 V, 0 C, low
     - every row met
     - 0.970
     - 0
   * - x_ff_rc_high
     - ff, 1.98 V, 1.47 V, 85 C, high
     - every row met
     - 0.489
     - 0

Over the five crossings the timing bench gave 0 setup errors and 0 read errors, SAE's peak at
101.4% or more, SAE at least 0.486 ns wide and WLEN 0.693 to 3.633 ns wide, the same bounds
as at the locked corners. No block stopped working, so no crossing became a project row.

Single benches at typical
-------------------------

These ran with ``signoff sim signoff/akimbo_ram.toml BENCH --corner CORNER`` before the last
changes to the benches: reltol was 1e-3 (now 2e-3), and the full-rate bench still held the
address check (19 more writes and reads after the checkerboard, now the
``addressing`` bench). The circuits were those of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures
   * - fullrate, tt
     - 0 bit errors over the 64 checkerboard reads and the 19 address-check reads, access
       1.718 ns, CLK to SAE 1.418 ns, well dip 33.1 mV below VPWB; 69 CPU minutes
   * - power, tt
     - 0.2651 mW, 0 balanced storage nodes of 520
   * - wake, tt
     - 0 bit errors, wake 21.11 ns (release after a rising edge), 26.12 ns (after a falling
       edge) and 26.11 ns (one-edge sleep)
   * - standby, ff_hot
     - 0.194 uA from VDD and 0.002 uA into VPWB with CLK held low, the well at 0.2 uV;
       0.58 uA with CLK running. The bench's post stopped on a window that ended at the
       last time point, so these figures were taken from the same waveform with the same
       functions of ``measure/supply.py``, and the transient now runs 10 ns longer.

Block check decks
-----------------

``make blocks`` at tt, the decks under ``benches/blocks/``:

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

Margins at the five corners
---------------------------

``make margins-corners``: the margins bench with no mismatch (``signoff sim
signoff/akimbo_ram.toml margins --corner CORNER --samples 0 --at mode=MODE``), once for each
corner and mode, with the margins bench of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Read margin (mV)
     - Write level (%)
     - Disturb (%)
     - Flips
     - Offset (mV)
     - Wordline to SAE (ns)
   * - tt, full rate
     - 1790.7
     - 99.24
     - 10.88
     - 0
     - 1.33
     - 0.959
   * - ss_cold, full rate
     - 1613.5
     - 99.24
     - 9.18
     - 0
     - -0.31
     - 1.361
   * - ff_hot, full rate
     - 1934.6
     - 99.35
     - 12.13
     - 0
     - -2.13
     - 0.716
   * - fs_hot, full rate
     - 1644.2
     - 99.38
     - 10.14
     - 0
     - -2.05
     - 1.202
   * - sf_cold, full rate
     - 1622.4
     - 99.32
     - 9.60
     - 0
     - 0.39
     - 1.258
   * - tt, economy
     - 1383.4
     - 99.69
     - 9.31
     - 0
     - 2.03
     - 2.366
   * - ss_cold, economy
     - 1310.9
     - 99.45
     - 7.59
     - 0
     - 4.47
     - 3.571
   * - ff_hot, economy
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - fs_hot, economy
     - 1380.9
     - 99.47
     - 9.40
     - 0
     - 0.74
     - 2.495
   * - sf_cold, economy
     - 1289.3
     - 99.44
     - 7.89
     - 0
     - 2.27
     - 3.824

The worst read margin is at sf_cold in economy and at ss_cold at full rate, with sf_cold and
fs_hot next; the plan expected fs_hot and sf_cold to be the worst. The write level lies between
99.2% and 99.7% at every corner, so no corner stands out for it. The differential at SAE is
far above the 110 mV that the plan asks for, because SAE fires at the end of a wordline pulse
long enough to discharge the bitline almost fully; that costs access time and power, and is
left for the polishing of the timing block.

At ff_hot in economy the bench gave no figure: its offset search ran, but the main run found
no SAE rise in the read of 0 (``measure tsae0 ... out of interval``). SAE there is a runt that
peaks at 0.29 V in a read that follows a write, because the timing block ends the access too
soon after the economy tap at that corner. The economy bench, whose reads mostly follow reads,
read back without error at ff_hot. The case stands in the pending list.

Against the whole macro at tt (R11), the bench's wordline-to-SAE and CLK-to-SAE delays came
within 16 ps of the full-rate macro's (0.959 and 1.454 ns against 0.943 and 1.442 ns) and
about 0.26 ns early in economy (2.366 and 3.307 ns against 2.627 and 3.562 ns); these macro
figures came from a run of the macro without the wake sequencer, and the economy gap is not
yet explained. The single full-rate run at tt above gave 1.418 ns from CLK to SAE.

CPU time
--------

CPU time of each ngspice run of that sign-off run, read every 10 s from the process table
(so within 10 s), with up to ten runs sharing the 8 cores. The total was 497 CPU minutes of
ngspice. A whole-macro run is 2 to 5 times the plan's 10 CPU minutes, and the margins runs
about 1.7 minutes each against 0.4. The cost lies in about 200 accepted steps for each 10 ns
cycle; fewer stages in the timing chain, a capacitor in place of the stiff well diode, and a
shorter wordline pulse are the changes expected to bring the runs toward the budget.

.. list-table::
   :header-rows: 1

   * - Run (bench, corner)
     - CPU minutes
   * - addressing, tt
     - 9.2
   * - economy, ff_hot
     - 19.3
   * - economy, fs_hot
     - 21.9
   * - economy, sf_cold
     - 30.3
   * - economy, ss_cold
     - 20.7
   * - economy, tt
     - 17.9
   * - fullrate, ff_hot
     - 34.3
   * - fullrate, fs_hot
     - 36.5
   * - fullrate, sf_cold
     - 32.3
   * - fullrate, ss_cold
     - 35.4
   * - fullrate, tt
     - 36.1
   * - power, tt
     - 4.6
   * - standby, ff_hot
     - 1.6
   * - standby, tt_temp_85
     - 1.4
   * - wake, ff_hot
     - 5.5
   * - wake, fs_hot
     - 4.4
   * - wake, sf_cold
     - 4.7
   * - wake, ss_cold
     - 4.6
   * - wake, tt
     - 4.3
   * - margins, 120 runs
     - 172.2 in all, 2.2 the longest

