Akimbo-Ram margins: read margin against the amplifier offset, write level and half-select disturb
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/timing.spice
.include ../netlist/rowdec.spice
.include ../netlist/coldec.spice
.include ../netlist/array_slice.spice
.include ../netlist/bitslice.spice
.include margins_loads.spice
.include ../tests/cases/array_ic_margins_slice.spice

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
.csparam edge={edge}
.csparam mode={mode}

* the offset search can be left out where a row needs only the write and the disturb
.param offset_search=1
.csparam offset_search={offset_search}

* klu and device bypass took a third off a run at tt and moved no figure by more than 0.2 mv,
* 0.002% or 1 ps (run records, step control). at sf_cold the direct newton iteration of most
* initial solutions fails in its 100 tries before gmin stepping converges, so noopiter goes to
* gmin stepping at once. it halved those iterations at sf_cold at full rate and raised them by a
* quarter at fs_hot in economy, where direct newton mostly converges in about 50; its gain in a
* sign-off run is inside the run-to-run spread. it moved the nominal figures by at most 2.7 mv
* and 2.4 ps, at ff_hot in economy (run records, step control)
.options klu bypass=1 noopiter

* supplies, with their own for the input buffers
vdd vdd 0 {vsup}
vss vss 0 0
vpwb vpwb 0 0.3
vdrv vdrv 0 {vsup}

* cycles: 0 read 1 from the target, 1 write 0, 2 read 0, 3 write 1, 4 read 1 from the cell below
* the target, whose address differs in a2 alone
* clk rises at t0 + k*per, and inputs change on the falling edges
vclk clk_src 0 pulse(0 {vsup} {t0-edge/2} {edge} {edge} {per/2-edge} {per})
vwen wen_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0 {falling(1)} 0 {falling(1)+edge} {vsup}
+ {falling(2)} {vsup} {falling(2)+edge} 0 {falling(3)} 0 {falling(3)+edge} {vsup})
va0 a0_src 0 {vsup}
va1 a1_src 0 {vsup}
va2 a2_src 0 pwl(0 {vsup} {falling(3)} {vsup} {falling(3)+edge} 0)
vd d_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0 {falling(2)} 0 {falling(2)+edge} {vsup})
vhigh high_src 0 {vsup}
vlow low_src 0 0
vmode mode_src 0 {mode*vsup}

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbwen wen_src 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
xba0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xba2 a2_src 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
xbmode mode_src 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2

* static pins share a buffer, row 15 or 14 on a5 to a3, ready and fbb high, cen and clamp low
xbhigh high_src 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

* bit 0 of the macro, with the rest of the macro as loads
xtiming clk low wen mode high low wlen pch_b sae wden vdd vss timing
xrow a2 high high high wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rowdec
xcol a0 a1 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 vdd vss coldec
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vpw vdd vss array_slice vsup={vsup}
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d q high vpwb vpw vdd vss bitslice
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sae pch_b wden cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 high vpwb vpw vdd vss margins_loads vsup={vsup}
cq q vss 20f

* control wires of the macro: 2.4 ff from the timing block to the first slice, as at the top level,
* and the wire of the three other slices as the drawn slice's extraction gives one slice (sae 15.5,
* pch_b 5.85, wden 2.15, fbb 4.0 and each column select 0.84 ff)
cwlen wlen vss 7f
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

* in economy, a time point every 0.1 ns from 0.5 ns before the clk edge of each read (cycles 0, 2
* and 4) to 6.5 ns after it. the main run's step limit of per/200 alone put sae up to 44 ps late
* and the differential at sae 35 mv low, against per/1600 (note on the margins bench against
* the whole macro)
vsteps steps 0 pwl(
+ 0.0n 0m 0.1n 1m 0.2n 0m 0.3n 1m 0.4n 0m 0.5n 1m 0.6n 0m 0.7n 1m
+ 0.8n 0m 0.9n 1m 1.0n 0m 1.1n 1m 1.2n 0m 1.3n 1m 1.4n 0m 1.5n 1m
+ 1.6n 0m 1.7n 1m 1.8n 0m 1.9n 1m 2.0n 0m 2.1n 1m 2.2n 0m 2.3n 1m
+ 2.4n 0m 2.5n 1m 2.6n 0m 2.7n 1m 2.8n 0m 2.9n 1m 3.0n 0m 3.1n 1m
+ 3.2n 0m 3.3n 1m 3.4n 0m 3.5n 1m 3.6n 0m 3.7n 1m 3.8n 0m 3.9n 1m
+ 4.0n 0m 4.1n 1m 4.2n 0m 4.3n 1m 4.4n 0m 4.5n 1m 4.6n 0m 4.7n 1m
+ 4.8n 0m 4.9n 1m 5.0n 0m 5.1n 1m 5.2n 0m 5.3n 1m 5.4n 0m 5.5n 1m
+ 5.6n 0m 5.7n 1m 5.8n 0m 5.9n 1m 6.0n 0m 6.1n 1m 6.2n 0m 6.3n 1m
+ 6.4n 0m 6.5n 1m 6.6n 0m 6.7n 1m 6.8n 0m 6.9n 1m 7.0n 0m
+ {2*per} 0) r=0 td={t0-0.5n}
rsteps steps 0 1meg

