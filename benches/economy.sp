Akimbo-Ram economy: inverse checkerboard on 32 words written and read back at 25 MHz and vdd_eco
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/akimbo_ram.spice
.include ../tests/cases/array_ic_checker.spice
.param vsup={vdd_eco}

* pin vectors, read by the d_source in the harness
.model pins d_source(input_file="$ROOT/tests/cases/economy.vec")
.include harness.spice

* output latches start at 0000 (bit 3 first), the inverse of the first word read
.ic v(xram.xslice0.qlat)=0 v(xram.xslice0.qlat_b)={vsup}
.ic v(xram.xslice1.qlat)=0 v(xram.xslice1.qlat_b)={vsup}
.ic v(xram.xslice2.qlat)=0 v(xram.xslice2.qlat_b)={vsup}
.ic v(xram.xslice3.qlat)=0 v(xram.xslice3.qlat_b)={vsup}

.control
save clk q0 q1 q2 q3 vdd vpwb xram.vpw xram.sae xram.xslice0.dl xram.xslice0.dlb xram.xslice1.dl xram.xslice1.dlb
save xram.xslice2.dl xram.xslice2.dlb xram.xslice3.dl xram.xslice3.dlb
* xspice devices make ngspice tighten trtol to 1 for the whole circuit; trtol 7 as for an analog
* circuit, with the harness's gear integration, but no step over 0.4 ns. at sf_cold one 0.53 ns
* step flipped idle cells whose bitline an access had taken to 0 V, and the error check, whose
* charge floor lies above a storage node's charge, passed it (note on the economy read-back at
* sf_cold); 0.25 ns took a seventh more CPU time in a sign-off run, and moved access by at most
* 1.6% and the differential at SAE by at most 22 mV (run records, step control after the read tap)
set xtrtol=7
tran 1n 2680n 0 0.4n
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
