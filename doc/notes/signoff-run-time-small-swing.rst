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
  forced time points around the economy reads add about a tenth to the main run, and the
  margins rows added this round (the nominal differential at every corner in both modes, 11 runs)
  and the model bench's own nominal margins runs add the rest.
- The model bench's reads of the whole macro now take time points every 0.1 ns around the reads,
  40 to 64 CPU seconds each.
- The slice's bench ran economy's 40 ns cycles at the 5 ps step of full rate, 72 s a run.
- A full-rate run at tt spends 598 s in its transient: 10785 accepted and 3124 rejected time
  points, 5.7 iterations each, 429 s of it in device evaluation.

Fix: the slice's bench takes steps of up to 20 ps in economy, the timing bench 60 ps in
economy, the offset search four firings over the seeds' range instead of six over a wider one,
the nominal differential rows leave the offset search out, the model bench runs the margins
deck only at the three corners of its row, and sign-off runs three benches at a time. The
figures each change moved are in the run records (step control). A coarser reltol in the
margins bench was tried and dropped, because it moved the differential at sf_cold in economy
by 14 mV for no steady gain.
