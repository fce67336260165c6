Ferry-TXclock output buffer driven by the ring
* Defaults for a run by hand; signoff sets vdd and the corner's own parameters
.param vdd=0.7 cwire=0.15f
.param band=0 tap=0.5
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* Supplies, the buffer on its own so that its power can be read
vring vring 0 {vdd}
vbuffer supply 0 {vdd}
vctrl vctrl 0 {tap*vdd}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}

* Ring with its bias settled, started from one node held low
xring vctrl band0 band1 band2 vring vring in ring_div vring 0 vco
.ic v(xring.ring0)=0

* Divider clock input on the ring's second output
Ndiv_n div ring_div 0 0 nmos_lvt nfin=3
Ndiv_p div ring_div vring vring pmos_lvt nfin=2
cwire_div div 0 {cwire}

* Buffer into the serializer load
xdut in clk_p clk_n supply 0 clkbuf
cload_p clk_p 0 {20f}
cload_n clk_n 0 {20f}
cwire_p clk_p 0 {cwire}
cwire_n clk_n 0 {cwire}

.control
setplot const
let target = 8e9
let cycles = 8
let settle = 0.6e-9

* Pick the band nearest 8 GHz at the middle tap, slowest band first
* Each run stops a period after its last edge at the frequency of the band run before
* it, which is slower, and runs again to 2 ns if that leaves an edge out.
let best = 1e20
let chosen = 0
let bound = 0
let stop = 2e-9
let tries = 0
let fmiddle = vector(8) * 0
foreach k 7 6 5 4 3 2 1 0
  setplot const
  let stop = 2e-9
  if bound > 0
    let stop = 0.4e-9 + 5/bound
  end
  if stop > 2e-9
    let stop = 2e-9
  end
  let tries = 0
  while const.tries < 2
    setplot const
    alterparam band = $k
    alterparam tap = 0.5
    reset
    tran 1p $&stop
    let last = time[length(time)-1]
    if last < const.stop*0.999
      setplot const
      tran 0.5p $&stop 0 0.5p
    end
    let last = time[length(time)-1]
    let half = 0.5*v(vring)[0]
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(in)=$&half rise=1 from=0.4n > /dev/null
    meas tran t2 when v(in)=$&half rise=4 from=0.4n > /dev/null
    let const.tries = const.tries + 1
    if t1 > 0 and t2 > t1 and last >= const.stop*0.999
      let const.tries = 2
    else
      if const.stop < 2e-9*0.999
        echo "band $k short of its edges, rerun to 2 ns"
        let const.stop = 2e-9
      else
        let const.tries = 2
      end
    end
  end
  let const.bound = 0
  if t1 > 0 and t2 > t1
    let freq = 3/(t2 - t1)
    let const.bound = freq
    let const.fmiddle[$k] = freq
    echo "band $k at the middle tap: $&freq Hz"
    if abs(freq - target) <= const.best
      let const.best = abs(freq - target)
      let const.chosen = $k
    end
  else
    echo "Error: band $k gave no frequency"
  end
end
setplot const
set band = "$&chosen"

* Pick the tap of that band nearest 8 GHz, taking the middle tap from the band's run
* above, with stops as there from the tap below
let best = 1e20
let chosen_tap = 0.5
let bound = 0
foreach t 0.23 0.36 0.5 0.64 0.77
  setplot const
  let freq = 0
  if $t = 0.5
    let freq = fmiddle[chosen]
  else
    let stop = 2e-9
    if bound > 0
      let stop = 0.4e-9 + 5/bound
    end
    if stop > 2e-9
      let stop = 2e-9
    end
    let tries = 0
    while const.tries < 2
      setplot const
      alterparam band = $band
      alterparam tap = $t
      reset
      tran 1p $&stop
      let last = time[length(time)-1]
      if last < const.stop*0.999
        setplot const
        tran 0.5p $&stop 0 0.5p
      end
      let last = time[length(time)-1]
      let half = 0.5*v(vring)[0]
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(in)=$&half rise=1 from=0.4n > /dev/null
      meas tran t2 when v(in)=$&half rise=4 from=0.4n > /dev/null
      let const.tries = const.tries + 1
      if t1 > 0 and t2 > t1 and last >= const.stop*0.999
        let const.tries = 2
      else
        if const.stop < 2e-9*0.999
          echo "tap $t short of its edges, rerun to 2 ns"
          let const.stop = 2e-9
        else
          let const.tries = 2
        end
      end
    end
    if t1 > 0 and t2 > t1
      let const.freq = 3/(t2 - t1)
    end
  end
  setplot const
  let bound = freq
  if freq > 0
    if abs(freq - target) < best
      let best = abs(freq - target)
      let chosen_tap = $t
    end
  else
    echo "Error: band $band tap $t gave no frequency"
  end
