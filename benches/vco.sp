* Ferry-TXclock oscillator bench

.param band=0 tap=0.5 supply=1
.param vsup={vdd*supply}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* supplies and bench stimulus
vdd vdd 0 {vsup}
vload vload 0 {vsup}
ven en 0 {vsup}
vsettle settle 0 {vsup}
vctrl vctrl 0 {tap*vdd}
vband0 band0 0 {bit0*vsup}
vband1 band1 0 {bit1*vsup}
vband2 band2 0 {bit2*vsup}

xdut vctrl band0 band1 band2 en settle out out_div vdd 0 vco

* The run starts from the operating point with the bias settled, which the
* filter capacitor on vfix would otherwise take up to about 850 ns to reach. One ring
* node is held low for the operating point only, so the ring starts at once.
.ic v(xdut.ring0)=0

* clock buffer input stages on out
Nbuf_n buf out 0 0 nmos_lvt nfin=3
Nbuf_p buf out vload vload pmos_lvt nfin=3
Nbuf2_n buf2 buf 0 0 nmos_lvt nfin=6
Nbuf2_p buf2 buf vload vload pmos_lvt nfin=6
Cbuf2 buf2 0 {2f*cfac}

* divider clock input on out_div, 5 fins of gate
Ndiv_n div out_div 0 0 nmos_lvt nfin=3
Ndiv_p div out_div vload vload pmos_lvt nfin=2
Ndiv2_n div2 div 0 0 nmos_lvt nfin=3
Ndiv2_p div2 div vload vload pmos_lvt nfin=3
Cdiv2 div2 0 {2f*cfac}
* wire load on each local net of the bench, as on the cells' own nets
Cw_out out 0 {cwire}
Cw_out_div out_div 0 {cwire}
Cw_buf buf 0 {cwire}
Cw_buf2 buf2 0 {cwire}
Cw_div div 0 {cwire}
Cw_div2 div2 0 {cwire}

.control
* The band grid runs 6 periods at a 1.25 ps step, 55 steps a cycle at the
* fastest band at ff; the held band runs 8 periods at 1 ps for its drift
set tstop = 2.8e-9
set tstep = 1.25p
set hstop = 3.5e-9
set hstep = 1p
set tfrom = 0.5e-9
setplot const
let fgrid = vector(40) * 0
let bad = 0
let vnom = 0
let pwr = 0
let duty = 0
let idx = 0
let column = 0
let bound = 0
let pstop = 0
let tries = 0

* band sweep at five taps, slowest band and tap first
* Each point stops a period after its last edge at the frequency of the slower point
* run before it (the tap below, or the band below at the bottom tap), and runs again
* to the full stop if that leaves an edge out.
* The stop is a 'stop when' on time, which pauses the run at its first time point past
* the stop. A tran given that stop as its end can leave ngspice a last step under its
* least step there, which stopped it with "timestep too small" at ss and ff.
foreach k 7 6 5 4 3 2 1 0
  setplot const
  let column = 0
  foreach t 0.23 0.36 0.5 0.64 0.77
    setplot const
    let idx = 5 * $k + column
    let bound = 0
    if column > 0
      let bound = fgrid[idx - 1]
    end
    if column = 0 and $k < 7
      let bound = fgrid[idx + 5]
    end
    let pstop = $tstop
    if bound > 0
      let pstop = $tfrom + 8 / (bound * 1e9)
    end
    if pstop > $tstop
      let pstop = $tstop
    end
    let tries = 0
    while const.tries < 2
      setplot const
      alterparam band = $k
      alterparam tap = $t
      reset
      stop when time > $&pstop
      tran $tstep $tstop
      let tend = time[length(time) - 1]
      if tend < const.pstop * 0.999
        * The kit's models can stall at a 1 ps step and pass at a shorter one
        echo vco bench: rerun at a 0.5 ps step
        setplot const
        tran 0.5p $tstop 0 0.5p
      end
      delete all
      let t1 = 0
      let t2 = 0
      let tend = time[length(time) - 1]
      let vhalf = v(vdd)[0] / 2
      meas tran t1 when v(out) = vhalf rise = 1 from = $tfrom
      meas tran t2 when v(out) = vhalf rise = 7 from = $tfrom
      let const.tries = const.tries + 1
      if t1 > 0 and t2 > t1 and tend >= const.pstop * 0.999
        let const.tries = 2
      else
        if const.pstop < $tstop * 0.999
          echo vco bench: band $k tap $t short of its edges, rerun to the full stop
          let const.pstop = $tstop
        else
          let const.tries = 2
        end
      end
    end
    if t1 > 0 and t2 > t1 and tend >= const.pstop * 0.999
      let const.fgrid[const.idx] = 6 / (t2 - t1) / 1e9
      if $k = 3 and $t = 0.5
        let tf = 0
        meas tran tf when v(out) = vhalf fall = 1 from = t1
        let const.vnom = v(vdd)[0]
        meas tran iavg avg i(vdd) from = t1 to = t2
        let const.pwr = -iavg * v(vdd)[0] * 1e3
        let const.duty = (tf - t1) * const.fgrid[const.idx] * 1e9 * 100
        if tf <= t1
          echo vco bench: band 3 gave no falling edge
          let const.bad = const.bad + 1
        end
      end
    else
      echo vco bench: band $k tap $t gave no frequency
      let const.bad = const.bad + 1
    end
    let const.column = const.column + 1
  end
