* Behavioural oscillator, bench model
* The phase in cycles is integrated on a 1 nF node, so one volt is one cycle.
* The frequency is a quadratic fitted to the vco bench at the corner.
* Set edges=0 to leave out the output waveform, whose fast edges slow a run.
.subckt vco_behav vctrl en phase out vdd vss fcenter=7e9 vcenter=0.35 kslope=4e9 kcurve=0 edges=1
Bfrequency vss phase I = 1e-9 * (v(en, vss) > v(vdd, vss) / 2 ?
+ max(fcenter + (v(vctrl, vss) - vcenter) * (kslope + kcurve * (v(vctrl, vss) - vcenter)), 0) : 0)
Cphase phase vss 1e-9
Rphase phase vss 1e15
Bout out vss V = edges * v(vdd, vss) / 2 * (1 + tanh(40 * sin(2 * pi * v(phase, vss))))
.ends vco_behav
