Read tap that follows the cell over the skewed corners
=====================================================

A read now ends its wordline and fires SAE from a read tap, so that SAE decides a bounded
differential instead of the full bitline swing. The data-line differential at SAE is the cell
current times the time from the wordline's rise to SAE, over the bitline and data-line
capacitance. The cell current is an nfet current, while an inverter chain's delay depends on
both device types, so a tap of like inverters gives a differential that follows the nfet's
strength against the pfet's. The first taps tried missed the plan's 150 to 500 mV window.

All figures below are nominal margins runs (``signoff sim signoff/akimbo_ram.toml margins
--samples 0 --at offset_search=0``, extracted slice, schematic cell), one per corner and mode,
on the working tree of commit 34077be with the timing block changed as the row says. The
figure is the lesser of the read of 0 and the read of 1, in mV.

.. list-table::
   :header-rows: 1

   * - Read tap
     - ss_cold full, economy
     - fs_hot full, economy
     - sf_cold full, economy
     - ff_hot full, economy
   * - stage 2 of the write chain in both modes (like inverters, l = 0.5)
     - 255, 339
     - 304, 302
     - 449, 970
     - 298, 382
   * - separate chain, falling edges through long-l nfets, rising edges fast
     - 18, 50
     - 66, 143
     - 23, 55
     - 38, 119
   * - a like pair (pfet l = 0.3) before the nfet-delayed pairs
     - 169, 177
     - 244, 269
     - 199, 322
     - 247, 294
   * - the same with the rising edges of the nfet-delayed pairs hvt
     - 235, 336
     - 287, 318
     - 302, 836
     - 281, 432
   * - the same with those rising edges standard vt at l = 0.35
     - 298, 521
     - 391, 493
     - 549, 1010
     - 490, 768
   * - a like pair, then nfet-delayed pairs with standard-vt rising edges at w = 1, l = 0.15 (built)
     - 183, 181
     - 247, 266
     - 209, 330
     - 250, 299

Cause
-----

A chain of like inverters spends half its delay in pfet rising edges. At sf_cold in economy
(1.33 V, 0 C, slow pfets) those edges are slow while the cell's nfets are fast, so the
differential there was 3.2 times that at fs_hot. A chain whose delay lies only in nfet falling
edges overcorrects, because the wordline's own rise goes through pfets: at sf_cold the
wordline rises late and SAE comes early. hvt or long-l pfets on the rising edges, chosen to
cut their leakage in sleep, bring the sf_cold economy case back, since their threshold is high
at 1.33 V and 0 C.

Fix
---

The read tap has its own chain from the gated clock: one pair of like inverters (nfet l = 0.7,
pfet l = 0.3), then pairs whose falling edges go through long-l nfets and whose rising edges
are standard-vt pfets at w = 1, l = 0.15. Full rate takes the second pair and economy the
third. The two rising-edge pfets that are off in sleep are standard vt, and their leakage, about
9 nA each at ff_hot by width, is counted in the standby row. Over the four corners and two modes
the differential lies between 181 and 391 mV, and with the full-rate tap in economy it would be
119 mV at ss_cold (the same bench with the mode selects inverted, on the built chain).

SAE at the wordline's fall
--------------------------

SAE rises two gates after the read tap and the wordline falls at the cell five gates after it
(the read end, WLEN's gate and driver, the decoder's NAND3 and its driver), so the selected
bitline goes on falling for about 0.2 ns after SAE. At tt the falling data line reached 0.62 V
in a read whose differential at SAE was 220 mV (nominal margins run with the waveforms written
out, commit 7292fb0). Firing SAE from WLEN's gate instead, once WLEN had fallen, put SAE within
a gate of the wordline's fall but raised the differential at SAE to 690 to 940 mV at ff_hot
and sf_cold. Bringing it back under 500 mV at ff_hot would need a read pulse of about 0.15 ns
there, below the 0.21 ns that the timing bench's WLEN row holds at every corner, so SAE stays
two gates after the read tap.

That choice left the data lines with a quarter of the bitlines' differential, and SAE now rises
after the wordline's fall after all. The WLEN row is open in the pending list since (the note
on the read path that carries the bitline differential).

The bitlines' swing is not what sets the power either. The power bench at tt (``signoff sim
signoff/akimbo_ram.toml power --corner tt``) gave 0.3842 mW on commit 34077be, where every read
took its bitlines to ground, 0.3918 mW with the read tap, and 0.3971 mW with SAE at the
wordline's fall. A read cycle took 4.6 pJ from VDD and a write 3.2 pJ on 34077be, against
4.6 pJ and 3.4 pJ with the read tap. The 0.15 pJ more in a write was not traced further; the
read delay switches in every access.

Economy extension after the amplifier's resize
----------------------------------------------

The amplifier's input pair went from 4 to 8 um to bring its offset sigma under 12 mV, which
adds gate capacitance to the data lines. With the economy pair's nfet at l = 0.4 the nominal
margins run at ss_cold in economy then gave 143 mV at SAE, under the 150 mV row. At l = 0.55,
0.65 and 0.75 it gave 154, 161 and 169 mV, while sf_cold in economy rose from 207 to 278, 315
and 348 mV, because the slower fall of that stage reaches the next stage's pfet, which is slow
there. l = 0.65 is built, which keeps the read margin at sf_cold in economy under 300 mV.
