Run records
===========

Each figure below names the run that made it. Unless a section says otherwise, the bit slice is
the drawn slice's capacitance extraction and every other block is its hand-written schematic.

Sign-off run
------------

``bash .ci/run`` in a fresh clone of commit d463466, with a copy of ``shared/`` beside it, CI set,
HOME naming a folder that did not exist and nothing else running on the machine. It ran the unit
tests (172 passed), then the slice's and the macro's configurations with eight runs at a time.
The run took 39.6 minutes and 263.9 CPU minutes (user and system time of the whole of
``.ci/run`` as ``/usr/bin/time`` gave them: 15551 s and 285 s) and ended with exit status 0. The
slice's configuration ended SIGNOFF PASS with the same figures as the run of commit 3d9425c
below. The macro's ended SIGNOFF OPEN: 41 of its 42 rows are met, and timing_wlen_width misses
as before (0.178 ns at ff and 0 C at full rate against 0.21 ns). The four planted faults were
caught at every corner of their rows: ``sae_read_end`` at -0.0003 to 0.00004 ns of SAE width,
``sae_driver_dropped_digit`` at 31.0 to 46.4% of shipped model error, ``mode_tap_inverted`` at
103.7 mV and ``wake_count_zero`` at 16 failed checks.

A second clean-clone run, of commit 7797046 (one word of these records changed), gave the same
tables to the last digit and exit status 0 in 48.0 minutes and 326.7 CPU minutes (19288 s and
312 s), started 20 minutes after the first ended. Read the same way as below, every bench took
longer than in the first: the margins runs 110.1 CPU minutes against 79.0, the full-rate runs
75.3 against 66.5. The same decks thus took from 264 to 327 CPU minutes within one hour on this
machine.

In this run the column decoder's pull-ups are 5.04 um (note on a write after a change of column),
and the two column-change benches run at every corner. The other figures moved little against
the run of commit 3d9425c: economy access at ss_cold from 4.471 to 4.549 ns, power at tt from
0.4705 to 0.4738 mW, standby at ff_hot from 0.2939 to 0.2942 uA, sae_match at tt from 26.9 to
23.7 ps, the least nominal differential at SAE from 225.85 to 225.96 mV, and the read margin
at fs_hot in economy from 109.66 to 109.70 mV.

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
     - 2.1659
     - ns
     - ss_cold
     - 1.1399
     - 2.1659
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
     - 4.549
     - ns
     - ss_cold
     - 1.9733
     - 4.549
     - met on the schematic
   * - Bitline differential at sense enable minus the sense amplifier's offset, mean minus 3 sigma of 30 seeds
     - at least 40
     - 109.7
     - mV
     - fs_hot mode=1, 3sigma of 30 samples
     - 109.7
     - 493.77
     - met on the schematic
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed
     - at least 80
     - 98.99
     - %
     - sf_cold mode=0 sample 15
     - 98.99
     - 99.681
     - met on the schematic
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed
     - at most 30
     - 12.535
     - %
     - fs_hot mode=0 sample 26
     - 8.8111
     - 12.535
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
     - 26.504
     - ns
     - ss_cold
     - 25.515
     - 26.504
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
     - 0.2942
     - uA
     - ff_hot
     - 0.2942
     - 0.2942
     - met on the schematic
   * - Power at 100 MHz with an alternating pattern, the well-bias source included
     - at most 0.6
     - 0.4738
     - mW
     - tt
     - 0.4738
     - 0.4738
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
     - 5.832
     - %
     - ff_hot
     - 3.026
     - 5.832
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
     - 1.4373
     - ns
     - tt
     - 1.4373
     - 1.4373
     - met on the schematic (stretch)
   * - Stretch: standby current at typical, 1.8 V and 85 C
     - at most 0.5
     - 0.0575
     - uA
     - tt temp=85
     - 0.0575
     - 0.0575
     - met on the schematic (stretch)
   * - Full rate at 100 MHz, A held at the address before until 0.5 ns ahead of CLK: bits wrong at the end of the run in the words left behind by writes that follow an access to another column of the same row holding the inverse data, all twelve ordered pairs of columns, from the cells' storage nodes
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Economy at 25 MHz and vdd_eco, as column_change_write: bits wrong in the words left behind
     - at most 0
     - 0
     - bits
     - tt
     - 0
     - 0
     - met on the schematic
   * - Nominal margins run: data-line differential at SAE's rise in the reading direction, the lesser of a read of 0 and a read of 1, each with the neighbours in its row that take the most from it
     - at least 150
     - 225.96
     - mV
     - fs_hot mode=1 offset_search=0
     - 225.96
     - 370.62
     - met on the schematic
   * - Nominal margins run: data-line differential at SAE's rise, the greatest of its three reads
     - at most 500
     - 469.78
     - mV
     - tt mode=0 offset_search=0
     - 264.61
     - 469.78
     - met on the schematic
   * - Nominal margins run: data lines' differential over the selected bitlines' differential at SAE's rise, the least of its three reads
     - at least 70
     - 92.67
     - %
     - sf_cold mode=1 offset_search=0
     - 92.67
     - 99.693
     - met on the schematic
   * - Nominal margins run at ss_cold in economy without the offset search: least data-line differential at SAE
     - at least 150
     - 255.01
     - mV
     - ss_cold mode=1 offset_search=0
     - 255.01
     - 255.01
     - met on the schematic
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
     - 0.6112
     - ns
     - ss_cold
     - 0.6112
     - 0.6112
     - met on the schematic
   * - Real-number model with its committed parameter set for the corner, against the transistors' access time, worse of the two modes
     - at most 10
     - 5.832
     - %
     - ff_hot
     - 3.026
     - 5.832
     - met on the schematic
   * - Wordline to SAE of the margins bench without its offset search, against the slowest of the whole macro's three reads, the larger difference of the two modes in either direction
     - at most 30
     - 23.7
     - ps
     - tt
     - 13.8
     - 23.7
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
     - 100.95
     - %
     - ff_hot mode=0 temp=85
     - 100.95
     - 101.89
     - met on the schematic
   * - Timing block: width of SAE in a read that follows a write, its area over the supply
     - at least 0.45
     - 0.84679
     - ns
     - ff_hot mode=0 temp=0
     - 0.84679
     - 5.1775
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
     - 0.17791
     - ns
     - ff_hot mode=0 temp=0
     - 0.17791
     - 0.79243
     - missed on the schematic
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
     - 120.76
     - mV
     - fs_hot mode=1 sample 20
     - 120.76
     - 414.72
     - met on the schematic (stretch)
   * - Stretch: sense amplifier offset of each seed, within four times the plan's sigma
     - at least -60, at most 60
     - 37.319
     - mV
     - sf_cold mode=1 sample 4
     - -21.506
     - 37.319
     - met on the schematic (stretch)
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed, at ff_hot at full rate
     - at most 30
     - 13.941
     - %
     - ff_hot mode=0 offset_search=0 sample 1
     - 12.208
     - 13.941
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
     - 99.1
     - %
     - tt mode=1 offset_search=0 sample 22
     - 99.1
     - 99.705
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed, at tt in economy
     - at most 0
     - 0
     - errors
     - tt mode=1 offset_search=0 sample 1
     - 0
     - 0
     - met on the schematic

Column change
~~~~~~~~~~~~~

Each run's ``post.log`` (``spec/column_change/CORNER`` and ``spec/column_change_economy/CORNER``).
The deselect's lead is the least time from the old column's select falling through half supply to WDEN
rising through it, over the writes that change column. No two selects were high together in any
run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full rate: bits wrong, deselect lead (ns)
     - Economy: bits wrong, deselect lead (ns)
   * - tt
     - 0, 0.4165
     - 0, 0.3827
   * - ss_cold
     - 0, 0.3808
     - 0, 0.2680
   * - ff_hot
     - 0, 0.3533
     - 0, 0.2331
   * - fs_hot
     - 0, 0.4125
     - 0, 0.4278
   * - sf_cold
     - 0, 0.3804
     - 0, 0.2754

On commit a45e349, with the decoder's pull-ups at 0.84 um and these benches run with ``signoff
sim`` ten at a time, the same benches gave 32 bits wrong at full rate at ss_cold and sf_cold and
32 in economy at tt, ss_cold and sf_cold, 8 at ff_hot, with the deselect up to 2.49 ns after WDEN
(the note on a write after a change of column has the table).

CPU time of this run
~~~~~~~~~~~~~~~~~~~~

CPU time of each process whose working folder was in the clone, read every 2 s from the process
table, so each process is undercounted by up to 2 s. The processes read add up to 256.3 of the
263.9 CPU minutes; the flow, the logic bench, pip and the unit tests are in the rest.

