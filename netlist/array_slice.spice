* 16 x 4 cell array with bitline, wordline and well loads
* typed out by netlist/array.py --columns 4, do not edit
.include bitcell.spice
.include well_junction.spice
.subckt array_slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vpw vdd vss vsup=1.8
xr0c0 bl0 blb0 wl0 vpw vdd vss bitcell
xr0c1 bl1 blb1 wl0 vpw vdd vss bitcell
xr0c2 bl2 blb2 wl0 vpw vdd vss bitcell
xr0c3 bl3 blb3 wl0 vpw vdd vss bitcell
xr1c0 bl0 blb0 wl1 vpw vdd vss bitcell
xr1c1 bl1 blb1 wl1 vpw vdd vss bitcell
xr1c2 bl2 blb2 wl1 vpw vdd vss bitcell
xr1c3 bl3 blb3 wl1 vpw vdd vss bitcell
xr2c0 bl0 blb0 wl2 vpw vdd vss bitcell
xr2c1 bl1 blb1 wl2 vpw vdd vss bitcell
xr2c2 bl2 blb2 wl2 vpw vdd vss bitcell
xr2c3 bl3 blb3 wl2 vpw vdd vss bitcell
xr3c0 bl0 blb0 wl3 vpw vdd vss bitcell
xr3c1 bl1 blb1 wl3 vpw vdd vss bitcell
xr3c2 bl2 blb2 wl3 vpw vdd vss bitcell
xr3c3 bl3 blb3 wl3 vpw vdd vss bitcell
xr4c0 bl0 blb0 wl4 vpw vdd vss bitcell
xr4c1 bl1 blb1 wl4 vpw vdd vss bitcell
xr4c2 bl2 blb2 wl4 vpw vdd vss bitcell
xr4c3 bl3 blb3 wl4 vpw vdd vss bitcell
xr5c0 bl0 blb0 wl5 vpw vdd vss bitcell
xr5c1 bl1 blb1 wl5 vpw vdd vss bitcell
xr5c2 bl2 blb2 wl5 vpw vdd vss bitcell
xr5c3 bl3 blb3 wl5 vpw vdd vss bitcell
xr6c0 bl0 blb0 wl6 vpw vdd vss bitcell
xr6c1 bl1 blb1 wl6 vpw vdd vss bitcell
xr6c2 bl2 blb2 wl6 vpw vdd vss bitcell
xr6c3 bl3 blb3 wl6 vpw vdd vss bitcell
xr7c0 bl0 blb0 wl7 vpw vdd vss bitcell
xr7c1 bl1 blb1 wl7 vpw vdd vss bitcell
xr7c2 bl2 blb2 wl7 vpw vdd vss bitcell
xr7c3 bl3 blb3 wl7 vpw vdd vss bitcell
xr8c0 bl0 blb0 wl8 vpw vdd vss bitcell
xr8c1 bl1 blb1 wl8 vpw vdd vss bitcell
xr8c2 bl2 blb2 wl8 vpw vdd vss bitcell
xr8c3 bl3 blb3 wl8 vpw vdd vss bitcell
xr9c0 bl0 blb0 wl9 vpw vdd vss bitcell
xr9c1 bl1 blb1 wl9 vpw vdd vss bitcell
xr9c2 bl2 blb2 wl9 vpw vdd vss bitcell
xr9c3 bl3 blb3 wl9 vpw vdd vss bitcell
xr10c0 bl0 blb0 wl10 vpw vdd vss bitcell
xr10c1 bl1 blb1 wl10 vpw vdd vss bitcell
xr10c2 bl2 blb2 wl10 vpw vdd vss bitcell
xr10c3 bl3 blb3 wl10 vpw vdd vss bitcell
xr11c0 bl0 blb0 wl11 vpw vdd vss bitcell
xr11c1 bl1 blb1 wl11 vpw vdd vss bitcell
xr11c2 bl2 blb2 wl11 vpw vdd vss bitcell
xr11c3 bl3 blb3 wl11 vpw vdd vss bitcell
xr12c0 bl0 blb0 wl12 vpw vdd vss bitcell
xr12c1 bl1 blb1 wl12 vpw vdd vss bitcell
xr12c2 bl2 blb2 wl12 vpw vdd vss bitcell
xr12c3 bl3 blb3 wl12 vpw vdd vss bitcell
xr13c0 bl0 blb0 wl13 vpw vdd vss bitcell
xr13c1 bl1 blb1 wl13 vpw vdd vss bitcell
xr13c2 bl2 blb2 wl13 vpw vdd vss bitcell
xr13c3 bl3 blb3 wl13 vpw vdd vss bitcell
xr14c0 bl0 blb0 wl14 vpw vdd vss bitcell
xr14c1 bl1 blb1 wl14 vpw vdd vss bitcell
xr14c2 bl2 blb2 wl14 vpw vdd vss bitcell
xr14c3 bl3 blb3 wl14 vpw vdd vss bitcell
xr15c0 bl0 blb0 wl15 vpw vdd vss bitcell
xr15c1 bl1 blb1 wl15 vpw vdd vss bitcell
xr15c2 bl2 blb2 wl15 vpw vdd vss bitcell
xr15c3 bl3 blb3 wl15 vpw vdd vss bitcell

* bitline wire, 6 ff each
cbl0 bl0 vss 6f
cblb0 blb0 vss 6f
cbl1 bl1 vss 6f
cblb1 blb1 vss 6f
cbl2 bl2 vss 6f
cblb2 blb2 vss 6f
cbl3 bl3 vss 6f
cblb3 blb3 vss 6f
* wordline wire, 1 ff each
cwl0 wl0 vss 1f
cwl1 wl1 vss 1f
cwl2 wl2 vss 1f
cwl3 wl3 vss 1f
cwl4 wl4 vss 1f
cwl5 wl5 vss 1f
cwl6 wl6 vss 1f
cwl7 wl7 vss 1f
cwl8 wl8 vss 1f
cwl9 wl9 vss 1f
cwl10 wl10 vss 1f
cwl11 wl11 vss 1f
cwl12 wl12 vss 1f
cwl13 wl13 vss 1f
cwl14 wl14 vss 1f
cwl15 wl15 vss 1f

* p-well to deep n-well as its capacitance at bias, and deep n-well to substrate; the cell nmos
* junctions are in their ad and as
xdwell vpw vdd well_junction area=332.5 perim=48 vsup={vsup}
xddnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=650 perim=51
.ends array_slice
