Akimbo-Ram margins: read margin against the amplifier offset, write level and half-select disturb
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/timing.spice
.include ../netlist/rowdec.spice
.include ../netlist/coldec.spice
.include ../netlist/array_slice.spice
.include ../netlist/bitslice.spice
.include margins_loads.spice

* mode 1 is economy, at vdd_eco and 25 MHz
.param mode=0
.param vsup={vdd + mode*(vdd_eco - vdd)}
.param per={10n + mode*30n}
.param t0=2n
.param edge=100p
.func falling(k) {t0 + k*per + per/2}
.csparam vsup={vsup}
.csparam per={per}
.csparam t0={t0}

* supplies, with their own for the input buffers
vdd vdd 0 {vsup}
vss vss 0 0
vpwb vpwb 0 0.3
vdrv vdrv 0 {vsup}

* cycles: 0 read the target, 1 to 3 write 1, 0, 1 to its neighbours in columns 0 to 2,
* 4 write 0 to the target, 5 read it, 6 write 1, 7 read it
* clk rises at t0 + k*per, and inputs change on the falling edges
vclk clk_src 0 pulse(0 {vsup} {t0-edge/2} {edge} {edge} {per/2-edge} {per})
vwen wen_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0 {falling(4)} 0 {falling(4)+edge} {vsup}
+ {falling(5)} {vsup} {falling(5)+edge} 0 {falling(6)} 0 {falling(6)+edge} {vsup})
va0 a0_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0 {falling(1)} 0 {falling(1)+edge} {vsup}
+ {falling(2)} {vsup} {falling(2)+edge} 0 {falling(3)} 0 {falling(3)+edge} {vsup})
va1 a1_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0 {falling(2)} 0 {falling(2)+edge} {vsup})
vd d_src 0 pwl(0 {vsup} {falling(1)} {vsup} {falling(1)+edge} 0 {falling(2)} 0 {falling(2)+edge} {vsup}
+ {falling(3)} {vsup} {falling(3)+edge} 0 {falling(5)} 0 {falling(5)+edge} {vsup})
vhigh high_src 0 {vsup}
vlow low_src 0 0
vmode mode_src 0 {mode*vsup}

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbwen wen_src 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
xba0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
xbmode mode_src 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2

* static pins share a buffer, row 15 on a5 to a2, ready and fbb high, cen and clamp low
xbhigh high_src 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

* bit 0 of the macro, with the rest of the macro as loads
xtiming clk low wen mode high low wlen pch_b sae wden vdd vss timing
xrow high high high high wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rowdec
xcol a0 a1 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 vdd vss coldec
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpw vdd vss array_slice
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d q high vpwb vpw vdd vss bitslice
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sae pch_b wden cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 high vpwb vpw vdd vss margins_loads
cq q vss 20f

* control wires of the macro, across four 9.6 um slices plus 20 um to the timing block at about 0.12 ff/um
cwlen wlen vss 7f
cpch pch_b vss 8f
csae sae vss 8f
cwden wden vss 8f
cfbb high vss 8f
ccs0 cs0 vss 8f
ccs1 cs1 vss 8f
ccs2 cs2 vss 8f
ccs3 cs3 vss 8f
ccsb0 cs_b0 vss 8f
ccsb1 cs_b1 vss 8f
ccsb2 cs_b2 vss 8f
ccsb3 cs_b3 vss 8f

* the offset search holds both data lines near the supply through 500 ohm and lowers one of them.
* the cell swings its data line to ground before sae, so a current on dl alone would meet the
* amplifier's flip only with both inputs near ground, where it cannot decide.
vhdl hold_dl 0 {vsup}
vhdlb hold_dlb 0 {vsup}
rhdl hold_dl xslice.dl 500
rhdlb hold_dlb xslice.dlb 500

* the target is row 15, column 3 (bl3 and blb3), with its neighbours in columns 0 to 2.
* the schematic lumps each bitline and wordline, so no cell of the slice is electrically worse
* than another here. row 15 is taken as the far end of the bitline from the precharge and the
* amplifier, which the drawn slice must keep true.