.. list-table::
   :header-rows: 1

   * - Runs (bench, corner)
     - CPU minutes
   * - fullrate, 5 corners
     - 66.53
   * - margins, 120 runs with mismatch and the offset search
     - 59.53
   * - economy, 5 corners
     - 40.04
   * - margins, 60 runs with mismatch, without the offset search
     - 16.46
   * - model, 5 corners
     - 13.09
   * - fault sae_driver_dropped_digit
     - 12.94
   * - wake, 5 corners
     - 11.41
   * - column_change_economy, 5 corners
     - 9.39
   * - column_change, 5 corners
     - 8.47
   * - addressing, tt
     - 3.58
   * - bitslice's own configuration
     - 3.23
   * - margins, 10 nominal runs
     - 3.01
   * - power, tt
     - 2.22
   * - timing, 5 corners (20 runs)
     - 1.83
   * - fault sae_read_end
     - 1.82
   * - standby, ff_hot and tt at 85 C
     - 1.71
   * - fault mode_tap_inverted
     - 0.28
   * - signoff itself and the measurement scripts (Python)
     - 0.71
   * - all processes read
     - 256.30

Against the run of commit 3d9425c the full-rate runs took 66.5 CPU minutes against 40.9 and the
economy runs 40.0 against 25.7. To tell the machine from the circuits, the full-rate and economy
benches at tt were run with ``signoff sim`` in clones of commits b22d9f9 (the decoder before) and
d463466, all four at once on the otherwise idle machine after this run:

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Commit b22d9f9 (CPU s)
     - Commit d463466 (CPU s)
     - Run of commit 3d9425c (CPU s)
   * - fullrate
     - 761.4
     - 756.8
     - 499
   * - economy
     - 496.4
     - 480.6
     - 326

The decoder does not slow the benches. The machine ran the same decks about 1.5 times slower than
on the day of the run of commit 3d9425c, so by that ratio its 164.3 CPU minutes would have been
about 245 here. A trial of ``abstol=1e-10 vntol=1e-5`` in the harness, on the full-rate
column-change bench at tt, took 10176 transient iterations against 10323 and 102.7 CPU s against
113.5, and was not taken. The budget's miss is pending (``signoff_run_time``).

Sign-off run of commit 3d9425c
------------------------------

``bash .ci/run`` in a fresh clone of commit 3d9425c, with a copy of ``shared/`` beside it, CI set,
HOME naming a folder that did not exist and nothing else running on the machine. It ran the unit
tests (162 passed), then ``signoff run signoff/bitslice.toml`` and ``signoff run
signoff/akimbo_ram.toml``, each with eight runs at a time, since the Makefile now takes its jobs
from the machine's core count (8). The run took 24.6 minutes and 164.3 CPU minutes (user and
system time of the whole of ``.ci/run`` as ``/usr/bin/time`` gave them: 9635 s and 221 s) and
ended with exit status 0. The verdicts were SIGNOFF PASS for the slice and SIGNOFF OPEN for the
macro: 39 of its 40 rows are met, and the one that misses, timing_wlen_width (0.178 ns at ff and
0 C at full rate against 0.21 ns), is in the pending list with its three attempts. The four
planted faults were caught, each at every corner of its row.

In this run a read fires SAE after the wordline has fallen, the read delay starts from PCH_B,
and the column mux's pmos is low-vt (the note on the read path that carries the bitline
differential). The run before it, of commit 4d30750, ended the same way in 24.1 minutes and
159.0 CPU minutes, with the same verdicts, but the read delay's standard-vt pmos raised standby
at ff_hot to 0.411 uA. Commit ce0ba23 took that back to 0.294 uA and lengthened the read pulse,
and 3d9425c regenerated the model's parameter sets for it. The records below this section, up
to the one headed "Sign-off run of commit 4badd18", are of the run of commit 3d9425c.

A second clean-clone run, of commit 5408ec0 (this section's records added, the circuits and
benches unchanged), gave the same tables to the last digit and exit status 0, in 26.7 minutes and
174.0 CPU minutes (10207 s and 233 s), with the machine otherwise idle, and a third, of commit
a965890 (records and comments only added), the same in 26.2 minutes and 170.1 CPU minutes (9971 s
and 234 s). A fourth, of commit fa7323d, gave the same tables in 29.3 minutes and 196.6 CPU
minutes (11527 s and 266 s), 4 minutes under the budget. The same decks' CPU time thus varies by
a fifth from one run to the next on this machine, and the budget's margin is thin; the cause
was not traced.

The slice's own configuration: zero DRC errors, an LVS match (netgen: 97 devices and 45 nets at
the top), the layout fault caught, and its row in both modes:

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
   * - SAE to Q into 20 fF, the worse of a read of 0 and a read of 1 through the drawn slice, timed by the timing block, at full rate and in economy
     - at most 1.5
     - 1.3615
     - ns
     - ss_cold mode=1
     - 0.49449
     - 1.3615
     - met

The macro's rows (``spec/table.md`` of the run, written out by ``doc/spec_table.py``). signoff
words the transistor rows' status "on the schematic" because four blocks have no layout; the bit
slice is extracted in every run.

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
     - 2.1553
     - ns
     - ss_cold
     - 1.1294
     - 2.1553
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
     - 4.4707
     - ns
     - ss_cold
     - 1.981
     - 4.4707
     - met on the schematic
   * - Bitline differential at sense enable minus the sense amplifier's offset, mean minus 3 sigma of 30 seeds
     - at least 40
     - 109.66
     - mV
     - fs_hot mode=1, 3sigma of 30 samples
     - 109.66
     - 493.33
     - met on the schematic
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed
     - at least 80
     - 98.99
     - %
     - sf_cold mode=0 sample 15
     - 98.99
     - 99.681
     - met on the schematic
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed
     - at most 30
     - 12.535
     - %
     - fs_hot mode=0 sample 26
     - 8.8111
     - 12.535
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
     - 26.482
     - ns
     - ss_cold
     - 25.51
     - 26.482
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
     - 0.2939
     - uA
     - ff_hot
     - 0.2939
     - 0.2939
     - met on the schematic
   * - Power at 100 MHz with an alternating pattern, the well-bias source included
     - at most 0.6
     - 0.4705
     - mW
     - tt
     - 0.4705
     - 0.4705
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
     - 6.063
     - %
     - ff_hot
     - 3.404
     - 6.063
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
     - 1.4418
     - ns
     - tt
     - 1.4418
     - 1.4418
     - met on the schematic (stretch)
   * - Stretch: standby current at typical, 1.8 V and 85 C
     - at most 0.5
     - 0.0584
     - uA
     - tt temp=85
     - 0.0584
     - 0.0584
     - met on the schematic (stretch)
   * - Nominal margins run: data-line differential at SAE's rise in the reading direction, the lesser of a read of 0 and a read of 1, each with the neighbours in its row that take the most from it
     - at least 150
     - 225.85
     - mV
     - fs_hot mode=1 offset_search=0
     - 225.85
     - 370.62
     - met on the schematic
   * - Nominal margins run: data-line differential at SAE's rise, the greatest of its three reads
     - at most 500
     - 469.76
     - mV
     - tt mode=0 offset_search=0
     - 263.81
     - 469.76
     - met on the schematic
   * - Nominal margins run: data lines' differential over the selected bitlines' differential at SAE's rise, the least of its three reads
     - at least 70
     - 92.629
     - %
     - sf_cold mode=1 offset_search=0
     - 92.629
     - 99.692
     - met on the schematic
   * - Nominal margins run at ss_cold in economy without the offset search: least data-line differential at SAE
     - at least 150
     - 254.95
     - mV
     - ss_cold mode=1 offset_search=0
     - 254.95
     - 254.95
     - met on the schematic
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
     - 0.6114
     - ns
     - ss_cold
     - 0.6114
     - 0.6114
     - met on the schematic
   * - Real-number model with its committed parameter set for the corner, against the transistors' access time, worse of the two modes
     - at most 10
     - 6.063
     - %
     - ff_hot
     - 3.404
     - 6.063
     - met on the schematic
   * - Wordline to SAE of the margins bench without its offset search, against the slowest of the whole macro's three reads, the larger difference of the two modes in either direction
     - at most 30
     - 26.9
     - ps
     - tt
     - 9.4
     - 26.9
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
     - 100.95
     - %
     - ff_hot mode=0 temp=85
     - 100.95
     - 101.89
     - met on the schematic
   * - Timing block: width of SAE in a read that follows a write, its area over the supply
     - at least 0.45
     - 0.84679
     - ns
     - ff_hot mode=0 temp=0
     - 0.84679
     - 5.1775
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
     - 0.17791
     - ns
     - ff_hot mode=0 temp=0
     - 0.17791
     - 0.79243
     - missed on the schematic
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
     - 120.77
     - mV
     - fs_hot mode=1 sample 20
     - 120.77
     - 414.71
     - met on the schematic (stretch)
   * - Stretch: sense amplifier offset of each seed, within four times the plan's sigma
     - at least -60, at most 60
     - 37.318
     - mV
     - sf_cold mode=1 sample 4
     - -21.507
     - 37.318
     - met on the schematic (stretch)
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed, at ff_hot at full rate
     - at most 30
     - 13.94
     - %
     - ff_hot mode=0 offset_search=0 sample 1
     - 12.208
     - 13.94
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
     - 99.102
     - %
     - tt mode=1 offset_search=0 sample 22
     - 99.102
     - 99.712
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed, at tt in economy
     - at most 0
     - 0
     - errors
     - tt mode=1 offset_search=0 sample 1
     - 0
     - 0
     - met on the schematic

