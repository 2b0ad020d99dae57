well junction at ss_cold: the kit's p-well diode against the array's capacitance at bias
.include ../../build/models/ss_cold.spice
.include ../../benches/blocks/well_junction_check.spice
.end
