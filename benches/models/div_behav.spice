* Behavioural divide-by-32, bench model
* It counts cycles of the oscillator's phase, fcenter times time plus the deviation
* on the phase node, so the last stage's output falls exactly on every 32nd oscillator
* cycle with a fixed offset. Give it the oscillator's fcenter.
* The output stage is the divider's own two inverters, so fb reaches the PFD with the
* edge and drive of the real divider.
.subckt div32_behav phase fb vdd vss fcenter=7e9 offset=0
Blast last vss V = v(vdd, vss) / 2 * (1 + tanh(60 * sin(2 * pi * ((fcenter * time + v(phase, vss)) / 32 - offset))))
N11 fbb last vdd vdd pmos_lvt nfin=2 $ as N11 of div32
N12 fbb last vss vss nmos_lvt nfin=2 $ as N12 of div32
N13 fb fbb vdd vdd pmos_lvt nfin=4 $ as N13 of div32
N14 fb fbb vss vss nmos_lvt nfin=4 $ as N14 of div32
Cw1 last vss {cwire}
Cw2 fbb vss {cwire}
.ends div32_behav
