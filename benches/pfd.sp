PFD pulse width, reset hold and sign bench

* ramp the supply and the code bits from zero and start the run without an operating point,
* because gmin and source stepping both fail on the five pumps together at ff
Vdd vdd 0 PWL(0 0 200p {vdd})

* drive the clock and enable sources
Vref sref 0 PULSE(0 {vdd} 1n 10p 10p 1.99n 4n)
Vfb sfb 0 PULSE(0 {vdd} 1n 10p 10p 1.99n 4n)
Vlag slag 0 PULSE(0 {vdd} 1.05n 10p 10p 1.99n 4n)
Vslow sslow 0 PULSE(0 {vdd} 1.5n 10p 10p 1.99n 4n)
Von son 0 PWL(0 0 0.5n 0 0.51n {vdd})
Vlate slate 0 PWL(0 0 9.3n 0 9.31n {vdd})

* buffer each source through two kit inverters
Xref1 0 vdd sref ref1 INVx1_ASAP7_75t_R
Xref2 0 vdd ref1 ref INVx1_ASAP7_75t_R
Xfb1 0 vdd sfb fb1 INVx1_ASAP7_75t_R
Xfb2 0 vdd fb1 fb INVx1_ASAP7_75t_R
Xlag1 0 vdd slag lag1 INVx1_ASAP7_75t_R
Xlag2 0 vdd lag1 lag INVx1_ASAP7_75t_R
Xslow1 0 vdd sslow slow1 INVx1_ASAP7_75t_R
Xslow2 0 vdd slow1 slow INVx1_ASAP7_75t_R
Xon1 0 vdd son on1 INVx1_ASAP7_75t_R
Xon2 0 vdd on1 on INVx1_ASAP7_75t_R
Xlate1 0 vdd slate late1 INVx1_ASAP7_75t_R
Xlate2 0 vdd late1 late INVx1_ASAP7_75t_R
Cref ref 0 {cwire}
Cfb fb 0 {cwire}
Clag lag 0 {cwire}
Cslow slow 0 {cwire}
Con on 0 {cwire}
Clate late 0 {cwire}
Cref1 ref1 0 {cwire}
Cfb1 fb1 0 {cwire}
Clag1 lag1 0 {cwire}
Cslow1 slow1 0 {cwire}
Con1 on1 0 {cwire}
Clate1 late1 0 {cwire}
Csref sref 0 {cwire}
Csfb sfb 0 {cwire}
Cslag slag 0 {cwire}
Csslow sslow 0 {cwire}
Cson son 0 {cwire}
Cslate slate 0 {cwire}

* hold the pump codes at 41 and 31, the largest and smallest that the trim gives
Vc41b0 c41b0 0 PWL(0 0 200p {vdd})
Vc41b1 c41b1 0 0
Vc41b2 c41b2 0 0
Vc41b3 c41b3 0 PWL(0 0 200p {vdd})
Vc41b4 c41b4 0 0
Vc41b5 c41b5 0 PWL(0 0 200p {vdd})
Vc31b0 c31b0 0 PWL(0 0 200p {vdd})
Vc31b1 c31b1 0 PWL(0 0 200p {vdd})
Vc31b2 c31b2 0 PWL(0 0 200p {vdd})
Vc31b3 c31b3 0 PWL(0 0 200p {vdd})
Vc31b4 c31b4 0 PWL(0 0 200p {vdd})
Vc31b5 c31b5 0 0
Cc41b0 c41b0 0 {cwire}
Cc41b1 c41b1 0 {cwire}
Cc41b2 c41b2 0 {cwire}
Cc41b3 c41b3 0 {cwire}
Cc41b4 c41b4 0 {cwire}
Cc41b5 c41b5 0 {cwire}
Cc31b0 c31b0 0 {cwire}
Cc31b1 c31b1 0 {cwire}
Cc31b2 c31b2 0 {cwire}
Cc31b3 c31b3 0 {cwire}
Cc31b4 c31b4 0 {cwire}
Cc31b5 c31b5 0 {cwire}

