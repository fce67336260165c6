Phase window bench

.param diffps=50 overlap=30p start=400p
.param diff={diffps*1p}

* drive supply, clear and the two pulse pairs
Vdd vdd 0 {vdd}
Vclr sclr 0 PWL(0 {vdd} 250p {vdd} 260p 0)
Vupa supa 0 PULSE(0 {vdd} {start} 10p 10p {diff+overlap-10p} 2n)
Vdna sdna 0 PULSE(0 {vdd} {start+diff} 10p 10p {overlap-10p} 2n)
Vupb supb 0 PULSE(0 {vdd} {start+diff} 10p 10p {overlap-10p} 2n)
Vdnb sdnb 0 PULSE(0 {vdd} {start} 10p 10p {diff+overlap-10p} 2n)

* buffer each source through two kit inverters
Xclr1 0 vdd sclr clr1 INVx1_ASAP7_75t_R
Xclr2 0 vdd clr1 clr INVx1_ASAP7_75t_R
Xupa1 0 vdd supa upa1 INVx1_ASAP7_75t_R
Xupa2 0 vdd upa1 upa INVx1_ASAP7_75t_R
Xdna1 0 vdd sdna dna1 INVx1_ASAP7_75t_R
Xdna2 0 vdd dna1 dna INVx1_ASAP7_75t_R
Xupb1 0 vdd supb upb1 INVx1_ASAP7_75t_R
Xupb2 0 vdd upb1 upb INVx1_ASAP7_75t_R
Xdnb1 0 vdd sdnb dnb1 INVx1_ASAP7_75t_R
Xdnb2 0 vdd dnb1 dnb INVx1_ASAP7_75t_R

* UP longer in one detector, DN longer in the other
Xlong upa dna clr pea vdd 0 lockwin
Xshort upb dnb clr peb vdd 0 lockwin

* load pe with a flip-flop input and the wire
.subckt peload a vdd vss
Np y a vdd vdd pmos_lvt nfin=1
Nn y a vss vss nmos_lvt nfin=1
Cw a vss {cwire}
.ends
Xla pea vdd 0 peload
Xlb peb vdd 0 peload

.control
* search the width difference in 10 ps steps from the legal 50 ps, then in
* 2 ps steps, then run 20 ps above the window, where both ways must set
let bad = 0
let misses = 0
let legal = 0
let window = 0
let step = 50
let inc = 10
let phase = 0
while phase < 2
  alterparam diffps = $&step
  reset
  * widen the difference pulse by 15 mV on the gate's matched pairs
  * (a positive delvtrand makes either device type stronger)
  alter @n.xlong.nx1n[delvtrand]=0.015
  alter @n.xlong.nx2n[delvtrand]=0.015
  alter @n.xlong.nx3n[delvtrand]=0.015
  alter @n.xlong.nx4n[delvtrand]=0.015
  alter @n.xlong.nx1p[delvtrand]=-0.015
  alter @n.xlong.nx2p[delvtrand]=-0.015
  alter @n.xlong.nx3p[delvtrand]=-0.015
  alter @n.xlong.nx4p[delvtrand]=-0.015
  alter @n.xshort.nx1n[delvtrand]=0.015
  alter @n.xshort.nx2n[delvtrand]=0.015
  alter @n.xshort.nx3n[delvtrand]=0.015
  alter @n.xshort.nx4n[delvtrand]=0.015
  alter @n.xshort.nx1p[delvtrand]=-0.015
  alter @n.xshort.nx2p[delvtrand]=-0.015
  alter @n.xshort.nx3p[delvtrand]=-0.015
  alter @n.xshort.nx4p[delvtrand]=-0.015
  * Stop 0.4 ns after both pulses end (they start at 400 ps and the longer one lasts
  * the difference and the 30 ps overlap), where pe has sat at a rail since 0.8 ns at
  * every corner.
  let stop = 0.83e-9 + step*1e-12
  tran 1p $&stop
  if time[length(time)-1] < stop*0.999
    let bad = bad + 1
  end

  * read pe once both pulses have ended
  let th = mean(v(vdd))/2
  let n = length(time)
  let set_a = v(pea)[n-1] gt th
  let set_b = v(peb)[n-1] gt th
  echo "lockwin difference $&step ps: pe $&set_a (UP longer) $&set_b (DN longer)"
  let hit = set_a or set_b

  if phase = 0
    if step = 50
      if inc > 2
        let legal = hit
      end
    end
    if hit
      if inc > 2
        let step = step - inc + 2
        let inc = 2
      else
        let window = step
        let phase = 1
        let step = window + 20
      end
    else
      let step = step + inc
      if step > 400
        let phase = 2
      end
    end
  else
    if (set_a and set_b) = 0
      let misses = misses + 1
    end
    let phase = 2
  end
end

* print figures only when every run reached its stop time
if bad > 0
  echo "lockwin bench: $&bad runs stopped early, no figures printed"
else
  if window = 0
    echo "lockwin bench: pe never set up to 400 ps, no figures printed"
  else
    if misses > 0
      echo "lockwin bench: a difference 20 ps above the window missed pe one way, no figures printed"
    else
      echo "window_ps = $&window"
      echo "pe_at_50ps = $&legal"
    end
  end
end

* CPU time for the bench time table
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