* offset search: each data line is fed from its own level through 500 ohm, one at the supply
* and the other below it. the hold's conductance falls to zero in 50 ps, ending where sae starts
* to rise, so that the lines float into the decision as in a read and take the amplifier's
* kickback. the selected wordline is held near ground through 100 ohm meanwhile, because the
* cell would otherwise pull its line by about 1.5 mv/ps once released and the firing would
* measure the cell with the amplifier. vhold is 0 in the main run, which leaves every node to the
* circuit.
vhdl hold_dl 0 {vsup}
vhdlb hold_dlb 0 {vsup}
vhold hold 0 0
vrelease release 0 0
bhdl hold_dl xslice.dl i=v(hold)*(v(hold_dl)-v(xslice.dl))/500*min(1,max(0,(v(release)*1e-9-time)/50e-12))
bhdlb hold_dlb xslice.dlb i=v(hold)*(v(hold_dlb)-v(xslice.dlb))/500*min(1,max(0,(v(release)*1e-9-time)/50e-12))
bwl wl15 vss i=v(hold)*v(wl15)/100

* the target is row 15, column 3 (bl3 and blb3), holding 1, with its neighbours in columns 0 to 2
* holding 0, 1 and 0. the last read of 1 is of row 14, column 3, whose neighbours hold 1, 0 and 1.
* all of a row's cells pull their bitlines in a read, and the drawn slice's wiring couples the
* unselected bitlines into the data lines: 0, 1, 0 takes the most from a read of 0 in column 3 and
* 1, 0, 1 from a read of 1, by up to 86 mv at tt in economy (note on the margins bench's data
* pattern). the schematic lumps each bitline and wordline, so no cell of the slice is
* electrically worse than another here. rows 14 and 15 are taken as the far end of the bitline
* from the precharge and the amplifier, which the drawn slice must keep true.

* output latch at 0, so that the first read of 1 must set it
.ic v(xslice.qlat)=0 v(xslice.qlat_b)={vsup}

.control
save clk sae wl14 wl15 xslice.dl xslice.dlb xslice.qlat bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ xarray.xr15c0.q xarray.xr15c0.qb xarray.xr15c1.q xarray.xr15c1.qb
+ xarray.xr15c2.q xarray.xr15c2.qb xarray.xr15c3.q xarray.xr15c3.qb
let half = vsup/2
let tenth = vsup/10
let start0 = t0 - edge
let start1 = start0 + per
let start2 = start0 + 2*per
let start3 = start0 + 3*per
let start4 = start0 + 4*per
let start5 = start0 + 5*per
let fall4 = t0 + 4.5*per

* main run, the hold open. a step limit of per/100 put sae about 120 ps late in economy and the
* read margin 3% low against per/400. at full rate per/200 (50 ps) comes within 10 ps of the macro
* without the forced time points, which would add a fifth to the run.
let step = per/200
if mode < 0.5
  alter @vsteps[pwl] = [ 0 0 1 0 ]
end
tran $&step $&fall4
set mainplot = $curplot
let diff = v(xslice.dl) - v(xslice.dlb)
let bldiff = v(bl3) - v(blb3)
let column0 = (v(bl0) + v(blb0) - abs(v(bl0) - v(blb0)))/2
let column1 = (v(bl1) + v(blb1) - abs(v(bl1) - v(blb1)))/2
let column2 = (v(bl2) + v(blb2) - abs(v(bl2) - v(blb2)))/2
let column3 = (v(bl3) + v(blb3) - abs(v(bl3) - v(blb3)))/2
let columns01 = (column0 + column1 - abs(column0 - column1))/2
let columns23 = (column2 + column3 - abs(column2 - column3))/2
let lowest = (columns01 + columns23 - abs(columns01 - columns23))/2

