* ngspice with xspice merges breakpoints only within ten times delmin, and two of them a few ulps
* apart at a clock corner then stop the run with "timestep too small", so minbreak is raised to 1 fs
.options minbreak=1e-15

* klu runs the whole macro about twice as fast as sparse; the benches use no .noise, which klu breaks.
* reltol of 2e-3 took a quarter fewer steps in a 60 ns run and moved no figure of the power bench
* beyond its fourth digit (0.2651 against 0.2652 mW)
.options klu reltol=2e-3

* device bypass skips re-evaluating a transistor whose terminal voltages have not moved, most of the
* array's cells in any step. it took a fifth off the full-rate bench at tt and moved its access by
* 1 ps and the power bench's figure by 0.1% (run records, step control)
.options bypass=1

* gear integration: at trtol 7 the trapezoidal rule rang on the clock net (0.1 V from step to
* step) and the full-rate bench dropped reads that it made at trtol 1; gear kept every read and came
* within 25 ps of trtol 1 on each access (run records, step control)
.options method=gear

* supplies; the input buffers have their own so that only the macro's current is in vdd and vpwb
vdd vdd 0 {vsup}
vss vss 0 0
vpwb vpwb 0 0.3
vdrv vdrv 0 {vsup}

* pins from the bench's d_source model named pins, through dac bridges and the kit's buffers
astim [clk_v cen_v wen_v a5_v a4_v a3_v a2_v a1_v a0_v d3_v d2_v d1_v d0_v mode_v sleep_v wake1_v wake0_v rst_n_v] pins
.model levels dac_bridge(out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=100p t_fall=100p)
abridge [clk_v cen_v wen_v a5_v a4_v a3_v a2_v a1_v a0_v d3_v d2_v d1_v d0_v mode_v sleep_v wake1_v wake0_v rst_n_v]
+ [clk_s cen_s wen_s a5_s a4_s a3_s a2_s a1_s a0_s d3_s d2_s d1_s d0_s mode_s sleep_s wake1_s wake0_s rst_n_s] levels
xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbcen cen_s 0 0 vdrv vdrv cen sky130_fd_sc_hd__buf_2
xbwen wen_s 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
xba5 a5_s 0 0 vdrv vdrv a5 sky130_fd_sc_hd__buf_2
xba4 a4_s 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
xba3 a3_s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xba2 a2_s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xba1 a1_s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xba0 a0_s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xbd3 d3_s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xbd2 d2_s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xbd1 d1_s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xbd0 d0_s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xbmode mode_s 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2
xbsleep sleep_s 0 0 vdrv vdrv sleep sky130_fd_sc_hd__buf_2
xbwake1 wake1_s 0 0 vdrv vdrv wake1 sky130_fd_sc_hd__buf_2
xbwake0 wake0_s 0 0 vdrv vdrv wake0 sky130_fd_sc_hd__buf_2
xbrst rst_n_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* the macro, q loaded as the specification states
xram clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 mode sleep wake1 wake0 rst_n ready vdd vss vpwb akimbo_ram vsup={vsup}
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f
