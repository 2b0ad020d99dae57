PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
NGSPICE ?= ngspice
IVERILOG ?= iverilog
CONFIG := signoff/akimbo_ram.toml
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
HD_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

corner_process_tt := tt
corner_vdd_tt := 1.8
corner_eco_tt := 1.4
corner_temp_tt := 27
corner_process_ss_cold := ss
corner_vdd_ss_cold := 1.62
corner_eco_ss_cold := 1.33
corner_temp_ss_cold := 0
corner_process_ff_hot := ff
corner_vdd_ff_hot := 1.98
corner_eco_ff_hot := 1.47
corner_temp_ff_hot := 85
corner_process_fs_hot := fs
corner_vdd_fs_hot := 1.62
corner_eco_fs_hot := 1.33
corner_temp_fs_hot := 85
corner_process_sf_cold := sf
corner_vdd_sf_cold := 1.62
corner_eco_sf_cold := 1.33
corner_temp_sf_cold := 0
CORNERS := tt ss_cold ff_hot fs_hot sf_cold

CASES := $(foreach bench,fullrate addressing economy wake standby power,tests/cases/$(bench).vec tests/cases/$(bench).reads) \
	$(foreach bench,column_change_full column_change_economy,tests/cases/$(bench).vec tests/cases/$(bench).words \
	tests/cases/$(bench)_saves.spice)
BACKGROUNDS := tests/cases/array_ic_inverse.spice tests/cases/array_ic_checker.spice tests/cases/array_saves.spice \
	tests/cases/array_ic_inverse_slice.spice tests/cases/array_ic_margins_slice.spice

.PHONY: all build models wakeseq array cases layout layout-image

all: build

build: wakeseq models layout

wakeseq: build/wake_seq.vvp

build/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# generated netlists and bench inputs, committed with their generators
array: netlist/array.spice netlist/array_slice.spice $(BACKGROUNDS)

netlist/array.spice: netlist/array.py
	$(PYTHON) netlist/array.py > $@

netlist/array_slice.spice: netlist/array.py
	$(PYTHON) netlist/array.py --columns 4 > $@

tests/cases/array_ic_%.spice: netlist/array.py
	$(PYTHON) netlist/array.py --ic $* --path xram.xarray > $@

# the model bench's block runs' slice, row 15 and its neighbours included
tests/cases/array_ic_inverse_slice.spice: netlist/array.py
	$(PYTHON) netlist/array.py --ic inverse --path xarray --columns 4 > $@

# the margins bench's slice, with the data pattern of its reads
tests/cases/array_ic_margins_slice.spice: netlist/array.py
	$(PYTHON) netlist/array.py --ic margins --path xarray --columns 4 > $@

tests/cases/array_saves.spice: netlist/array.py
	$(PYTHON) netlist/array.py --saves --path xram.xarray > $@

cases: $(CASES)

$(CASES) &: benches/patterns.py
	$(PYTHON) benches/patterns.py

# drawn bit slice; magic reads the script from a file, so a failed script must leave no gds behind
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: build/layout/bitslice.gds

build/layout/bitslice.gds: layout/bitslice.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bitslice.tcl < /dev/null > build/layout/bitslice.log 2>&1
	@test -s $@ || { tail -20 build/layout/bitslice.log; exit 1; }

# the committed picture of the slice, remade by hand after a change to the script
PYTHON_EXE ?= python3
layout-image: build/layout/bitslice.gds
	$(PYTHON_EXE) layout/plot.py build/layout/bitslice.gds doc/bitslice_layout.png

# model headers for the block decks under benches/blocks
models: $(foreach c,$(CORNERS),build/models/$(c).spice)

build/models/%.spice: Makefile
	@mkdir -p build/models
	printf '.lib $(COMBINED) $(corner_process_$*)\n.include $(HD_SPICE)\n.temp $(corner_temp_$*)\n.param vdd=$(corner_vdd_$*) vdd_eco=$(corner_eco_$*)\n.option num_threads=1\n' > $@

.PHONY: fullrate logic test pytest signoff blocks margins-corners flow plots model model-vectors model-params

# main job: full-rate write and read-back at typical
fullrate: build
	signoff sim $(CONFIG) fullrate --corner tt

# model and wake sequencer in icarus: the logic bench and the reset test
logic:
	$(PYTHON) tests/logic/run_logic.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn slice's own configuration first, then the macro's; both run even if the first fails.
# as many runs at a time as the machine has cores
JOBS ?= $(shell nproc)
signoff: build
	@status=0; signoff run signoff/bitslice.toml -j $(JOBS) || status=1; signoff run $(CONFIG) -j $(JOBS) || status=1; exit $$status

# block check decks at typical, outside ci; the netlists are copied with $$ROOT filled in, as signoff does
BLOCK_DECKS := $(wildcard benches/blocks/*_tb.sp)
blocks: build
	@mkdir -p build/blocks/netlist
	@for file in netlist/*.spice; do sed 's#\$$ROOT#$(CURDIR)#g' $$file > build/blocks/$$file; done
	@printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/blocks/.spiceinit
	@for deck in $(BLOCK_DECKS); do \
		name=$$(basename $$deck .sp); \
		sed -e 's#\.\./\.\./netlist/#$(CURDIR)/build/blocks/netlist/#g' -e 's#\.\./\.\./#$(CURDIR)/#g' $$deck > build/blocks/$$name.sp; \
		(cd build/blocks && $(NGSPICE) -b $$name.sp > $$name.log 2>&1) || exit 1; \
		echo "$$name:"; grep -E '^[a-z_0-9]+ += ' build/blocks/$$name.log; \
	done

# nominal margins at all five corners, outside ci; the rows themselves run at fs_hot and sf_cold over mismatch
margins-corners: build
	@status=0; for mode in 0 1; do for corner in $(CORNERS); do \
		signoff sim $(CONFIG) margins --corner $$corner --samples 0 --at mode=$$mode --at offset_search=1 \
			--out build/signoff/margins_$${corner}_$$mode || status=1; \
	done; done; exit $$status

# the sequencer through the stock OpenROAD flow, as the flow bench runs it
flow:
	flow/run.sh

# the datasheet's plots from a sign-off run; RUN names that run in the titles (its commit)
VALUES ?= build/signoff/akimbo_ram/spec/values.csv
plots:
	@test -n "$(RUN)" || { echo "plots: name the run, as in make plots RUN='commit abc1234'" >&2; exit 1; }
	$(PYTHON) doc/plots.py $(VALUES) --run "$(RUN)" --out doc

# the model bench at one corner, outside ci: block runs, the model in icarus and two short reads of the macro
CORNER ?= tt
model: build
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# the model bench's pin vectors and time points, committed with their generator
model-vectors:
	$(PYTHON) benches/model/vectors.py

# the model's parameter set at each corner, committed with its generator: the model bench at the
# five corners, two at a time, then rtl/akimbo_ram_corners.sv from their figures
model-params: build
	$(PYTHON) rtl/model_corners.py --runs build/model_corners --jobs 2
