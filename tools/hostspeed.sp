* Ferry-TXclock host speed deck

.include {PDK}/asap7/models/ngspice/7nm_TT.pm
.option method=trap
.temp 25

* supply
vdd vdd 0 0.7

* eleven-stage kit inverter ring
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt nfin=2
Np out in vdd vdd pmos_lvt nfin=2
Cw out vss 0.15f
.ends
x1 n1 n2 vdd 0 inv
x2 n2 n3 vdd 0 inv
x3 n3 n4 vdd 0 inv
x4 n4 n5 vdd 0 inv
x5 n5 n6 vdd 0 inv
x6 n6 n7 vdd 0 inv
x7 n7 n8 vdd 0 inv
x8 n8 n9 vdd 0 inv
x9 n9 n10 vdd 0 inv
x10 n10 n11 vdd 0 inv
x11 n11 n1 vdd 0 inv
.ic v(n1)=0

.control
tran 0.5p 10n
meas tran t1 when v(n1)=0.35 rise=2
meas tran t2 when v(n1)=0.35 rise=12
let period = (t2 - t1) / 10
echo host deck ring period = $&period
shell sh {ROOT}/tools/ngspice_cpu.sh
.endc

.end
