Design review
=============

The plan was reviewed before any design work by working concrete cases through it: the
ordinary operation, limits, errors and mode changes, and the budgets. A second review of the
plan added three cases (N1 to N3). Every case below held for the plan and is covered by the
test or run in the last column. Each was fixed in the plan and the circuits, except where the
fix column says that the work is still open. None of the fixes eases a requirement.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A latch that no operation writes starts balanced, because the operating point leaves a
       symmetric latch at its trip point and a transient has no noise. Hundreds of cells in
       the power bench and the output latches in standby would sit at mid-rail.
     - serious
     - ``netlist/array.py`` writes an ``.ic`` for every cell from a stated background; every
       bench sets the output latches; the margins bench writes the half-selected neighbours
       before the measured write; no bench uses ``uic``.
     - power and standby print ``balanced_nodes`` (cells and output latches between 20% and
       80% of VDD at 1 ns), which must be 0; margins ``flips`` and ``disturb_pct``
   * - R2
     - A clock running in sleep costs about 1.6 uA at ff_hot in the clock-gate latch, so a
       standby figure with CLK toggling fails 2 uA and has no settled end.
     - serious
     - Standby is taken with CLK held low and inputs static, as memory datasheets define it.
     - standby ``current_ua`` (the row) and ``clocked_current_ua`` (printed)
   * - R3
     - With SLEEP sampled on rising edges, a release just after an edge makes the first read
       start 29.7 ns later and Q cross past 30 ns.
     - serious
     - The sequencer samples SLEEP and counts on the falling edge, so READY rises while CLK is
       low and arms the next rising edge. The worst case is 25 ns plus the access time.
     - wake releases SLEEP 0.6 ns after a rising and after a falling edge and prints the worse
   * - R4
     - In the physical checkerboard every word is 0000 or 1111, so reads in address order
       leave Q unchanged at each row change, and the access measure finds no edge or a false
       one.
     - serious
     - Odd rows are read in column order 1, 0, 3, 2, so every read inverts all four bits. A
       read with no Q edge in its cycle is an error.
     - fullrate and economy; ``tests/test_readback.py`` (a missing edge counts as an error)
       and ``tests/test_patterns.py`` (every read inverts Q)
   * - R5
     - In this kit's models the section sf is fast NMOS with slow PMOS and fs the reverse, so
       mismatch rows placed by the library's names miss the slow-NMOS hot read and the
       slow-PMOS cold write.
     - serious
     - The mismatch rows run at fs_hot and sf_cold, both at 1.62 V and 1.33 V.
     - margins rows at fs_hot and sf_cold; the nominal margins run at all five corners in
       the run records
   * - R6
     - A pfet_01v8 pull-up at 0.42/0.15 um leaks 3.7 nA at ff_hot, which puts the array alone
       near the 2 uA standby row; wordline drivers with standard PMOS add more.
     - serious
     - The pull-up is 0.42/0.18 um; the periphery PMOS that are off in sleep are
       pfet_01v8_hvt.
     - ``benches/blocks/bitcell_leakage_tb.sp`` at ff_hot (0.67 nA a cell, in
       the run records); standby; write_level at sf_cold
   * - R7
     - The CI budget left out the planted faults and underestimated whole-circuit runs.
     - serious
     - Circuit faults are aimed at single-corner rows or at the model; CPU time is measured.
     - CPU time of every bench at tt and of fullrate at ss_cold in the run records
   * - R8
     - Bridge thresholds written from the full-rate supply never read a 1 in economy at
       ff_hot, so the sequencer never wakes.
     - minor
     - The sequencer's bridges take the applied supply as a parameter and switch at half of
       it.
     - economy at ff_hot
   * - R9
     - The access and wake budgets were optimistic and left the wake row 1.3 ns at the
       slowest corner.
     - minor
     - The budgets carry the larger figures; wordline to SAE stays within 1.5 ns there.
     - fullrate_access and wake_time at every corner
   * - R10
     - The p-well is about 1.4 pF with the cell junctions, and every access pulls charge from
       it.
     - minor
     - Each quarter of the well switch is an nfet of W = 2 um: 1.47 kOhm at ss_cold and 1.33 V
       (``benches/blocks/wellswitch_tb.sp``).
     - wake prints ``well_settle_ns``; fullrate prints ``vpw_dip_mv``
   * - R11
     - A one-slice margins bench loads the wordline and SAE with a quarter of their real load,
       so its timing is optimistic.
     - minor
     - Dummy gates load the wordline, SAE, PCH_B, WDEN, the column selects and the well as
       the other three slices do.
     - margins prints ``clk_to_sae_ns``, compared with fullrate's at tt
   * - N1
     - If READY falls one falling edge before CLAMP and FBB, a user who stops CLK once READY
       falls leaves the well biased for the whole sleep, and a sleep of one edge wakes 10 ns
       late (38.7 ns against 30 ns).
     - serious
     - READY and FBB fall and CLAMP rises at the same falling edge that samples SLEEP high;
       the access started half a cycle before has already ended.
     - standby stops CLK at that edge; wake includes a sleep entered at one falling edge and
       released 0.6 ns after it
   * - N2
     - The checkerboard cannot show two addresses sharing a word or two data bits swapped: a
       row predecoder with one address bit on both inputs still reads back without error.
     - serious
     - A short address check follows the checkerboard: each row's number is written to its
       column 0 word and distinct words to row 6, then all are read back.
     - fullrate ``errors`` counts those reads too; ``tests/test_patterns.py``
   * - N3
     - The benches gave the inputs half a cycle of setup while the ports promise 0.5 ns, so a
       slow decoder would pass every row and fail in use.
     - serious
     - The benches drive A, D, WEN and CEN inverted from each falling edge and true from
       0.5 ns before the next rising edge. The case held: at ss_cold in economy the clock
       gate's enable path needs more than 0.5 ns, and accesses are dropped. The timing block
       is still to be fixed, and the economy rows stand in the pending list.
     - every whole-macro bench; ``tests/test_patterns.py``