* array from the inverse background, from netlist/array.py --ic inverse --path xarray --columns 4
.ic v(xarray.xr0c0.q)={vsup} v(xarray.xr0c0.qb)=0
.ic v(xarray.xr0c1.qb)={vsup} v(xarray.xr0c1.q)=0
.ic v(xarray.xr0c2.q)={vsup} v(xarray.xr0c2.qb)=0
.ic v(xarray.xr0c3.qb)={vsup} v(xarray.xr0c3.q)=0
.ic v(xarray.xr1c0.qb)={vsup} v(xarray.xr1c0.q)=0
.ic v(xarray.xr1c1.q)={vsup} v(xarray.xr1c1.qb)=0
.ic v(xarray.xr1c2.qb)={vsup} v(xarray.xr1c2.q)=0
.ic v(xarray.xr1c3.q)={vsup} v(xarray.xr1c3.qb)=0
.ic v(xarray.xr2c0.q)={vsup} v(xarray.xr2c0.qb)=0
.ic v(xarray.xr2c1.qb)={vsup} v(xarray.xr2c1.q)=0
.ic v(xarray.xr2c2.q)={vsup} v(xarray.xr2c2.qb)=0
.ic v(xarray.xr2c3.qb)={vsup} v(xarray.xr2c3.q)=0
.ic v(xarray.xr3c0.qb)={vsup} v(xarray.xr3c0.q)=0
.ic v(xarray.xr3c1.q)={vsup} v(xarray.xr3c1.qb)=0
.ic v(xarray.xr3c2.qb)={vsup} v(xarray.xr3c2.q)=0
.ic v(xarray.xr3c3.q)={vsup} v(xarray.xr3c3.qb)=0
.ic v(xarray.xr4c0.q)={vsup} v(xarray.xr4c0.qb)=0
.ic v(xarray.xr4c1.qb)={vsup} v(xarray.xr4c1.q)=0
.ic v(xarray.xr4c2.q)={vsup} v(xarray.xr4c2.qb)=0
.ic v(xarray.xr4c3.qb)={vsup} v(xarray.xr4c3.q)=0
.ic v(xarray.xr5c0.qb)={vsup} v(xarray.xr5c0.q)=0
.ic v(xarray.xr5c1.q)={vsup} v(xarray.xr5c1.qb)=0
.ic v(xarray.xr5c2.qb)={vsup} v(xarray.xr5c2.q)=0
.ic v(xarray.xr5c3.q)={vsup} v(xarray.xr5c3.qb)=0
.ic v(xarray.xr6c0.q)={vsup} v(xarray.xr6c0.qb)=0
.ic v(xarray.xr6c1.qb)={vsup} v(xarray.xr6c1.q)=0
.ic v(xarray.xr6c2.q)={vsup} v(xarray.xr6c2.qb)=0
.ic v(xarray.xr6c3.qb)={vsup} v(xarray.xr6c3.q)=0
.ic v(xarray.xr7c0.qb)={vsup} v(xarray.xr7c0.q)=0
.ic v(xarray.xr7c1.q)={vsup} v(xarray.xr7c1.qb)=0
.ic v(xarray.xr7c2.qb)={vsup} v(xarray.xr7c2.q)=0
.ic v(xarray.xr7c3.q)={vsup} v(xarray.xr7c3.qb)=0
.ic v(xarray.xr8c0.q)={vsup} v(xarray.xr8c0.qb)=0
.ic v(xarray.xr8c1.qb)={vsup} v(xarray.xr8c1.q)=0
.ic v(xarray.xr8c2.q)={vsup} v(xarray.xr8c2.qb)=0
.ic v(xarray.xr8c3.qb)={vsup} v(xarray.xr8c3.q)=0
.ic v(xarray.xr9c0.qb)={vsup} v(xarray.xr9c0.q)=0
.ic v(xarray.xr9c1.q)={vsup} v(xarray.xr9c1.qb)=0
.ic v(xarray.xr9c2.qb)={vsup} v(xarray.xr9c2.q)=0
.ic v(xarray.xr9c3.q)={vsup} v(xarray.xr9c3.qb)=0
.ic v(xarray.xr10c0.q)={vsup} v(xarray.xr10c0.qb)=0
.ic v(xarray.xr10c1.qb)={vsup} v(xarray.xr10c1.q)=0
.ic v(xarray.xr10c2.q)={vsup} v(xarray.xr10c2.qb)=0
.ic v(xarray.xr10c3.qb)={vsup} v(xarray.xr10c3.q)=0
.ic v(xarray.xr11c0.qb)={vsup} v(xarray.xr11c0.q)=0
.ic v(xarray.xr11c1.q)={vsup} v(xarray.xr11c1.qb)=0
.ic v(xarray.xr11c2.qb)={vsup} v(xarray.xr11c2.q)=0
.ic v(xarray.xr11c3.q)={vsup} v(xarray.xr11c3.qb)=0
.ic v(xarray.xr12c0.q)={vsup} v(xarray.xr12c0.qb)=0
.ic v(xarray.xr12c1.qb)={vsup} v(xarray.xr12c1.q)=0
.ic v(xarray.xr12c2.q)={vsup} v(xarray.xr12c2.qb)=0
.ic v(xarray.xr12c3.qb)={vsup} v(xarray.xr12c3.q)=0
.ic v(xarray.xr13c0.qb)={vsup} v(xarray.xr13c0.q)=0
.ic v(xarray.xr13c1.q)={vsup} v(xarray.xr13c1.qb)=0
.ic v(xarray.xr13c2.qb)={vsup} v(xarray.xr13c2.q)=0
.ic v(xarray.xr13c3.q)={vsup} v(xarray.xr13c3.qb)=0
.ic v(xarray.xr14c0.q)={vsup} v(xarray.xr14c0.qb)=0
.ic v(xarray.xr14c1.qb)={vsup} v(xarray.xr14c1.q)=0
.ic v(xarray.xr14c2.q)={vsup} v(xarray.xr14c2.qb)=0
.ic v(xarray.xr14c3.qb)={vsup} v(xarray.xr14c3.q)=0
.ic v(xarray.xr15c0.qb)={vsup} v(xarray.xr15c0.q)=0
.ic v(xarray.xr15c1.q)={vsup} v(xarray.xr15c1.qb)=0
.ic v(xarray.xr15c2.qb)={vsup} v(xarray.xr15c2.q)=0
.ic v(xarray.xr15c3.q)={vsup} v(xarray.xr15c3.qb)=0

