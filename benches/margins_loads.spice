* the other three bit slices as the wordlines, control lines and well of one slice see them
.subckt margins_loads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sae pch_b wden cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 fbb vpwb vpw vdd vss vsup=1.8

* wordlines, 12 cells a row, with the pass gates on the low nodes turning on and those on the high nodes off
xon0 vss wl0 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff0 vdd wl0 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon1 vss wl1 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff1 vdd wl1 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon2 vss wl2 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff2 vdd wl2 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon3 vss wl3 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff3 vdd wl3 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon4 vss wl4 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff4 vdd wl4 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon5 vss wl5 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff5 vdd wl5 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon6 vss wl6 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff6 vdd wl6 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon7 vss wl7 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff7 vdd wl7 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon8 vss wl8 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff8 vdd wl8 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon9 vss wl9 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff9 vdd wl9 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon10 vss wl10 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff10 vdd wl10 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon11 vss wl11 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff11 vdd wl11 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon12 vss wl12 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff12 vdd wl12 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon13 vss wl13 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff13 vdd wl13 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon14 vss wl14 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff14 vdd wl14 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xon15 vss wl15 vss vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xoff15 vdd wl15 vdd vpw sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* wordline wire, 3 ff each
cwl0 wl0 vss 3f
cwl1 wl1 vss 3f
cwl2 wl2 vss 3f
cwl3 wl3 vss 3f
cwl4 wl4 vss 3f
cwl5 wl5 vss 3f
cwl6 wl6 vss 3f
cwl7 wl7 vss 3f
cwl8 wl8 vss 3f
cwl9 wl9 vss 3f
cwl10 wl10 vss 3f
cwl11 wl11 vss 3f
cwl12 wl12 vss 3f
cwl13 wl13 vss 3f
cwl14 wl14 vss 3f
cwl15 wl15 vss 3f

* gates of three sense amplifiers on sae, the tails and the precharge devices with their nodes at vdd
xsatail vss sae vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsapre vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=8.82 l=0.15 ad=2.5578 as=2.5578 pd=18.22 ps=18.22

* 12 bitline and 3 data-line precharges, lines at vdd
xpch vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.135 as=9.135 pd=63.58 ps=63.58

* write drivers, the enable device over the stack whose data input is on, and over the one that is off
xwdon vss wden vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwdoff vdd wden vdd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* column mux gates, 6 of each kind per select line (the pmos low-vt, w = 3.36, l = 0.35), bitlines near vdd
xcs0 vdd cs0 vdd vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xcs1 vdd cs1 vdd vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xcs2 vdd cs2 vdd vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xcs3 vdd cs3 vdd vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xcsb0 vdd cs_b0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.16 l=0.35 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
xcsb1 vdd cs_b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.16 l=0.35 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
xcsb2 vdd cs_b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.16 l=0.35 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
xcsb3 vdd cs_b3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.16 l=0.35 ad=5.8464 as=5.8464 pd=40.9 ps=40.9

* three well switch quarters as they stand while fbb is high, bias devices on and ground devices off
xwsbias vpwb fbb vpw vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwsgnd vpw vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* well junctions of the 192 pull-downs that are off (drain high) and on (drain low), the pass gates being above
xpdoff vdd vss vss vpw sky130_fd_pr__nfet_01v8 w=122.88 l=0.15 ad=35.635 as=35.635 pd=246.34 ps=246.34
xpdon vss vdd vss vpw sky130_fd_pr__nfet_01v8 w=122.88 l=0.15 ad=35.635 as=35.635 pd=246.34 ps=246.34

* p-well to deep n-well, three quarters of the array's 1330 um2 and 192 um
xwell vpw vdd well_junction area=997.5 perim=144 vsup={vsup}
.ends margins_loads
