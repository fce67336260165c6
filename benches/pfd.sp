PFD pulse width, reset hold and sign bench

* drive supply and sources
Vdd vdd 0 {vdd}
Vref sref 0 PULSE(0 {vdd} 1n 10p 10p 1.99n 4n)
Vfb sfb 0 PULSE(0 {vdd} 1n 10p 10p 1.99n 4n)
Vlag slag 0 PULSE(0 {vdd} 1.05n 10p 10p 1.99n 4n)
Vslow sslow 0 PULSE(0 {vdd} 1.5n 10p 10p 1.99n 4n)
Von son 0 PWL(0 0 0.5n 0 0.51n {vdd})
Vlate slate 0 PWL(0 0 17.3n 0 17.31n {vdd})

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

* compare at zero phase error, offsets shortening UP
Xdut ref fb on up upb dn dnb vdd 0 pfd
* hold en low for four cycles of 500 ps ref lead, then raise it
Xhold ref slow late hup hupb hdn hdnb vdd 0 pfd
* compare with a 50 ps ref lead
Xlead ref lag on lup lupb ldn ldnb vdd 0 pfd

* load every output with pump switch gates, up and dn also with the phase-window detector
.subckt pfdload a vdd vss nfin=3
Np y a vdd vdd pmos_lvt nfin={nfin}
Nn y a vss vss nmos_lvt nfin={nfin}
Cw a vss {cwire}
.ends
Xl1 up vdd 0 pfdload nfin=3
Xl2 upb vdd 0 pfdload nfin=3
Xl3 dn vdd 0 pfdload nfin=3
Xl4 dnb vdd 0 pfdload nfin=3
Xw1 up vdd 0 pfdload nfin=1
Xw2 dn vdd 0 pfdload nfin=1
Xl5 hup vdd 0 pfdload nfin=3
Xl6 hupb vdd 0 pfdload nfin=3
Xl7 hdn vdd 0 pfdload nfin=3
Xl8 hdnb vdd 0 pfdload nfin=3
Xw3 hup vdd 0 pfdload nfin=1
Xw4 hdn vdd 0 pfdload nfin=1
Xl9 lup vdd 0 pfdload nfin=3
Xl10 lupb vdd 0 pfdload nfin=3
Xl11 ldn vdd 0 pfdload nfin=3
Xl12 ldnb vdd 0 pfdload nfin=3
Xw5 lup vdd 0 pfdload nfin=1
Xw6 ldn vdd 0 pfdload nfin=1

.control
* offset each matched pair by 15 mV so that UP gets shorter
* (a positive delvtrand makes either device type stronger)
alter @n.xdut.nnau[delvtrand]=-0.015
alter @n.xdut.nnad[delvtrand]=0.015
alter @n.xdut.nnbu[delvtrand]=-0.015
alter @n.xdut.nnbd[delvtrand]=0.015
alter @n.xdut.nnru[delvtrand]=0.015
alter @n.xdut.nnrd[delvtrand]=-0.015
alter @n.xdut.npau[delvtrand]=0.015
alter @n.xdut.npad[delvtrand]=-0.015
alter @n.xdut.npcu[delvtrand]=-0.015
alter @n.xdut.npcd[delvtrand]=0.015
alter @n.xdut.npru[delvtrand]=-0.015
alter @n.xdut.nprd[delvtrand]=0.015
alter @n.xdut.nnor1[delvtrand]=0.015
alter @n.xdut.nnor2[delvtrand]=-0.015
alter @n.xdut.nnor3[delvtrand]=-0.015
alter @n.xdut.nnor4[delvtrand]=0.015
alter @n.xdut.ntgun[delvtrand]=-0.015
alter @n.xdut.ntgdn[delvtrand]=0.015
alter @n.xdut.ntgup[delvtrand]=-0.015
alter @n.xdut.ntgdp[delvtrand]=0.015
alter @n.xdut.nopup[delvtrand]=-0.015
alter @n.xdut.nopdp[delvtrand]=0.015
alter @n.xdut.nopun[delvtrand]=0.015
alter @n.xdut.nopdn[delvtrand]=-0.015

tran 1p 24n

* take the threshold at half the supply and check the stop time
let th = mean(v(vdd))/2
let bad = 0
if time[length(time)-1] < 23.99n
  let bad = bad + 1
end

* find the shortest UP and DN over cycles 2 to 5
let upmin = 1
let dnmin = 1
foreach k 2 3 4 5
  let w = -1
  meas tran w trig v(up) val=$&th rise=$k targ v(up) val=$&th fall=$k > /dev/null
  if w < 0
    let bad = bad + 1
  end
  if w < upmin
    let upmin = w
  end
  let w = -1
  meas tran w trig v(dn) val=$&th rise=$k targ v(dn) val=$&th fall=$k > /dev/null
  if w < 0
    let bad = bad + 1
  end
  if w < dnmin
    let dnmin = w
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
  meas tran w trig v($out) val=$&th rise=1 targ v($out) val=$&th fall=1 > /dev/null
  if w < 0
    let bad = bad + 1
  end
  if w > first
    let first = w
  end
end

* compare UP with DN at the 50 ps lead
let w = -1
meas tran w trig v(lup) val=$&th rise=3 targ v(lup) val=$&th fall=3 > /dev/null
let lup = w
if w < 0
  let bad = bad + 1
end
let w = -1
meas tran w trig v(ldn) val=$&th rise=3 targ v(ldn) val=$&th fall=3 > /dev/null
let ldn = w
if w < 0
  let bad = bad + 1
end

* measure complement edge offsets in cycle 3
let skew = 0
let w = 1
meas tran w trig v(up) val=$&th rise=3 targ v(upb) val=$&th fall=3 > /dev/null
if w > 1e-9
  let bad = bad + 1
end
if abs(w) > skew
  let skew = abs(w)
end
let w = 1
meas tran w trig v(up) val=$&th fall=3 targ v(upb) val=$&th rise=3 > /dev/null
if w > 1e-9
  let bad = bad + 1
end
if abs(w) > skew
  let skew = abs(w)
end
let w = 1
meas tran w trig v(dn) val=$&th rise=3 targ v(dnb) val=$&th fall=3 > /dev/null
if w > 1e-9
  let bad = bad + 1
end
if abs(w) > skew
  let skew = abs(w)
end
let w = 1
meas tran w trig v(dn) val=$&th fall=3 targ v(dnb) val=$&th rise=3 > /dev/null
if w > 1e-9
  let bad = bad + 1
end
if abs(w) > skew
  let skew = abs(w)
end

* print figures only when every measure succeeded
if bad > 0
  echo "pfd bench: $&bad measures failed, no figures printed"
else
  let up_ps = upmin*1e12
  let dn_ps = dnmin*1e12
  let pulse_ps = up_ps
  if dn_ps < up_ps
    let pulse_ps = dn_ps
  end
  let en_first_pulse_ps = first*1e12
  let lead_sign = 0
  if lup > ldn
    let lead_sign = 1
  end
  let lead_up_ps = lup*1e12
  let lead_dn_ps = ldn*1e12
  echo "pulse_ps = $&pulse_ps"
  echo "up_ps = $&up_ps"
  echo "dn_ps = $&dn_ps"
  echo "en_low_pulses = $&held"
  echo "en_first_pulse_ps = $&en_first_pulse_ps"
  echo "lead_up_ps = $&lead_up_ps"
  echo "lead_dn_ps = $&lead_dn_ps"
  echo "lead_sign = $&lead_sign"
  let skew_ps = skew*1e12
  echo "skew_ps = $&skew_ps"
end
.endc
.end
