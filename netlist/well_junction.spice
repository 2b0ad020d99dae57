* p-well to deep n-well junction of the cell array, as its capacitance at bias
.subckt well_junction pw dnw area=1330 perim=192 vsup=1.8

* The junction is reverse-biased in every state (well at 0 or 0.3 V, deep n-well at the supply),
* so it is carried as its capacitance at the middle of the well's swing. Area and sidewall terms
* follow the kit's pw2dn model at its 30 C reference (cj = sw_pw_dnw_cj F/m2, 0.382 fF/um2 at tt,
* mj 0.33982, pb 0.58758, cjsw 0.374 fF/um scaled by sw_func_pw_dnw_cj, mjsw 0.23357, php 0.5348),
* about 375 fF at tt and 1.8 V for the whole array. The kit's diode itself is not used, because its
* series resistance, 900e-12 ohm over the area factor, comes out near 1e-12 ohm here and makes the
* well node so stiff that its currents drown in rounding. One-diode decks compare the two.
cjunction pw dnw {area*sw_pw_dnw_cj*1e-12*pow(1+(vsup-0.15)/0.58758, -0.33982)
+ + perim*3.743e-16*sw_func_pw_dnw_cj*pow(1+(vsup-0.15)/0.5348, -0.23357)}
.ends well_junction
