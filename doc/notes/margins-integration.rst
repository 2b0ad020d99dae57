Margins bench integration errors
================================

Three numerical faults were met while the margins bench was reworked. Each was found by a
latch that did not resolve or by a figure that moved with the step.

Trapezoidal ringing on the hold
-------------------------------

The offset search holds each data line through 500 ohm, a time constant near 15 ps. A single
transient that fired the amplifier once a cycle with this hold on, at steps of up to per/50 or
per/100, gave SAE pulses above the supply, cycles with no SAE at all, and an amplifier whose two
outputs sat at 0.73 V with SAE high. The trapezoidal rule rings on a node that is stiff against
the step. The same firings at a 50 ps limit resolved correctly, 100 ps gave the same offsets
within the 5 mV bracket, and 150 ps gave wrong decisions. Each firing therefore stays a
transient of its own with a 50 ps limit.

Gear integration biases the decision
------------------------------------

Gear integration cured the ringing but moved the nominal offset at sf_cold, full rate, from
+1.5 mV (trapezoidal, 50 ps) to +21 mV, and to -3.6 mV with reltol at 1e-4. After SAE rises the
data-line differential falls by about 25 mV within 200 ps as the access ends, so an amplifier
whose regeneration the integrator slows decides later on a smaller input. The bench keeps the
trapezoidal rule.

Step of the main run
--------------------

With steps of at most per/100 the main run placed SAE about 120 ps late in economy at fs_hot and
gave a read margin 3% low, against per/200 and per/400, which agreed within 6 ps and 5 mV:

.. list-table::
   :header-rows: 1

   * - Step limit (fs_hot, economy, seed 1)
     - Read margin (mV)
     - Wordline to SAE (ns)
     - CLK to SAE (ns)
   * - per/100
     - 1318.4
     - 2.555
     - 3.529
   * - per/200
     - 1365.0
     - 2.434
     - 3.426
   * - per/400
     - 1360.4
     - 2.428
     - 3.396

The main run now uses per/200. Every figure of the margins bench made before this change, and
the wordline-to-SAE delays compared with the whole macro, carry this error.
