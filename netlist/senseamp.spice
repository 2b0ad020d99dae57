.subckt senseamp dl dlb sae q qlat qlat_b vdd vss

* input pair and tail
xtail tail    sae vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ w = 6, with the pair and latch doubled, to pull an output through 12 fF of drawn wiring in time
xindl drain_dl  dl  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long channel for 10 to 15 mV offset sigma
xindlb drain_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long channel for 10 to 15 mV offset sigma

* cross-coupled latch
xndl  out_dl  out_dlb drain_dl  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ doubled with the tail
xndlb out_dlb out_dl  drain_dlb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdl  out_dl  out_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdlb out_dlb out_dl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge while sae is low
xprdl  out_dl    sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdlb out_dlb   sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpidl  drain_dl  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpidlb drain_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptail tail      sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a floating tail creeps up through the pair for hundreds of ns and its current hides the leakage

* nand output latch, set by out_dl low
xsetp1 qlat   out_dl vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ standard vt and w = 3 set the latch within 1 ns of sae through the drawn wiring
xsetp2 qlat   qlat_b vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a weak keeper, so that the second side of the latch follows the first within 1 ns
xsetn1 qlat   qlat_b set  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn2 set    out_dl vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ idle-high input at the bottom keeps set grounded
xrstp1 qlat_b out_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ standard vt and w = 3 set the latch within 1 ns of sae through the drawn wiring
xrstp2 qlat_b qlat    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a weak keeper, so that the second side of the latch follows the first within 1 ns
xrstn1 qlat_b qlat    reset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn2 reset  out_dlb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ idle-high input at the bottom keeps reset grounded

* q driver
xqp q qlat_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 20 fF load, hvt for standby
xqn q qlat_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends senseamp
