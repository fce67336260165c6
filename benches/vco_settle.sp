* Ferry-TXclock ring bias and preset settling

* The corner's models, parameters and cells, written by the deck that sources this one
.include settle_head.spice

.param ringon=1 seltap=0

* supplies and controls
vdd vdd 0 {vdd}
vring ren 0 {vdd*ringon}
vdr vdr 0 {vdd*ringon}
vbias ben 0 {vdd}
vlow slow 0 0
vhigh shigh 0 {vdd}
vctrl vctrl 0 {0.5*vdd}
vband0 b0 0 {vdd}
vband1 b1 0 {vdd}
vband2 b2 0 0

* ring bias with the filter resistor in and shorted
xlow vctrl b0 b1 b2 ren slow outl outdl vdr 0 vco
xhigh vctrl b0 b1 b2 ren shigh outh outdh vdr 0 vco

* A test current into fxd, the source that the filter loads. It reaches the net inside
* the cell by its flattened name, so vfix over it gives the whole settling, fxd's own
* resistance included, and not only the filter switch.
iflow 0 xlow.fxd dc 0 ac 1
ifhigh 0 xhigh.fxd dc 0 ac 1

* tap ladder and loop filter with one preset on
xbias ben vref vbot vlo vmid vhi vtop ibias vdd 0 bias
Nibias ibias ibias 0 0 nmos_lvt nfin=8
xlf pvctrl vbot vlo vmid vhi vtop s0 s1 s2 s3 s4 0 vdd lf
vsel0 s0 0 {abs(seltap-0.23) < 0.001 ? vdd : 0}
vsel1 s1 0 {abs(seltap-0.36) < 0.001 ? vdd : 0}
vsel2 s2 0 {abs(seltap-0.50) < 0.001 ? vdd : 0}
vsel3 s3 0 {abs(seltap-0.64) < 0.001 ? vdd : 0}
vsel4 s4 0 {abs(seltap-0.77) < 0.001 ? vdd : 0}
.ic v(pvctrl)=0 v(xlf.vc1)=0

.control
* Bias filter seen from fxd, small signal at the settled point. The start-up from en
* is not run here, because the ring would set the time step for a microsecond.
ac dec 40 1 10g
let flow = 0
let fhigh = 0
let rlow = mag(v(xlow.vfix))
let rhigh = mag(v(xhigh.vfix))
let edge = rlow[0] / sqrt(2)
let i = 1
while i < length(frequency)
  if flow = 0 and rlow[i] < edge
    let share = ln(rlow[i - 1] / edge) / ln(rlow[i - 1] / rlow[i])
    let flow = exp(ln(real(frequency[i - 1])) + share * ln(real(frequency[i]) / real(frequency[i - 1])))
  end
  let i = i + 1
end
let edge = rhigh[0] / sqrt(2)
let i = 1
while i < length(frequency)
  if fhigh = 0 and rhigh[i] < edge
    let share = ln(rhigh[i - 1] / edge) / ln(rhigh[i - 1] / rhigh[i])
    let fhigh = exp(ln(real(frequency[i - 1])) + share * ln(real(frequency[i]) / real(frequency[i - 1])))
  end
  let i = i + 1
end
if flow = 0 or fhigh = 0
  echo vco settle bench: the bias filter has no pole below 10 GHz
else
  let polek = flow / 1e3
  let shortn = 1e9 / (2 * pi * fhigh)
  echo vco bias pole with settle low: $&polek kHz
  echo vco bias time constant with settle high: $&shortn ns
end

* Each preset starts from an empty filter with the ring unpowered. The time constant is
* taken between 1 - 1/e and 1 - 1/e^3 of the step, past the fast share of vctrl alone.
foreach t 0.23 0.36 0.50 0.64 0.77
  alterparam ringon = 0
  alterparam seltap = $t
  reset
  tran 0.2n 200n
  let last = length(time) - 1
  let start = v(xlf.vc1)[0]
  let final = v(xlf.vc1)[last]
  let first = start + (final - start) * (1 - exp(-1))
  let third = start + (final - start) * (1 - exp(-3))
  let t1 = 0
  let t3 = 0
  meas tran t1 when v(xlf.vc1) = $&first cross = 1
  meas tran t3 when v(xlf.vc1) = $&third cross = 1
  if t1 > 0 and t3 > t1 and time[last] > 199.9n
    let presetn = (t3 - t1) / 2 * 1e9
    echo vco preset to $t of vdd: time constant $&presetn ns
  else
    echo vco settle bench: the preset to $t of vdd gave no time constant
  end
end
.endc

.end
