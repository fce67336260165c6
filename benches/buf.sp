Ferry-TXclock output buffer at 8 GHz
* Defaults for a run by hand; signoff sets vdd and the corner's own parameters
.param vdd=0.7 cwire=0.15f
.param fclk=8g period={1/fclk} edge=10p

* The source runs at 50 % duty. Its two kit inverters are alike, so most of
* their pulse-width error cancels. What is left (in stays high 0.35 % longer
* at ff and 1.1 % longer at ss) is the input duty error. The buffer has no
* loop that restores duty, so any error at in passes to both outputs.
.param duty_in=0.5

* Supplies, the buffer on its own so that its power can be read
vdrive drive 0 {vdd}
vbuffer supply 0 {vdd}

* Clock through two kit inverters
vclock source 0 pulse(0 {vdd} 20p {edge} {edge} {duty_in*period-edge} {period})
xdrive1 0 drive source middle INVx1_ASAP7_75t_R
xdrive2 0 drive middle in INVx1_ASAP7_75t_R
cwire_middle middle 0 {cwire}
cwire_in in 0 {cwire}

* Buffer into the serializer load
xdut in clk_p clk_n supply 0 clkbuf
cload_p clk_p 0 {20f}
cload_n clk_n 0 {20f}
cwire_p clk_p 0 {cwire}
cwire_n clk_n 0 {cwire}

.control
let fclk = 8e9
let period = 1/fclk
let settle = 12*period
let cycles = 8
let stop = settle + (cycles + 2)*period

* Mismatch patterns, +15 mV making a device faster. Pattern 0 has none and
* gives the power and delay. Patterns 1 and 2 speed
* the whole true path against the complement path or the other way round
* (skew). Patterns 3 and 4 make both rising output edges early and both
* falling ones late, or the reverse (duty). Both signs are run because the
* worse one depends on the nominal offsets at each corner.
let mismatch = 0.015
let pattern = 0
dowhile pattern <= 4
  let strong_true = 0
  let strong_rise = 0
  if pattern = 1
    let strong_true = mismatch
  end
  if pattern = 2
    let strong_true = -mismatch
  end
  if pattern = 3
    let strong_rise = mismatch
  end
  if pattern = 4
    let strong_rise = -mismatch
  end
  let fast = strong_true + strong_rise
  let slow = strong_true - strong_rise
  let partner_fast = -strong_true + strong_rise
  let partner_slow = -strong_true - strong_rise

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

  tran 0.5p $&stop 0 0.5p

  * Check that the run reached its stop time
  let last = time[length(time)-1]
  if last < stop*(1 - 1e-6)
    echo "Error: transient $&pattern ended at $&last s, before $&stop s"
  end
  let half = 0.5*v(supply)[0]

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
  let duty_p = 100*(fall_p[0,cycles-1] - rise_p[0,cycles-1])/period_p
  let duty_n = 100*(fall_n[1,cycles] - rise_n[0,cycles-1])/period_n
  let duty_in = 100*(fall_in - rise_in)/period
  let run_duty = vecmax(abs(duty_p - 50))
  if vecmax(abs(duty_n - 50)) > run_duty
    let run_duty = vecmax(abs(duty_n - 50))
  end
  let run_skew = vecmax(abs(rise_p - fall_n))
  if vecmax(abs(fall_p - rise_n)) > run_skew
    let run_skew = vecmax(abs(fall_p - rise_n))
  end
  let run_delay = mean(rise_p[0,cycles-1] - rise_in + fall_p[0,cycles-1] - fall_in)/2
  let input_duty = duty_in[0]
  let duty_true = mean(duty_p)
  let duty_complement = mean(duty_n)
  let skew_rise = mean(rise_p - fall_n)*1e12
  let skew_fall = mean(fall_p - rise_n)*1e12
  echo "run $&pattern: duty in $&input_duty %, clk_p $&duty_true %, clk_n $&duty_complement %, skew $&skew_rise ps and $&skew_fall ps"

  * Keep the worst run in shell variables, because each run has a plot of its own
  if pattern = 0
    set duty_error = "$&run_duty"
    set skew = "$&run_skew"
  end
  if run_duty > $duty_error
    set duty_error = "$&run_duty"
  end
  if run_skew > $skew
    set skew = "$&run_skew"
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

let duty_error_pct = $duty_error
let skew_ps = $skew*1e12
let power_uw = $power*1e6
let delay_ps = $delay*1e12
print duty_error_pct skew_ps power_uw delay_ps
.endc
