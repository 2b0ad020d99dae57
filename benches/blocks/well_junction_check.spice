* the kit's p-well diode and the array's replacement side by side, each well swung from 0 to 0.3 V
* and back as the bias switch does, at the full-rate and the economy supply
.include ../../netlist/well_junction.spice

* each device has a deep n-well source of its own, where its junction current is read; the zero-volt
* source in series with the full-rate diode reads the same current at the anode, behind the model's rs
vwell well 0 pwl(0 0 1n 0 3n 0.3 20n 0.3 22n 0 40n 0)
vanode well anode 0
vdiode_full dnw_diode_full 0 {vdd}
vcap_full dnw_cap_full 0 {vdd}
vdiode_eco dnw_diode_eco 0 {vdd_eco}
vcap_eco dnw_cap_eco 0 {vdd_eco}
xdiode_full anode dnw_diode_full sky130_fd_pr__model__parasitic__diode_pw2dn area=1330 perim=192
xcap_full well dnw_cap_full well_junction vsup={vdd}
xdiode_eco well dnw_diode_eco sky130_fd_pr__model__parasitic__diode_pw2dn area=1330 perim=192
xcap_eco well dnw_cap_eco well_junction vsup={vdd_eco}

.control
showmod d.xdiode_full.dsky130_fd_pr__model__parasitic__diode_pw2dn : rs
tran 10p 40n

* charge over the rise, read at the deep n-well
meas tran diode_full integ i(vdiode_full) from=0.5n to=15n
meas tran cap_full integ i(vcap_full) from=0.5n to=15n
meas tran diode_eco integ i(vdiode_eco) from=0.5n to=15n
meas tran cap_eco integ i(vcap_eco) from=0.5n to=15n
let charge_full_fc = 1e15*diode_full
let charge_eco_fc = 1e15*diode_eco
let charge_error_full_pct = 100*(cap_full/diode_full - 1)
let charge_error_eco_pct = 100*(cap_eco/diode_eco - 1)
print charge_full_fc charge_eco_fc charge_error_full_pct charge_error_eco_pct

* reverse leakage with the well at 0.3 V and at 0 V
meas tran on_full avg i(vdiode_full) from=10n to=19n
meas tran off_full avg i(vdiode_full) from=30n to=39n
meas tran on_eco avg i(vdiode_eco) from=10n to=19n
meas tran off_eco avg i(vdiode_eco) from=30n to=39n
let leakage_full_on_pa = 1e12*on_full
let leakage_full_off_pa = 1e12*off_full
let leakage_eco_on_pa = 1e12*on_eco
let leakage_eco_off_pa = 1e12*off_eco
print leakage_full_on_pa leakage_full_off_pa leakage_eco_on_pa leakage_eco_off_pa

* the same junction current read at the anode, where the model's rs of about 7e-13 ohm turns each
* rounding of the node voltage into microamperes
meas tran anode avg i(vanode) from=10n to=19n
let anode_current_ua = 1e6*anode
print anode_current_ua
.endc
