senseamp speed: resolve time and SAE to Q from a bounded differential, and idle current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/senseamp.spice

.param mode=0
.param dv=0.15
.param vsup={mode*vdd_eco + (1 - mode)*vdd}
.param half={vsup/2}

vdd vdd 0 {vsup}
vblock vdd_sa 0 {vsup}  $ the block's own supply, for its idle current
vdrv vdrv 0 {vsup}

xsa dl dlb sae q qlat qlat_b vdd_sa 0 senseamp
cq q 0 20f

* data lines: dlb pulled dv below the supply for a read of 1, then dl for a read of 0, through
* 1 kohm, and released before sae
cdl dl 0 28f  $ bitline, mux and data line
cdlb dlb 0 28f
xpredl dl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpredlb dlb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpch pch_in 0 pwl(0 0 1.0n 0 1.1n {vsup} 4.2n {vsup} 4.3n 0 6.0n 0 6.1n {vsup} 9.2n {vsup} 9.3n 0)
xbpch pch_in 0 0 vdrv vdrv pch_b sky130_fd_sc_hd__buf_2
vwin win 0 pwl(0 0 1.35n 0 1.4n 1 1.9n 1 1.95n 0 6.35n 0 6.4n 1 6.9n 1 6.95n 0)
vx x 0 pwl(0 {-dv} 5n {-dv} 5.1n {dv})
bdl dl 0 i='v(win)*1m*max(v(dl) - (vsup - max(v(x), 0)), 0)'
bdlb dlb 0 i='v(win)*1m*max(v(dlb) - (vsup - max(-v(x), 0)), 0)'

vsae sae_in 0 pwl(0 0 2.0n 0 2.1n {vsup} 4.0n {vsup} 4.1n 0 7.0n 0 7.1n {vsup} 9.0n {vsup} 9.1n 0)
xbsae sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_4
csae sae 0 106f  $ the other three amplifiers and the drawn sae wire, as in the timing bench

* q starts low so that both reads move it
.ic v(qlat)=0 v(qlat_b)={vsup}

.tran 5p 60n
.save v(sae) v(dl) v(dlb) v(qlat) v(qlat_b) v(q) i(vblock) v(xsa.out_dl) v(xsa.out_dlb)

* sae at half supply to both output latch nodes past half supply, and to q
.meas tran tsae1 when v(sae)={half} rise=1
.meas tran tset1 when v(qlat)={half} rise=1
.meas tran tclr1 when v(qlat_b)={half} fall=1
.meas tran tq1 when v(q)={half} rise=1
.meas tran tsae0 when v(sae)={half} rise=2
.meas tran tset0 when v(qlat_b)={half} rise=1
.meas tran tclr0 when v(qlat)={half} fall=1
.meas tran tq0 when v(q)={half} fall=1

* differential at sae in the reading direction
.meas tran dl1 find v(dl) when v(sae)={half} rise=1
.meas tran dlb1 find v(dlb) when v(sae)={half} rise=1
.meas tran dl0 find v(dl) when v(sae)={half} rise=2
.meas tran dlb0 find v(dlb) when v(sae)={half} rise=2
.meas tran dv_mv param='min(dl1 - dlb1, dlb0 - dl0)*1e3'

* times from sae
.meas tran latch1_ns param='(max(tset1, tclr1) - tsae1)*1e9'
.meas tran latch0_ns param='(max(tset0, tclr0) - tsae0)*1e9'
.meas tran set1_ns param='(tset1 - tsae1)*1e9'
.meas tran set0_ns param='(tset0 - tsae0)*1e9'
.meas tran q1_ns param='(tq1 - tsae1)*1e9'
.meas tran q0_ns param='(tq0 - tsae0)*1e9'
.meas tran resolve_ns param='max(latch1_ns, latch0_ns)'
.meas tran sae_to_q_ns param='max(q1_ns, q0_ns)'

* idle current of the block, sae low and the latch set, 40 ns after the last read
.meas tran idle avg i(vblock) from=50n to=60n
.meas tran leakage_na param='-idle*1e9'
.end