Faults
~~~~~~

Each fault's patch is applied to a copy and its row run again at every corner of the row
(``report.json`` of the run).

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - With the fault
     - Without it
   * - ``sae_read_end``, SAE gated by the wordline's read end
     - timing_sae_width
     - -0.0003 to 0.00004 ns in all 20 runs (5 corners, 2 modes, 0 and 85 C)
     - 0.847 to 5.18 ns
   * - ``sae_driver_dropped_digit``, the SAE driver's pmos at w = 1.2 for 12
     - model_shipped_agreement
     - 31.2 to 46.3% at the five corners
     - 3.4 to 6.1%
   * - ``mode_tap_inverted``, both mode selects inverted
     - economy_read_tap
     - 103.7 mV at ss_cold in economy
     - 255.0 mV
   * - ``wake_count_zero``, the sequencer's count
     - logic_bench
     - 16 checks fail
     - 0
   * - ``layout_input_gate`` (the slice's configuration)
     - lvs
     - mismatch
     - match

Read path
~~~~~~~~~

Nominal margins runs of the sign-off run (``spec/margins/CORNER_mode_M_offset_search_0``,
extracted slice, schematic cell). The differential is that of the data lines at SAE's rise in
the reading direction, the least and the greatest of the bench's three reads. The share is the
data lines' differential over the selected bitlines' at SAE, the least of the three reads. The
swing is the greatest drop of any of the slice's eight bitlines below the supply during a read,
and the last column the time from the selected wordline's fall to SAE, both at half supply.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Differential (mV)
     - Share (%)
     - Bitlines' differential (mV)
     - Bitline swing (mV)
     - Wordline fall to SAE (ns)
   * - tt, full rate
     - 370.6, 469.8
     - 99.7
     - 371.4
     - 1621
     - 0.158
   * - ss_cold, full rate
     - 276.1, 347.4
     - 99.3
     - 278.1
     - 1257
     - 0.219
   * - ff_hot, full rate
     - 353.2, 448.1
     - 99.0
     - 355.6
     - 1668
     - 0.124
   * - fs_hot, full rate
     - 259.4, 312.6
     - 99.1
     - 260.5
     - 1164
     - 0.202
   * - sf_cold, full rate
     - 351.7, 446.5
     - 98.3
     - 356.8
     - 1539
     - 0.191
   * - tt, economy
     - 311.0, 388.4
     - 98.6
     - 315.5
     - 1302
     - 0.271
   * - ss_cold, economy
     - 254.9, 319.5
     - 98.7
     - 258.3
     - 1128
     - 0.401
   * - ff_hot, economy
     - 270.2, 338.7
     - 99.0
     - 272.6
     - 1233
     - 0.202
   * - fs_hot, economy
     - 225.8, 263.8
     - 98.5
     - 227.9
     - 1001
     - 0.306
   * - sf_cold, economy
     - 345.8, 427.6
     - 92.6
     - 371.6
     - 1322
     - 0.344

The share is 92.6 to 99.7% at the five corners in both modes (row read_transfer), against 19 to
35% on commit 9872784. Only the selected pair of a column follows the data lines' load, so the
unselected bitlines of the read row still swing 1.0 to 1.7 V by the time the wordline falls.

Margins over mismatch
~~~~~~~~~~~~~~~~~~~~~

The margin rows' 30 seeds a corner and mode (``spec/margins/CORNER_mode_M_sample_N``). The read
margin is the differential at SAE less the offset that opposes it, the lesser of a read of 0 and
a read of 1; the row takes its mean minus three sigma. The offset is found by the bench's
floating search, to within 5 mV.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Read margin, mean minus 3 sigma (mV)
     - Read margin, mean and sigma (mV)
     - Differential at SAE, mean and sigma (mV)
     - Offset, mean and sigma (mV)
     - Least read margin of a seed (mV)
   * - fs_hot, full rate
     - 180.0
     - 263.1, 27.7
     - 264.0, 27.2
     - -1.2, 8.6
     - 188.1
   * - fs_hot, economy
     - 109.7
     - 221.0, 37.1
     - 225.9, 33.0
     - 16.7, 7.8
     - 120.8
   * - sf_cold, full rate
     - 232.8
     - 355.5, 40.9
     - 358.9, 39.2
     - 6.2, 9.3
     - 255.0
   * - sf_cold, economy
     - 169.8
     - 331.6, 53.9
     - 345.6, 51.5
     - 24.2, 7.9
     - 211.7

The budget of the plan, differential less the mean offset less three sigma of the offset, is
264.0 - (-1.2) - 25.9 = 239.3 mV at fs_hot at full rate, 225.9 - (16.7) - 23.4 = 185.8 mV at fs_hot in economy, 358.9 - (6.2) - 27.8 = 324.8 mV at sf_cold at full rate and 345.6 - (24.2) - 23.7 = 297.7 mV at sf_cold in economy. The rows come lower, because the differential itself spreads over the
seeds by 27 to 52 mV sigma: the cell and the timing block's read delay set it, and were not run
apart (pending ``review_V2``). The offset's mean of 17 to 24 mV in economy is the drawn slice's
a b a b pairs (pending ``review_T5``).

Before the economy extension's rising edge was made hvt, the run of commit 77554db (the same
bench, run as ``make signoff JOBS=3`` in a clone, with the faults not yet remade) gave a read
margin of 36.1 mV at sf_cold in economy, under the row's 40 mV: a mean of 163.6 and a sigma of
42.5 mV. On commit 5ab0c78, with the hvt edge, ``signoff sim`` of the margins bench at sf_cold
and fs_hot in economy with 30 samples gave 78.6 and 80.6 mV.

Differential at SAE in the whole-macro benches of this run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``spec/fullrate/CORNER/post.log`` and ``spec/economy/CORNER/post.log``: every read prints
each bit's differential at SAE's rise, and the bench the least and the greatest. These benches
take coarser steps than the margins bench, which place SAE late, so their differentials err
high; the project's rows on the differential judge the margins bench.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Access (ns)
     - CLK to SAE (ns)
     - Differential at SAE, least and greatest (mV)
     - Dip of VPW (mV)
   * - fullrate, tt
     - 1.4418
     - 1.0195
     - 349.7, 477.1
     - 28.07
   * - fullrate, ss_cold
     - 2.1553
     - 1.5123
     - 285.3, 395.0
     - 24.78
   * - fullrate, ff_hot
     - 1.1294
     - 0.8028
     - 291.0, 433.7
     - 25.61
   * - fullrate, fs_hot
     - 1.8408
     - 1.2855
     - 257.3, 344.6
     - 24.22
   * - fullrate, sf_cold
     - 1.8310
     - 1.2765
     - 324.5, 480.8
     - 24.59
   * - economy, tt
     - 2.7442
     - 1.9434
     - 325.8, 446.7
     - 26.63
   * - economy, ss_cold
     - 4.4707
     - 3.0574
     - 240.1, 307.4
     - 20.47
   * - economy, ff_hot
     - 1.9810
     - 1.3761
     - 226.7, 332.7
     - 23.02
   * - economy, fs_hot
     - 3.0965
     - 2.1268
     - 230.0, 275.3
     - 23.01
   * - economy, sf_cold
     - 3.8785
     - 2.6884
     - 293.7, 502.2
     - 23.50

CPU time of this run
~~~~~~~~~~~~~~~~~~~~

CPU time of each process of the run whose working folder was in the clone, read every 2 s from
the process table, so each process is undercounted by up to 2 s. Reading started before the
first bench, and the processes read add up to 157.1 of the 164.3 CPU minutes. The flow, the
logic bench, the slice's DRC, LVS and extraction, pip and the unit tests are in the rest: their
tools ran outside the clone or for under 2 s. Eight runs shared the 8 cores at a time.

