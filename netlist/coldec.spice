* 2-to-4 column decoder, true and complement selects for the transmission gates
* a0 and a1 come unlatched from the pins, so after a column change at setup the old column's cs_b
* must rise before wden or the write also lands in the word left behind (row column_change_write);
* a one-bit change turns on one nand pull-up against eight low-vt mux gates, about 100 ff
.subckt coldec a0 a1 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 vdd vss
xi0p a0_b a0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ hvt keeps the static decoder's standby leakage down
xi0n a0_b a0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ a0_b falling turns on two 5.04 um nand pull-ups, about 20 ff
xi1p a1_b a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi1n a1_b a1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* column 0
xn0a cs_b0 a0_b n0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0b n0 a1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp0a cs_b0 a0_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ 0.84 um deselected 2.49 ns after wden at ss_cold in economy (commit a45e349); 5.04 um leads it by 0.23 ns or more (sign-off run of commit d463466)
xp0b cs_b0 a1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xo0p cs0 cs_b0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives 8 nmos gates of the mux, about 15 ff
xo0n cs0 cs_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* column 1
xn1a cs_b1 a0 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1b n1 a1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1a cs_b1 a0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xp1b cs_b1 a1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xo1p cs1 cs_b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo1n cs1 cs_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* column 2
xn2a cs_b2 a0_b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2b n2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2a cs_b2 a0_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xp2b cs_b2 a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xo2p cs2 cs_b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo2n cs2 cs_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* column 3
xn3a cs_b3 a0 n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3b n3 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3a cs_b3 a0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xp3b cs_b3 a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xo3p cs3 cs_b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo3n cs3 cs_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends coldec
