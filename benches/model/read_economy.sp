Akimbo-Ram model reference: three reads of the whole macro in economy after reset and wake
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/akimbo_ram.spice
.include ../../tests/cases/array_ic_checker.spice
.param vsup={vdd_eco}

* pin vectors, read by the d_source in the harness
.model pins d_source(input_file="$ROOT/tests/cases/model_economy.vec")
.include ../harness.spice

* a time point every 0.1 ns from 0.5 ns before each read's clk edge to 7 ns after it. the economy
* bench's own steps of up to 0.25 ns put sae 60 to 280 ps late from clk against steps of 0.02 or
* 0.05 ns, which these points match within 20 ps (note on the margins bench against the whole macro)
.include ../../tests/cases/model_economy_steps.spice

* output latches start at 1111, the inverse of the first word read
.ic v(xram.xslice0.qlat)={vsup} v(xram.xslice0.qlat_b)=0
.ic v(xram.xslice1.qlat)={vsup} v(xram.xslice1.qlat_b)=0
.ic v(xram.xslice2.qlat)={vsup} v(xram.xslice2.qlat_b)=0
.ic v(xram.xslice3.qlat)={vsup} v(xram.xslice3.qlat_b)=0

.control
save clk q0 q1 q2 q3 vdd xram.sae xram.wl0 xram.wl1
* the economy bench's step control outside the reads
set xtrtol=7
tran 1n 200n 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata read_economy.txt clk q0 q1 q2 q3 vdd xram.sae xram.wl0 xram.wl1
.endc
.end
