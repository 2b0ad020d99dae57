* akimbo-ram, 64 x 4 sram macro
.include wakeseq.spice
.include timing.spice
.include rowdec.spice
.include coldec.spice
.include array.spice
.include bitslice.spice
.subckt akimbo_ram clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 mode sleep wake1 wake0 rst_n ready vdd vss vpwb vsup=1.8
xwake clk sleep wake1 wake0 rst_n clamp fbb ready vdd vss wakeseq vsup={vsup}
xtiming clk cen wen mode ready clamp wlen pch_b sae wden vdd vss timing
xrow a2 a3 a4 a5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rowdec
xcol a0 a1 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 vdd vss coldec
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vpw vdd vss array vsup={vsup}
xslice0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d0 q0 fbb vpwb vpw vdd vss bitslice
xslice1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d1 q1 fbb vpwb vpw vdd vss bitslice
xslice2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d2 q2 fbb vpwb vpw vdd vss bitslice
xslice3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d3 q3 fbb vpwb vpw vdd vss bitslice

* wordline enable, 58 um to the row decoder at about 0.12 ff/um
cwlen wlen vss 7f

* control wires, 20 um from the timing block to the first slice at about 0.12 ff/um; the wire
* across the four slices is in the drawn slice's extraction
cpch pch_b vss 2.4f
csae sae vss 2.4f
cwden wden vss 2.4f
cfbb fbb vss 2.4f
ccs0 cs0 vss 2.4f
ccs1 cs1 vss 2.4f
ccs2 cs2 vss 2.4f
ccs3 cs3 vss 2.4f
ccsb0 cs_b0 vss 2.4f
ccsb1 cs_b1 vss 2.4f
ccsb2 cs_b2 vss 2.4f
ccsb3 cs_b3 vss 2.4f
.ends akimbo_ram
