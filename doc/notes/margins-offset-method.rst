Offset search of the margins bench
==================================

The offset search finds the data-line differential at SAE at which the amplifier's decision
flips, on the read of 1 in the bench's first cycle. Each firing is a transient of its own up to
1.2 ns after the main run's SAE. One data line is fed from the supply and the other from below
it through 500 ohm (dl lowered for a positive step, dlb for a negative one), and the hold's
conductance falls to zero over 50 ps, ending at SAE's 10% crossing in the main run. The lines
then float into the decision as in a read, and the amplifier's kickback reaches them. The
selected wordline is held near ground through 100 ohm during the firings, so that no cell current
moves the released lines (the note on released data lines in the offset search). The search
bisects the step from -0.12 to 0.2 V to a 5 mV bracket in six firings and fails when either end
of the bracket does not decide its way.

Before, both lines stayed on the 500 ohm hold until after the decision, with the cell reading
through it. The hold hid the kickback, and the cell's current drew about 20 mV across it.

Figures against the earlier search
----------------------------------

``signoff sim signoff/akimbo_ram.toml margins --corner CORNER --samples S --at mode=MODE``,
schematic cells with the drawn slice's extraction, commit 34077be for the earlier search and
751759e for the new one. The middle column is a copy of the new deck at 751759e, run by hand,
whose hold stays on through the decision while the wordline is held low.

.. list-table::
   :header-rows: 1

   * - Corner, mode, sample
     - Earlier search (mV)
     - Hold kept, wordline low (mV)
     - New search (mV)
   * - tt, full rate, nominal
     - 15.67
     -
     - 7.28
   * - tt, economy, nominal
     - 20.31
     - 17.54
     - 7.25
   * - tt, economy, seed 1
     - 29.58
     -
     - 22.31
   * - tt, economy, seed 2
     - 5.45
     -
     - -2.56
   * - tt, economy, seed 3
     - 2.79
     -
     - -7.79
   * - fs_hot, full rate, nominal
     - 12.16
     -
     - 2.24
   * - fs_hot, economy, nominal
     - 19.58
     - 12.54
     - 7.24
   * - fs_hot, economy, seed 1
     - 33.50
     -
     - 17.27
   * - fs_hot, economy, seed 2
     - 9.12
     -
     - -2.62
   * - fs_hot, economy, seed 3
     - 2.33
     -
     - -7.78

Every offset moved down, by 7 to 16 mV, and the seeds kept their order. About a third of the
shift at tt and half at fs_hot comes from taking the cell's current off the held line, the rest
from the kickback on floating lines. The read margins moved by the same amounts and by the
economy reads' finer timing (the note on the margins bench against the whole macro): at tt in
economy from 1147.7 to 1191.0 mV nominal, at fs_hot in economy from 1095.8 to 1125.4 mV. With
three seeds a corner these runs show the shift, not the spread; the sigma over 30 seeds comes from
the mismatch rows' runs.
