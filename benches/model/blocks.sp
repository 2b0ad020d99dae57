Akimbo-Ram model blocks: CLK to wordline, wordline to SAE and SAE to Q in two reads of bit 0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/timing.spice
.include ../../netlist/rowdec.spice
.include ../../netlist/coldec.spice
.include ../../netlist/array_slice.spice
.include ../../netlist/bitslice.spice
.include ../margins_loads.spice
.include ../../tests/cases/array_ic_inverse_slice.spice

* mode 1 is economy, at vdd_eco and 25 MHz
.param mode=0
.param vsup={vdd + mode*(vdd_eco - vdd)}
.param per={10n + mode*30n}
.param t0=2n
.param edge=100p
.func falling(k) {t0 + k*per + per/2}
.csparam per={per}
.csparam t0={t0}

* klu and device bypass, as in the margins bench
.options klu bypass=1

* supplies, with their own for the input buffers
vdd vdd 0 {vsup}
vss vss 0 0
vpwb vpwb 0 0.3
vdrv vdrv 0 {vsup}

* cycles: 0 reads column 3 of row 15 (1), 1 reads column 2 (0); a0 changes on the falling edge
vclk clk_src 0 pulse(0 {vsup} {t0-edge/2} {edge} {edge} {per/2-edge} {per})
va0 a0_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0)
vhigh high_src 0 {vsup}
vlow low_src 0 0
vmode mode_src 0 {mode*vsup}

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xba0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xbmode mode_src 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2

* static pins share a buffer: row 15 on a5 to a2, a1, wen, ready and fbb high, cen and clamp low
xbhigh high_src 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

* bit 0 of the macro, with the other three slices as loads
xtiming clk low high mode high low wlen pch_b sae wden vdd vss timing
xrow high high high high wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rowdec
xcol a0 high cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 vdd vss coldec
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpw vdd vss array_slice vsup={vsup}
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden low q high vpwb vpw vdd vss bitslice
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sae pch_b wden cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 high vpwb vpw vdd vss margins_loads vsup={vsup}
cq q vss 20f  $ q pin load from the specification

* control wires of the macro: 2.4 fF from the timing block to the first slice at about 0.12 fF/um,
* and the wire of the three other slices as the drawn slice's extraction gives one slice (sae 15.5,
* pch_b 5.85, wden 2.15, fbb 4.0 and each column select 0.84 fF)
cwlen wlen vss 7f  $ 58 um to the row decoder at about 0.12 fF/um
cpch pch_b vss 19.95f
csae sae vss 48.9f
cwden wden vss 8.85f
cfbb high vss 14.4f
ccs0 cs0 vss 4.92f
ccs1 cs1 vss 4.92f
ccs2 cs2 vss 4.92f
ccs3 cs3 vss 4.92f
ccsb0 cs_b0 vss 4.92f
ccsb1 cs_b1 vss 4.92f
ccsb2 cs_b2 vss 4.92f
ccsb3 cs_b3 vss 4.92f

* output latch at 0, so that the read of 1 must set it and the read of 0 reset it
.ic v(xslice.qlat)=0 v(xslice.qlat_b)={vsup}

.control
save clk wl15 sae q vdd
* a step limit of per/200, as in the margins bench's main run; at ss_cold in economy per/800 moved
* no delay by more than 35 ps (run records, model bench)
let step = per/200
let tstop = t0 + 1.95*per
tran $&step $&tstop
set wr_singlescale
set wr_vecnames
wrdata blocks.txt clk wl15 sae q vdd
.endc
.end
