Margins bench against the whole macro
=====================================

The margins bench simulates bit 0 of the macro with the other three bit slices as device loads
(``benches/margins_loads.spice``: per slice the amplifier's SAE gates, five precharges on PCH_B,
the write driver's enable pair on WDEN and two mux gates on each column select) and the macro's
own top-level wire capacitors on the control lines. A test holds those capacitors equal to the
ones in the macro's netlist. The bench judges the read margin, so its SAE must fire when the
whole macro's does: at the worst corner 100 ps of SAE timing is about 50 mV of differential.

The model bench holds the two together. Beside its two short reads of the whole macro it runs the
margins deck nominally in both modes, without the offset search, and prints
``sae_match_ps``, the larger difference of wordline to SAE over the two modes, which the
project's row ``sae_match`` holds within 30 ps at tt, ss_cold and ff_hot. CLK to SAE is printed
beside it (``sae_clk_match_ps``) and gates nothing. Both benches take the slowest of their reads:
the two reads of the margins bench that follow writes, and the three reads of the macro.

Cause of the economy gap
------------------------

The gap was the step control of both benches, not their loads, supplies or the wake sequencer.
The whole-macro benches run gear integration at trtol 7 with steps of up to 0.25 ns in economy
and 0.5 ns at full rate, and there the long-channel stages of the timing block come out slow.
The margins bench's step limit of per/200 is 50 ps at full rate but 200 ps in economy.

Whole-macro reads of the model bench (``benches/model/read_full.sp`` and ``read_economy.sp``)
were rerun by hand from ``signoff sim`` folders with signoff's start-up file, each with one
change of step control. The margins bench ran the same way from its ``signoff sim`` decks with
the offset search off. Circuits of commit 34077be, schematic cells with the drawn slice's
extraction, nominal. Delays are in ns, the macro's as the range over its three reads. CPU
seconds are user and system time of ngspice on a machine shared with other runs, so within
about 20%.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Margins bench, per/200: wordline to SAE, CLK to SAE
     - Macro, bench steps: wordline to SAE, CLK to SAE
     - Macro, no step over 0.02 ns (0.05 ns where marked)
     - Macro, time points every 0.1 ns in the reads
   * - tt, full rate
     - 0.980, 1.487
     - 0.997 to 1.004, 1.517 to 1.532
     - 0.973 to 0.974, 1.479 to 1.481
     - 0.977 to 0.980, 1.481 to 1.482
   * - tt, economy
     - 2.439, 3.394
     - 2.466 to 2.488, 3.496 to 3.511
     - 2.424 to 2.430, 3.363 to 3.370
     - 2.425 to 2.432, 3.357 to 3.365
   * - ss_cold, full rate
     - 1.403, 2.167
     - 1.414 to 1.437, 2.205 to 2.217
     - 1.402 to 1.404, 2.160 to 2.163
     - 1.403 to 1.406, 2.159 to 2.161
   * - ss_cold, economy
     - 3.638, 5.244
     - 3.757 to 3.772, 5.496 to 5.533
     - 3.626 to 3.633, 5.252 to 5.269 (0.05 ns)
     - not run by hand; the model bench below
   * - ff_hot, full rate
     - 0.738, 1.186
     - 0.744 to 0.765, 1.193 to 1.215
     - 0.742 to 0.743, 1.182 to 1.183
     - 0.741 to 0.744, 1.186 to 1.189
   * - ff_hot, economy
     - 1.748, 2.499
     - 1.735 to 1.741, 2.526 to 2.534
     - 1.700 to 1.704, 2.460 to 2.465 (0.05 ns)
     - 1.700 to 1.704, 2.441 to 2.446

With the macro's own steps the margins bench fired 24 to 134 ps early from the wordline and 29 to
289 ps early from CLK, the most at ss_cold in economy. Against the macro's fine steps the same
margins runs came within 15 ps from the wordline everywhere but ff_hot in economy, where the
bench's 200 ps limit put its SAE 44 ps late, and within 31 ps from CLK there too. The margins
bench's own step, in economy at tt (offset search off):

.. list-table::
   :header-rows: 1

   * - Margins bench, tt, economy
     - Wordline to SAE (ns)
     - CLK to SAE (ns)
     - Differential at SAE, read of 1 (mV)
     - CPU (s)
   * - per/200
     - 2.439
     - 3.394
     - 1168.0
     - 10
   * - per/800
     - 2.428
     - 3.367
     - 1201.9
     - 24
   * - per/1600
     - 2.429
     - 3.361
     - 1203.0
     - 39
   * - per/200 with time points every 0.1 ns in the reads
     - 2.429
     - 3.366
     - 1203.1
     - 14

At full rate per/200 came within 8 ps of per/1600 on wordline to SAE (0.980 against 0.972 ns at
tt) and 10 mV low on the differential, and time points there cost a fifth of the run for no
change that the row would see.

Fix
---

Both benches keep their step limits outside the reads and take a time point every 0.1 ns around
each read, as the corners of a PWL source that drives nothing but its own resistor. Each corner
is a breakpoint, after which ngspice restarts at first order with a tenth of the spacing, so the
steps through the timing block's edges stay near 25 ps.

* The model bench's macro reads take the points from 0.5 ns before each read's CLK edge to 3 ns
  after it at full rate and 7 ns in economy, from ``tests/cases/model_full_steps.spice`` and
  ``model_economy_steps.spice``, which ``benches/model/vectors.py`` writes with the vectors.
* The margins bench takes them in economy only, from 0.5 ns before to 6.5 ns after the CLK edges
  of its three reads, as one PWL window repeated every two cycles. Its offset search turns them
  off with ``alter``: with them the firings took twice as long (41 against 20 s at tt) and the
  offset moved by one 5 mV step of the bisection.

The whole-macro benches (full rate and economy) keep their step control, so their SAE comes late
by the amounts above, up to 0.29 ns from CLK at ss_cold in economy. Their access rows read slow
by as much, which errs on the safe side, but a differential at SAE printed by those benches would
read high, because their wordline-to-SAE delay is up to 0.14 ns long (about 70 mV at the worst
corner once the read is small-swing). Time points every 0.1 ns around each read nearly
doubled the accepted time points of the model bench's reads at tt (939 against 1690 in economy,
378 against 769 at full rate), which the whole-macro benches' CPU budget has not got.

