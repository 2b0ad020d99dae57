Akimbo-Ram bit slice: a read of 0 through column 0 and a read of 1 through column 3, timed by the timing block
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/timing.spice
.include ../netlist/bitslice.spice

* mode 1 is economy, at vdd_eco and 25 MHz
.param mode=0
.param vsup={vdd + mode*(vdd_eco - vdd)}
.param icell=15u
.param edge=100p

* supplies, with their own for the input buffers
vdd vdd 0 {vsup}
vss vss 0 0
vpwb vpwb 0 0.3
vdrv vdrv 0 {vsup}

* the timing block shapes pch_b, sae and the wordline pulse; the column opens and the data
* change on the falling edges
.param per={10n + mode*30n}
.param t0=2n
vclk clk_src 0 pulse(0 {vsup} {t0-edge/2} {edge} {edge} {per/2-edge} {per})
vcs0 cs0_src 0 pwl(0 {vsup} {t0+per/2} {vsup} {t0+per/2+edge} 0)
vcs3 cs3_src 0 pwl(0 0 {t0+per/2} 0 {t0+per/2+edge} {vsup})
vcsb0 csb0_src 0 pwl(0 0 {t0+per/2} 0 {t0+per/2+edge} {vsup})
vcsb3 csb3_src 0 pwl(0 {vsup} {t0+per/2} {vsup} {t0+per/2+edge} 0)
vhigh high_src 0 {vsup}
vlow low_src 0 0
vmode mode_src 0 {mode*vsup}

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbcs0 cs0_src 0 0 vdrv vdrv cs0 sky130_fd_sc_hd__buf_2
xbcs3 cs3_src 0 0 vdrv vdrv cs3 sky130_fd_sc_hd__buf_2
xbcsb0 csb0_src 0 0 vdrv vdrv cs_b0 sky130_fd_sc_hd__buf_2
xbcsb3 csb3_src 0 0 vdrv vdrv cs_b3 sky130_fd_sc_hd__buf_2

* idle columns closed, reads only, d low, well bias on, the mode tap from its own buffer
xbhigh high_src 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
xbmode mode_src 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2

xtiming clk low high mode high low wlen pch_b sae wden vdd vss timing
* four slices on the control lines as in the macro; the bench measures the first
xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 low low cs3 cs_b0 high high cs_b3
+ pch_b sae wden low q high vpwb vpw vdd vss bitslice
xslice1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 cs0 low low cs3 cs_b0 high high cs_b3
+ pch_b sae wden low q1 high vpwb vpw vdd vss bitslice
xslice2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 cs0 low low cs3 cs_b0 high high cs_b3
+ pch_b sae wden low q2 high vpwb vpw vdd vss bitslice
xslice3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 cs0 low low cs3 cs_b0 high high cs_b3
+ pch_b sae wden low q3 high vpwb vpw vdd vss bitslice

* the array side of a slice: every bitline carries 6 fF of wire and about 4 fF for the drains
* of 16 pass gates, and the selected pair the weakest cell's read current while the wordline is
* open (a 0 from column 0 in the first cycle, a 1 from column 3 in the second)
.subckt columns bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wlen col0 vss vsup=1.8 icell=15u
cbl0 bl0 vss 10f
cblb0 blb0 vss 10f
cbl1 bl1 vss 10f
cblb1 blb1 vss 10f
cbl2 bl2 vss 10f
cblb2 blb2 vss 10f
cbl3 bl3 vss 10f
cblb3 blb3 vss 10f
bcell0 bl0 vss i={icell} * v(wlen)/{vsup} * v(col0)/{vsup}
bcell3 blb3 vss i={icell} * v(wlen)/{vsup} * (1 - v(col0)/{vsup})
.ends columns
vcol0 col0 0 pwl(0 {vsup} {t0+per/2} {vsup} {t0+per/2+edge} 0)
xcolumns0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wlen col0 vss columns vsup={vsup} icell={icell}
xcolumns1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlen col0 vss columns vsup={vsup} icell={icell}
xcolumns2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 wlen col0 vss columns vsup={vsup} icell={icell}
xcolumns3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wlen col0 vss columns vsup={vsup} icell={icell}

* loads beyond the slices
cvpw vpw vss 1.4p  $ the array's p-well
cq q vss 20f  $ q pin load from the specification
cq1 q1 vss 20f
cq2 q2 vss 20f
cq3 q3 vss 20f
csae sae vss 2.4f  $ 20 um from the timing block at about 0.12 fF/um
cpch pch_b vss 2.4f
cwden wden vss 2.4f
cwlen wlen vss 20f  $ about 1 fF for each of the row decoder's 16 nand gates, and their wire

* q starts high in every slice so that both reads move it
.ic v(xslice.qlat)={vsup} v(xslice.qlat_b)=0 v(xslice1.qlat)={vsup} v(xslice1.qlat_b)=0
.ic v(xslice2.qlat)={vsup} v(xslice2.qlat_b)=0 v(xslice3.qlat)={vsup} v(xslice3.qlat_b)=0

* no step over 20 ps in economy, whose 40 ns cycles took two and a half times the run time at
* 5 ps for at most 0.8 ps of SAE to Q and 0.6 mV at SAE (run records, step control)
.tran 5p {t0+2*per} 0 {5p + mode*15p}
.save v(xslice.dl) v(xslice.dlb) v(xslice.qlat) v(xslice.qlat_b) v(sae) v(q) v(vpw) v(pch_b) v(wlen)

* the output latch nodes are read back, so that a lost name stops the run
.meas tran qlat_start find v(xslice.qlat) at=0.5n
.meas tran qlat_b_start find v(xslice.qlat_b) at=0.5n

* delay, worse of the two reads
.meas tran delay0 trig v(sae) val='vsup/2' rise=1 targ v(q) val='vsup/2' fall=1
.meas tran delay1 trig v(sae) val='vsup/2' rise=2 targ v(q) val='vsup/2' rise=1
.meas tran sae_to_q_ns param='max(delay0, delay1)*1e9'

* differential at sae in the reading direction
.meas tran dl0 find v(xslice.dl) when v(sae)='vsup/2' rise=1
.meas tran dlb0 find v(xslice.dlb) when v(sae)='vsup/2' rise=1
.meas tran dl1 find v(xslice.dl) when v(sae)='vsup/2' rise=2
.meas tran dlb1 find v(xslice.dlb) when v(sae)='vsup/2' rise=2
.meas tran dv_at_sae_mv param='min(dlb0 - dl0, dl1 - dlb1)*1e3'

* q after each read, and the well under bias
.meas tran q0 find v(q) at={t0+per/2}
.meas tran q1 find v(q) at={t0+3*per/2}
.meas tran errors param='(qlat_start < vsup/2) + (qlat_b_start > vsup/2) + (q0 > vsup/2) + (q1 < vsup/2)'
.meas tran vpw_end find v(vpw) at={t0+2*per-1n}
.meas tran well_mv param='vpw_end*1e3'

.end
