Whole-macro runs over their CPU budget
======================================

The first full-rate run at tt, with a 20 ps print step, had not finished after 13 CPU minutes.
ngspice keeps its largest step at the print step unless told otherwise, and the sparse solver
was in use. The benches then printed at 0.5 ns (1 ns in economy), used KLU and took reltol =
2e-3, and the address check became a bench of its own at tt. A full-rate run at tt still took
about 30 CPU minutes, against the plan's 10.

``rusage all`` on copies of the power bench, with signoff's own start-up file, showed where the
rest went:

- Every bench runs with trtol 1, because ngspice tightens it for the whole circuit when XSPICE
  devices are present (the pin sources, the bridges and the sequencer's co-simulation). Removing
  the co-simulation alone did not change the iterations a step (about 7).
- The initial solution took about 50 s of a 1 ns run. Each .ic line makes every iteration of the
  initial solution pass over every node of the circuit, and the benches had 520 of them, one on
  each side of every cell.
- The kit's well diode gave the well a false current (see the note on the well junction
  diode) and raised the iterations a step from about 6 to 9.

Fixes: ``set xtrtol=7`` in every whole-macro bench, one .ic a cell, and the well junction as its
capacitance. A .nodeset in place of the .ic was tried and dropped, because it is released during
the initial solution and left 384 storage nodes balanced in one run. The power bench at tt went
from 215 to 78 CPU seconds. The run records give the figures that each change moved.