* output latch at 0, so that the read of 1 in cycle 0 must set it
.ic v(xslice.qlat)=0 v(xslice.qlat_b)={vsup}

.control
save clk sae wl15 xslice.dl xslice.dlb xslice.qlat
+ xarray.xr15c0.q xarray.xr15c0.qb xarray.xr15c1.q xarray.xr15c1.qb
+ xarray.xr15c2.q xarray.xr15c2.qb xarray.xr15c3.q xarray.xr15c3.qb
let half = vsup/2
let step = per/100

* offset search on the read of 1 in cycle 0, bisected over the lowering of dl (of dlb where
* negative) from -0.1 to 0.3 v. the first run ends at the fall of clk, the others 1.2 ns after sae.
let tstop = t0 + per/2
set tstop = "$&tstop"
set low = -0.1
set high = 0.3
set dlow = 10
set dhigh = 10
repeat 8
  let lower = ($low + $high)/2
  let vdl = vsup - (abs(lower) + lower)/2
  let vdlb = vsup - (abs(lower) - lower)/2
  alter vhdl dc = $&vdl
  alter vhdlb dc = $&vdlb
  tran 50p $tstop
  let diff = v(xslice.dl) - v(xslice.dlb)
  meas tran tsae when v(sae)=$&half rise=1
  meas tran dsae find diff at=$&tsae
  let tdecide = tsae + 1e-9
  meas tran qdecide find v(xslice.qlat) at=$&tdecide
  if qdecide gt half
    set low = "$&lower"
    set dlow = "$&dsae"
  else
    set high = "$&lower"
    set dhigh = "$&dsae"
  end
  let tstop = tsae + 1.2e-9
  set tstop = "$&tstop"
  destroy all
