Akimbo-Ram full rate: checkerboard written to all 64 words and read back at 100 MHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/akimbo_ram.spice
.include ../tests/cases/array_ic_inverse.spice
.param vsup={vdd}

* pin vectors, read by the d_source in the harness
.model pins d_source(input_file="$ROOT/tests/cases/fullrate.vec")
.include harness.spice

* output latches start at 1111 (bit 3 first), the inverse of the first word read
.ic v(xram.xslice0.qlat)={vsup} v(xram.xslice0.qlat_b)=0
.ic v(xram.xslice1.qlat)={vsup} v(xram.xslice1.qlat_b)=0
.ic v(xram.xslice2.qlat)={vsup} v(xram.xslice2.qlat_b)=0
.ic v(xram.xslice3.qlat)={vsup} v(xram.xslice3.qlat_b)=0

.control
save clk q0 q1 q2 q3 vdd vpwb xram.vpw xram.sae xram.xslice0.dl xram.xslice0.dlb xram.xslice1.dl xram.xslice1.dlb
save xram.xslice2.dl xram.xslice2.dlb xram.xslice3.dl xram.xslice3.dlb
* xspice devices make ngspice tighten trtol to 1 for the whole circuit; trtol 7, as for an analog
* circuit, with the harness's gear integration, takes about half the steps (run records, step control)
set xtrtol=7
tran 0.5n 1320n
let vpw = v(xram.vpw)
let sae = v(xram.sae)
let dl0 = v(xram.xslice0.dl)
let dlb0 = v(xram.xslice0.dlb)
let dl1 = v(xram.xslice1.dl)
let dlb1 = v(xram.xslice1.dlb)
let dl2 = v(xram.xslice2.dl)
let dlb2 = v(xram.xslice2.dlb)
let dl3 = v(xram.xslice3.dl)
let dlb3 = v(xram.xslice3.dlb)
set wr_singlescale
set wr_vecnames
wrdata readback.txt clk q0 q1 q2 q3 vdd vpwb vpw sae dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3
.endc
.end