Review of the first landing
---------------------------

The first landing was reviewed in the same way, from its netlists, benches, run records and the
logs of a sign-off run, with the CPU time of the longest runs recomputed on copies of the
benches. Nine cases came out of it (L1 to L9). The figures of the repairs are in the run
records.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The whole sign-off run took 322 CPU minutes on 8 cores, which a 2-core machine would
       need about 160 minutes for. The margins runs were about 40% of it, and every
       whole-macro bench ran at trtol 1, because the XSPICE devices tighten it.
     - serious
     - The time was found with ``rusage all`` first. The whole-macro benches run by gear at
       trtol 7, with one .ic a cell and the well junction as its capacitance; the margins
       bench runs one main transient and a shorter offset search, with klu and device bypass.
       Device bypass runs in every whole-macro bench, and the economy bench keeps trtol 7 with
       no step over 0.25 ns. The run fell from 322 to 158 CPU minutes, with the drawn slice,
       its faults and 60 more margins runs in it.
     - the step-control runs and the CPU time of every run of the final sign-off run, in the
       run records
   * - L2
     - With CEN true 0.5 ns before the rising edge, the enable path reached the clock-gate
       latch too late at ss_cold in economy, and accesses were dropped.
     - serious
     - CEN enters the latch through one gate (a clocked NOR of CEN and the READY and CLAMP
       enable), whose pull-up and keeper close on CLK delayed by two inverters.
     - the ``timing`` bench's ``timing_setup`` row at every corner, both modes, 0 C and
       85 C; the economy rows
   * - L3
     - SAE's width came from four short inverters after the tap, so a read after a write gave
       a 0.29 V runt at ff_hot in economy, and no SAE at fs_hot in economy with seed 27.
     - serious
     - The access ends three stages later, two of them long-channel, so SAE outlasts the
       amplifier's resolve time at every corner.
     - ``timing_sae_peak``, ``timing_sae_width`` and ``timing_sense`` at every corner, both
       modes and temperatures; the nominal margins run at ff_hot in economy
   * - L4
     - The margins bench never checked the value read: an SAE that crosses half supply but
       is too short to regenerate still gave a large margin, and a lost write was not
       counted.
     - serious
     - A wrong read (the output latch 1 ns after SAE) and a lost write (the written node
       after the wordline falls) count as errors beside the margin.
     - the ``margins_errors`` row on the same mismatch runs as the margins rows (0 in all
       120); the nominal run at ss_cold in economy counts 1, which is pending
   * - L5
     - After extraction, nets inside the slice would take Magic's names, and an .ic on a
       missing node only warns, so the output latches would start balanced and the balanced
       count would drop them without a word.
     - serious
     - The layout labels DL, DLB, QLAT, QLAT_B and every port; every whole-macro bench fails
       when its log names a missing node (``measure/nodes.py``), and the balanced count fails
       unless it finds every storage node.
     - every bench on the extracted slice; ``tests/test_nodes.py`` and the missing-latch case
       of ``tests/test_supply.py``
   * - L6
     - Top-level wire estimates counted 38.4 um across the slices, which extraction counts
       again, while the margins bench's dummy slices stayed schematic.
     - moderate
     - The top level keeps only the 20 um from the timing block to the first slice; the slice
       lost its data-line estimates when it was drawn.
     - wordline-to-SAE and CLK-to-SAE of the margins bench against the whole macro, the
       project's row sae_match of the model bench at tt, ss_cold and ff_hot in both modes
   * - L7
     - The mismatch rows run at fs_hot and sf_cold, while the nominal sweep put the worst
       full-rate read margin at ss_cold and the worst disturb at ff_hot.
     - moderate
     - The nominal sweep is run again after the timing repairs. Where it puts a figure's worst
       outside fs_hot and sf_cold, a project row holds that figure over 30 seeds there: the
       disturb at ff_hot at full rate and the write level at tt in economy.
     - nominal margins at five corners in both modes, in the run records; rows
       ``disturb_ff_hot``, ``flips_ff_hot``, ``errors_ff_hot``, ``write_level_tt_economy`` and
       ``errors_tt_economy``
   * - L8
     - The amplifier's offset sigma was 24 to 31 mV, twice the plan's, hidden while SAE fires
       at more than a volt of differential.
     - moderate
     - No change for the rows; the offset is recorded by corner and mode before SAE moves
       earlier.
     - offset statistics of the margins runs in the run records
   * - L9
     - The kit's well diode has a series resistance near 1e-12 Ohm at the array's area, which
       stiffened the well node and gave it a false current.
     - minor
     - The junction is carried as its capacitance at bias, with its basis beside it.
     - ``benches/blocks/well_junction_ff_hot_tb.sp`` and ``..._ss_cold_tb.sp``: charge over the
       well's swing within 2% of the diode, leakage 22 pA at most

