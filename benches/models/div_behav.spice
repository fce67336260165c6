* Behavioural divide-by-32, bench model
* It counts cycles of the oscillator's phase, fcenter times time plus the deviation
* on the phase node, so its edges fall exactly on every 32nd oscillator cycle with a
* fixed offset. Give it the oscillator's fcenter.
.subckt div32_behav phase fb vdd vss fcenter=7e9 offset=0
Bfb fb vss V = v(vdd, vss) / 2 * (1 + tanh(60 * sin(2 * pi * ((fcenter * time + v(phase, vss)) / 32 - offset))))
.ends div32_behav
