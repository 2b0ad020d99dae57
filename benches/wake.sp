Akimbo-Ram wake: first read after sleep at 100 MHz, three releases
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/akimbo_ram.spice
.include ../tests/cases/array_ic_checker.spice
.param vsup={vdd}

* pin vectors, read by the d_source in the harness
.model pins d_source(input_file="$ROOT/tests/cases/wake.vec")
.include harness.spice

* output latches start at 0101 (bit 3 first), the inverse of the first word read
.ic v(xram.xslice0.qlat)={vsup} v(xram.xslice0.qlat_b)=0
.ic v(xram.xslice1.qlat)=0 v(xram.xslice1.qlat_b)={vsup}
.ic v(xram.xslice2.qlat)={vsup} v(xram.xslice2.qlat_b)=0
.ic v(xram.xslice3.qlat)=0 v(xram.xslice3.qlat_b)={vsup}

.control
save clk sleep q0 q1 q2 q3 vdd vpwb xram.vpw xram.fbb
* xspice devices make ngspice tighten trtol to 1 for the whole circuit; trtol 7, as for an analog
* circuit, with the harness's gear integration, takes about half the steps (run records, step control)
set xtrtol=7
tran 0.5n 600n
let vpw = v(xram.vpw)
let fbb = v(xram.fbb)
set wr_singlescale
set wr_vecnames
wrdata wake.txt clk sleep q0 q1 q2 q3 vdd vpwb vpw fbb
.endc
.end