* reads of 1, 0 and 1 (the last of row 14); the latch 1 ns after sae must hold the stored value
meas tran tsae0 when v(sae)=$&half rise=1 from=$&start0 to=$&start1
meas tran tlift0 when v(sae)=$&tenth rise=1 from=$&start0 to=$&start1
meas tran tclk1 when v(clk)=$&half rise=1 from=$&start2 to=$&start3
meas tran twl1 when v(wl15)=$&half rise=1 from=$&start2 to=$&start3
meas tran tsae1 when v(sae)=$&half rise=1 from=$&start2 to=$&start3
meas tran dfirst find diff at=$&tsae0
meas tran dread0 find diff at=$&tsae1
meas tran tclk2 when v(clk)=$&half rise=1 from=$&start4 to=$&start5
meas tran twl2 when v(wl14)=$&half rise=1 from=$&start4 to=$&start5
meas tran tsae2 when v(sae)=$&half rise=1 from=$&start4 to=$&start5
meas tran dread1 find diff at=$&tsae2
meas tran bfirst find bldiff at=$&tsae0
meas tran bread0 find bldiff at=$&tsae1
meas tran bread1 find bldiff at=$&tsae2

* each read's greatest bitline swing, from the clk edge to the next falling edge
let stop0 = t0 + per/2
let stop1 = stop0 + 2*per
let stop2 = stop0 + 4*per
meas tran floor0 min lowest from=$&start0 to=$&stop0
meas tran floor1 min lowest from=$&start2 to=$&stop1
meas tran floor2 min lowest from=$&start4 to=$&stop2
meas tran toff0 when v(wl15)=$&half fall=1 from=$&start0 to=$&stop0
meas tran toff1 when v(wl15)=$&half fall=1 from=$&start2 to=$&stop1
meas tran toff2 when v(wl14)=$&half fall=1 from=$&start4 to=$&stop2
let tlatch0 = tsae0 + 1e-9
let tlatch1 = tsae1 + 1e-9
let tlatch2 = tsae2 + 1e-9
meas tran latch0 find v(xslice.qlat) at=$&tlatch0
meas tran latch1 find v(xslice.qlat) at=$&tlatch1
meas tran latch2 find v(xslice.qlat) at=$&tlatch2

* writes of 0 and 1, at the wordline's fall and 1 ns later
meas tran twrite0 when v(wl15)=$&half fall=1 from=$&start1 to=$&start2
meas tran level0 find v(xarray.xr15c3.qb) at=$&twrite0
meas tran twrite1 when v(wl15)=$&half fall=1 from=$&start3 to=$&start4
meas tran level1 find v(xarray.xr15c3.q) at=$&twrite1
let tkept0 = twrite0 + 1e-9
let tkept1 = twrite1 + 1e-9
meas tran kept0 find v(xarray.xr15c3.q) at=$&tkept0
meas tran keptb0 find v(xarray.xr15c3.qb) at=$&tkept0
meas tran kept1 find v(xarray.xr15c3.q) at=$&tkept1
meas tran keptb1 find v(xarray.xr15c3.qb) at=$&tkept1

* neighbours hold 0, 1, 0, so their low nodes are watched from the target's first write on
meas tran low0 max v(xarray.xr15c0.q) from=$&start1 to=$&fall4
meas tran low1 max v(xarray.xr15c1.qb) from=$&start1 to=$&fall4
meas tran low2 max v(xarray.xr15c2.q) from=$&start1 to=$&fall4
meas tran end0 find v(xarray.xr15c0.q) at=$&fall4
meas tran end1 find v(xarray.xr15c1.q) at=$&fall4
meas tran end2 find v(xarray.xr15c2.q) at=$&fall4

