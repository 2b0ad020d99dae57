* body of the column-change benches: the deck before it sets mode, the d_source model named pins and
* the .save lines of the storage nodes that it scores
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/akimbo_ram.spice
.include ../tests/cases/array_ic_checker.spice
.param vsup={vdd + mode*(vdd_eco - vdd)}
.csparam mode={mode}
.include harness.spice

.control
save clk vdd xram.wden xram.cs0 xram.cs1 xram.cs2 xram.cs3
* xspice devices make ngspice tighten trtol to 1 for the whole circuit; trtol 7 with the harness's
* gear integration, as in the full-rate and economy benches, and in economy their 0.4 ns step limit
set xtrtol=7
if mode < 0.5
  tran 0.5n 190n
else
  tran 1n 720n 0 0.4n
end
let wden = v(xram.wden)
let cs0 = v(xram.cs0)
let cs1 = v(xram.cs1)
let cs2 = v(xram.cs2)
let cs3 = v(xram.cs3)
set wr_singlescale
set wr_vecnames
wrdata columns.txt all
rusage all
.endc
