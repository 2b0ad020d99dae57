Output latch not set within the SAE pulse after extraction
==========================================================

With the drawn slice extracted, reads do not move Q. The power bench at tt on the whole macro
(``signoff sim`` with the slice's layout key added to a copy of the models configuration) gave
2 of the 40 Q edges that its ten reads of four bits should give, where the schematic run of
the same bench gave all 40. The slice's read bench, timed by the
timing block, shows the same at tt, ss_cold and ff_hot.

Cause: the timing block holds SAE high for about 0.35 ns at tt, and precharge of the
amplifier's outputs resumes as SAE falls. The extracted amplifier still resolves in that time
(its losing output falls about 0.2 ns after SAE rises, against 0.07 ns in the schematic), but
its output stays low for only about 0.3 ns. The high-threshold PMOS of the output latch
(w = 1 um) then cannot lift QLAT or QLAT_B past the NAND's trip point, because the drawn
wiring adds 5 to 8 fF to each of those nodes and 12 to 13 fF to each amplifier output, about
three times the devices' own capacitance. QLAT_B reached 0.8 V and fell back.

Fix, not yet applied: SAE must stay high until the output latch is set. In a trial timing
netlist with the fourth inverter of the sense and precharge delay chain (xr4n and xr4p)
lengthened from l = 0.15 to 0.5 um, which delays the end of SAE and of the access but not the
end of a write, the slice's read bench passed at all three corners on the extracted slice,
with SAE to Q of 0.617 ns at tt, 0.973 ns at ss_cold and 0.490 ns at ff_hot. Widening only
the two PMOS that the amplifier drives (xsetp1 and xrstp1) to w = 2 um passed at tt and
ss_cold but not at ff_hot, where SAE is high for only about 0.27 ns. With the longer chain, the power bench at tt on the
whole macro with the drawn slice gave all 40 Q edges, about 0.37 ns later than on the
schematic, and 0.3628 mW against 0.2637 mW on the schematic. The schematic gives
0.300 ns at tt, 0.460 ns at ss_cold and 0.243 ns at ff_hot on the same bench.

The schematic benches cannot show this failure. Their amplifier nodes carry no wiring, and
the slice's own block check deck holds SAE high for 1.5 ns.

Fix, applied: the timing block's access now ends three stages later (see the note on the runt
SAE), so SAE stays high until the output latch is set. That was not enough for the margins
bench's error count, which reads the output latch 1 ns after SAE: at fs_hot and sf_cold in
economy the nominal run left the latch at 0.8 V of 1.33 V after 1 ns, because the amplifier took
0.7 ns to pull an output through its 12 to 13 fF of wiring and the high-threshold pull-ups of the
output latch then took as long again. The amplifier's tail, input pair and latch NMOS were
doubled (w = 4, 4 and 2 um), and the two pull-ups that the amplifier drives became standard
threshold at w = 2 um. The nominal margins runs in economy then read 1.31 and 0.006 V at fs_hot
and 1.33 and 0.09 V at sf_cold 1 ns after SAE, with 0 errors. The standard-threshold pull-ups
raised the standby current at ff_hot from 0.19 to 0.57 uA (``signoff sim`` standby at ff_hot),
within the 2 uA row.

Standby, later fix: the standard-threshold set pull-ups drew about 137 nA an amplifier at
ff_hot, because one of the two always stands off the full supply. They are hvt again, at
w = 4 um, and the NAND's NMOS went from w = 1 to 2 um to pull the second side down sooner. With
the amplifier sized for offset (the note on the offset budget), one amplifier draws 0.32 nA at
ff_hot and 1.98 V from a transient with the latch set, against 136.7 nA before (amplifier speed
bench, ``benches/blocks/senseamp_speed_tb.sp``, the average of the block's supply 50 to 60 ns
into the run). On the drawn slice, SAE to Q is 0.42 ns at tt, 0.64 ns at ss_cold and 0.36 ns at
ff_hot (``signoff run signoff/bitslice.toml``, commit 3d821e2 with the layout script's new sizes).
