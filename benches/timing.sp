Akimbo-Ram timing: clock-gate setup, sense enable and wordline pulse of the timing block
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/timing.spice
.include ../netlist/senseamp.spice

* mode 1 is economy, at vdd_eco and 25 MHz
.param mode=0
.param vsup={vdd + mode*(vdd_eco - vdd)}
.param half={vsup/2}
.param per={10n + mode*30n}
.param t0=2n
.param edge=100p
.param setup=0.5n
.param dv=0.11
.func rising(k) {t0 + k*per}
.func falling(k) {t0 + k*per + per/2}
.func early(k) {t0 + k*per - setup}

* supplies, with their own for the input buffers
vdd vdd 0 {vsup}
vdrv vdrv 0 {vsup}

* cycles: 0 clamped, 1 write, 2 read after the write, 3 cen rises at setup, 4 read,
* 5 ready low, 6 clamped again
* cen and wen carry their inverted values from each falling edge and their true values
* from 0.5 ns before the rising edge, the setup that the ports allow
vclk clk_src 0 pulse(0 {vsup} {t0} {edge} {edge} {per/2-edge} {per})
vcen cen_src 0 pwl(0 {vsup} {early(0)} {vsup} {early(0)+edge} 0
+ {falling(0)} 0 {falling(0)+edge} {vsup} {early(1)} {vsup} {early(1)+edge} 0
+ {falling(1)} 0 {falling(1)+edge} {vsup} {early(2)} {vsup} {early(2)+edge} 0
+ {early(3)} 0 {early(3)+edge} {vsup}
+ {falling(3)} {vsup} {early(4)} {vsup} {early(4)+edge} 0
+ {falling(4)} 0 {falling(4)+edge} {vsup} {early(5)} {vsup} {early(5)+edge} 0
+ {falling(5)} 0 {falling(5)+edge} {vsup} {early(6)} {vsup} {early(6)+edge} 0)
vwen wen_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} {vsup} {early(1)} {vsup} {early(1)+edge} 0
+ {falling(1)} 0 {falling(1)+edge} 0 {early(2)} 0 {early(2)+edge} {vsup}
+ {falling(2)} {vsup} {falling(2)+edge} 0 {early(3)} 0 {early(3)+edge} {vsup}
+ {falling(3)} {vsup} {falling(3)+edge} 0 {early(4)} 0 {early(4)+edge} {vsup})
vclamp clamp_src 0 pwl(0 {vsup} {falling(0)} {vsup} {falling(0)+edge} 0 {falling(5)} 0 {falling(5)+edge} {vsup})
vready ready_src 0 pwl(0 {vsup} {falling(4)} {vsup} {falling(4)+edge} 0 {falling(5)} 0 {falling(5)+edge} {vsup})
vmode mode_src 0 {mode*vsup}

xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbcen cen_src 0 0 vdrv vdrv cen sky130_fd_sc_hd__buf_2
xbwen wen_src 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
xbclamp clamp_src 0 0 vdrv vdrv clamp sky130_fd_sc_hd__buf_2
xbready ready_src 0 0 vdrv vdrv ready sky130_fd_sc_hd__buf_2
xbmode mode_src 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2

xdut clk cen wen mode ready clamp wlen pch_b sae wden vdd 0 timing

* loads of the macro, one amplifier on sae as transistors
cwlen wlen 0 30f  $ 16 nand3 inputs at 1.5 fF, 6 fF of wire along 58 um of decoder
cpch pch_b 0 126f  $ 48 precharge and equalize gates at 1.6 fF, 12 data-line precharge gates at 1.9 fF, 5.85 fF of drawn wire a slice and 2.4 fF to the first
csae sae 0 106f  $ 3 more amplifiers at 14 fF, 15.5 fF of drawn wire a slice and 2.4 fF to the first
cwden wden 0 31f  $ 4 write drivers at 5 fF, 2.15 fF of drawn wire a slice and 2.4 fF to the first
xsa dl dlb sae q qlat qlat_b vdd 0 senseamp
cq q 0 20f

* data lines of the amplifier, 110 mV apart from the rising edge of each read, the least
* differential at SAE in the read-margin budget: dlb low for the 1 of cycle 2, dl low for the
* 0 of cycle 4
vdl dl 0 pwl(0 {vsup} {rising(4)} {vsup} {rising(4)+edge} {vsup-dv} {falling(4)} {vsup-dv} {falling(4)+edge} {vsup})
vdlb dlb 0 pwl(0 {vsup} {rising(2)} {vsup} {rising(2)+edge} {vsup-dv} {falling(2)} {vsup-dv} {falling(2)+edge} {vsup})
.ic v(qlat)=0 v(qlat_b)={vsup}

* a 20 ps step keeps SAE's width within 1% of a 5 ps run at reltol 1e-4 (0.486 against
* 0.482 ns at ff_hot, full rate, 0 C), where 50 ps gave 0.501 ns. economy's four times longer
* cycles take 60 ps, which halved its run time and moved WLEN's width by at most 4.0%, SAE's by
* 0.6% and resolve_ns by 6.4% at ff_hot and ss_cold at 0 and 85 C against 20 ps (run records,
* step control)
.tran {20p + mode*40p} {rising(7)}
.save v(clk) v(wlen) v(pch_b) v(sae) v(wden) v(q) v(xdut.latch)