* offset search on the read of 1 in cycle 0, bisected over the lowering of dl (of dlb where
* negative) from -0.06 to 0.1 v, to within 5 mv, five firings. the amplifier's kickback takes the
* lines' differential at sae below the lowering, and one seed at sf_cold in economy needed more
* than 0.06 v (run records). each firing is a transient of its own that ends
* 1.2 ns after the main run's sae; a 50 ps step keeps the amplifier's regeneration resolved
* against the stiff hold before its release. the forced time points would double the firings' cost.
if offset_search > 0
  let tstop = tsae0 + 1.2e-9
  set tstop = "$&tstop"
  let release = 1e9*tlift0
  alter vrelease dc = $&release
  alter vhold dc = 1
  alter @vsteps[pwl] = [ 0 0 1 0 ]
  set low = -0.06
  set high = 0.1
  set dlow = 10
  set dhigh = 10
  repeat 5
    setplot const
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
    destroy $curplot
  end
  setplot $mainplot
  if ($dlow gt 5) or ($dhigh gt 5)
    echo "Error: the offset search found no flip between the bracket's ends"
    quit 1
  end
  let offset = ($dlow + $dhigh)/2
end

* figures
let write_level_pct = 100*(level0 + level1 - abs(level0 - level1))/2/vsup
let low01 = (low0 + low1 + abs(low0 - low1))/2
let disturb_pct = 100*(low01 + low2 + abs(low01 - low2))/2/vsup
let flips = (end0 gt half) + (end1 lt half) + (end2 gt half)
let wrong_reads = (latch0 lt half) + (latch1 gt half) + (latch2 lt half)
let lost_writes = (kept0 gt half) + (keptb0 lt half) + (kept1 lt half) + (keptb1 gt half)
let errors = wrong_reads + lost_writes
let wl_to_sae_ns = 1e9*(tsae1 - twl1 + tsae2 - twl2 + abs(tsae1 - twl1 - tsae2 + twl2))/2
let clk_to_sae_ns = 1e9*(tsae1 - tclk1 + tsae2 - tclk2 + abs(tsae1 - tclk1 - tsae2 + tclk2))/2
let sae_diff_mv = 1e3*(dread1 - dread0 - abs(dread1 + dread0))/2
* the greatest of the three reads: the first read of 1, whose neighbours hold 0, 1, 0, takes
* the least from the coupling (note on the margins bench's data pattern)
let rmax = (dread1 - dread0 + abs(dread1 + dread0))/2
let sae_diff_max_mv = 1e3*(rmax + dfirst + abs(rmax - dfirst))/2

* read path: data lines' differential over the selected bitlines' at sae, the least of the reads
let share0 = dfirst/bfirst
let share1 = dread0/bread0
let share2 = dread1/bread1
let share01 = (share0 + share1 - abs(share0 - share1))/2
let transfer_pct = 100*(share01 + share2 - abs(share01 - share2))/2
let bl_diff_mv = 1e3*(bread1 - bread0 - abs(bread1 + bread0))/2
let floor01 = (floor0 + floor1 - abs(floor0 - floor1))/2
let bl_swing_mv = 1e3*(vsup - (floor01 + floor2 - abs(floor01 - floor2))/2)
let dfirst_mv = 1e3*dfirst
let dread0_mv = -1e3*dread0
let dread1_mv = 1e3*dread1
let bfirst_mv = 1e3*bfirst
let bread0_mv = -1e3*bread0
let bread1_mv = 1e3*bread1
let swing0_mv = 1e3*(vsup - floor0)
let swing1_mv = 1e3*(vsup - floor1)
let swing2_mv = 1e3*(vsup - floor2)
let lag0 = tsae0 - toff0
let lag1 = tsae1 - toff1
let lag2 = tsae2 - toff2
let lag01 = (lag0 + lag1 - abs(lag0 - lag1))/2
let wl_off_to_sae_ns = 1e9*(lag01 + lag2 - abs(lag01 - lag2))/2
print dfirst_mv dread0_mv dread1_mv bfirst_mv bread0_mv bread1_mv swing0_mv swing1_mv swing2_mv
print write_level_pct disturb_pct flips errors sae_diff_mv sae_diff_max_mv transfer_pct bl_diff_mv bl_swing_mv wl_off_to_sae_ns wl_to_sae_ns clk_to_sae_ns
if offset_search > 0
  let margin0 = offset - dread0
  let margin1 = dread1 - offset
  let read_margin_mv = 1e3*(margin0 + margin1 - abs(margin0 - margin1))/2
  let offset_mv = 1e3*offset
  print read_margin_mv offset_mv
else
  echo "offset search left out"
end
.endc
.end
