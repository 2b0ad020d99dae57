Akimbo-Ram model reference: three reads of the whole macro at full rate after reset and wake
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/akimbo_ram.spice
.include ../../tests/cases/array_ic_checker.spice
.param vsup={vdd}

* pin vectors, read by the d_source in the harness
.model pins d_source(input_file="$ROOT/tests/cases/model_full.vec")
.include ../harness.spice

* a time point every 0.1 ns from 0.5 ns before each read's clk edge to 3 ns after it, because the
* full-rate bench's steps of up to 0.5 ns put sae up to 60 ps late from clk (note on the margins
* bench against the whole macro)
.include ../../tests/cases/model_full_steps.spice

* output latches start at 1111, the inverse of the first word read
.ic v(xram.xslice0.qlat)={vsup} v(xram.xslice0.qlat_b)=0
.ic v(xram.xslice1.qlat)={vsup} v(xram.xslice1.qlat_b)=0
.ic v(xram.xslice2.qlat)={vsup} v(xram.xslice2.qlat_b)=0
.ic v(xram.xslice3.qlat)={vsup} v(xram.xslice3.qlat_b)=0

.control
save clk q0 q1 q2 q3 vdd ready xram.sae xram.wl0 xram.wl1
* the full-rate bench's step control outside the reads
set xtrtol=7
tran 0.5n 60n
set wr_singlescale
set wr_vecnames
wrdata read_full.txt clk q0 q1 q2 q3 vdd ready xram.sae xram.wl0 xram.wl1
.endc
.end