* clock-gate latch at each rising edge, as a share of the supply toward the value that the
* cycle needs: high for an access, low for none
.meas tran latch1 find v(xdut.latch) when v(clk)={half} rise=2
.meas tran latch2 find v(xdut.latch) when v(clk)={half} rise=3
.meas tran latch3 find v(xdut.latch) when v(clk)={half} rise=4
.meas tran latch4 find v(xdut.latch) when v(clk)={half} rise=5
.meas tran latch_margin_pct param='min(min(latch1, latch2), min(vsup - latch3, latch4))/vsup*100'

* peaks in each cycle, from its rising edge to the next
.meas tran wlen0 max v(wlen) from={rising(0)} to={rising(1)}
.meas tran sae0 max v(sae) from={rising(0)} to={rising(1)}
.meas tran wden0 max v(wden) from={rising(0)} to={rising(1)}
.meas tran pch0 max v(pch_b) from={rising(0)} to={rising(1)}
.meas tran wlen1 max v(wlen) from={rising(1)} to={rising(2)}
.meas tran sae1 max v(sae) from={rising(1)} to={rising(2)}
.meas tran wden1 max v(wden) from={rising(1)} to={rising(2)}
.meas tran pch1 max v(pch_b) from={rising(1)} to={rising(2)}
.meas tran wlen2 max v(wlen) from={rising(2)} to={rising(3)}
.meas tran sae2 max v(sae) from={rising(2)} to={rising(3)}
.meas tran wden2 max v(wden) from={rising(2)} to={rising(3)}
.meas tran pch2 max v(pch_b) from={rising(2)} to={rising(3)}
.meas tran wlen3 max v(wlen) from={rising(3)} to={rising(4)}
.meas tran sae3 max v(sae) from={rising(3)} to={rising(4)}
.meas tran wden3 max v(wden) from={rising(3)} to={rising(4)}
.meas tran pch3 max v(pch_b) from={rising(3)} to={rising(4)}
.meas tran wlen4 max v(wlen) from={rising(4)} to={rising(5)}
.meas tran sae4 max v(sae) from={rising(4)} to={rising(5)}
.meas tran wden4 max v(wden) from={rising(4)} to={rising(5)}
.meas tran pch4 max v(pch_b) from={rising(4)} to={rising(5)}
.meas tran wlen5 max v(wlen) from={rising(5)} to={rising(6)}
.meas tran sae5 max v(sae) from={rising(5)} to={rising(6)}
.meas tran wden5 max v(wden) from={rising(5)} to={rising(6)}
.meas tran pch5 max v(pch_b) from={rising(5)} to={rising(6)}
.meas tran wlen6 max v(wlen) from={rising(6)} to={rising(7)}
.meas tran sae6 max v(sae) from={rising(6)} to={rising(7)}
.meas tran wden6 max v(wden) from={rising(6)} to={rising(7)}
.meas tran pch6 max v(pch_b) from={rising(6)} to={rising(7)}

* cycles whose outputs are wrong
.meas tran bad0 param='((wlen0 > half) + (sae0 > half) + (wden0 > half) + (pch0 > half)) > 0'
.meas tran bad1 param='((wlen1 < half) + (sae1 > half) + (wden1 < half) + (pch1 < half)) > 0'
.meas tran bad2 param='((wlen2 < half) + (sae2 < half) + (wden2 > half) + (pch2 < half)) > 0'
.meas tran bad3 param='((wlen3 > half) + (sae3 > half) + (wden3 > half) + (pch3 > half)) > 0'
.meas tran bad4 param='((wlen4 < half) + (sae4 < half) + (wden4 > half) + (pch4 < half)) > 0'
.meas tran bad5 param='((wlen5 > half) + (sae5 > half) + (wden5 > half) + (pch5 > half)) > 0'
.meas tran bad6 param='((wlen6 > half) + (sae6 > half) + (wden6 > half) + (pch6 > half)) > 0'
.meas tran setup_errors param='bad0 + bad1 + bad2 + bad3 + bad4 + bad5 + bad6'

* sense enable in the read after the write, widths as the area over the supply, which
* equals the width at half supply for like edges and never fails on a runt
.meas tran sae_peak_pct param='sae2/vsup*100'
.meas tran sae_area integ v(sae) from={rising(2)} to={rising(3)}
.meas tran sae_width_ns param='sae_area/vsup*1e9'

* amplifier output after each read
.meas tran q2 find v(q) at={rising(3)}
.meas tran q4 find v(q) at={rising(5)}
.meas tran read_errors param='(q2 < half) + (q4 > half)'

* resolve time, sae at half supply to the output latch at half supply, worse of the two reads;
* these find nothing when sae stays low, and the rows above judge that case
.meas tran sae_rise2 when v(sae)={half} rise=1 from={rising(2)} to={rising(3)}
.meas tran q_rise2 when v(q)={half} rise=1 from={rising(2)} to={rising(3)}
.meas tran sae_rise4 when v(sae)={half} rise=1 from={rising(4)} to={rising(5)}
.meas tran q_fall4 when v(q)={half} fall=1 from={rising(4)} to={rising(5)}
.meas tran resolve_ns param='max(q_rise2 - sae_rise2, q_fall4 - sae_rise4)*1e9'
.meas tran sae_slack_ns param='sae_width_ns - resolve_ns'

* wordline enable, narrower of the two reads
.meas tran wlen_area2 integ v(wlen) from={rising(2)} to={rising(3)}
.meas tran wlen_area4 integ v(wlen) from={rising(4)} to={rising(5)}
.meas tran wlen_width_ns param='min(wlen_area2, wlen_area4)/vsup*1e9'

.end
