Released data lines in the offset search followed the cell
==========================================================

The offset search of the margins bench held both data lines through 500 ohm until the amplifier
had decided, which hides the amplifier's kickback on the lines. Its first rework released the
hold in 50 ps, ending at SAE's 10% crossing, with the selected wordline left to the circuit. At
tt in economy (nominal, schematic cells with the drawn slice's extraction) the search then found
no flip in its bracket and the run failed: with dl lowered by 0.2 V, the bracket's end, the
differential at SAE was still +84 mV in the direction of the stored 1. Once released, dlb fell
by about 280 mV in the 180 ps before SAE's 50% crossing, about 1.5 mV/ps of cell current that
the hold had carried as a 20 mV drop.

A wider bracket would have found a flip only with both lines near 0.27 V below the supply, and
the cell, still pulling during the decision, would have entered the offset with the direction
of the read of 1 and then been applied to the read of 0.

Fix: in the firings the selected wordline is held near ground through 100 ohm (about 45 mV
against the wordline driver at 1.4 V), so no cell current moves the released lines and the
firing measures the amplifier with its inputs floating, one at the supply and the other below
it. The main run leaves the wordline to the circuit.
