Runt SAE in the margins bench came from its step
================================================

The margins bench had found no SAE in a read that follows a write at ff_hot in economy
(nominal) and at fs_hot in economy with mismatch seed 27. Both came from the bench's main-run
step limit of per/100 with the trapezoidal rule, not from the circuit alone:

.. list-table::
   :header-rows: 1

   * - Run (bench before the rework, schematic)
     - per/100
     - per/200
   * - ff_hot, economy, nominal
     - no SAE in the read of 0
     - read margin 1500.9 mV, wordline to SAE 1.724 ns
   * - fs_hot, economy, seed 27
     - no SAE in either read
     - read margin 1358.1 mV, wordline to SAE 2.430 ns

The reworked bench (per/200) and a whole-macro deck through the harness of the whole-macro
benches at ff_hot in economy both gave a full SAE in every read. The timing block still ends the
access only about 250 ps after the economy tap rises at ff_hot, as the note on the runt SAE
says, so a slower SAE driver or a later tap can bring the runt back; that margin is the timing
block's to set. The bench's step is part of the same finding: at ff_hot in economy per/200 still
places SAE about 80 ps later than per/400.