* load each PFD as the top level does, with a pump, its bias and filter, and the phase-window detector
* (clr is held high, because only the detector's input gates matter here)
.subckt pfdload up upb dn dnb code0 code1 code2 code3 code4 code5 vdd vss
Xbias vdd vref vbot vlo vmid vhi vtop ibias vdd vss bias
Xcp up upb dn dnb code0 code1 code2 code3 code4 code5 ibias vctrl vdd vss cp
Xlf vctrl vbot vlo vmid vhi vtop vss vss vss vss vss vss vdd lf
Xlw up dn vdd pe vdd vss lockwin
Cvref vref vss {cwire}
Cvbot vbot vss {cwire}
Cvlo vlo vss {cwire}
Cvmid vmid vss {cwire}
Cvhi vhi vss {cwire}
Cvtop vtop vss {cwire}
Cibias ibias vss {cwire}
Cvctrl vctrl vss {cwire}
Cpe pe vss {cwire}
.ends

* compare at zero phase error, offsets shortening UP, at both codes
Xu41 ref fb on up_u41 upb_u41 dn_u41 dnb_u41 vdd 0 pfd
Xlu41 up_u41 upb_u41 dn_u41 dnb_u41 c41b0 c41b1 c41b2 c41b3 c41b4 c41b5 vdd 0 pfdload
Xu31 ref fb on up_u31 upb_u31 dn_u31 dnb_u31 vdd 0 pfd
Xlu31 up_u31 upb_u31 dn_u31 dnb_u31 c31b0 c31b1 c31b2 c31b3 c31b4 c31b5 vdd 0 pfdload

* compare at zero phase error, offsets shortening DN
* (the pump buffers its inputs, so every code gives the PFD the same load)
Xd41 ref fb on up_d41 upb_d41 dn_d41 dnb_d41 vdd 0 pfd
Xld41 up_d41 upb_d41 dn_d41 dnb_d41 c41b0 c41b1 c41b2 c41b3 c41b4 c41b5 vdd 0 pfdload

* hold en low for three cycles of 500 ps ref lead, then raise it
Xhold ref slow late hup hupb hdn hdnb vdd 0 pfd
Xlhold hup hupb hdn hdnb c41b0 c41b1 c41b2 c41b3 c41b4 c41b5 vdd 0 pfdload

* compare with a 50 ps ref lead
Xlead ref lag on lup lupb ldn ldnb vdd 0 pfd
Xllead lup lupb ldn ldnb c41b0 c41b1 c41b2 c41b3 c41b4 c41b5 vdd 0 pfdload

* add the wire load on every PFD output
Cup_u41 up_u41 0 {cwire}
Cupb_u41 upb_u41 0 {cwire}
Cdn_u41 dn_u41 0 {cwire}
Cdnb_u41 dnb_u41 0 {cwire}
Cup_u31 up_u31 0 {cwire}
Cupb_u31 upb_u31 0 {cwire}
Cdn_u31 dn_u31 0 {cwire}
Cdnb_u31 dnb_u31 0 {cwire}
Cup_d41 up_d41 0 {cwire}
Cupb_d41 upb_d41 0 {cwire}
Cdn_d41 dn_d41 0 {cwire}
Cdnb_d41 dnb_d41 0 {cwire}
Chup hup 0 {cwire}
Chupb hupb 0 {cwire}
Chdn hdn 0 {cwire}
Chdnb hdnb 0 {cwire}
Clup lup 0 {cwire}
Clupb lupb 0 {cwire}
Cldn ldn 0 {cwire}
Cldnb ldnb 0 {cwire}

* start every filter at mid-rail on both capacitors
.ic v(xlu41.vctrl)={vdd/2} v(xlu41.xlf.vc1)={vdd/2} v(xlu31.vctrl)={vdd/2} v(xlu31.xlf.vc1)={vdd/2}
+ v(xld41.vctrl)={vdd/2} v(xld41.xlf.vc1)={vdd/2} v(xlhold.vctrl)={vdd/2} v(xlhold.xlf.vc1)={vdd/2}
+ v(xllead.vctrl)={vdd/2} v(xllead.xlf.vc1)={vdd/2}

.control
* offset each matched pair by 15 mV in the direction that shortens UP, or DN
* (a positive delvtrand makes either device type stronger)
foreach device nnau nnbu nnrd npad npcu npru nnor2 nnor3 ntgun ntgup nopup nopdn
  alter n.xu41.$device delvtrand = -0.015
  alter n.xu31.$device delvtrand = -0.015
  alter n.xd41.$device delvtrand = 0.015
end
foreach device nnad nnbd nnru npau npcd nprd nnor1 nnor4 ntgdn ntgdp nopdp nopun
  alter n.xu41.$device delvtrand = 0.015
  alter n.xu31.$device delvtrand = 0.015
  alter n.xd41.$device delvtrand = -0.015
end

* The last edge read is the end of the first pulse after en rises, just after the ref
* edge at 13 ns. A 2.5 ps maximum step moved no figure by more than 0.4 ps against 1 ps
* at any corner, where 5 ps moved lead_up_ps by 1.3 ps at tt.
tran 1p 13.5n 0 2.5p uic

* take the threshold at half the final supply and check the stop time
let th = v(vdd)[length(time)-1]/2
let bad = 0
if time[length(time)-1] < 13.49n
  let bad = bad + 1
end

* find the shortest UP and DN of each compare in cycles 2 and 3
let pulse = 1
foreach pair u41 u31 d41
  foreach out up dn
    let least = 1
    foreach k 2 3
      let w = -1
      meas tran w trig v({$out}_{$pair}) val=$&th td=0.5n rise=$k targ v({$out}_{$pair}) val=$&th td=0.5n fall=$k > /dev/null
      if w < 0
        let bad = bad + 1
      end
      if w < least
        let least = w
      end
    end
    let {$out}_{$pair}_ps = least*1e12
    if least < pulse
      let pulse = least
    end
  end
end

* count UP and DN pulses while en is held low
let hi = ((v(hup) gt th) or (v(hdn) gt th)) and (v(late) lt th)
let n = length(hi)
let edges = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let held = mean(edges)*length(edges)

* measure the longest first pulse after en rises
let first = 0
foreach out hup hdn
  let w = -1
  meas tran w trig v($out) val=$&th td=0.5n rise=1 targ v($out) val=$&th td=0.5n fall=1 > /dev/null
  if w < 0
    let bad = bad + 1
  end
  if w > first
    let first = w
  end
end

* compare UP with DN at the 50 ps lead
let w = -1
meas tran w trig v(lup) val=$&th td=0.5n rise=3 targ v(lup) val=$&th td=0.5n fall=3 > /dev/null
let lup = w
if w < 0
  let bad = bad + 1
end
let w = -1
meas tran w trig v(ldn) val=$&th td=0.5n rise=3 targ v(ldn) val=$&th td=0.5n fall=3 > /dev/null
let ldn = w
if w < 0
  let bad = bad + 1
end

* measure complement edge offsets of every compare in cycles 2 and 3
* (edges count from 0.5 ns, after the complement outputs rise with the supply)
let skew = 0
foreach pair u41 u31 d41
  foreach out up dn
    foreach k 2 3
      let w = 1
      meas tran w trig v({$out}_{$pair}) val=$&th td=0.5n rise=$k targ v({$out}b_{$pair}) val=$&th td=0.5n fall=$k > /dev/null
      if abs(w) > 1e-9
        let bad = bad + 1
      end
      if abs(w) > skew
        let skew = abs(w)
      end
      let w = 1
      meas tran w trig v({$out}_{$pair}) val=$&th td=0.5n fall=$k targ v({$out}b_{$pair}) val=$&th td=0.5n rise=$k > /dev/null
      if abs(w) > 1e-9
        let bad = bad + 1
      end
      if abs(w) > skew
        let skew = abs(w)
      end
    end
  end
end

* print figures only when every measure succeeded
if bad > 0
  echo "pfd bench: $&bad measures failed, no figures printed"
else
  let pulse_ps = pulse*1e12
  let en_first_pulse_ps = first*1e12
  let lead_sign = 0
  if lup > ldn
    let lead_sign = 1
  end
  let lead_up_ps = lup*1e12
  let lead_dn_ps = ldn*1e12
  let skew_ps = skew*1e12
  echo "pulse_ps = $&pulse_ps"
  echo "up_u41_ps = $&up_u41_ps"
  echo "dn_u41_ps = $&dn_u41_ps"
  echo "up_u31_ps = $&up_u31_ps"
  echo "dn_u31_ps = $&dn_u31_ps"
  echo "up_d41_ps = $&up_d41_ps"
  echo "dn_d41_ps = $&dn_d41_ps"
  echo "skew_ps = $&skew_ps"
  echo "en_low_pulses = $&held"
  echo "en_first_pulse_ps = $&en_first_pulse_ps"
  echo "lead_up_ps = $&lead_up_ps"
  echo "lead_dn_ps = $&lead_dn_ps"
  echo "lead_sign = $&lead_sign"
end

* CPU time for the bench time table
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
