Margins bench run time
======================

A margins run took about 65 s of one core while the sign-off run loaded the machine, and 37.6 s
on a quiet core (fs_hot, economy, mismatch seed 1, with the start-up file of ``signoff sim``).
``rusage all`` after each transient split the quiet run as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds
     - Accepted steps
   * - Parsing and subcircuit expansion
     - 2.5
     -
   * - Eight offset firings, each a transient from its operating point to 1.2 ns after SAE
     - 24.5
     - 8 x 150
   * - Main run, 7.5 cycles
     - 10.5
     - 1124

Each firing spent about 1.3 s before its first step (device set-up and the operating point,
heavier with mismatch because every device carries its own parameters) and about 1.5 s on 150
steps at the 50 ps limit. The main run spent three of its cycles writing the neighbours of the
target.

Changes, each checked on the same seeds before and after:

* The neighbours of the target start with their values from the generated initial conditions
  instead of being written, so the main run has five cycles (read 1, write 0, read 0, write 1,
  read 1).
* The bisection starts from a bracket of -0.12 to 0.2 V of lowering, 0.32 V wide, which covers
  offsets of at least 140 mV either side at every corner since the cell adds 20 to 60 mV to the
  differential, and stops after six firings at 5 mV.
* Each firing ends 1.2 ns after the SAE edge of the main run, which now runs first, instead of
  the first firing running to the falling clock edge.

Firings in one transient, stopped at each falling clock edge and moved on with ``alter`` and
``resume``, saved the set-up of each firing but cost more: every cycle then includes the delay
chain's reset after the falling edge and the idle part of the cycle, about 120 steps at six
Newton iterations a step, against 150 steps at four iterations for a firing of its own.

The main run now takes steps of at most per/200 instead of per/100, which costs time back; see
the note on the margins bench's integration.
