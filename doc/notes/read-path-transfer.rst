Read path that carries the bitline differential
===============================================

A read now ends its wordline first and fires SAE once the selected bitlines have shared their
charge with the data lines through the column mux. The amplifier then decides the bitlines'
differential, and neither the mux's conduction nor SAE's exact time sets it.

Failure
-------

The read tap of commit 9872784 fired SAE two gates after the tap and ended the wordline three
gates later. At SAE the data lines carried 19 to 35% of the selected bitlines' differential,
because near the supply only the mux pmos (w = 0.84, l = 0.15) conducts and it charges a data
line of about 40 fF (17.4 fF of it the routed slice's wire) from a bitline of about 20 fF. The
differential at SAE rose steeply where the mux nfet turned on, so it spread with SAE's timing,
and the bitlines went on falling after SAE, most of them to ground.

Cause
-----

Three things, found one after the other:

- SAE fired before the wordline fell, on the steep part of the data lines' rise.
- A standard pmos and the nmos of the transmission gate both conduct little with a line near
  half of 1.33 V at the slow-pmos corners, so at sf_cold in economy the data lines stopped
  following the bitlines once those passed about 0.5 V of swing, however long SAE waited.
- With the read delay started from gclk, the read pulse was the difference of two long paths,
  the read delay against the precharge driver's slow rising edge. Short pulses came out of it
  that vanished at ff_hot or sf_cold with 0.05 um of l on one device.

Fix
---

- SAE's NAND takes a wordline-off signal, three inverters after WLEN (two for the decoder and
  one for the wordline's fall), so SAE rises 0.12 to 0.40 ns after the selected wordline falls.
- The read delay starts from PCH_B, which also opens the wordline, so the pulse is its own
  stages. Its falling edges carry the delay in nfets and its rising edges are fast, and the
  read tap is rd2 at full rate and rd4 in economy.
- The mux pmos is low-vt, w = 3.36 at the kit's least l of 0.35 for that device. The nmos,
  which carries the write, is unchanged.

Runs
----

Nominal margins runs (``signoff sim signoff/akimbo_ram.toml margins --samples 0 --at
offset_search=0``), the margins bench of commit f086439 on scratch copies with the change in
the first column. "Drawn" is the drawn slice's extraction (the routed slice, with the mux
redrawn where it changed), "schematic" the slice's schematic with 17.4 fF on each data line and
6 fF on each bitline. The differential is the least and the greatest of the three reads, and the
share the least, over the corners and modes named.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Slice
     - Differential at SAE (mV)
     - Share of the bitlines'
     - Where
   * - commit 9872784
     - drawn
     - 116 to 386
     - 19 to 34%
     - ss_cold and sf_cold, economy
   * - SAE after the wordline's fall, taps as built
     - drawn
     - 531 to 970
     - 75 to 102%
     - ss_cold and sf_cold economy, tt and ff_hot full rate
   * - the same, taps at rd2 and rd4 of the gclk delay
     - drawn
     - 370 to 930
     - 55 to 102%
     - five corners, both modes
   * - shortest gclk delay, low-vt mux
     - schematic
     - 230 to 410
     - 92 to 100%
     - five corners, both modes; the full-rate pulse at ff_hot was 0.05 ns from vanishing
   * - read delay from PCH_B, low-vt mux
     - schematic
     - 227 to 364
     - 94 to 100%
     - five corners, both modes
   * - read delay from PCH_B, mux as built
     - drawn
     - 152 to 447
     - 30 to 92%
     - five corners, both modes
   * - the same, standard mux pmos w = 3.36
     - drawn
     - 187 to 388
     - 72 to 99.7%
     - five corners, both modes
   * - the same, low-vt mux pmos w = 3.36 l = 0.35
     - drawn
     - 173 to 364
     - 97.8 to 99.7%
     - five corners, both modes
   * - the same, the read delay's first nfet at l = 0.5 (commit 77554db)
     - drawn
     - 180 to 395
     - 98.4 to 99.2%
     - five corners, both modes
   * - the same, the economy extension's rising edge hvt (commit 5ab0c78)
     - drawn
     - 209 to 395
     - 97.3 to 99.2%
     - five corners, both modes
   * - the same, the read delay's second pmos at l = 0.18 and the wordline-off detect's off
       pmos hvt, for leakage in sleep (commit ce0ba23)
     - drawn
     - 226 to 470
     - 92.6 to 99.7%
     - five corners, both modes

With the first nfet at l = 0.3, WLEN in a full-rate read was 0.134 ns wide at ff and 0 C in the
timing bench, under the 0.21 ns of row ``timing_wlen_width``. At l = 0.75 it was 0.195 ns and
the greatest differential at tt 486 mV, at the edge of row ``sae_swing``. The pulse scales with
the gate delay at every corner, so the two rows cannot both be met by this delay chain; l = 0.5
(0.168 ns, and 0.178 ns with the second pmos at l = 0.18) keeps the window, and the row stands in
the pending list.

The economy extension first had a standard-vt rising edge, and the read margin row gave 36.1 mV
at sf_cold in economy in a sign-off run of commit 77554db (mean 163.6 mV, sigma 42.5 mV over
the 30 seeds), where the cell is fast and the pmos slow. The hvt edge lengthens the extension
there most, and the same 30 seeds gave 78.6 mV (``signoff sim`` of the margins bench at sf_cold
in economy with 30 samples, commit 5ab0c78).

Standard-vt pmos in the read delay and the wordline-off detect stand off in sleep. Standby at
ff_hot rose from 0.270 to 0.411 uA (sign-off run of commit 4d30750), 143 nA of it in the timing
block (a one-block deck at ff_hot in sleep). The read delay's second pmos at l = 0.18 and an hvt
pmos in the detect took the block back to 104 nA and standby to 0.294 uA. The read tap's own pmos
at l = 0.18 instead gave 0.280 uA but moved the margins bench's SAE 31 ps from the macro's in
economy at tt, past row ``sae_match``.

The bitlines' swing is still large. The unselected bitlines of the read row are not on the data
lines, so they fall about (C_bitline + C_dataline) / C_bitline times as far as the shared
differential, 0.8 to 1.5 V in the runs above.