end

* held band 3 at the middle tap, both temperature ends and three supplies
* Each run stops a period after its last edge at band 3's frequency at the bottom
* tap, and runs again to the full stop if that leaves an edge out.
setplot const
let fheld = vector(6) * 0
let step = 0
foreach c 0 100
  foreach s 0.95 1 1.05
    setplot const
    let pstop = $hstop
    if fgrid[15] > 0
      let pstop = $tfrom + 10 / (fgrid[15] * 1e9)
    end
    if pstop > $hstop
      let pstop = $hstop
    end
    let tries = 0
    while const.tries < 2
      setplot const
      alterparam band = 3
      alterparam tap = 0.5
      alterparam supply = $s
      reset
      set temp = $c
      stop when time > $&pstop
      tran $hstep $hstop
      let tend = time[length(time) - 1]
      if tend < const.pstop * 0.999
        * The kit's models can stall at a 1 ps step and pass at a shorter one
        echo vco bench: rerun at a 0.5 ps step
        setplot const
        tran 0.5p $hstop 0 0.5p
      end
      delete all
      let t1 = 0
      let t2 = 0
      let tend = time[length(time) - 1]
      let vhalf = v(vdd)[0] / 2
      meas tran t1 when v(out) = vhalf rise = 1 from = $tfrom
      meas tran t2 when v(out) = vhalf rise = 9 from = $tfrom
      let const.tries = const.tries + 1
      if t1 > 0 and t2 > t1 and tend >= const.pstop * 0.999
        let const.tries = 2
      else
        if const.pstop < $hstop * 0.999
          echo vco bench: held band at $c C and supply $s short of its edges, rerun to the full stop
          let const.pstop = $hstop
        else
          let const.tries = 2
        end
      end
    end
    if t1 > 0 and t2 > t1 and tend >= const.pstop * 0.999
      let fnow = 8 / (t2 - t1) / 1e9
      let const.fheld[const.step] = fnow
      echo vco held band 3 at $c C and $s of vdd: $&fnow GHz
    else
      echo vco bench: held band at $c C and supply $s gave no frequency
      let const.bad = const.bad + 1
    end
    let const.step = const.step + 1
  end
end

* End the last paused run, so that the settle circuit below loads on a clean state
reset

setplot const
echo failed_points = $&bad
if bad = 0
  let fbot = vector(8)
  let flo = vector(8)
  let fmid = vector(8)
  let fhi = vector(8)
  let ftop = vector(8)
  let b = 0
  while b < 8
    let fbot[b] = fgrid[5*b]
    let flo[b] = fgrid[5*b + 1]
    let fmid[b] = fgrid[5*b + 2]
    let fhi[b] = fgrid[5*b + 3]
    let ftop[b] = fgrid[5*b + 4]
    let b = b + 1
  end

  * overlap of each adjacent pair, as a share of the wider band
  let span = ftop - fbot
  let ov = vector(7)
  let b = 0
  while b < 7
    let wide = span[b]
    if span[b + 1] > wide
      let wide = span[b + 1]
    end
    let ov[b] = (ftop[b + 1] - fbot[b]) / wide * 100
    let b = b + 1
  end

  * secant gains, GHz per unit of tap
  let inner = (fhi - flo) / 0.28
  let lower = (flo - fbot) / 0.13
  let upper = (ftop - fhi) / 0.13
  let ratio_low = lower / inner
  let ratio_high = upper / inner
  let outer = vecmin(ratio_low)
  if vecmin(ratio_high) < outer
    let outer = vecmin(ratio_high)
  end

  * drift and supply shift of the held band
  let drift = (vecmax(fheld) - vecmin(fheld)) / mean(fheld) * 100
  let shift_cold = (fheld[0] / fheld[1] - 1) * 100
  let shift_hot = (fheld[3] / fheld[4] - 1) * 100
  let shift = shift_cold
  if abs(shift_hot) > abs(shift_cold)
    let shift = shift_hot
  end

  let kv = inner / vnom
  let flow = fbot[7]
  let fhigh = ftop[0]
  let ovmin = vecmin(ov)
  let kvmin = vecmin(kv)
  let kvmax = vecmax(kv)
  echo f_low_ghz = $&flow
  echo f_high_ghz = $&fhigh
  echo overlap_pct = $&ovmin
  echo outer_gain_ratio = $&outer
  echo drift_pct = $&drift
  echo supply_shift_pct = $&shift
  echo kvco_min_ghz_per_v = $&kvmin
  echo kvco_max_ghz_per_v = $&kvmax
  echo power_mw = $&pwr
  echo out_duty_pct = $&duty
  let b = 0
  while b < 8
    let x0 = fbot[b]
    let x1 = flo[b]
    let x2 = fmid[b]
    let x3 = fhi[b]
    let x4 = ftop[b]
    echo vco band $&b: $&x0 $&x1 $&x2 $&x3 $&x4 GHz at 0.23 0.36 0.50 0.64 0.77 of vdd
    let b = b + 1
  end
end

* Bias filter and preset settling in a second circuit, on the same header
shell sh -c "sed -n '2,/^.include cells.spice/p' run.sp > settle_head.spice"
shell sh -c "echo .include build/netlist/lf.spice >> settle_head.spice"
shell sh -c "echo .include build/netlist/bias.spice >> settle_head.spice"
source benches/vco_settle.sp

* CPU time for the bench time table
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