end
if ($dlow gt 5) or ($dhigh gt 5)
  echo "Error: the offset search found no flip within 0.3 V"
  quit 1
end
let offset = ($dlow + $dhigh)/2

* main run, the hold lifted
alter rhdl = 1e12
alter rhdlb = 1e12
let tmain = t0 + 7.5*per + 1e-10
tran $&step $&tmain
let diff = v(xslice.dl) - v(xslice.dlb)
let fall3 = t0 + 3.5*per
let fall4 = t0 + 4.5*per
let fall5 = t0 + 5.5*per
let fall6 = t0 + 6.5*per
let fall7 = t0 + 7.5*per

* reads of 0 and 1, each event within its own cycle
meas tran tclk0 when v(clk)=$&half rise=1 from=$&fall4 to=$&fall5
meas tran twl0 when v(wl15)=$&half rise=1 from=$&fall4 to=$&fall5
meas tran tsae0 when v(sae)=$&half rise=1 from=$&fall4 to=$&fall5
meas tran dread0 find diff at=$&tsae0
meas tran tclk1 when v(clk)=$&half rise=1 from=$&fall6 to=$&fall7
meas tran twl1 when v(wl15)=$&half rise=1 from=$&fall6 to=$&fall7
meas tran tsae1 when v(sae)=$&half rise=1 from=$&fall6 to=$&fall7
meas tran dread1 find diff at=$&tsae1

* writes of 0 and 1, at the wordline's fall
meas tran twrite0 when v(wl15)=$&half fall=1 from=$&fall3 to=$&fall4
meas tran level0 find v(xarray.xr15c3.qb) at=$&twrite0
meas tran twrite1 when v(wl15)=$&half fall=1 from=$&fall5 to=$&fall6
meas tran level1 find v(xarray.xr15c3.q) at=$&twrite1

* neighbours hold 1, 0, 1, so their low nodes are watched from the target's first write on
meas tran low0 max v(xarray.xr15c0.qb) from=$&fall3 to=$&fall7
meas tran low1 max v(xarray.xr15c1.q) from=$&fall3 to=$&fall7
meas tran low2 max v(xarray.xr15c2.qb) from=$&fall3 to=$&fall7
meas tran end0 find v(xarray.xr15c0.q) at=$&fall7
meas tran end1 find v(xarray.xr15c1.q) at=$&fall7
meas tran end2 find v(xarray.xr15c2.q) at=$&fall7

* figures
let margin0 = offset - dread0
let margin1 = dread1 - offset
let read_margin_mv = 1e3*(margin0 + margin1 - abs(margin0 - margin1))/2
let write_level_pct = 100*(level0 + level1 - abs(level0 - level1))/2/vsup
let low01 = (low0 + low1 + abs(low0 - low1))/2
let disturb_pct = 100*(low01 + low2 + abs(low01 - low2))/2/vsup
let flips = (end0 lt half) + (end1 gt half) + (end2 lt half)
let offset_mv = 1e3*offset
let wl_to_sae_ns = 1e9*(tsae0 - twl0 + tsae1 - twl1 + abs(tsae0 - twl0 - tsae1 + twl1))/2
let clk_to_sae_ns = 1e9*(tsae0 - tclk0 + tsae1 - tclk1 + abs(tsae0 - tclk0 - tsae1 + tclk1))/2
print read_margin_mv write_level_pct disturb_pct flips offset_mv wl_to_sae_ns clk_to_sae_ns
.endc
.end
