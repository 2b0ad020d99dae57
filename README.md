# Akimbo-Ram

Akimbo-Ram is a 64-word by 4-bit single-port SRAM macro for the SKY130 process, sized for the
port-statistics and descriptor tables of an Ethernet switch. Its 16 x 16 array of logic-rule
6T cells sits in one p-well over deep n-well. While the macro is active a well switch
forward-biases that p-well to the 0.3 V bench supply VPWB, which strengthens the pass gates,
and in sleep it grounds the well to cut leakage. A MODE pin selects full rate (1.62 to 1.98 V,
100 MHz) or economy (1.33 to 1.47 V, 25 MHz), and a wake sequencer written in SystemVerilog
takes the macro into and out of sleep.

```
  A[5:2] ──> rowdec ──── WL[15:0] ────> array 16 x 16 bitcell (NMOS body = VPW)
  A[1:0] ──> coldec ── CS[3:0], CS_B[3:0] ──┐          │ BL/BLB[15:0]      │ VPW
  CLK, CEN, WEN, MODE ──> timing ── WLEN ──> rowdec    v                   │
                            │ PCH_B, SAE, WDEN ──> bitslice x4 (bit b = columns 4b..4b+3)
  SLEEP, WAKE[1:0], RST_N ──> wakeseq ── CLAMP ──> timing     precharge, colmux,
                                        ── FBB ───> bitslice   writedriver, senseamp,
                                        ── READY ─> timing, pin  wellswitch ── VPW
  D[3:0] ──> bitslice ──> Q[3:0] (20 fF each)                 VPWB (0.3 V) ──┘
```

## Results

Figures from the sign-off run in a fresh clone (commit d463466, every corner of each row, with
the bit slice's extracted layout and the other blocks' schematics; `doc/run_records.rst` holds
every figure and its run, and `doc/datasheet.rst` is the datasheet). The drawn slice is signed
off (SIGNOFF PASS). The macro is not: its run ends SIGNOFF OPEN, with 41 of 42 rows met and the
four planted faults caught. A read fires SAE after the wordline has fallen, so the data
lines carry the selected bitlines' differential, and the read pulse scales with the gate delay:
a pulse long enough for the timing block's WLEN row at the fastest corner puts the differential
at tt past 500 mV on the routed slice, so that row is open in `signoff/pending` until the read
tap is derived again on the redrawn slice:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Full rate, bits wrong (64 words) | 0 | 0 | every corner |
| Full-rate access | 4.5 ns | 2.16 ns | ss_cold |
| Economy, bits wrong (32 words) | 0 | 0 | every corner |
| Economy access | 12 ns | 4.55 ns | ss_cold |
| Read margin, mean minus 3 sigma of 30 seeds, each read with its worst neighbours | 40 mV | 109.7 mV | fs_hot, economy, of the rows' corners (not run at ff, 0 C, 1.33 V in economy) |
| Differential at SAE, nominal (project rows) | 150 to 500 mV | 226.0 to 469.8 mV | fs_hot economy, tt full rate |
| Data lines' share of the bitlines' differential at SAE, nominal (project row) | 70% | 92.7% | sf_cold, economy |
| Wordline to SAE, margins bench against the macro (project row) | 30 ps | 23.7 ps | tt |
| Write level, every seed | 80% | 99.0% | sf_cold at full rate |
| Half-select disturb, every seed | 30% | 13.9% | ff_hot, full rate (project row) |
| Half-selected cells that flip | 0 | 0 | every seed |
| Wake time | 30 ns | 26.5 ns | ss_cold |
| Wake data, bits wrong | 0 | 0 | every corner |
| Standby current | 2 uA | 0.294 uA | ff_hot |
| Active power | 0.6 mW | 0.474 mW | tt |
| Model against the transistors' access, as measured and as shipped | 10% | 5.8%, 5.8% | ff_hot |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| Sequencer's flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.135 ns, 0.199 ns | slow corner |
| Sequencer in economy: setup and hold slack (project rows) | 0 ns, 0 ns | 0.501 ns, 0.210 ns | ss, 1.28 V |
| Address check, bits wrong | 0 | 0 | tt |
| Writes at 0.5 ns of address setup after an access to another column of the row: bits wrong in the words left behind (project rows) | 0 | 0 | every corner, both modes |
| Timing block rows (setup, SAE, sense) | see `signoff/akimbo_ram.toml` | all met | every corner, both modes, 0 and 85 C |
| Timing block, WLEN width in a read (project row) | 0.21 ns | 0.178 ns, unmet (open) | ff, 0 C, full rate |
| Bit slice: DRC, LVS, SAE to Q in both modes | 0 errors, match, 1.5 ns | 0, match, 1.36 ns | ss_cold, economy |

