* Behavioural divide-by-32, bench model
* It counts cycles of the oscillator's phase node, so its edges fall exactly
* on every 32nd oscillator cycle with a fixed offset.
.subckt div32_behav phase fb vdd vss offset=0
Bfb fb vss V = v(vdd, vss) / 2 * (1 + tanh(60 * sin(2 * pi * (v(phase, vss) / 32 - offset))))
.ends div32_behav