Review of the model and the logic
---------------------------------

The real-number model and the wake sequencer were worked through the architecture's operation
sequences in the logic bench (``tests/logic/logic_tb.sv``) and the reset test
(``tests/logic/reset_tb.sv``), both in Icarus. The cases below failed on the first cut or are
open.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model judged an access only at its rising edge: an address or data change 1 ns
       after the edge still completed the read or write, and a reset 1 ns into an access
       still completed it, where the macro's ports must hold to the falling edge and reset
       raises CLAMP.
     - moderate
     - The model keeps an access open to the falling edge; a change of CEN, WEN, A or D, or a
       reset, while it is open makes Q and the words concerned unknown (the note on the model's
       spoiled accesses).
     - logic bench, the hold and reset checks; row ``logic_bench``
   * - M2
     - An unknown SLEEP is taken as 0 by ``if (sleep)`` in the sequencer, so an undriven
       SLEEP wakes the macro in simulation (CLAMP 0, FBB 1 and READY 1 at 36 ns in a short
       Icarus run with SLEEP left unknown, a scratch bench that is not kept), and the reset
       test cannot see it.
     - minor
     - Every bench drives SLEEP from time 0. The sequencer and the model now make their
       outputs unknown while SLEEP is unknown (case T7 below).
     - row ``logic_reset`` (case T7)
   * - M3
     - Q is unknown after reset by the model's definition (the output latch is not reset), so
       a reset test that counts Q right after reset fails on every run.
     - minor
     - The reset test holds Q to x right after reset and after the first falling edge, and to
       the value read after the first write and read (case T9 below).
     - row ``logic_reset``; a planted unknown FBB (``tests/cases/reset_unknown_fbb.patch``,
       applied to a copy by ``tests/test_logic.py``) gives 3 unknown outputs
   * - M4
     - The plan's operation section has CLAMP rise and FBB fall one falling edge after READY
       falls; the sequencer changes all three at the edge that samples SLEEP (case N1 above).
     - minor
     - The sequencer's behaviour is kept, because every wordline pulse ends before CLK falls,
       and the logic bench checks the three together.
     - logic bench, sleep entry checks
   * - M5
     - At the economy supply the routed sequencer misses SLEEP's 0.5 ns window: a one-off
       timing analysis with the kit's ss view at 1.35 V gave -0.49 ns of setup and -0.22 ns of
       hold, and RST_N -1.36 ns of removal.
     - moderate
     - In economy, at 25 MHz, SLEEP may change except within 2 ns of a falling edge and RST_N
       is released no nearer than 5 ns to one. The flow bench times the routed sequencer with
       the kit's ss view at 1.28 V and -40 C and a 40 ns clock against those windows (the note
       on the sequencer's input window).
     - rows ``flow_economy_setup`` and ``flow_economy_hold``
   * - M6
     - The plan's port table gives RST_N no timing window, but the slow view's reset flop needs
       about 1.05 ns of removal time, so a release near a falling edge is not timed safe.
     - minor
     - RST_N is released no nearer than 2 ns to a falling edge, and the flow times its recovery
       and removal against that window (the note on the sequencer's input window).
     - rows ``flow_setup`` and ``flow_hold``
   * - M7
     - The model reads 2 to 5% faster than the whole macro's reads, which is the whole-macro
       benches' step control (trtol 7, and in economy no step over 0.25 ns): at ss_cold with
       steps of 0.02 ns (full rate) and 0.05 ns (economy) the macro and the model agree within
       0.15%. The full-rate and economy benches' access figures therefore read a few percent
       slow, on the safe side of their rows.
     - minor
     - The whole-macro benches keep their step control, because finer steps about double their
       CPU time; the model bench uses the same control so that its comparison is with the
       figures that sign-off judges.
     - row ``model_agreement`` at every corner; the model bench's finer-step runs in the run
       records
   * - M8
     - The plan's typical budget of 0.8 ns from wordline to SAE is exceeded (0.98 ns at tt in
       the model bench's block run), so it cannot serve as a limit.
     - minor
     - The project's row ``model_wordline_to_sae`` holds the full-rate delay to the 1.5 ns that
       the wake budget allows at the slowest corner. With the read tap the delay is about
       0.3 ns, so the planted inverted mode tap is now aimed at the economy read tap's row
       (case T10).
     - row ``model_wordline_to_sae``

Review of the second landing
----------------------------

The landing with the drawn slice, the model bench and the flow was reviewed in the same way.
The cases below concern the model, the logic, the slice's own row and the flow script. Their
runs are in the run records.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - SAE fired at the end of a wordline pulse of about 1 ns while the data-line differential
       passed 100 mV 55 ps after the wordline at tt, so SAE decided about 1.8 V, the read-margin
       row could not bind and every read swung 16 bitlines to ground.
     - serious
     - A read tap ends a read's wordline, from a delay of its own that starts with PCH_B and has
       its delay in long-l nfets, so that it follows the cell's nfet current over the skewed
       corners, and SAE fires once the wordline has fallen (the notes on the read tap and on the
       read path that carries the bitline differential). Writes keep the later write tap, and
       the mode select lengthens both.
     - rows ``sae_differential`` (at least 150 mV) and ``sae_swing`` (at most 500 mV), nominal
       margins runs at every corner in both modes; ``read_margin`` at fs_hot and sf_cold;
       every read's differential printed by fullrate and economy
   * - T2
     - The offset sigma of 30 to 34 mV came from the latch devices at l = 0.15, not from the
       input pair that its comment credited, and the offset search held both inputs at the
       supply, a state in which the amplifier never decides a read.
     - serious
     - Input pair at 8/0.3 um, latch nfets at 4/0.3, latch pfets at 1/0.3, sized from measured
       gains to the input (the note on the amplifier's offset budget: the kit's nfet mismatch
       also varies voff, so the latch nfets and not the pfets dominate). The search holds one
       line at the supply and the other below it and lets both float into the decision.
     - offset mean and sigma per corner and mode over the 30 seeds in the run records; stretch
       row ``offset_seeds``; ``benches/blocks/senseamp_offset_tb.sp``
   * - T3
     - Standby rose from 0.197 to 0.74 uA at ff_hot when the output latch's set pull-ups went
       to standard vt at w = 3, one of the pair standing off the full supply in every amplifier.
     - serious
     - The set pull-ups are hvt at w = 6, wide enough that the latch is set 1 ns after SAE at
       ss_cold in economy.
     - row ``standby_current`` at ff_hot; ``benches/blocks/senseamp_speed_tb.sp`` (0.32 nA an
       amplifier at ff_hot); the slice's ``sae_to_q`` in both modes
   * - T7
     - An unknown SLEEP is taken as 0 by ``if (sleep)``: with SLEEP never driven the sequencer
       wakes (CLAMP 0, FBB 1, READY 1), and the reset test, which drives SLEEP from time zero,
       cannot see it (case M2).
     - serious
     - The sequencer's next state is written with conditional operators, which propagate an
       unknown select in simulation and synthesise as before. The model makes READY and Q
       unknown while SLEEP is unknown, Q until the next read, and an access that an unknown
       READY may admit spoils Q and the word (the note on the unknown SLEEP).
     - row ``logic_reset``: a second model with SLEEP on an undriven wire, whose CLAMP and FBB
       must be x from the first falling edge and whose READY and Q must be x throughout; the
       planted ``tests/cases/reset_sleep_as_zero.patch`` and ``reset_ready_known.patch`` give
       2 each (``tests/test_logic.py``)
   * - T8
     - The model shipped with the plan's budgets as its defaults. Run as shipped, it reads
       16.1% (tt) to 47.0% (ss_cold) off the transistors, while ``model_agreement`` judges
       only the delays that the bench passes in.
     - moderate
     - The model's parameter set for each of the five corners is generated from the model
       bench by ``make model-params`` into ``rtl/akimbo_ram_corners.sv`` and committed with
       its generator. The model's CORNER parameter picks a set and defaults to ss_cold. The
       set is generated again whenever the timing block, decoders or slice change.
     - row ``model_shipped_agreement``: the committed set of the corner against the
       transistors, at most 10%, at every corner; ``tests/test_model_corners.py``
   * - T9
     - The row ``logic_reset`` counts outputs unknown after reset, but the reset test counted
       Q only after the first read.
     - moderate
     - Q has no reset and is unknown by design until the first read, so the reset test checks
       every output against its designed value right after reset, after the first falling edge
       and after the first read. Q must be x at the first two, and any other value is counted.
     - row ``logic_reset``; a model that clears Q at reset gives 8
       (``tests/test_logic.py``)
   * - T10
     - The inverted mode tap was caught only by a budget row 7% above its clean value, and the
       faulted macro met every row that a user sees.
     - moderate
     - The economy read tap exists to give vdd_eco its differential at SAE at the slowest
       corner; with the full-rate taps in economy the nominal margins run at ss_cold gives
       103.7 mV on the read path that fires SAE after the wordline's fall.
       The fault is remade on both tap selects and aimed at that row.
     - row ``economy_read_tap``; fault ``mode_tap_inverted``
   * - T11
     - The margins bench fired SAE 83 to 152 ps before the macro in economy, which at small swing
       is 20 to 40 mV of margin.
     - moderate
     - The cause was step control in both benches, not loads (the note on the margins bench
       against the whole macro). Time points every 0.1 ns around each read in the margins
       bench's economy runs and in the model bench's reads of the macro.
     - row ``sae_match``: wordline to SAE of the margins bench against the macro within 30 ps
       at tt, ss_cold and ff_hot in both modes
   * - T12
     - The slice's own row runs at full rate only, though the drawn slice failed in economy
       before. The flow counted router violations with grep, so a changed or missing report
       section read as 0.
     - minor
     - The slice's bench takes the mode (supply vdd_eco, 25 MHz and the timing block's tap),
       and its row runs in both modes. The flow takes the router's count from the detailed
       router's log and metrics, which must agree with each other and with the report, and
       fails when any of the three is missing or unread.
     - row ``sae_to_q`` of the slice at ``mode = [0, 1]``; ``tests/test_flow.py`` and the flow
       bench; the reasons of ``timing_sae_width`` and ``timing_sense`` from the amplifier's
       speed bench and the read tap