.. list-table::
   :header-rows: 1

   * - Runs (bench, corner)
     - CPU minutes
   * - fullrate, ff_hot
     - 8.77
   * - fullrate, fs_hot
     - 7.58
   * - fullrate, sf_cold
     - 8.51
   * - fullrate, ss_cold
     - 7.76
   * - fullrate, tt
     - 8.32
   * - economy, ff_hot
     - 5.11
   * - economy, fs_hot
     - 5.25
   * - economy, sf_cold
     - 5.12
   * - economy, ss_cold
     - 4.79
   * - economy, tt
     - 5.43
   * - wake, ff_hot
     - 1.68
   * - wake, fs_hot
     - 1.77
   * - wake, sf_cold
     - 1.68
   * - wake, ss_cold
     - 1.63
   * - wake, tt
     - 1.96
   * - addressing, tt
     - 2.67
   * - power, tt
     - 2.01
   * - standby, ff_hot
     - 0.72
   * - standby, tt at 85 C
     - 0.65
   * - margins, 10 nominal runs
     - 1.81
   * - margins, 120 runs with mismatch and the offset search
     - 40.14
   * - margins, 60 runs with mismatch, without the offset search
     - 10.50
   * - model, 5 corners
     - 9.69
   * - timing, 5 corners (20 runs)
     - 1.48
   * - fault mode_tap_inverted
     - 0.22
   * - fault sae_driver_dropped_digit
     - 8.05
   * - fault sae_read_end
     - 1.41
   * - bitslice read, 3 corners in both modes (its own configuration)
     - 1.97
   * - signoff itself and the measurement scripts (Python)
     - 0.42
   * - all processes read
     - 157.1

Against the run of commit 4badd18 (read the same way every 5 s, on the machine as it then was)
the full-rate runs took 40.9 CPU minutes against 43.2 and the economy runs 25.7 against 28.4.
The margins runs took 52.4 against 41.5; where their added time goes was not traced. The new fault on the model bench costs
8.1 CPU minutes, for five model bench runs. The run of commit 4d30750 took 159.0 CPU minutes.

