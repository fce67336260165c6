* Ferry-TXclock oscillator bench

.param band=0 tap=0.5 supply=1
.param vsup={vdd*supply}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* supplies and bench stimulus
vdd vdd 0 {vsup}
vload vload 0 {vsup}
ven en 0 pwl(0 0 40p 0 60p {vsup})
vsettle settle 0 {vsup}
vctrl vctrl 0 {tap*vdd}
vband0 band0 0 {bit0*vsup}
vband1 band1 0 {bit1*vsup}
vband2 band2 0 {bit2*vsup}

xdut vctrl band0 band1 band2 en settle out out_div vdd 0 vco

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

.control
set tstop = 5e-9
set tstep = 1p
setplot const
let fgrid = vector(32) * 0
let bad = 0
let idx = 0

* band sweep at four taps
foreach k 0 1 2 3 4 5 6 7
  foreach t 0.23 0.36 0.64 0.77
    alterparam band = $k
    alterparam tap = $t
    alterparam supply = 1
    reset
    tran $tstep $tstop
    let t1 = 0
    let t2 = 0
    let tend = time[length(time) - 1]
    let vhalf = v(vdd)[0] / 2
    meas tran t1 when v(out) = vhalf rise = 4
    meas tran t2 when v(out) = vhalf rise = 14
    if t1 > 0 and t2 > t1 and tend >= $tstop * 0.999
      let const.fgrid[const.idx] = 10 / (t2 - t1) / 1e9
    else
      echo vco bench: band $k tap $t gave no frequency
      let const.bad = const.bad + 1
    end
    let const.idx = const.idx + 1
  end
end

* supply step and power, band 3 at the middle tap
setplot const
let fsup = vector(2) * 0
let pwr = 0
let vnom = 0
let step = 0
foreach s 1 0.95
  alterparam band = 3
  alterparam tap = 0.5
  alterparam supply = $s
  reset
  tran $tstep $tstop
  let t1 = 0
  let t2 = 0
  let tend = time[length(time) - 1]
  let vhalf = v(vdd)[0] / 2
  meas tran t1 when v(out) = vhalf rise = 4
  meas tran t2 when v(out) = vhalf rise = 14
  if t1 > 0 and t2 > t1 and tend >= $tstop * 0.999
    let const.fsup[const.step] = 10 / (t2 - t1) / 1e9
    if const.step = 0
      let const.vnom = v(vdd)[0]
      meas tran iavg avg i(vdd) from = t1 to = t2
      let const.pwr = -iavg * v(vdd)[0] * 1e3
    end
  else
    echo vco bench: supply step $s gave no frequency
    let const.bad = const.bad + 1
  end
  let const.step = const.step + 1
end

setplot const
echo failed_points = $&bad
if bad = 0
  let fbot = vector(8)
  let flo = vector(8)
  let fhi = vector(8)
  let ftop = vector(8)
  let b = 0
  while b < 8
    let fbot[b] = fgrid[4*b]
    let flo[b] = fgrid[4*b + 1]
    let fhi[b] = fgrid[4*b + 2]
    let ftop[b] = fgrid[4*b + 3]
    let b = b + 1
  end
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
  let kv = (fhi - flo) / (0.28 * vnom)
  let flow = fbot[7]
  let fhigh = ftop[0]
  let ovmin = vecmin(ov)
  let kvmin = vecmin(kv)
  let kvmax = vecmax(kv)
  let shift = (fsup[1] / fsup[0] - 1) * 100
  echo f_low_ghz = $&flow
  echo f_high_ghz = $&fhigh
  echo overlap_pct = $&ovmin
  echo kvco_min_ghz_per_v = $&kvmin
  echo kvco_max_ghz_per_v = $&kvmax
  echo power_mw = $&pwr
  echo supply_shift_pct = $&shift
  let b = 0
  while b < 8
    let x0 = fbot[b]
    let x1 = flo[b]
    let x2 = fhi[b]
    let x3 = ftop[b]
    echo vco band $&b: $&x0 $&x1 $&x2 $&x3 GHz at 0.23 0.36 0.64 0.77 of vdd
    let b = b + 1
  end
end
.endc

.end
