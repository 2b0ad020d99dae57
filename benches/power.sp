Akimbo-Ram power: 20 cycles of alternating writes and reads at 100 MHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/akimbo_ram.spice
.include ../tests/cases/array_ic_checker.spice
.param vsup={vdd}

* pin vectors, read by the d_source in the harness
.model pins d_source(input_file="$ROOT/tests/cases/power.vec")
.include harness.spice
.include ../tests/cases/array_saves.spice
.save v(xram.xslice0.qlat) v(xram.xslice0.qlat_b) v(xram.xslice1.qlat) v(xram.xslice1.qlat_b)
.save v(xram.xslice2.qlat) v(xram.xslice2.qlat_b) v(xram.xslice3.qlat) v(xram.xslice3.qlat_b)

* output latches start at 1010 (bit 3 first), the inverse of the first word read
.ic v(xram.xslice0.qlat)=0 v(xram.xslice0.qlat_b)={vsup}
.ic v(xram.xslice1.qlat)={vsup} v(xram.xslice1.qlat_b)=0
.ic v(xram.xslice2.qlat)=0 v(xram.xslice2.qlat_b)={vsup}
.ic v(xram.xslice3.qlat)={vsup} v(xram.xslice3.qlat_b)=0

.control
save clk q0 q1 q2 q3 vdd vpwb vdd#branch vpwb#branch xram.vpw
* xspice devices make ngspice tighten trtol to 1 for the whole circuit; trtol 7, as for an analog
* circuit, with the harness's gear integration, takes about half the steps (run records, step control)
set xtrtol=7
tran 0.5n 250n
let i_vdd = i(vdd)
let i_vpwb = i(vpwb)
let vpw = v(xram.vpw)
set wr_singlescale
set wr_vecnames
wrdata supply.txt clk q0 q1 q2 q3 vdd vpwb i_vdd i_vpwb vpw

* storage nodes on the 0.5 ns grid, for the count of balanced latches at the start
linearize
wrdata start.txt allv
.endc
.end