Row figures
-----------

``signoff sim signoff/akimbo_ram.toml model --corner CORNER``, schematic cells with the drawn
slice's extraction, commit 89517d7. Delays in ns, margins bench against the
slowest read of the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full rate: wordline to SAE, CLK to SAE
     - Economy: wordline to SAE, CLK to SAE
     - sae_match_ps
     - sae_clk_match_ps
     - CPU (s)
   * - tt
     - 0.9797 against 0.9801, 1.4868 against 1.4821
     - 2.4290 against 2.4320, 3.3660 against 3.3646
     - 3.0
     - 4.7
     - 139
   * - ss_cold
     - 1.4032 against 1.4059, 2.1665 against 2.1613
     - 3.6326 against 3.6321, 5.2069 against 5.2527
     - 2.7
     - 45.9
     - 131
   * - ff_hot
     - 0.7383 against 0.7435, 1.1861 against 1.1886
     - 1.6908 against 1.7035, 2.4311 against 2.4463
     - 12.7
     - 15.2
     - 163

The remaining CLK-to-SAE difference at ss_cold in economy lies before the wordline. The macro's
reads take CEN 0.5 ns before the edge, as the ports allow, while the margins bench holds CEN low,
and the clock gate's latch is slowest to settle at ss_cold in economy. A copy of the model
bench's margins deck at ss_cold in economy whose CEN rose at each falling edge and fell 0.5 ns
before the next rising edge, through the kit's buffer, gave 5.280 ns from CLK to SAE against
5.207 ns with CEN held low, and 3.632 ns from the wordline to SAE in both. The setup moves the
wordline and SAE together and leaves the differential at SAE as it is, so the row is held on
wordline to SAE.

The model bench took 131 to 163 CPU seconds a corner against 74 to 101 before (user and system
time of ``signoff sim`` on the shared machine): the finer reads add about 25 s and the two
margins runs about 30 s. The model's agreement moved with its reference, to 2.18% at tt, 0.48%
at ss_cold and 3.96% at ff_hot against 2.79%, 4.60% and 1.42%, because the macro's economy access
is now 4.159, 6.543 and 2.997 ns against 4.352, 6.891 and 3.073 ns with the economy bench's
steps. The block runs that give the model its delays keep per/200, whose economy wordline to SAE
at ff_hot (1.747 ns) is 56 ps above the margins bench's with time points.

Run time of the margins bench
-----------------------------

CPU seconds of ngspice alone on one run of the margins bench, nominal or with mismatch seed 1,
offset search on, rerun by hand from the decks of the ``signoff sim`` runs of commit 34077be
(before) and 751759e (after) with signoff's start-up file. The machine was shared with up to 16
other ngspice runs, so each pair ran side by side and a figure is good to about 20%.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - tt, full rate, nominal
     - 32.5
     - 33.0
   * - tt, economy, nominal
     - 24.1
     - 26.1
   * - fs_hot, economy, nominal
     - 34.7
     - 40.3
   * - fs_hot, economy, seed 1
     - 37.3
     - 39.8

A run in economy costs about a tenth more: the main run's time points add about 4 s (10 against
14 s at tt with the search off), and the firings, whose lines are no longer held stiff after the
release, take a little less. Full-rate runs, which take no time points, cost the same. On the 180
margins runs of the last sign-off run (50.7 CPU minutes, 90 of them in economy) that is about
4 CPU minutes more, and the model bench adds about 6 (five corners and the planted fault's rerun
at ss_cold), so the sign-off run of 170.9 CPU minutes would come to about 181.
