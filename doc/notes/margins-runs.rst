Margins bench runs
==================

The margins bench (``benches/margins.sp``) reads, writes and reads again the cell at row 15,
column 3 of bit 0, with the other three bit slices as loads. Its main run has five cycles (read
1, write 0, read 0, write 1, read 1) and its offset search six firings of its own on the read
of 1. It prints the figures below, one set a run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``read_margin_mv``
     - Data-line differential at SAE's 50% crossing minus the amplifier offset, the smaller
       of the reads of 0 and 1 that follow writes
   * - ``write_level_pct``
     - Written storage node at the wordline's 50% fall, the lower of the two writes
   * - ``disturb_pct``
     - Highest low storage node of the three half-selected neighbours from the first write on
   * - ``flips``
     - Neighbours holding the wrong value at the end of the main run
   * - ``errors``
     - Reads whose output latch 1 ns after SAE differs from the stored value (three reads,
       each inverting the latch) and writes whose cell holds the wrong value 1 ns after the
       wordline's fall (two writes, both storage nodes checked)
   * - ``sae_diff_mv``
     - Data-line differential at SAE's 50% crossing in the reading direction, the smaller of
       the reads of 0 and 1 that follow writes
   * - ``offset_mv``
     - Data-line differential at SAE at which the amplifier flips, the middle of the last
       5 mV bracket of the bisection. Each firing holds one line at the supply and the other
       below it through 500 ohm, releases both just before SAE rises and holds the selected
       wordline low, so the lines float into the decision and no cell current moves them
   * - ``wl_to_sae_ns``, ``clk_to_sae_ns``
     - Wordline or CLK rise to SAE rise, the slower of the two reads that follow writes

A run fails when an initial condition names a node that does not exist or the log holds no
finite ``sae_diff_mv`` (``measure.margins`` reads the log), when a firing of the search has no
SAE, or when the search finds no flip in its bracket.

Mismatch runs
-------------

``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples 30 --at mode=MODE -j 2``,
seeds 1 to 30, schematic, commit 48f655f. All 120 runs gave every figure.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Read margin mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Write level, least (%)
     - Disturb, most (%)
     - Flips
     - Errors
   * - fs_hot, full rate
     - 1646.0
     - 20.4
     - 1584.7
     - 99.22
     - 12.64
     - 0
     - 0
   * - fs_hot, economy
     - 1343.9
     - 23.4
     - 1273.7
     - 99.18
     - 12.67
     - 0
     - 0
   * - sf_cold, full rate
     - 1636.3
     - 21.0
     - 1573.2
     - 98.99
     - 10.90
     - 0
     - 0
   * - sf_cold, economy
     - 1325.4
     - 17.1
     - 1274.2
     - 98.95
     - 8.92
     - 0
     - 0

The amplifier offset over the same runs:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - fs_hot, full rate
     - 6.39
     - 31.37
     - -65.1
     - 66.6
   * - fs_hot, economy
     - 7.08
     - 27.86
     - -56.2
     - 58.3
   * - sf_cold, full rate
     - 5.50
     - 29.92
     - -66.4
     - 59.4
   * - sf_cold, economy
     - 7.39
     - 25.26
     - -53.8
     - 49.6

The sigma of 25 to 31 mV is twice the 10 to 15 mV that the amplifier's input pair was sized
for, and it does not limit the rows while SAE fires at 1.3 to 1.7 V of differential.

Seed 27 at fs_hot in economy, which had given no SAE in a read that follows a write, gave every
figure in this bench (read margin 1360.5 mV, errors 0, wordline to SAE 2.430 ns).

The four sets took 1005, 1108, 780 and 1169 s of CPU, 33.9 s a run on average, with up to 16
ngspice processes of other work sharing the 8 cores. The same 120 runs had taken 172.2 CPU
minutes (86 s a run) in the sign-off run of commit efef69c.

Nominal margins at five corners
-------------------------------

