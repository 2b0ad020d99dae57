senseamp offset: input offset of one amplifier by bisection, data lines floating at SAE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/senseamp.spice

.param mode=0
.param vsup={mode*vdd_eco + (1 - mode)*vdd}
.csparam vsup={vsup}

vdd vdd 0 {vsup}
vdrv vdrv 0 {vsup}

xsa dl dlb sae q qlat qlat_b vdd 0 senseamp
cq q 0 20f

* data lines: precharged, then one pulled toward vsup - |x| through 1 kohm and released before
* sae, so that the amplifier's kickback lands on floating lines as in a read
cdl dl 0 28f  $ bitline, mux and data line
cdlb dlb 0 28f
xpredl dl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpredlb dlb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpch pch_in 0 pwl(0 0 1.0n 0 1.1n {vsup})
xbpch pch_in 0 0 vdrv vdrv pch_b sky130_fd_sc_hd__buf_2
vwin win 0 pwl(0 0 1.35n 0 1.4n 1 1.9n 1 1.95n 0)
vx x 0 0
bdl dl 0 i='v(win)*1m*max(v(dl) - (vsup - max(v(x), 0)), 0)'
bdlb dlb 0 i='v(win)*1m*max(v(dlb) - (vsup - max(-v(x), 0)), 0)'

vsae sae_in 0 pwl(0 0 2.0n 0 2.1n {vsup})
xbsae sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_4
csae sae 0 106f  $ the other three amplifiers and the drawn sae wire, as in the timing bench

* q starts low, as in the margins bench's search
.ic v(qlat)=0 v(qlat_b)={vsup}

.control
save sae dl dlb qlat

* ends of the bracket first, then bisection over x (dl lowered where positive) to 0.6 mv. the
* output latch is read 2.5 ns after sae, because near the flip the amplifier resolves slowly and
* a read at 1 ns counts every late decision as a 0, which moved the mean by up to 35 mv
let half = vsup/2
set low = -0.15
set high = 0.15
set dlow = 0
set dhigh = 0
let ok = 1
let step = 0
repeat 10
  if step = 0
    let xv = -0.15
  else
    if step = 1
      let xv = 0.15
    else
      let xv = ($low + $high)/2
    end
  end
  alter vx dc = $&xv
  tran 5p 6.5n
  let diff = v(dl) - v(dlb)
  meas tran tsae when v(sae)=$&half rise=1
  meas tran dsae find diff at=$&tsae
  let tdec = tsae + 2.5e-9
  meas tran qdec find v(qlat) at=$&tdec
  if step = 0
    if qdec lt half
      let ok = 0
    end
    set dlow = "$&dsae"
  else
    if step = 1
      if qdec gt half
        let ok = 0
      end
      set dhigh = "$&dsae"
    else
      if qdec gt half
        set low = "$&xv"
        set dlow = "$&dsae"
      else
        set high = "$&xv"
        set dhigh = "$&dsae"
      end
    end
  end
  destroy $curplot
  let step = step + 1
end
if ok = 0
  echo "Error: the bracket holds no flip"
  quit 1
end
let offset_mv = 1e3*($dlow + $dhigh)/2
let bracket_mv = 1e3*abs($dlow - $dhigh)
print offset_mv bracket_mv
.endc
.end