end
setplot const
set tap = "$&chosen_tap"
echo "ring_band = $band"
echo "ring_tap = $tap"

* Mismatch patterns, each device shifted by 15 mV. Pattern 0 has none and gives
* the power and delay. Patterns 1 and 2 shift the true path against the
* complement path (skew). Patterns 3 to 6 shift the ring's p starving devices
* against its n starving devices, and the buffer's rising edges against its
* falling ones, in all four combinations of sign (duty).
setplot const
let mismatch = 0.015
let pattern = 0
dowhile pattern <= 6
  let strong_true = 0
  let strong_rise = 0
  let ring_shift = 0
  if pattern = 1
    let strong_true = mismatch
  end
  if pattern = 2
    let strong_true = -mismatch
  end
  if pattern = 3 or pattern = 4
    let ring_shift = mismatch
  end
  if pattern = 5 or pattern = 6
    let ring_shift = -mismatch
  end
  if pattern = 3 or pattern = 5
    let strong_rise = mismatch
  end
  if pattern = 4 or pattern = 6
    let strong_rise = -mismatch
  end
  let fast = strong_true + strong_rise
  let slow = strong_true - strong_rise
  let partner_fast = -strong_true + strong_rise
  let partner_slow = -strong_true - strong_rise
  let ring_minus = -ring_shift

  alterparam band = $band
  alterparam tap = $tap
  reset

  * ring starving devices, p against n on every stage
  alter @n.xring.nr0_ps[delvtrand] = $&ring_shift
  alter @n.xring.nr1_ps[delvtrand] = $&ring_shift
  alter @n.xring.nr2_ps[delvtrand] = $&ring_shift
  alter @n.xring.nr0_ns[delvtrand] = $&ring_minus
  alter @n.xring.nr1_ns[delvtrand] = $&ring_minus
  alter @n.xring.nr2_ns[delvtrand] = $&ring_minus

  * true path, the devices that make the rising edge of clk_p first
  alter @n.xdut.nt1p[delvtrand] = $&fast
  alter @n.xdut.nt1n[delvtrand] = $&slow
  alter @n.xdut.nt2n[delvtrand] = $&fast
  alter @n.xdut.nt2p[delvtrand] = $&slow
  alter @n.xdut.nt3p[delvtrand] = $&fast
  alter @n.xdut.nt3n[delvtrand] = $&slow
  alter @n.xdut.nk2bn[delvtrand] = $&fast
  alter @n.xdut.nk2bp[delvtrand] = $&slow
  alter @n.xdut.nk3bp[delvtrand] = $&fast
  alter @n.xdut.nk3bn[delvtrand] = $&slow

  * complement path, the pair partner of each device above
  alter @n.xdut.nc1p[delvtrand] = $&partner_slow
  alter @n.xdut.nc1n[delvtrand] = $&partner_fast
  alter @n.xdut.nc2n[delvtrand] = $&partner_slow
  alter @n.xdut.nc2p[delvtrand] = $&partner_fast
  alter @n.xdut.nc3p[delvtrand] = $&partner_slow
  alter @n.xdut.nc3n[delvtrand] = $&partner_fast
  alter @n.xdut.nk2an[delvtrand] = $&partner_slow
  alter @n.xdut.nk2ap[delvtrand] = $&partner_fast
  alter @n.xdut.nk3ap[delvtrand] = $&partner_slow
  alter @n.xdut.nk3an[delvtrand] = $&partner_fast

  let stop = settle + (cycles + 3)/target*1.3
  tran 0.5p $&stop 0 0.5p

  * Check that the run reached its stop time
  let last = time[length(time)-1]
  if last < stop*(1 - 1e-6)
    echo "Error: transient $&pattern ended at $&last s, before $&stop s"
  end
  let half = 0.5*v(supply)[0]

  * Period of the ring in this run
  let first = -1
  let final = -1
  let count = cycles + 1
  meas tran first when v(in)=$&half rise=1 from=$&settle > /dev/null
  meas tran final when v(in)=$&half rise=$&count from=$&settle > /dev/null
  if first < 0 or final <= first
    echo "Error: the ring gave no period in run $&pattern"
  end
  let period = (final - first)/cycles

  * Collect crossings at vdd/2, each edge paired with its partner
  let rise_p = vector(cycles + 1)
  let fall_p = vector(cycles + 1)
  let fall_n = vector(cycles + 1)
  let rise_n = vector(cycles + 1)
  let rise_in = vector(cycles)
  let fall_in = vector(cycles)
  let k = 0
  dowhile k <= cycles
    let count = k + 1
    let found = -1
    meas tran found when v(clk_p)=$&half rise=$&count from=$&settle > /dev/null
    if found < 0
      echo "Error: clk_p has no rising edge $&count in run $&pattern"
    end
    let rise_p[k] = found
    let from = rise_p[0]
    let found = -1
    meas tran found when v(clk_p)=$&half fall=$&count from=$&from > /dev/null
    if found < 0
      echo "Error: clk_p has no falling edge $&count in run $&pattern"
    end
    let fall_p[k] = found
    let from = rise_p[0] - period/4
    let found = -1
    meas tran found when v(clk_n)=$&half fall=$&count from=$&from > /dev/null
    if found < 0
      echo "Error: clk_n has no falling edge $&count in run $&pattern"
    end
    let fall_n[k] = found
    let from = fall_p[0] - period/4
    let found = -1
    meas tran found when v(clk_n)=$&half rise=$&count from=$&from > /dev/null
    if found < 0
      echo "Error: clk_n has no rising edge $&count in run $&pattern"
    end
    let rise_n[k] = found
    let k = k + 1
  end

  * Input edges one period ahead of each output edge
  let k = 0
  dowhile k < cycles
    let from = rise_p[k] - period
    let found = -1
    meas tran found when v(in)=$&half rise=1 from=$&from > /dev/null
    if found < 0
      echo "Error: in has no rising edge before clk_p edge $&k in run $&pattern"
    end
    let rise_in[k] = found
    let from = fall_p[k] - period
    let found = -1
    meas tran found when v(in)=$&half fall=1 from=$&from > /dev/null
    if found < 0
      echo "Error: in has no falling edge before clk_p edge $&k in run $&pattern"
    end
    let fall_in[k] = found
    let k = k + 1
  end

  * Duty, skew and delay over the measured cycles
  let period_p = rise_p[1,cycles] - rise_p[0,cycles-1]
  let period_n = fall_n[1,cycles] - fall_n[0,cycles-1]
  let period_in = rise_in[1,cycles-1] - rise_in[0,cycles-2]
  let duty_p = 100*(fall_p[0,cycles-1] - rise_p[0,cycles-1])/period_p
  let duty_n = 100*(fall_n[1,cycles] - rise_n[0,cycles-1])/period_n
  let duty_in = 100*(fall_in[0,cycles-2] - rise_in[0,cycles-2])/period_in
  let run_duty = vecmax(abs(duty_p - 50))
  if vecmax(abs(duty_n - 50)) > run_duty
    let run_duty = vecmax(abs(duty_n - 50))
  end
  let run_skew = vecmax(abs(rise_p - fall_n))
  if vecmax(abs(fall_p - rise_n)) > run_skew
    let run_skew = vecmax(abs(fall_p - rise_n))
  end
  let run_delay = mean(rise_p[0,cycles-1] - rise_in + fall_p[0,cycles-1] - fall_in)/2
  let input_duty = mean(duty_in)
  let duty_true = mean(duty_p)
  let duty_complement = mean(duty_n)
  let skew_rise = mean(rise_p - fall_n)*1e12
  let skew_fall = mean(fall_p - rise_n)*1e12
  let frequency = 1e-9/period
  echo "run $&pattern: ring $&frequency GHz, duty in $&input_duty %, clk_p $&duty_true %, clk_n $&duty_complement %, skew $&skew_rise ps and $&skew_fall ps"

  * Keep the worst run in shell variables, because each run has a plot of its own
  if pattern = 0
    set duty_error = "$&run_duty"
    set skew = "$&run_skew"
    set ring_duty = "$&input_duty"
  end
  if run_duty > $duty_error
    set duty_error = "$&run_duty"
  end
  if run_skew > $skew
    set skew = "$&run_skew"
  end
  if pattern = 3
    set ring_duty_plus = "$&input_duty"
  end
  if pattern = 5
    set ring_duty_minus = "$&input_duty"
  end

  * Power and delay without mismatch
  if pattern = 0
    let from = rise_p[0]
    let to = rise_p[cycles]
    let current = 0
    meas tran current avg i(vbuffer) from=$&from to=$&to > /dev/null
    if current >= 0
      echo "Error: no supply current drawn by the buffer"
    end
    let power = -current*2*half
    set power = "$&power"
    set delay = "$&run_delay"
  end
  let pattern = pattern + 1
end

* The ring's offsets must move its own duty, or the alter did not take effect
let ring_offset_move = abs($ring_duty_plus - $ring_duty_minus)
if ring_offset_move < 0.01
  echo "Error: the ring's offsets did not move its duty"
end

let duty_error_pct = $duty_error
let skew_ps = $skew*1e12
let power_uw = $power*1e6
let delay_ps = $delay*1e12
let ring_duty_pct = $ring_duty
print duty_error_pct skew_ps power_uw delay_ps ring_duty_pct ring_offset_move

* CPU time for the bench time table
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