``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples 0 --at mode=MODE``,
schematic, commit 48f655f.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Read margin (mV)
     - Write level (%)
     - Disturb (%)
     - Flips
     - Errors
     - Offset (mV)
     - Wordline to SAE (ns)
     - CLK to SAE (ns)
   * - tt, full rate
     - 1828.7
     - 99.21
     - 10.39
     - 0
     - 0
     - -4.34
     - 0.937
     - 1.431
   * - ss_cold, full rate
     - 1669.9
     - 99.19
     - 8.77
     - 0
     - 0
     - 2.02
     - 1.346
     - 2.086
   * - ff_hot, full rate
     - 1978.3
     - 99.21
     - 11.52
     - 0
     - 0
     - 3.44
     - 0.707
     - 1.145
   * - fs_hot, full rate
     - 1672.0
     - 99.27
     - 10.12
     - 0
     - 0
     - -3.15
     - 1.187
     - 1.793
   * - sf_cold, full rate
     - 1668.9
     - 99.07
     - 9.58
     - 0
     - 0
     - 1.48
     - 1.249
     - 1.900
   * - tt, economy
     - 1440.0
     - 99.10
     - 9.31
     - 0
     - 0
     - 0.00
     - 2.348
     - 3.289
   * - ss_cold, economy
     - 1354.4
     - 99.43
     - 7.59
     - 0
     - 0
     - 3.37
     - 3.517
     - 5.045
   * - ff_hot, economy
     - 1498.8
     - 99.75
     - 9.87
     - 0
     - 0
     - 2.09
     - 1.724
     - 2.462
   * - fs_hot, economy
     - 1357.0
     - 99.26
     - 8.99
     - 0
     - 0
     - -0.67
     - 2.494
     - 3.501
   * - sf_cold, economy
     - 1351.0
     - 99.15
     - 7.54
     - 0
     - 0
     - 1.80
     - 3.708
     - 5.083

The worst read margin lies at sf_cold in economy (1351.0 mV) and at sf_cold at full rate
(1668.9 mV), with ss_cold and fs_hot within 6 mV of it in each mode, so the mismatch rows'
corners hold the worst read. The lowest write level is at sf_cold at full rate (99.07%), and
the greatest disturb at ff_hot at full rate (11.52%), a corner that the mismatch rows leave out;
its margin to the 30% limit is wide, and the mismatch runs added up to 2.5 points of disturb at
fs_hot. The gaps between corners are small against every limit, so no corner is added to the
rows. The bench at ff_hot in economy, which had found no SAE in a read that follows a write,
read and wrote correctly here.

Nominal runs with the differential at SAE
-----------------------------------------

``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples 0 --at mode=MODE``,
schematic cells with the drawn slice's extraction, commit 751759e (time points around the
economy reads, the offset search with released lines). Every run gave every figure and no
flip.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Differential at SAE (mV)
     - Offset (mV)
     - Read margin (mV)
     - Wordline to SAE (ns)
     - CLK to SAE (ns)
     - Write level (%)
     - Disturb (%)
     - Errors
   * - tt, full rate
     - 1456.0
     - 7.28
     - 1463.3
     - 0.980
     - 1.487
     - 99.13
     - 10.82
     - 0
   * - tt, economy
     - 1183.8
     - 7.25
     - 1191.0
     - 2.429
     - 3.366
     - 99.03
     - 9.87
     - 0
   * - ss_cold, full rate
     - 1330.7
     - 2.32
     - 1333.1
     - 1.403
     - 2.167
     - 99.19
     - 9.19
     - 0
   * - ss_cold, economy
     - 1129.2
     - 27.10
     - 1119.2
     - 3.633
     - 5.207
     - 99.44
     - 7.73
     - 0
   * - ff_hot, full rate
     - 1561.5
     - 2.45
     - 1564.0
     - 0.738
     - 1.186
     - 99.24
     - 12.38
     - 0
   * - ff_hot, economy
     - 1236.8
     - 7.28
     - 1244.1
     - 1.691
     - 2.431
     - 99.60
     - 11.33
     - 0
   * - fs_hot, full rate
     - 1265.9
     - 2.24
     - 1268.1
     - 1.244
     - 1.866
     - 99.28
     - 10.56
     - 0
   * - fs_hot, economy
     - 1117.4
     - 7.24
     - 1124.6
     - 2.524
     - 3.518
     - 99.35
     - 9.22
     - 0
   * - sf_cold, full rate
     - 1348.5
     - 7.33
     - 1355.8
     - 1.296
     - 1.975
     - 99.03
     - 10.32
     - 0
   * - sf_cold, economy
     - 1119.8
     - 7.32
     - 1127.1
     - 3.740
     - 5.130
     - 99.37
     - 8.84
     - 0

SAE still fires at more than a volt of differential in every case, so these runs check the bench
rather than the small-swing read.
