Akimbo-Ram column change at full rate: writes that follow an access to another column of the same row
* pin vectors, read by the d_source in the harness; A holds the address before until the setup
.param mode=0
.model pins d_source(input_file="$ROOT/tests/cases/column_change_full.vec")
.include ../tests/cases/column_change_full_saves.spice
.include column_change.spice
.end