Review of the small-swing read
------------------------------

The plan for the small-swing read was reviewed against the specification and the netlists
before it was built. T4 to T6 and U4 concern the drawn column and are listed as open in the
pending list until the column is redrawn.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The offset budget took the pfet constant of the l = 0.5 bin where the latch uses
       l = 0.15, and left out the amplifier's mean offset and the cell's own seeds.
     - serious
     - The amplifier is sized from measured gains per pair (T2). The read margin row takes the
       differential less the offset of each seed, so the cell's seeds and the mean enter it.
     - offset mean and sigma per corner and mode, in the run records; row ``read_margin``
   * - U2
     - Longer latch devices and hvt set pull-ups double the time from SAE to the output latch
       at 1.33 V, and the margins bench checks the latch 1 ns after SAE.
     - serious
     - Speed, offset and standby were sized together. The resolve times are taken again at
       every corner and mode (the note on the amplifier's offset budget), and the set pull-ups
       went to w = 6 when w = 4 left the latch unset 1 ns after SAE at ss_cold in economy.
     - rows ``timing_sense`` and ``timing_sae_width`` with reasons from the speed bench;
       ``margins_errors``; the slice's ``sae_to_q`` in both modes
   * - U3
     - The margins bench fired SAE 83 to 152 ps early in economy, about 50 mV a 100 ps at the
       worst corner.
     - serious
     - As T11.
     - row ``sae_match``
   * - U5
     - The CPU time was not budgeted for a finer margins step, the array's checks or an
       extracted array.
     - moderate
     - The time was measured before cutting: forced time points only around the reads, the
       offset search without them, economy's longer steps in the slice, timing and economy
       benches, and gmin stepping at once in the margins bench, each with the figures that it
       moved. Every run's CPU time of the sign-off run is recorded.
     - CPU time of every run of the final sign-off run, in the run records; the run of commit
       3d9425c took 164.3 CPU minutes, within the 200 allowed (earlier, the decks of commit
       6697080 took 196.9 and, after a restart of the machine, 159.4)
   * - U6
     - SAE fired 101 ps before WL15 fell at tt and the bitlines gained about 350 mV after it;
       the two circuit faults patched timing lines that the read tap rewrites.
     - minor
     - SAE first rose two gates after the read tap, with the wordline falling three gates
       later. SAE now rises after the wordline has fallen, three gates after WLEN, so the
       bitlines stop before the amplifier decides (V1, V4). The faults are remade on the new
       netlist.
     - faults ``sae_read_end`` (row ``timing_sae_width``) and ``mode_tap_inverted`` (row
       ``economy_read_tap``), remade again for the read that fires SAE after the wordline's
       fall (V5)

Found in the run records
------------------------

The whole-macro benches' differentials at SAE, printed for every read, were set beside the
margins bench's and worked through read by read.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The margins bench read its target with the neighbours at 0, 1, 0 in every read. The
       drawn slice's wiring couples the unselected bitlines into the data lines, and 1, 0, 1
       takes 86 mV more from a read of 1 at tt in economy; with it, on the same mismatch draws,
       the read margin row gave 2.4 mV at sf_cold in economy, where the bench gave 61.9 mV.
     - serious
     - The bench reads a 0 beside 0, 1, 0 and its last 1 from row 14 beside 1, 0, 1, the worst
       neighbours for each (the note on the margins bench's data pattern). The rows that this
       leaves unmet, and the read margin met without margin (47.4 mV in the sign-off run of
       commit 4badd18), stand in the pending list until the slice's redraw takes the coupling
       away.
     - rows ``read_margin``, ``sae_differential``, ``economy_read_tap`` and ``sae_swing`` on the
       margins bench; the pattern survey and the schematic comparison in the note

Review of the small-swing read as built
---------------------------------------

The landed read tap and amplifier were run from a clean clone and read again, with nominal
margins runs on the schematic and the drawn slice, twelve mismatch seeds with waveforms, and runs
at crossings of the specification's ranges. V2 and V6 concern the read window's spread and its
crossings and stand in the pending list until that work is done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The column mux passed about a quarter of the bitline differential: at ss_cold in
       economy on the drawn slice the selected bitlines were 629 mV apart at SAE and the data
       lines 159 mV.
     - serious
     - SAE fires after the wordline has fallen, once the bitlines have shared their charge with
       the data lines, and the mux pmos is low-vt (the note on the read path that carries the
       bitline differential).
     - row ``read_transfer`` (margins bench, five corners, both modes, at least 70%); the
       margins bench prints both differentials for every read
   * - V2
     - The differential at SAE spread 72 mV sigma over 30 seeds at sf_cold in economy, because
       SAE landed where the mux nfet turned on.
     - serious
     - SAE now lands after the wordline's fall, where the data lines have settled. Split by
       source at sf_cold in economy, the cells give 35.9 mV and the timing block 19.6 mV of the
       51.5 mV sigma. Sizing the read delay for its timing sigma is open.
     - the split in the run records; pending ``review_V2``
   * - V3
     - The read tap chosen for the routed slice would not hold after the redraw: with 6 fF on
       each data line the differential at sf_cold in economy was 695 to 704 mV.
     - serious
     - The read tap is derived again on the new read path. The differential with 6 fF on each
       data line is recorded (the note on the read path's data-line load); the tap is derived
       once more on the redrawn slice.
     - rows ``sae_differential`` and ``sae_swing`` at five corners in both modes
   * - V4
     - The bitlines swung nearly fully and SAE came about 0.5 ns before the wordline fell.
     - moderate
     - The wordline now falls 0.12 to 0.40 ns before SAE and the selected bitlines stop at the
       shared differential. The unselected bitlines of the row still fall further, since the
       data lines' load is not on them, and the power split is redone with the swing measured.
     - margins prints ``bl_swing_mv`` and ``wl_off_to_sae_ns``; the note on active power over
       the small-swing read's goal
   * - V5
     - The fault on the mode taps was aimed at a row that the design missed, and neither
       circuit fault at a figure of the model.
     - serious
     - The faults are remade on the new timing netlist and aimed at rows that the design meets.
       A new one, the SAE driver's pmos written w = 1.2 for 12, is aimed at the shipped model's
       agreement with the transistors, which the inverted mode taps moved by too little at
       ff_hot and fs_hot.
     - the faults of ``signoff/akimbo_ram.toml``, caught at every corner of their rows in the
       sign-off run (run records)
   * - V6
     - A crossing of the specification's ranges off the five locked corners gave under 150 mV
       at SAE at full rate.
     - moderate
     - Open. On the new read path the crossings give 129.5 mV at ff, 0 C and 1.33 V in economy
       and 577.4 mV at sf, 85 C and 1.98 V at full rate; mending them goes with the read
       window's work.
     - crossings in the run records; pending ``review_V6``
   * - V7
     - The sign-off run took 52 to 67 minutes on 8 cores, three benches at a time.
     - minor
     - The Makefile takes its sign-off jobs from the machine's core count.
     - wall time and CPU minutes of the clean-clone sign-off run, in the run records: 24.6
       minutes and 164.3 CPU minutes on 8 cores for commit 3d9425c

Found after the small-swing read
--------------------------------

Two cases were worked through the landed macro: a write at the datasheet's setup after a change
of column, and the corner at which the documents placed the worst read margin.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A write 0.5 ns after its column changed also wrote the old column's word at ss_cold and
       sf_cold: the decoder's pull-ups were sized for 15 fF, not the mux's 100 fF.
     - serious
     - Pull-ups six times wider.
     - rows ``column_change_write`` and ``column_change_write_economy``
   * - W2
     - The documents called 109.7 mV at fs_hot the worst read margin; the least nominal
       differential lies at ff, 0 C, 1.33 V in economy, unrun over seeds.
     - moderate
     - Claims narrowed to the rows' corners.
     - datasheet, README, pending ``read_margin_ss_cold``
