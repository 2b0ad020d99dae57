.subckt senseamp dl dlb sae q qlat qlat_b vdd vss

* input pair and tail
xtail tail    sae vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ kept at w = 6, so the load on sae is unchanged
xindl drain_dl  dl  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 um2 for offset, and its gm divides the latch pair's share
xindlb drain_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch
xndl  out_dl  out_dlb drain_dl  vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ in series with the pair from the first instant, so its mismatch reaches the input almost whole
xndlb out_dlb out_dl  drain_dlb vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdl  out_dl  out_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns on only once the outputs have split, so its mismatch reaches the input at a tenth or less
xpdlb out_dlb out_dl  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while sae is low
xprdl  out_dl    sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdlb out_dlb   sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpidl  drain_dl  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpidlb drain_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptail tail      sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a floating tail creeps up through the pair for hundreds of ns and its current hides the leakage

* nand output latch, set by out_dl low
xsetp1 qlat   out_dl vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ hvt because one of the pair always stands off the full supply in standby; w = 4 left the latch unset 1 ns after sae at ss_cold in economy
xsetp2 qlat   qlat_b vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a weak keeper, so that the second side of the latch follows the first
xsetn1 qlat   qlat_b set  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetn2 set    out_dl vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ idle-high input at the bottom keeps set grounded
xrstp1 qlat_b out_dlb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrstp2 qlat_b qlat    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn1 qlat_b qlat    reset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstn2 reset  out_dlb vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* q driver
xqp q qlat_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 20 fF load, hvt for standby
xqn q qlat_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends senseamp
