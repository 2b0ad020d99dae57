* one data bit: four columns of precharge, the mux, write driver, sense amplifier and a quarter of the well switch
.include precharge.spice
.include colmux.spice
.include writedriver.spice
.include senseamp.spice
.include wellswitch.spice
.subckt bitslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 pch_b sae wden d q fbb vpwb vpw vdd vss
xpc0 bl0 blb0 pch_b vdd precharge
xpc1 bl1 blb1 pch_b vdd precharge
xpc2 bl2 blb2 pch_b vdd precharge
xpc3 bl3 blb3 pch_b vdd precharge
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3 dl dlb vdd vss colmux
xpcd dl dlb pch_b vdd precharge
xwd d wden dl dlb vdd vss writedriver
xsa dl dlb sae q qlat qlat_b vdd vss senseamp
xws fbb vpwb vpw vdd vss wellswitch
.ends bitslice
