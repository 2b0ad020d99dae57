Sign-off run over its CPU budget after the small-swing read
===========================================================

The first clean-clone run with the read tap and the resized amplifier (commit e4db058, four
runs at a time) passed every row but took 207.7 CPU minutes, against the 200 that a 2-core
machine allows. Against the run of commit 2a2b093 (170.9 CPU minutes) the margins runs had grown
from 50.7 to 77.7 CPU minutes, the model bench from 6.5 to 11.4 and the slice's own row from 0.8
to 5.6, while the full-rate (49.2) and economy (32.0) runs stayed near their earlier figures.

Where the time went, from ``rusage all`` on copies of run folders with signoff's start-up file:

- A margins run in economy at fs_hot spends 2 s parsing and expanding, 12 s in its main
  transient (1919 accepted time points, about two thirds of the time in device evaluation) and
  about 9 s in the offset search, whose firings each start from their own initial solution. The
  forced time points around the economy reads add about a tenth to the main run. The margins
  runs are 191 against 180 before, the nominal differential at every corner in both modes
  being the new ones; the rest of their growth was not split further.
- The model bench's reads of the whole macro now take time points every 0.1 ns around the reads,
  40 to 64 CPU seconds each.
- The slice's bench ran economy's 40 ns cycles at the 5 ps step of full rate, 72 s a run.
- A full-rate run at tt spends 598 s in its transient: 10785 accepted and 3124 rejected time
  points, 5.7 iterations each, 429 s of it in device evaluation.

Fix: since that run the slice's bench takes steps of up to 20 ps in economy and the timing
bench 60 ps in economy, and sign-off runs three benches at a time instead of four. The offset
search is five firings over -60 to 100 mV, as many as in that run (five over -80 to 80 mV); the
nominal differential rows already left the offset search out there, and the model bench already
ran the margins deck at the three corners of its row only. The figures each change moved are in
the run records (step control). Four firings over -40 to 60 mV were tried and dropped, because
the amplifier's kickback leaves the lines' differential at SAE below the lowering that is
applied, and seed 2 at sf_cold in economy, with 37.1 mV of offset, found no flip inside that
bracket. A coarser reltol in the margins bench was tried and dropped, because it moved the
differential at sf_cold in economy by 14 mV for no steady gain.

Tried after the fix
-------------------

Each on copies of ``signoff sim`` run folders with signoff's start-up file and ``rusage all``,
circuits of commit d04814f:

- ``.options noopiter`` in the margins bench, which skips the direct Newton iteration of each
  initial solution. On those copies it moved no figure by more than 0.001 mV, and halved the
  initial solutions' iterations at sf_cold at full rate (where direct Newton fails after its 100
  tries and gmin stepping follows), but at fs_hot in economy, where direct Newton converges in
  about 50 iterations, it raised them from 451 to 567 in a run. It was first dropped, and then
  kept in the second fix below.
- A step limit of per/100 in place of per/200 for the economy main run outside the forced time
  points around the reads: a fifth fewer time points, but at sf_cold it moved the differential at
  SAE by 18.7 mV (316.1 to 334.9 mV) and SAE by 12 ps, against 0.7 mV at fs_hot. Dropped.
- On the full-rate bench at tt over its first 800 ns: itl4 25, abstol 1e-10 with vntol 1e-5,
  and rshunt 1e12 changed its 47349 Newton iterations by 0 to 3% and its 1817 rejected time
  points by at most 3%; the rejections are those of the truncation-error test, not of Newton.
  Dropped.

The same margins deck run alone by hand took 20.1 to 27.6 CPU seconds on this machine from one
run to the next, so a cut of a few percent cannot be told from the machine's own spread in one
sign-off run.

The clean-clone run of commit d04814f, three runs at a time, took 202.0 CPU minutes and 69.1
minutes, SIGNOFF PASS for the macro and the slice: the first fix took 5.7 minutes off, and the
run was still 2.0 minutes over the budget.

Second fix
----------

The economy bench's step limit went from 0.25 to 0.4 ns, still under the 0.53 ns step that once
flipped idle cells at sf_cold (the note on the economy read-back at sf_cold), since with the read
tap only the write of an access takes a bitline to 0 V. At sf_cold it had taken a tenth less
CPU time than 0.25 ns in an earlier run of that bench. It moved the access time by -0.5% to
+1.6% and the differential at SAE at sf_cold by up to 22 mV (run records, step control after
the read tap). ``noopiter`` went into the margins
bench; through ``signoff sim`` at the five corners it moved the nominal figures at ff_hot and
fs_hot in economy by up to 2.7 mV and 2.4 ps and no other figure (run records).

Result
------

The clean-clone run of commit 6697080, three runs at a time, took 196.9 CPU minutes and 67.3
minutes, SIGNOFF PASS for the macro and the slice, within the budget. Read from the process table,
the economy runs took 30.9 CPU minutes against 35.4 in the run of commit d04814f and the margins
runs 62.2 against 66.2, while the full-rate runs, whose bench did not change, took 53.4 against
50.5: the gain of ``noopiter`` is inside that spread, and the 3.1 minutes left under the budget
are about as large as the spread of one run. The per-run figures are in the run records (CPU
time).

The clean-clone run of commit 3ee4aa3, the same decks after a restart of the machine, gave the
same figures to the last digit in 159.4 CPU minutes and 54.6 minutes. The margins runs took a
third less CPU time than in the run of commit 6697080 and the full-rate runs an eighth less, so
the CPU time of one sign-off run moves by up to a fifth with the machine it lands on; the
budget is judged on the larger figure, and the row owed at ss_cold (signoff/pending) is not
added on the smaller one.