Read margin at ss_cold
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` of the margins bench at ss_cold with 30 samples and the offset search, in each
mode, outside the sign-off run, on a clone whose circuits and benches are those of commit
3d9425c (only comments differ). No row runs there (pending ``read_margin_ss_cold``).

.. list-table::
   :header-rows: 1

   * - Mode
     - Read margin, mean minus 3 sigma (mV)
     - Read margin, mean and sigma (mV)
     - Differential at SAE, mean and sigma (mV)
     - Offset, mean and sigma (mV)
     - Least read margin of a seed (mV)
   * - full rate
     - 167.9
     - 270.6, 34.2
     - 275.9, 30.3
     - 10.9, 10.4
     - 185.1
   * - economy
     - 84.4
     - 234.6, 50.1
     - 256.4, 44.5
     - 38.1, 7.3
     - 106.7

Every seed read and wrote without error. The economy offset's mean of 38.1 mV is the drawn
slice's pairs again (pending ``review_T5``), larger here than at the margin rows' corners.

Spread of the differential by source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Margins runs in economy with 30 samples and without the offset search, outside the sign-off run,
on a scratch copy of commit 0580bae whose margins bench passes the kit's mismatch switch
(MC_MM_SWITCH, times the run's own) to each block as an instance parameter, so that mismatch is
on in the blocks named and off in the rest. The nominal runs of that copy gave the sign-off run's
figures to the last digit. "Cell" is the margins bench's 64 cells (the read cells and their
neighbours), "timing block" the timing block alone, "every device" the sign-off run's own
mismatch (at sf_cold its runs with the offset search, whose main run is the same).

.. list-table::
   :header-rows: 1

   * - Corner, mismatch on
     - Differential at SAE, mean and sigma (mV)
     - Least and greatest (mV)
     - Sigma of wordline to SAE (ps)
   * - sf_cold, timing block
     - 349.7, 19.6
     - 305.9, 388.0
     - 22.2
   * - sf_cold, cells
     - 342.8, 35.9
     - 208.2, 395.2
     - 0.2
   * - sf_cold, every device (sign-off run of commit 3d9425c)
     - 345.6, 51.5
     - 229.1, 428.5
     - 27.7
   * - ss_cold, timing block
     - 259.2, 14.7
     - 225.9, 295.2
     - 32.8
   * - ss_cold, cells
     - 249.7, 32.3
     - 134.2, 312.0
     - 0.1
   * - ss_cold, every device
     - 256.4, 44.5
     - 139.0, 327.6
     - 40.3

On this read path the cells set the larger share of the spread, about twice the timing block's,
and the two together (40.9 and 35.5 mV in quadrature) leave 31 and 27 mV of the whole to the
other blocks (the slice, the decoders and the input buffers), which were not run apart. The
amplifier's offset sigma, 7.9 mV at sf_cold in economy, is the smallest of these. The read
delay is not yet sized for its timing sigma (pending ``review_V2``).

Crossings on this read path
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nominal margins runs outside the sign-off run, on a scratch copy of commit 4ef55d1 whose
configuration adds 20 corners: the five processes at 0 and 85 C, each at both ends of the
supply of each mode (``signoff sim`` of the margins bench with ``--samples 0 --at
offset_search=0``, extracted slice, schematic cell). The differential at SAE is the least and the
greatest of the three reads, and the share the least.

.. list-table::
   :header-rows: 1

   * - Mode, process, temperature, supply
     - Differential at SAE (mV)
     - Share (%)
   * - full rate, tt, 0 C, 1.62 V
     - 304.6, 391.1
     - 99.4
   * - full rate, tt, 0 C, 1.98 V
     - 423.7, 534.4
     - 99.4
   * - full rate, tt, 85 C, 1.62 V
     - 309.2, 388.3
     - 99.0
   * - full rate, tt, 85 C, 1.98 V
     - 403.0, 500.9
     - 99.0
   * - full rate, ss, 0 C, 1.62 V
     - 276.1, 347.4
     - 99.3
   * - full rate, ss, 0 C, 1.98 V
     - 390.7, 489.7
     - 99.8
   * - full rate, ss, 85 C, 1.62 V
     - 280.0, 355.3
     - 99.3
   * - full rate, ss, 85 C, 1.98 V
     - 366.1, 458.5
     - 97.7
   * - full rate, ff, 0 C, 1.62 V
     - 175.5, 231.1
     - 99.8
   * - full rate, ff, 0 C, 1.98 V
     - 349.9, 446.8
     - 99.4
   * - full rate, ff, 85 C, 1.62 V
     - 258.0, 321.7
     - 99.0
   * - full rate, ff, 85 C, 1.98 V
     - 353.2, 448.1
     - 99.0
   * - full rate, fs, 0 C, 1.62 V
     - 260.4, 328.5
     - 99.4
   * - full rate, fs, 0 C, 1.98 V
     - 362.4, 452.1
     - 99.8
   * - full rate, fs, 85 C, 1.62 V
     - 259.4, 312.6
     - 99.1
   * - full rate, fs, 85 C, 1.98 V
     - 359.1, 430.5
     - 98.7
   * - full rate, sf, 0 C, 1.62 V
     - 351.7, 446.5
     - 98.3
   * - full rate, sf, 0 C, 1.98 V
     - 441.4, 553.7
     - 99.5
   * - full rate, sf, 85 C, 1.62 V
     - 359.1, 453.6
     - 98.7
   * - full rate, sf, 85 C, 1.98 V
     - 468.4, 577.4
     - 98.4
   * - economy, tt, 0 C, 1.33 V
     - 275.8, 345.6
     - 98.7
   * - economy, tt, 0 C, 1.47 V
     - 349.8, 440.3
     - 98.4
   * - economy, tt, 85 C, 1.33 V
     - 276.6, 344.7
     - 98.8
   * - economy, tt, 85 C, 1.47 V
     - 322.1, 403.4
     - 98.8
   * - economy, ss, 0 C, 1.33 V
     - 254.9, 319.5
     - 98.7
   * - economy, ss, 0 C, 1.47 V
     - 313.0, 392.3
     - 98.4
   * - economy, ss, 85 C, 1.33 V
     - 264.3, 329.5
     - 98.7
   * - economy, ss, 85 C, 1.47 V
     - 310.2, 386.5
     - 98.7
   * - economy, ff, 0 C, 1.33 V
     - 129.5, 176.1
     - 99.3
   * - economy, ff, 0 C, 1.47 V
     - 219.9, 279.1
     - 99.2
   * - economy, ff, 85 C, 1.33 V
     - 207.3, 258.8
     - 98.9
   * - economy, ff, 85 C, 1.47 V
     - 270.2, 338.7
     - 99.0
   * - economy, fs, 0 C, 1.33 V
     - 229.4, 289.3
     - 99.1
   * - economy, fs, 0 C, 1.47 V
     - 274.0, 344.4
     - 99.1
   * - economy, fs, 85 C, 1.33 V
     - 225.8, 263.8
     - 98.5
   * - economy, fs, 85 C, 1.47 V
     - 273.5, 324.7
     - 98.6
   * - economy, sf, 0 C, 1.33 V
     - 345.8, 427.6
     - 92.6
   * - economy, sf, 0 C, 1.47 V
     - 402.9, 491.9
     - 93.3
   * - economy, sf, 85 C, 1.33 V
     - 347.8, 426.5
     - 96.7
   * - economy, sf, 85 C, 1.47 V
     - 397.7, 486.4
     - 96.5

The window of rows sae_differential and sae_swing does not hold at every crossing. The least
differential is 129.5 mV, at ff, 0 C and 1.33 V in economy, under the 150 mV; why the read pulse
there falls short of the cell's speed was not traced. The greatest is 577.4 mV, at sf, 85 C and
1.98 V at full rate, past the 500 mV, as are tt and sf at 1.98 V at both temperatures. The share
stays at 92.6% or more. These runs are a record for the read window's work (pending
``review_V6``); no row runs at these corners.

Sign-off run of commit 4badd18
------------------------------

``bash .ci/run`` in a fresh clone of commit 4badd18 with an empty HOME, which ran
``signoff run signoff/bitslice.toml`` and then ``signoff run signoff/akimbo_ram.toml`` on 8 cores,
three runs at a time, with nothing else running on the machine. The run took 52.4 minutes and
153.8 CPU minutes (user and system time of the whole of ``.ci/run``, as ``/usr/bin/time`` gave
them: 9022 s and 203 s), and ended with exit status 0. The verdicts were SIGNOFF PASS for the
slice and SIGNOFF OPEN for the macro: 37 of its 39 rows are met, and the two that miss,
sae_differential and economy_read_tap (116.5 mV at ss_cold in economy against 150 mV), are in
the pending list, as is the planted fault ``mode_tap_inverted``, which signoff cannot show
caught while its row misses on the design itself; the other two faults were caught. In this run
the margins bench reads each value with the neighbours in its row that take the most from it
(the note on the margins bench's data pattern). The run of commit c8ac74a before it, with the
same circuits and benches, gave the same tables to the last digit, in 52.5 minutes and 153.6
CPU minutes, but ended SIGNOFF FAIL, because the pending list still held the read margin row,
which that run met.

The earlier runs below read every value beside neighbours at 0, 1, 0. The run of commit 6697080
ended SIGNOFF PASS for both in 67.3 minutes and 196.9 CPU minutes (11555 s and 257 s), and a
second run of its decks, on commit 3ee4aa3 after the machine had been restarted, gave the same
figures to the last digit in 54.6 minutes and 159.4 CPU minutes (9331 s and 232 s): the same
decks took a fifth less CPU time after the restart (CPU time below), so the budget is judged on
the larger figure, 196.9 CPU minutes. The runs of commits c8ac74a and 4badd18 ran on the machine
as restarted; scaled by the same ratio, 153.8 CPU minutes there would be about 190 on the
machine before the restart, an estimate that no run has measured. Of the rows, those
runs differ from the table below only in the margins bench's: the read margin row gave 61.9 mV,
the differential at SAE 158.7 to 379.7 mV and the SAE match 16.7 ps (margins over mismatch,
nominal margins and model bench below).

The run before those, of commit d04814f (the same circuits, the economy bench's step limit at
0.25 ns and the margins bench without ``noopiter``), also ended SIGNOFF PASS for both, in 69.1
minutes and 202.0 CPU minutes (11987 s and 133 s); against the run of commit 6697080 its figures
differ in the economy bench's (listed under step control after the read tap) and in the margins
runs', by at most 0.92 mV (the least seed's read margin, 167.61 against 168.53 mV; the read
margin row 61.677 against 61.861 mV) and in the least wordline-to-SAE difference of row
sae_match (5.5 against 8 ps). The one before that, of commit e4db058 (four runs at a time, the
slice's and the timing bench's economy runs at their shorter steps, the offset search over -80
to 80 mV), took 55.4 minutes and 207.7 CPU minutes.

The slice's own configuration: zero DRC errors, an LVS match (netgen: 97 devices and 45 nets
at the top), the layout fault caught, and its row in both modes:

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
   * - SAE to Q into 20 fF, the worse of a read of 0 and a read of 1 through the drawn slice, timed by the timing block, at full rate and in economy
     - at most 1.5
     - 1.3501
     - ns
     - ss_cold mode=1
     - 0.41922
     - 1.3501
     - met

The macro's rows (``spec/table.md`` of the run, written out by ``doc/spec_table.py``). signoff
words the transistor rows' status "on the schematic" because four blocks have no layout; the bit
slice in these runs is extracted. The faults ``sae_read_end`` (timing bench, row
``timing_sae_width``) and ``wake_count_zero`` (logic bench) were caught; ``mode_tap_inverted``
(margins bench, row ``economy_read_tap``) is open, since its row misses without it.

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
     - 1.8287
     - ns
     - ss_cold
     - 0.9748
     - 1.8287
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
     - 3.9829
     - ns
     - ss_cold
     - 1.8094
     - 3.9829
     - met on the schematic
   * - Bitline differential at sense enable minus the sense amplifier's offset, mean minus 3 sigma of 30 seeds
     - at least 40
     - 47.421
     - mV
     - sf_cold mode=1, 3sigma of 30 samples
     - 47.421
     - 497.92
     - met on the schematic
   * - Written storage node at the end of the wordline pulse, as a share of VDD, every seed
     - at least 80
     - 98.951
     - %
     - sf_cold mode=0 sample 27
     - 98.951
     - 99.628
     - met on the schematic
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed
     - at most 30
     - 12.827
     - %
     - fs_hot mode=0 sample 14
     - 8.6003
     - 12.827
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
     - 26.174
     - ns
     - ss_cold
     - 25.367
     - 26.174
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
     - 0.2698
     - uA
     - ff_hot
     - 0.2698
     - 0.2698
     - met on the schematic
   * - Power at 100 MHz with an alternating pattern, the well-bias source included
     - at most 0.6
     - 0.4208
     - mW
     - tt
     - 0.4208
     - 0.4208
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
     - 5.308
     - %
     - fs_hot
     - 1.327
     - 5.308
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
     - 1.222
     - ns
     - tt
     - 1.222
     - 1.222
     - met on the schematic (stretch)
   * - Stretch: standby current at typical, 1.8 V and 85 C
     - at most 0.5
     - 0.0573
     - uA
     - tt temp=85
     - 0.0573
     - 0.0573
     - met on the schematic (stretch)
   * - Nominal margins run: data-line differential at SAE's rise in the reading direction, the lesser of a read of 0 and a read of 1, each with the neighbours in its row that take the most from it
     - at least 150
     - 116.46
     - mV
     - ss_cold mode=1 offset_search=0
     - 116.46
     - 289.9
     - missed on the schematic
   * - Nominal margins run: data-line differential at SAE's rise, the greatest of its three reads
     - at most 500
     - 385.78
     - mV
     - sf_cold mode=1 offset_search=0
     - 184.9
     - 385.78
     - met on the schematic
   * - Nominal margins run at ss_cold in economy without the offset search: least data-line differential at SAE
     - at least 150
     - 116.46
     - mV
     - ss_cold mode=1 offset_search=0
     - 116.46
     - 116.46
     - missed on the schematic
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
     - 0.2887
     - ns
     - ss_cold
     - 0.2887
     - 0.2887
     - met on the schematic
   * - Real-number model with its committed parameter set for the corner, against the transistors' access time, worse of the two modes
     - at most 10
     - 5.308
     - %
     - fs_hot
     - 1.327
     - 5.308
     - met on the schematic
   * - Wordline to SAE of the margins bench without its offset search, against the slowest of the whole macro's three reads, the larger difference of the two modes in either direction
     - at most 30
     - 16.8
     - ps
     - ss_cold
     - 5.6
     - 16.8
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
     - 101.03
     - %
     - ff_hot mode=0 temp=85
     - 101.03
     - 101.95
     - met on the schematic
   * - Timing block: width of SAE in a read that follows a write, its area over the supply
     - at least 0.45
     - 1.0391
     - ns
     - ff_hot mode=0 temp=0
     - 1.0391
     - 5.7266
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
     - 0.24127
     - ns
     - ff_hot mode=0 temp=0
     - 0.24127
     - 1.0031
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
     - 118.37
     - mV
     - sf_cold mode=0 sample 19
     - 118.37
     - 413.41
     - met on the schematic (stretch)
   * - Stretch: sense amplifier offset of each seed, within four times the plan's sigma
     - at least -60, at most 60
     - 42.047
     - mV
     - sf_cold mode=1 sample 14
     - -12.598
     - 42.047
     - met on the schematic (stretch)
   * - Highest low storage node of a half-selected cell during a write, as a share of VDD, every seed, at ff_hot at full rate
     - at most 30
     - 13.884
     - %
     - ff_hot mode=0 offset_search=0 sample 14
     - 12.072
     - 13.884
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
     - 98.904
     - %
     - tt mode=1 offset_search=0 sample 27
     - 98.904
     - 99.685
     - met on the schematic
   * - Reads whose output latch 1 ns after SAE differs from the stored value, and writes whose cell has lost the value 1 ns after the wordline falls, every seed, at tt in economy
     - at most 0
     - 0
     - errors
     - tt mode=1 offset_search=0 sample 1
     - 0
     - 0
     - met on the schematic

Differential at SAE in the whole-macro benches
----------------------------------------------

Every read of the full-rate bench (64 reads) and of the economy bench (32 reads) prints the
data lines' differential at SAE's rise for each bit, and the bench prints the least and the
greatest of them, from ``spec/fullrate/CORNER/post.log`` and ``spec/economy/CORNER/post.log`` of
the sign-off run above. These benches take coarser steps than the margins bench, which place
SAE late (the rows sae_match and the model's), so the differentials that they print err high;
the project's rows on the differential judge the margins bench.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Access (ns)
     - CLK to SAE (ns)
     - Differential at SAE, least and greatest (mV)
     - Dip of VPW (mV)
   * - fullrate, tt
     - 1.2220
     - 0.8059
     - 234.8, 342.5
     - 35.78
   * - fullrate, ss_cold
     - 1.8287
     - 1.1685
     - 154.7, 254.6
     - 34.41
   * - fullrate, ff_hot
     - 0.9748
     - 0.6455
     - 215.0, 311.4
     - 36.57
   * - fullrate, fs_hot
     - 1.5783
     - 1.0187
     - 218.5, 309.7
     - 37.01
   * - fullrate, sf_cold
     - 1.5985
     - 1.0305
     - 242.1, 354.3
     - 28.39
   * - economy, tt
     - 2.5048
     - 1.6170
     - 263.7, 396.5
     - 30.62
   * - economy, ss_cold
     - 3.9829
     - 2.5287
     - 152.0, 266.9
     - 32.70
   * - economy, ff_hot
     - 1.8094
     - 1.2028
     - 263.4, 373.4
     - 29.77
   * - economy, fs_hot
     - 2.7228
     - 1.7547
     - 230.5, 294.2
     - 35.46
   * - economy, sf_cold
     - 3.5443
     - 2.2717
     - 338.3, 506.8
     - 24.79

The least differential is at ss_cold in both modes, 154.7 mV at full rate and 152.0 mV in
economy. The greatest, 506.8 mV at sf_cold in economy, is over the 500 mV that the row sae_swing
holds on the margins bench's nominal run (379.7 mV there in the run of commit 6697080, and 385.8
mV, the greatest of three reads, in the run of commit 4badd18); the 32 reads of that run spread from
338.3 to 506.8 mV. With the bench's step limit at 0.25 ns it printed 316.5 to 491.6 mV (step
control after the read tap), so 15.2 mV of the greatest came with the longer step. Over the 32
reads of the economy bench the differential depends on the column: at tt the reads of columns 1
and 3 averaged 344.5 and 365.0 mV, those of columns 0 and 2 307.9 and 310.9 mV, and at ss_cold
228.5 and 223.1 against 180.8 and 175.7 mV; reads of 0 averaged 15 to 34 mV more than reads of 1.
The least differential, which the margins bench's nominal run at sf_cold matched to 0.4 mV with
the step limit at 0.25 ns when it read every value beside neighbours at 0, 1, 0, comes from
columns 0 and 2. The column's and the data's share comes from the slice's routed wiring, which
couples the unselected bitlines of the row into the data lines, so that what the neighbours hold
moves a read by up to 86 mV at tt in economy; the bench's coarse steps add up to 43 mV more (the
note on the margins bench's data pattern, with a rerun of these reads at 0.05 ns). The figures
in this section are the same in the sign-off runs of commits 3ee4aa3 and 4badd18 (the full-rate
and economy benches did not change).

CPU time
--------

CPU time of each ngspice run of the sign-off run of commit 6697080, read every 5 s from the process table, so
each run is undercounted by up to 5 s: the runs read this way add up to 182.8 of the 196.9 CPU
minutes, and the 189 margins runs, about 20 s each, lose the most. Three runs shared the 8
cores at a time. Against the run of commit d04814f (same table, read the same way) the economy
runs took 30.9 CPU minutes in all against 35.4, the margins runs 62.2 against 66.2, the model
bench 12.2 against 11.1 and the full-rate runs, whose bench did not change, 53.4 against 50.5,
so the same deck varies by a few percent from one run to the next.

The run of commit 3ee4aa3, read the same way after the machine had been restarted, took less
on every bench with the same figures: the full-rate runs 47.2 CPU minutes against 53.4, the
economy runs 28.2 against 30.9, the margins runs 42.2 against 62.2 (190 runs, 13.3 s a run on
average against 19.7), the wake runs 9.3 against 10.0, the model bench 8.5 against 12.2, and the runs read
add up to 145.5 of its 159.4 CPU minutes. The short runs gained most. Whether the host under
the machine or its load changed was not traced; the table below is the slower run's.

The run of commit 4badd18, whose margins bench reads each value with its worst neighbours, read
the same way on the machine as restarted: the full-rate runs took 43.2 CPU minutes, the margins
runs 41.5 (190 runs, against 42.2 in the run of commit 3ee4aa3 on the same machine), the
economy runs 28.4, the model bench 9.0 and the wake runs 8.6, and the runs read add up to 139.8
of its 153.8 CPU minutes. The new data pattern, one more input buffer and one more measure,
costs the margins bench no CPU time that this reading can tell.

.. list-table::
   :header-rows: 1

   * - Run (bench, corner)
     - CPU minutes
   * - fullrate, tt
     - 11.13
   * - fullrate, ss_cold
     - 9.96
   * - fullrate, ff_hot
     - 11.46
   * - fullrate, fs_hot
     - 9.83
   * - fullrate, sf_cold
     - 10.97
   * - economy, tt
     - 6.21
   * - economy, ss_cold
     - 5.70
   * - economy, ff_hot
     - 6.51
   * - economy, fs_hot
     - 6.18
   * - economy, sf_cold
     - 6.33
   * - wake, tt
     - 2.07
   * - wake, ss_cold
     - 1.88
   * - wake, ff_hot
     - 2.22
   * - wake, fs_hot
     - 2.00
   * - wake, sf_cold
     - 1.84
   * - addressing, tt
     - 3.69
   * - power, tt
     - 2.07
   * - standby, ff_hot
     - 0.94
   * - standby, tt at 85 C
     - 0.95
   * - margins, 189 of the 190 runs read (120 with the offset search)
     - 62.2 in all, 19.7 s a run on average
   * - model, 5 corners: whole-macro reads at full rate and in economy
     - 4.34 and 5.08
   * - model, 5 corners: block runs at full rate and in economy; margins deck at 3 corners, full rate and economy
     - 0.65 and 0.61; 0.66 and 0.90
   * - timing, 20 runs
     - 1.3 in all (runs under 5 s are undercounted)
   * - planted faults: timing, 20 runs, and margins at ss_cold in economy, 1 run
     - 1.4 and 0.3
   * - bitslice read, 3 corners in both modes (its own configuration)
     - 1.8
   * - flow (OpenROAD); Python, pip and the other short processes read
     - 0.35; 1.4

Margins over mismatch
---------------------

The mismatch runs of the locked margin rows in the sign-off run of commit 4badd18, by corner and
mode (mode 0 full rate, mode 1 economy), read from each run's log. The margins bench reads its 0
beside neighbours at 0, 1, 0 and its last 1 beside 1, 0, 1, the worst for each (the note on the
margins bench's data pattern). The offset is the sense amplifier's input offset from the bench's
search, resolved to 5 mV of lowering. The differential is the data lines' at SAE's rise in the
reading direction, the lesser of the read of 0 and the last read of 1. The row takes the read
margin's mean minus 3 sigma. The plan's budget is the nominal differential at SAE (the nominal
run of the same corner and mode without the offset search) less the offset's mean and 3 sigma of
the offset, so the difference between the budget and the row is what the cell's and the timing
block's own seeds take.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset mean, sigma (mV)
     - Offset range (mV)
     - Differential at SAE, mean, sigma (mV)
     - Wordline to SAE, mean, sigma (ns)
     - Read margin, mean, sigma (mV)
     - Row: mean - 3 sigma (mV)
     - Budget: nominal differential - mean - 3 sigma of offset (mV)
     - Errors
   * - fs_hot, 0
     - -3.3, 6.1
     - -12.6 to 12.3
     - 201.7, 22.6
     - 0.302, 0.006
     - 203.5, 21.0
     - 140.4
     - 197.6 + 3.3 - 18.3 = 182.6
     - 0
   * - fs_hot, 1
     - 13.0, 5.6
     - 7.1 to 32.1
     - 221.6, 29.8
     - 0.585, 0.020
     - 211.1, 30.6
     - 119.2
     - 215.7 - 13.0 - 16.7 = 186.0
     - 0
   * - sf_cold, 0
     - 2.8, 8.0
     - -7.5 to 31.9
     - 167.7, 27.7
     - 0.253, 0.009
     - 165.3, 27.3
     - 83.4
     - 160.2 - 2.8 - 23.9 = 133.5
     - 0
   * - sf_cold, 1
     - 19.1, 6.0
     - 12.1 to 42.0
     - 280.5, 72.2
     - 0.569, 0.032
     - 272.7, 75.1
     - 47.4
     - 289.9 - 19.1 - 17.9 = 252.9
     - 0

The offset's sigma is 5.6 to 8.0 mV, within the 12 mV that the amplifier is sized for; with 30
seeds a sigma is known to about 13%, and the search's 5 mV steps (visible in the plot of the
datasheet) add about 1.4 mV of quantisation. Its mean is -3.3 and 2.8 mV at full rate and 13.0
and 19.1 mV in economy; the schematic amplifier gave -3 to 0 mV, so the drawn slice's wiring
adds the rest (pending ``review_T5``). The read margin binds at sf_cold in economy at 47.4 mV,
against a budget of 252.9 mV: there the differential at SAE itself spreads from 144.9 to 538.3
mV over the seeds, and SAE from 0.515 to 0.643 ns after the wordline, through the mismatch of
the cell and of the timing block's read delay, which these runs do not separate. No seed lost a
read or a write.

The bench's added a2 buffer changed every later device's draw, so these seeds are not those of
the runs before it: in the sign-off run of commit 6697080, with the neighbours at 0, 1, 0 in
every read, the rows gave 162.7, 166.3, 120.5 and 61.9 mV in the order above, with offset
sigmas of 6.3 to 9.1 mV. On those earlier draws, with 1, 0, 1 beside the target in every read
(the note on the margins bench's data pattern), the row gave 2.4 mV at sf_cold in economy, where
a read of 1 binds, so 3 sigma of 30 seeds
there moves by tens of mV with the draw, and the row is met without margin (pending
``read_margin_draws``).

The project's rows at ff_hot at full rate and at tt in economy ran 30 seeds each without the
offset search: the disturb reached 13.88% at ff_hot (sample 14) and the write level fell to
98.90% at tt in economy (sample 27), with no flip and no error.

30 seeds at ss_cold in each mode, with ``signoff sim signoff/akimbo_ram.toml margins --corner
ss_cold --samples 30 --at mode=M --at offset_search=1`` on the circuits of commit d04814f (the
margins bench without ``noopiter``, and with the neighbours at 0, 1, 0 in every read), outside
the sign-off run (62 runs, 36.5 CPU minutes at eight at a time), where the nominal runs put the
least differential:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Offset mean, sigma (mV)
     - Offset range (mV)
     - Differential at SAE, mean, sigma (mV)
     - Read margin, mean, sigma (mV)
     - Mean - 3 sigma (mV)
     - Errors
   * - ss_cold, 0
     - 10.7, 11.9
     - -7.5 to 42.1
     - 178.0, 20.6
     - 183.5, 19.1
     - 126.4
     - 0
   * - ss_cold, 1
     - 34.1, 7.4
     - 22.0 to 47.1
     - 156.2, 18.6
     - 149.7, 22.1
     - 83.5
     - 0

Both met the 40 mV of the read margin row with that data pattern; with the worst pattern for a
read of 1 they were not run. The row of 30 seeds at ss_cold stays owed in the pending list
(``read_margin_ss_cold``), because the sign-off run has no CPU time left for it. The offset at ss_cold reached 47.1 mV in economy, inside the 60 mV
of the stretch row offset_seeds, which is printed at fs_hot and sf_cold only.

Nominal margins at the five corners
-----------------------------------

``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples 0 --at mode=0,1 --at
offset_search=1`` on commit 4badd18, once for each corner and mode, with no mismatch sample,
outside the sign-off run. The bench reads its 0 beside neighbours at 0, 1, 0 and its last 1
beside 1, 0, 1; the least differential is the lesser of those two reads, the greatest the
greatest of its three reads (the note on the margins bench's data pattern). The differentials at
SAE and the wordline-to-SAE delays of the runs without the offset search in the sign-off run
above are the same to the fourth digit. Against the same runs on commit 6697080, which read
every value beside 0, 1, 0, the read of 0, the offset, the write level and the disturb are the
same, the delays within 2 ps, and the last read of 1 lost 66 to 93 mV (the least differential
was 158.7 to 316.1 mV there, and the read margin 150.8 to 338.3 mV).

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Read margin (mV)
     - Offset (mV)
     - Differential at SAE, least and greatest (mV)
     - Wordline to SAE (ns)
     - Write level (%)
     - Disturb (%)
     - Errors
   * - tt, 0
     - 207.0
     - -2.3
     - 204.7, 295.9
     - 0.227
     - 99.17
     - 10.84
     - 0
   * - ss_cold, 0
     - 132.7
     - 7.3
     - 140.0, 210.0
     - 0.291
     - 99.20
     - 9.15
     - 0
   * - ff_hot, 0
     - 200.3
     - -6.1
     - 194.2, 278.7
     - 0.158
     - 99.20
     - 12.34
     - 0
   * - fs_hot, 0
     - 200.2
     - -2.6
     - 197.6, 272.0
     - 0.300
     - 99.24
     - 10.49
     - 0
   * - sf_cold, 0
     - 157.7
     - 2.5
     - 160.2, 256.3
     - 0.252
     - 99.07
     - 10.26
     - 0
   * - tt, 1
     - 200.8
     - 12.3
     - 213.1, 301.9
     - 0.486
     - 99.16
     - 9.63
     - 0
   * - ss_cold, 1
     - 84.4
     - 32.1
     - 116.5, 184.9
     - 0.600
     - 99.47
     - 7.93
     - 0
   * - ff_hot, 1
     - 251.9
     - -2.5
     - 249.4, 333.9
     - 0.343
     - 99.65
     - 11.47
     - 0
   * - fs_hot, 1
     - 203.5
     - 12.2
     - 215.7, 287.4
     - 0.575
     - 99.31
     - 9.15
     - 0
   * - sf_cold, 1
     - 267.7
     - 22.2
     - 289.9, 385.8
     - 0.560
     - 99.30
     - 8.90
     - 0

Every nominal read margin lies under 300 mV, from 84.4 mV at ss_cold in economy to 267.7 mV at
sf_cold in economy. The least differential at SAE lies under the project rows' 150 mV at
ss_cold in both modes (140.0 mV at full rate, 116.5 mV in economy), with the read of 1 beside
1, 0, 1; those rows are in the pending list. The greatest is 385.8 mV, at sf_cold in economy,
inside the 500 mV of the row sae_swing. The least read margin and differential are at ss_cold in
both modes, outside the margin rows' corners (30 seeds there above, with the earlier pattern).
The greatest disturb is at ff_hot at full rate (12.34%), where the project's disturb row runs,
and the lowest write level at sf_cold at full rate (99.07%), inside the write level row's own
corners; the project's write level row at tt in economy (99.16% here) keeps the corner that the
runs before the read tap gave.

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

Step control after the read tap
-------------------------------

The slice's bench and the timing bench were run in economy with ``signoff sim`` on the circuits
of commit d04814f, once with the bench as committed and once with its step as before (5 ps in
the slice's bench, 20 ps in the timing bench), one run at a time. CPU time is the user time of
the whole ``signoff sim`` run.

.. list-table::
   :header-rows: 1

   * - Bench, corner, economy
     - Figure
     - Before
     - Now
     - CPU (s), before and now
   * - slice read, tt
     - SAE to Q (ns); differential at SAE (mV)
     - 0.82695; 200.24
     - 0.82749; 200.55
     - 71.0, 29.2
   * - slice read, ss_cold
     - SAE to Q (ns); differential at SAE (mV)
     - 1.34976; 248.01
     - 1.35008; 248.09
     - 73.4, 26.5
   * - slice read, ff_hot
     - SAE to Q (ns); differential at SAE (mV)
     - 0.62044; 151.54
     - 0.62122; 152.09
     - 65.2, 25.1
   * - timing, ss_cold, 0 C
     - WLEN width, SAE width, resolve (ns)
     - 0.8999, 5.7381, 0.9765
     - 0.9064, 5.7197, 0.9582
     - 28.8, 13.8 (both temperatures)
   * - timing, ss_cold, 85 C
     - WLEN width, SAE width, resolve (ns)
     - 0.9885, 4.3334, 0.8482
     - 1.0031, 4.3287, 0.8220
     -
   * - timing, ff_hot, 0 C
     - WLEN width, SAE width, resolve (ns)
     - 0.4621, 2.5085, 0.4859
     - 0.4749, 2.4944, 0.4548
     - 32.5, 14.6 (both temperatures)
   * - timing, ff_hot, 85 C
     - WLEN width, SAE width, resolve (ns)
     - 0.5261, 2.2776, 0.4954
     - 0.5471, 2.2686, 0.4742
     -

Every run counted 0 read and 0 setup errors, and SAE peaked at 101.4% or more. The longer step
widens WLEN by up to 4.0% (ff_hot, 85 C) and narrows SAE by up to 0.6%; the rows hold WLEN
between 0.21 and 5 ns and SAE at 0.45 ns or more, so neither moves near its limit. resolve_ns,
printed and judged by no row, is up to 6.4% shorter.

The economy bench's step limit went from 0.25 to 0.4 ns at commit 6697080 (the note on the
economy read-back at sf_cold). Before: ``signoff sim signoff/akimbo_ram.toml economy`` on a
scratch copy of commit 6697080 with the limit set back to 0.25 ns, which gave the figures of the
sign-off run of commit d04814f to the last digit. Now: the sign-off run of commit 6697080. CPU
time is that of the two sign-off runs, read from the process table (CPU time).

.. list-table::
   :header-rows: 1

   * - Economy, corner
     - Access (ns), before and now
     - CLK to SAE (ns), before and now
     - Differential at SAE, least and greatest (mV), before and now
     - CPU (min), before and now
   * - tt
     - 2.5168, 2.5048
     - 1.6256, 1.6170
     - 255.2 to 398.6, 263.7 to 396.5
     - 6.68, 6.21
   * - ss_cold
     - 4.0014, 3.9829
     - 2.5412, 2.5287
     - 155.7 to 263.3, 152.0 to 266.9
     - 7.21, 5.70
   * - ff_hot
     - 1.8116, 1.8094
     - 1.1802, 1.2028
     - 265.1 to 353.5, 263.4 to 373.4
     - 7.10, 6.51
   * - fs_hot
     - 2.7244, 2.7228
     - 1.7518, 1.7547
     - 230.8 to 302.0, 230.5 to 294.2
     - 7.01, 6.18
   * - sf_cold
     - 3.4901, 3.5443
     - 2.2364, 2.2717
     - 316.5 to 491.6, 338.3 to 506.8
     - 7.39, 6.33

Every run read back every bit. The longer limit moved the access by -0.5% (tt) to +1.6%
(sf_cold), CLK to SAE by -0.5% to +1.9%, the least differential at SAE by -3.7 mV (ss_cold) to
+21.8 mV (sf_cold) and the greatest by -7.8 mV (fs_hot) to +19.9 mV (ff_hot), +15.2 mV at sf_cold,
which took sf_cold's greatest over 500 mV (the differential in the whole-macro benches, above). The economy
row's worst access, at ss_cold, went from 4.0014 to 3.9829 ns, far inside its 12 ns; no row
judges this bench's differential. The five runs took 30.9 CPU minutes against 35.4.

The margins bench's own options were tried on copies of its run folders (the note on the
sign-off run's CPU time after the small-swing read): ``noopiter`` moved no figure there by more
than 0.001 mV, and a step limit of per/100 outside the forced time points in economy moved the
differential at SAE at sf_cold by 18.7 mV and was dropped. ``noopiter`` went into the margins
bench at commit 6697080: through ``signoff sim`` it moved the nominal runs at ff_hot and fs_hot
in economy by up to 2.7 mV and 2.4 ps and no other nominal figure (nominal margins at the five
corners), and the seeds' figures in the sign-off run by at most 0.92 mV (sign-off run). The
margins runs took 62.2 CPU minutes against 66.2 in the run before, a gain inside the spread of
the same deck from one run to the next.

Model bench
-----------

In the sign-off run of commit 4badd18 (``spec/model/CORNER/command.log`` of the run), with the
parameter sets committed at commit 5d5a065; every figure but the SAE match is the same as in the
sign-off run of commit 6697080, whose margins bench read every value beside neighbours at 0, 1,
0 (there the SAE match was 14.7, 16.7 and 8.0 ps). Delays are in ns, each pair full rate then economy;
the access pairs are the model's then the transistors'. The committed set of every corner gave
the same error as the delays measured in the run (row model_shipped_agreement), as it must with
circuits unchanged since the sets were written. The SAE match is the row sae_match, wordline to
SAE of the margins bench against the slowest of the macro's reads, at its three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to wordline
     - Wordline to SAE
     - SAE to Q
     - Full rate, model, transistors
     - Economy, model, transistors
     - Error, measured and shipped (%)
     - SAE match (ps)
   * - tt
     - 0.5420, 1.0257
     - 0.2249, 0.5390
     - 0.4194, 0.8236
     - 1.1860, 1.1768
     - 2.3880, 2.3145
     - 3.177
     - 14.9
   * - ss_cold
     - 0.8064, 1.6921
     - 0.2887, 0.7008
     - 0.6344, 1.3672
     - 1.7290, 1.7473
     - 3.7600, 3.6687
     - 2.489
     - 16.8
   * - ff_hot
     - 0.4754, 0.8197
     - 0.1559, 0.3931
     - 0.3387, 0.5864
     - 0.9700, 0.9627
     - 1.7990, 1.7389
     - 3.456
     - 5.6
   * - fs_hot
     - 0.6616, 1.0899
     - 0.3024, 0.6665
     - 0.5357, 0.9418
     - 1.5000, 1.5092
     - 2.6980, 2.5620
     - 5.308
     - not run
   * - sf_cold
     - 0.7077, 1.5081
     - 0.2496, 0.6260
     - 0.5521, 1.1840
     - 1.5090, 1.5218
     - 3.3180, 3.2745
     - 1.327
     - not run

The model is slower than the transistors in economy at every corner, by up to 5.3% at fs_hot,
and within 1.1% at full rate. In the run of commit d04814f, whose margins bench had no
``noopiter``, the SAE match at ff_hot was 5.5 ps and every other figure of this table the same. The rest of this section is the first landing of the model bench,
on commit c5fc665, before the read tap.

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
``signoff/bitslice.toml`` and run with ``signoff sim`` on commit 6697080, the circuits of the
sign-off run above, with the drawn slice extracted. The timing bench runs each corner at 0 C and
85 C in both modes, so its corner temperature does not apply, and its blocks carry no kit
resistor or capacitor, so x_ss_hot and x_ss_rc_low gave the same figures as the locked ss_cold
and x_ff_rc_high the same as ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, economy supply, temperature, res and cap
     - Timing bench (4 runs a corner): setup and read errors; WLEN width (ns)
     - Slice read, SAE to Q, full rate and economy (ns)
     - Address check: bits wrong; CLK to SAE (ns)
   * - x_ff_hot_low
     - ff, 1.62 V, 1.33 V, 85 C, low
     - 0 and 0; 0.302 to 0.624
     - 0.548, 0.788
     - 0; 0.877
   * - x_ss_hot
     - ss, 1.62 V, 1.33 V, 85 C, high
     - 0 and 0; 0.502 to 1.003
     - 0.669, 1.127
     - 0; 1.209
   * - x_ss_cold_high
     - ss, 1.98 V, 1.47 V, 0 C, high
     - 0 and 0; 0.374 to 0.839
     - 0.473, 0.890
     - 0; 0.754
   * - x_ss_rc_low
     - ss, 1.62 V, 1.33 V, 0 C, low
     - 0 and 0; 0.502 to 1.003
     - 0.668, 1.350
     - 0; 1.154
   * - x_ff_rc_high
     - ff, 1.98 V, 1.47 V, 85 C, high
     - 0 and 0; 0.241 to 0.547
     - 0.419, 0.621
     - 0; 0.646

Over the five crossings the timing bench's rows were all met: SAE's peak at 101.0% or more, SAE
at least 1.039 ns wide and WLEN 0.241 to 1.003 ns wide, the bounds of the locked corners (run
with them in the same ``signoff sim``). The slice's SAE to Q is longest at x_ss_rc_low in
economy, 1.350 ns, as at ss_cold, under its 1.5 ns. The address check is a full-rate run with
each row's number in its column 0 word; its bench prints CLK to SAE but no access time. No block
stopped working, so no crossing became a project row. The full-rate, economy, wake and margins
benches were not run at the crossings.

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
against 2.8647 and 6.8910 ns). The sets were written again at commit 5d5a065 for the read tap,
and the sign-off run of commit 6697080 ran the row at every corner (model bench above).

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
