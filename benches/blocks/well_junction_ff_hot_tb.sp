well junction at ff_hot: the kit's p-well diode against the array's capacitance at bias
.include ../../build/models/ff_hot.spice
.include ../../benches/blocks/well_junction_check.spice
.end
