Akimbo-Ram column change in economy: writes that follow an access to another column of the same row
* pin vectors, read by the d_source in the harness; A holds the address before until the setup
.param mode=1
.model pins d_source(input_file="$ROOT/tests/cases/column_change_economy.vec")
.include ../tests/cases/column_change_economy_saves.spice
.include column_change.spice
.end
