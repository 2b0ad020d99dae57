senseamp block check: reads of 1, 0, 1, 1 and idle leakage
.include ../../build/models/tt.spice
.include ../../netlist/senseamp.spice

.param dv=0.15
.param cdl=28f
* the line with the amplifier gates and precharge drains is about 36 fF
.param icell='dv*36f/0.5n'

* supplies, the block on its own
vbench vdd 0 {vdd}
vblock vdd_sa 0 {vdd}

* block under test
xsa dl dlb sae q qlat qlat_b vdd_sa 0 senseamp
cq q 0 20f  $ q pin load from the specification

* data lines
cdl dl 0 {cdl}  $ bitline, mux and data line, 28 fF from the bitline estimate
cdlb dlb 0 {cdl}
xpredl dl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpredlb dlb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cell current, dlb falls for a 1 and dl for a 0
icelldlb dlb 0 pwl(0 0 1.0n 0 1.05n {icell} 1.5n {icell} 1.55n 0 9.0n 0 9.05n {icell} 9.5n {icell} 9.55n 0 13.0n 0 13.05n {icell} 13.5n {icell} 13.55n 0)
icelldl dl 0 pwl(0 0 5.0n 0 5.05n {icell} 5.5n {icell} 5.55n 0)

* precharge and sense enable through the kit's buffers
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 3.6n {vdd} 3.7n 0 4.9n 0 5.0n {vdd} 7.6n {vdd} 7.7n 0 8.9n 0 9.0n {vdd} 11.6n {vdd} 11.7n 0 12.9n 0 13.0n {vdd} 15.6n {vdd} 15.7n 0)
xbpch pch_in 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
vsae sae_in 0 pwl(0 0 1.45n 0 1.55n {vdd} 3.05n {vdd} 3.15n 0 5.45n 0 5.55n {vdd} 7.05n {vdd} 7.15n 0 9.45n 0 9.55n {vdd} 11.05n {vdd} 11.15n 0 13.45n 0 13.55n {vdd} 15.05n {vdd} 15.15n 0)
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 20f  $ three more amplifiers on sae, about 6.4 fF each

* q starts low so that the first three reads move it
.ic v(qlat)=0 v(qlat_b)={vdd}

.tran 5p 25n
.save v(dl) v(dlb) v(sae) v(q) i(vblock)

* delay, worst of the reads that move q
.meas tran delay1 trig v(sae) val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1
.meas tran delay2 trig v(sae) val='vdd/2' rise=2 targ v(q) val='vdd/2' fall=1
.meas tran delay3 trig v(sae) val='vdd/2' rise=3 targ v(q) val='vdd/2' rise=2
.meas tran sae_to_q_ns param='max(max(delay1, delay2), delay3)*1e9'

* differential at sae in the reading direction
.meas tran dl1 find v(dl) when v(sae)='vdd/2' rise=1
.meas tran dlb1 find v(dlb) when v(sae)='vdd/2' rise=1
.meas tran dl2 find v(dl) when v(sae)='vdd/2' rise=2
.meas tran dlb2 find v(dlb) when v(sae)='vdd/2' rise=2
.meas tran dl3 find v(dl) when v(sae)='vdd/2' rise=3
.meas tran dlb3 find v(dlb) when v(sae)='vdd/2' rise=3
.meas tran dl4 find v(dl) when v(sae)='vdd/2' rise=4
.meas tran dlb4 find v(dlb) when v(sae)='vdd/2' rise=4
.meas tran dv_at_sae_mv param='min(min(dl1 - dlb1, dlb2 - dl2), min(dl3 - dlb3, dl4 - dlb4))*1e3'

* q after each read
* The output latch leans the amplifier toward changing q, so the fourth read
* repeats a 1 to read against that lean.
.meas tran q1 find v(q) at=4.5n
.meas tran q2 find v(q) at=8.5n
.meas tran q3 find v(q) at=12.5n
.meas tran q4 find v(q) at=16.5n
.meas tran errors param='(q1 < vdd/2) + (q2 > vdd/2) + (q3 < vdd/2) + (q4 < vdd/2)'

* idle current of the block with sae low
.meas tran idle avg i(vblock) from=20n to=25n
.meas tran leakage_na param='-idle*1e9'

.end
