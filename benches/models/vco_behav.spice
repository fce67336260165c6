* Behavioural oscillator, bench model
* The phase node holds the phase in cycles less fcenter times time, integrated on
* 1 nF, so one volt is one cycle. Only the small deviation is integrated, because a
* node that held the whole phase (hundreds of volts) drifted by several cycles between
* two runs of the same deck. The frequency is a quadratic fitted to the vco bench.
* Set edges=0 to leave out the output waveform, whose fast edges slow a run.
.subckt vco_behav vctrl en phase out vdd vss fcenter=7e9 vcenter=0.35 kslope=4e9 kcurve=0 edges=1
Bfrequency vss phase I = 1e-9 * ((v(en, vss) > v(vdd, vss) / 2 ?
+ max(fcenter + (v(vctrl, vss) - vcenter) * (kslope + kcurve * (v(vctrl, vss) - vcenter)), 0) : 0) - fcenter)

* Hang the capacitor from a fixed -1000 V, so that its charge is large. ngspice sets
* its truncation tolerance from the charge, and a small one forced steps too short to
* take; the 2.5 ps maximum step keeps the integration accurate.
Cphase phase anchor 1e-9
Vanchor anchor vss -1000
Rphase phase vss 1e15
Bout out vss V = edges * v(vdd, vss) / 2 * (1 + tanh(40 * sin(2 * pi * (fcenter * time + v(phase, vss)))))
.ends vco_behav
