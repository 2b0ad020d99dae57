Runt SAE at ff_hot in economy
=============================

SAE rises on the mode tap and falls with the end of the access, which also returns
precharge. In the first timing block the end of the access came five inverters after the tap,
one of them long, so SAE was short at fast corners. The margins bench at ff_hot in economy
(1.47 V) found no SAE pulse in its read that follows a write, where SAE peaked at 0.29 V. It
also found no SAE in a read of 1 after a write at ff, 0 C and 1.47 V economy, and none at
fs_hot economy for seed 27. The economy bench, whose reads mostly follow reads, read back
without error at ff_hot.

The timing bench on the same block (commit dc1e998, 50 fF on SAE and no amplifier) measured
SAE's width, its area over the supply, in the read after a write:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full rate
     - Economy
   * - ff_hot, 0 C and 85 C
     - 0.24 and 0.26 ns
     - 0.33 and 0.35 ns
   * - tt
     - 
     - 0.51 ns
   * - ss_cold, 0 C and 85 C
     - 0.50 and 0.52 ns
     - no access at 0 C, 0.76 ns at 85 C

The sense amplifier needs about as long to set its output latch from 110 mV (SAE at half
supply to the latch at half supply): 0.24 to 0.27 ns at ff_hot full rate, 0.44 ns at ff_hot
economy and 1.02 ns at ss_cold economy in the timing bench below. The pulse therefore left
little or no time beyond the resolve time.

Fix
---

The end of the access now comes from a later tap. Three stages were added between the write
end and the access end, two of them with L = 0.5 um, and the last stage drives the precharge
and sense-enable gates at twice the former width. The wordline pulse, the rise of SAE and the
write end are unchanged. SAE and PCH_B still fall together, so SAE is held until precharge
returns. At full rate on ss_cold and 0 C, PCH_B now falls 3.25 ns after the clock edge at the
block and WLEN 2.03 ns after it, ahead of the falling edge at 5.07 ns.

Results
-------

Timing bench with a 20 ps step, block of commit ccb39f3, schematic, with one sense amplifier
on SAE and 110 mV on its data lines. Width and resolve time are in the read after a write.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - SAE peak
     - SAE width
     - Resolve time
   * - ff_hot, full rate, 0 C
     - 102%
     - 0.49 ns
     - 0.24 ns
   * - ff_hot, full rate, 85 C
     - 101%
     - 0.51 ns
     - 0.27 ns
   * - ff_hot, economy, 85 C
     - 102%
     - 0.91 ns
     - 0.43 ns
   * - ss_cold, full rate, 0 C
     - 102%
     - 1.12 ns
     - 0.50 ns
   * - ss_cold, economy, 0 C
     - 103%
     - 2.73 ns
     - 1.02 ns

Over every corner, both modes and both temperature ends, SAE lasts 1.9 times the resolve
time or more (the least at ff_hot, full rate, 85 C), and no read leaves the output latch
wrong. The margins bench on the same block, one
nominal run at ff_hot in economy (no mismatch), gave a read margin of 1466 mV at 0 C and 1477 mV at 85 C,
write levels of 99.96% and 99.45%, disturb of 8.7% and 9.9%, and no flips.
