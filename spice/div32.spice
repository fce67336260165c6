* Feedback divider, divide by 32
.subckt div32 clk fb div4 div16 vdd vss

* Divide-by-2 chain
xd1 clk n1 n1b vdd vss div2
xd2 n1 n2 n2b vdd vss div2
xd3 n2 n3 n3b vdd vss div2
xd4 n3 n4 n4b vdd vss div2
xd5 n4 n5 n5b vdd vss div2

* Counter taps
* Every stage drives one 1-fin inverter from qb, so all five see the same load.
N1 t1 n1b vdd vdd pmos_lvt nfin=1 $ dummy tap, matches the div4 and div16 taps
N2 t1 n1b vss vss nmos_lvt nfin=1 $ as N1
N3 div4 n2b vdd vdd pmos_lvt nfin=1 $ drives a counter input of one or two fins
N4 div4 n2b vss vss nmos_lvt nfin=1 $ as N3
N5 t3 n3b vdd vdd pmos_lvt nfin=1 $ dummy tap, matches the div4 and div16 taps
N6 t3 n3b vss vss nmos_lvt nfin=1 $ as N5
N7 div16 n4b vdd vdd pmos_lvt nfin=1 $ drives a counter input of one or two fins
N8 div16 n4b vss vss nmos_lvt nfin=1 $ as N7
N9 t5 n5b vdd vdd pmos_lvt nfin=1 $ dummy tap, matches the div4 and div16 taps
N10 t5 n5b vss vss nmos_lvt nfin=1 $ as N9

* Feedback buffer
N11 fbb n5 vdd vdd pmos_lvt nfin=2 $ 4 fins of gate, the same load as a div2 clock input
N12 fbb n5 vss vss nmos_lvt nfin=2 $ as N11
N13 fb fbb vdd vdd pmos_lvt nfin=4 $ fan-out of 2, full-swing edge into the PFD input
N14 fb fbb vss vss nmos_lvt nfin=4 $ as N13
.ends
