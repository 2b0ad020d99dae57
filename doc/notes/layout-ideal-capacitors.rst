Estimated data-line capacitors in the drawn slice
=================================================

The first LVS run of the drawn bit slice refused its schematic, because the slice still held
the two 2 fF capacitors that estimated the data-line wire (9.6 um across the slice and 8 um
down to the amplifier). LVS compares only devices that can be drawn, so an ideal capacitor in
the schematic of a drawn block fails it.

Fix: the capacitors were removed from the slice's schematic. The extracted netlist now
carries the data lines' real wiring, and a schematic run of the slice no longer has the
estimate. The extracted data lines came out near 17 fF each, far above the estimate (see the
note on the slice's wiring capacitance).
