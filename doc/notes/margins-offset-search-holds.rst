Offset search with held data lines reads high on the drawn slice
================================================================

After the amplifier was sized for offset, the margins bench's nominal run at sf_cold in economy
on the extracted slice gave an offset of 51.8 mV, against 27.1 mV before and 17.4 mV for the
same bench on the schematic. A search that leaves the data lines floating, as in a read, gives
2.6 mV on the same extracted slice and 1.7 mV on the schematic.

Cause: the margins bench holds both data lines near the supply through 500 Ohm while it steps
one of them. The wider input pair (w = 8 um) draws more kickback current through the holds, and
the drawn wiring makes it unequal, so the held search measures the holds as much as the
amplifier.

Fix, not yet applied: the search must hold only the precharged line and leave the data lines
floating wherever it can, as the architecture's section on the small-swing read asks. Until it
does, the offset and read-margin figures of the margins bench overstate the amplifier's offset.

The floating search is ``benches/blocks/senseamp_offset_tb.sp`` for one amplifier. On the slice,
a copy of it drove the bitlines of column 0 through the mux of the extracted slice (``signoff
sim`` with a copy of the models configuration that keeps the slice's layout key, once with
``--schematic``). That deck is not committed.

The same floating search over 30 seeds on the extracted slice (commit e0b9a1d) gave a mean of
1.8 mV and a sigma of 8.4 mV at fs_hot at full rate, and 4.9 and 6.0 mV at sf_cold in economy.
It was not run at fs_hot in economy or at sf_cold at full rate.
