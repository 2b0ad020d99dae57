Output latch not set within the SAE pulse after extraction
==========================================================

With the drawn slice extracted, no read moves Q. The power bench at tt on the whole macro
(``signoff sim`` with the slice's layout key added to a scratch copy of the models
configuration) kept all four Q outputs at their initial values over its ten reads, where the
schematic run of the same bench moved each Q ten times. The slice's read bench, timed by the
timing block, shows the same at tt, ss_cold and ff_hot.

Cause: the timing block holds SAE high for about 0.35 ns at tt, and precharge of the
amplifier's outputs resumes as SAE falls. The extracted amplifier still resolves in that time
(its losing output falls about 0.2 ns after SAE rises, against 0.07 ns in the schematic), but
its output stays low for only about 0.3 ns. The high-threshold PMOS of the output latch
(w = 1 um) then cannot lift QLAT or QLAT_B past the NAND's trip point, because the drawn
wiring adds 5 to 8 fF to each of those nodes and 12 to 13 fF to each amplifier output, about
three times the devices' own capacitance. QLAT_B reached 0.8 V and fell back.

Fix, not yet applied: either SAE must stay high longer (the timing block), or the output latch
must set faster. Widening the two PMOS that the amplifier drives (xsetp1 and xrstp1) to
w = 2 um in the extracted netlist made the slice's read bench pass, with SAE to Q of 0.548 ns
at tt and 0.849 ns at ss_cold. With a 1.3 ns SAE pulse from a source instead of the timing
block, an earlier routing of the same slice read correctly, with SAE to Q of 0.62 ns at tt
and 0.98 ns at ss_cold. The schematic gives 0.300 ns at tt, 0.460 ns at ss_cold and 0.243 ns
at ff_hot on the same bench.

The schematic benches cannot show this failure. Their amplifier nodes carry no wiring, and
the slice's own block check deck holds SAE high for 1.5 ns.
