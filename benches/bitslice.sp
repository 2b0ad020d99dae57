Akimbo-Ram bit slice: a read of 0 through column 0 and a read of 1 through column 3
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/bitslice.spice

.param vsup={vdd}
.param icell=15u
.param edge=100p

* supplies, with their own for the input buffers
vdd vdd 0 {vsup}
vss vss 0 0
vpwb vpwb 0 0.3
vdrv vdrv 0 {vsup}

* two accesses of the timing block's shape: precharge ends, the column opens, the cell pulls one
* line for the 1 ns wordline pulse, then sae fires and precharge resumes
vpch pch_src 0 pwl(0 0 1n 0 {1n+edge} {vsup} 3.6n {vsup} {3.6n+edge} 0
+ 6n 0 {6n+edge} {vsup} 8.6n {vsup} {8.6n+edge} 0)
vsae sae_src 0 pwl(0 0 2.1n 0 {2.1n+edge} {vsup} 3.4n {vsup} {3.4n+edge} 0
+ 7.1n 0 {7.1n+edge} {vsup} 8.4n {vsup} {8.4n+edge} 0)
vcs0 cs0_src 0 pwl(0 0 1n 0 {1n+edge} {vsup} 3.5n {vsup} {3.5n+edge} 0)
vcs3 cs3_src 0 pwl(0 0 6n 0 {6n+edge} {vsup} 8.5n {vsup} {8.5n+edge} 0)
vcsb0 csb0_src 0 pwl(0 {vsup} 1n {vsup} {1n+edge} 0 3.5n 0 {3.5n+edge} {vsup})
vcsb3 csb3_src 0 pwl(0 {vsup} 6n {vsup} {6n+edge} 0 8.5n 0 {8.5n+edge} {vsup})
vhigh high_src 0 {vsup}
vlow low_src 0 0

xbpch pch_src 0 0 vdrv vdrv pch_b sky130_fd_sc_hd__buf_4
xbsae sae_src 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_4
xbcs0 cs0_src 0 0 vdrv vdrv cs0 sky130_fd_sc_hd__buf_2
xbcs3 cs3_src 0 0 vdrv vdrv cs3 sky130_fd_sc_hd__buf_2
xbcsb0 csb0_src 0 0 vdrv vdrv cs_b0 sky130_fd_sc_hd__buf_2
xbcsb3 csb3_src 0 0 vdrv vdrv cs_b3 sky130_fd_sc_hd__buf_2

* idle columns closed, write off, d low, well bias on
xbhigh high_src 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 low low cs3 cs_b0 high high cs_b3
+ pch_b sae low low q high vpwb vpw vdd vss bitslice

* the array side of the slice
cbl0 bl0 vss 10f  $ 6 fF of bitline wire and about 4 fF for the drains of 16 pass gates
cblb0 blb0 vss 10f
cbl1 bl1 vss 10f
cblb1 blb1 vss 10f
cbl2 bl2 vss 10f
cblb2 blb2 vss 10f
cbl3 bl3 vss 10f
cblb3 blb3 vss 10f
cvpw vpw vss 350f  $ a quarter of the 1.4 pF p-well
cq q vss 20f  $ q pin load from the specification
csae sae vss 20f  $ three more slices on sae, about 6.4 fF each

* the weakest cell's read current, bl0 falls for a 0 and blb3 for a 1
icell0 bl0 vss pwl(0 0 1.1n 0 1.15n {icell} 2.1n {icell} 2.15n 0)
icell3 blb3 vss pwl(0 0 6.1n 0 6.15n {icell} 7.1n {icell} 7.15n 0)

* q starts high so that both reads move it
.ic v(xslice.qlat)={vsup} v(xslice.qlat_b)=0

.tran 5p 10n
.save v(xslice.dl) v(xslice.dlb) v(xslice.qlat) v(xslice.qlat_b) v(sae) v(q) v(vpw)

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
.meas tran q0 find v(q) at=5n
.meas tran q1 find v(q) at=10n
.meas tran errors param='(qlat_start < vsup/2) + (qlat_b_start > vsup/2) + (q0 > vsup/2) + (q1 < vsup/2)'
.meas tran vpw_end find v(vpw) at=10n
.meas tran well_mv param='vpw_end*1e3'

.end