The run took 39.6 minutes on 8 cores, eight runs at a time, and 263.9 CPU minutes, over the
budget of 200. Side by side on the same machine, the full-rate and economy benches at tt took
as long on the circuits before this run's column decoder as on its own (761 and 496 CPU s
against 757 and 481, four runs at a time), and half as long again as in the run records'
earlier sign-off runs (499 and 326 s in the run of commit 3d9425c, which took 164.3 CPU minutes
in all). So the machine ran the same decks about 1.5 times slower than on those days, and the
two column-change benches add 17.9 CPU minutes. A second run of the same decks an hour later
took 326.7 CPU minutes and 48.0 minutes. The budget's miss is in `signoff/pending`, with
everything else that is still open.

## Commands

The main job writes the full-rate checkerboard into the macro at the typical corner, reads it
back and prints the access time and the count of wrong bits. It runs on the drawn bit slice's
extraction and takes about 10 CPU minutes:

    make fullrate

The tests (the measurement code's unit tests, then the whole sign-off run at every corner):

    make test

`make blocks` runs the block check decks under `benches/blocks/`, outside CI. `make layout` draws
the bit slice in Magic (part of `make build`), and `make layout-image` redraws its picture.

`make logic` runs the logic bench and the reset test of the wake sequencer and the real-number
model in Icarus. `make model CORNER=ss_cold` runs the model bench at one corner: block runs give
the model its delays, and three reads of the whole macro in each mode check its access time.
`make model-params` runs the model bench at the five corners, two at a time, and writes the
model's parameter sets to `rtl/akimbo_ram_corners.sv`, which is committed. Run it again after
any change to the timing block, the decoders or the bit slice, since the row
model_shipped_agreement judges the committed sets. The datasheet is `doc/datasheet.rst`.

`make flow` runs the wake sequencer through the stock OpenROAD flow on sky130hd and prints its
routing violations and its setup and hold slack, as the flow bench does. `make plots RUN='commit
abc1234'` draws the datasheet's plots under `doc/` from a sign-off run's `spec/values.csv`
(`VALUES=` points at another run's file).

## Tools

The project needs the `signoff` command, which judges every row of the specification from the
benches under `benches/`. Only a run that ends in SIGNOFF PASS is signed off. Rows that are not
met or not built yet are listed with their reasons in `signoff/pending`, and CI prints that list.
It also needs ngspice with XSPICE and `d_cosim`, Icarus Verilog, Magic, the SKY130 PDK under
`$PDK_ROOT`, Yosys with its built-in `read_slang`, OpenROAD and the OpenROAD flow scripts under
`$FLOW_HOME`, and Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs the
Python packages).

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block; `array.spice` and `array_slice.spice` are typed out by `array.py` |
| `layout/` | the bit slice drawn in Magic Tcl from the kit's device generators, and the script that draws its picture |
| `rtl/` | the wake sequencer in synthesisable SystemVerilog, and the macro's real-number model |
| `flow/` | the sequencer's OpenROAD flow: its script, configuration, constraints and timing report |
| `benches/` | the ngspice decks that signoff runs, their shared harness, and `patterns.py`, which writes their pin vectors |
| `benches/blocks/` | block check decks, run by `make blocks` |
| `measure/` | measurement code that reads the benches' waveforms |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds the generated bench inputs and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the macro and of the drawn slice, the locked limits and the pending list |
| `doc/` | the design review, run records, design notes and the datasheet's plots, drawn by `plots.py` |
