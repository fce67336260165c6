v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -140 0 0 {name=p2 lab=q}
C {opin.sym} -400 -80 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
N -40 -240 20 -240 {lab=vdd}
N 20 -240 520 -240 {lab=vdd}
N 520 -240 1020 -240 {lab=vdd}
N 1020 -240 1520 -240 {lab=vdd}
N 1520 -240 2020 -240 {lab=vdd}
C {lab_pin.sym} -40 -240 0 0 {name=l1 lab=vdd}
N -40 240 20 240 {lab=vss}
N 20 240 520 240 {lab=vss}
N 520 240 1020 240 {lab=vss}
N 1020 240 1520 240 {lab=vss}
N 1520 240 2020 240 {lab=vss}
C {lab_pin.sym} -40 240 0 0 {name=l2 lab=vss}
C {pfet.sym} 0 -180 2 1 {name=N1 model=pmos_lvt nfin=1}
N 20 -240 20 -210 {lab=vdd}
N 20 -150 20 -140 {lab=s1}
N 20 -140 20 -130 {lab=s1}
C {lab_pin.sym} 20 -140 0 0 {name=l26 lab=s1}
N -20 -180 -100 -180 {lab=x}
N -100 -180 -100 -20 {lab=x}
N -100 -20 -100 60 {lab=x}
N -100 60 -20 60 {lab=x}
N -100 -20 -120 -20 {lab=x}
C {lab_pin.sym} -120 -20 0 0 {name=l3 lab=x}
N 20 -180 40 -180 {lab=vdd}
N 40 -180 40 -200 {lab=vdd}
C {lab_pin.sym} 40 -200 0 1 {name=l4 lab=vdd}
T {1 fin: stage 1 pull-up, off the clock path} 140 -180 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 2 1 {name=N2 model=pmos_lvt nfin=1}
N -20 -100 -40 -100 {lab=clk}
C {lab_pin.sym} -40 -100 0 0 {name=l5 lab=clk}
N 20 -70 20 -20 {lab=a}
N 20 -20 20 30 {lab=a}
N 20 -20 440 -20 {lab=a}
N 440 -20 440 60 {lab=a}
N 440 60 480 60 {lab=a}
C {lab_pin.sym} 20 -20 0 0 {name=l6 lab=a}
N 20 -100 40 -100 {lab=vdd}
N 40 -100 40 -120 {lab=vdd}
C {lab_pin.sym} 40 -120 0 1 {name=l7 lab=vdd}
T {1 fin: clock input, 4 fins of clock load in all} 140 -100 0 0 0.2 0.2 {}
C {nfet.sym} 0 60 0 0 {name=N3 model=nmos_lvt nfin=1}
N 20 90 20 240 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 80 {lab=vss}
C {lab_pin.sym} 40 80 0 1 {name=l8 lab=vss}
T {1 fin: stage 1 pull-down, light load on x} 140 54 0 0 0.2 0.2 {}
C {pfet.sym} 500 -180 2 1 {name=N4 model=pmos_lvt nfin=1}
N 520 -240 520 -210 {lab=vdd}
N 480 -180 460 -180 {lab=clk}
C {lab_pin.sym} 460 -180 0 0 {name=l9 lab=clk}
N 520 -150 520 -20 {lab=b}
N 520 -20 520 30 {lab=b}
N 520 -20 980 -20 {lab=b}
C {lab_pin.sym} 520 -20 0 0 {name=l10 lab=b}
N 520 -180 540 -180 {lab=vdd}
N 540 -180 540 -200 {lab=vdd}
C {lab_pin.sym} 540 -200 0 1 {name=l11 lab=vdd}
T {1 fin: precharge of b, clock load} 640 -180 0 0 0.2 0.2 {}
C {nfet.sym} 500 60 0 0 {name=N5 model=nmos_lvt nfin=1}
N 520 90 520 100 {lab=s2}
N 520 100 520 110 {lab=s2}
C {lab_pin.sym} 520 100 0 0 {name=l27 lab=s2}
N 520 60 540 60 {lab=vss}
N 540 60 540 80 {lab=vss}
C {lab_pin.sym} 540 80 0 1 {name=l12 lab=vss}
T {1 fin: evaluate, light load on a} 640 54 0 0 0.2 0.2 {}
C {nfet.sym} 500 140 0 0 {name=N6 model=nmos_lvt nfin=1}
N 480 140 460 140 {lab=clk}
C {lab_pin.sym} 460 140 0 0 {name=l13 lab=clk}
N 520 170 520 240 {lab=vss}
N 520 140 540 140 {lab=vss}
N 540 140 540 160 {lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l14 lab=vss}
T {1 fin: clocked foot of stage 2} 640 134 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -180 2 1 {name=N7 model=pmos_lvt nfin=1}
N 1020 -240 1020 -210 {lab=vdd}
N 980 -180 980 -20 {lab=b}
N 980 -20 980 60 {lab=b}
N 1020 -150 1020 -20 {lab=x}
N 1020 -20 1020 30 {lab=x}
N 1020 -20 1480 -20 {lab=x}
C {lab_pin.sym} 1020 -20 0 0 {name=l15 lab=x}
N 1020 -180 1040 -180 {lab=vdd}
N 1040 -180 1040 -200 {lab=vdd}
C {lab_pin.sym} 1040 -200 0 1 {name=l16 lab=vdd}
T {1 fin: x pull-up, still divides above 20 GHz at ss} 1140 -180 0 0 0.2 0.2 {}
C {nfet.sym} 1000 60 0 0 {name=N8 model=nmos_lvt nfin=1}
N 1020 90 1020 100 {lab=s3}
N 1020 100 1020 110 {lab=s3}
C {lab_pin.sym} 1020 100 0 0 {name=l28 lab=s3}
N 1020 60 1040 60 {lab=vss}
N 1040 60 1040 80 {lab=vss}
C {lab_pin.sym} 1040 80 0 1 {name=l17 lab=vss}
T {1 fin: light load on b} 1140 54 0 0 0.2 0.2 {}
C {nfet.sym} 1000 140 0 0 {name=N9 model=nmos_lvt nfin=1}
N 980 140 960 140 {lab=clk}
C {lab_pin.sym} 960 140 0 0 {name=l18 lab=clk}
N 1020 170 1020 240 {lab=vss}
N 1020 140 1040 140 {lab=vss}
N 1040 140 1040 160 {lab=vss}
C {lab_pin.sym} 1040 160 0 1 {name=l19 lab=vss}
T {1 fin: clocked foot of stage 3} 1140 134 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -180 2 1 {name=N10 model=pmos_lvt nfin=1}
N 1520 -240 1520 -210 {lab=vdd}
N 1480 -180 1480 -20 {lab=x}
N 1480 -20 1480 60 {lab=x}
N 1520 -150 1520 -20 {lab=q}
N 1520 -20 1520 30 {lab=q}
N 1520 -20 1980 -20 {lab=q}
C {lab_pin.sym} 1520 -20 0 0 {name=l20 lab=q}
N 1520 -180 1540 -180 {lab=vdd}
N 1540 -180 1540 -200 {lab=vdd}
C {lab_pin.sym} 1540 -200 0 1 {name=l21 lab=vdd}
T {1 fin: drives the next clock input, 4 fins and the wire} 1640 -180 0 0 0.2 0.2 {}
C {nfet.sym} 1500 60 0 0 {name=N11 model=nmos_lvt nfin=1}
N 1520 90 1520 240 {lab=vss}
N 1520 60 1540 60 {lab=vss}
N 1540 60 1540 80 {lab=vss}
C {lab_pin.sym} 1540 80 0 1 {name=l22 lab=vss}
T {1 fin: as N10} 1640 54 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -180 2 1 {name=N12 model=pmos_lvt nfin=1}
N 2020 -240 2020 -210 {lab=vdd}
N 1980 -180 1980 -20 {lab=q}
N 1980 -20 1980 60 {lab=q}
N 2020 -150 2020 -20 {lab=qb}
N 2020 -20 2020 30 {lab=qb}
C {lab_pin.sym} 2020 -20 0 0 {name=l23 lab=qb}
N 2020 -180 2040 -180 {lab=vdd}
N 2040 -180 2040 -200 {lab=vdd}
C {lab_pin.sym} 2040 -200 0 1 {name=l24 lab=vdd}
T {1 fin: complement, drives one 1-fin tap} 2140 -180 0 0 0.2 0.2 {}
C {nfet.sym} 2000 60 0 0 {name=N13 model=nmos_lvt nfin=1}
N 2020 90 2020 240 {lab=vss}
N 2020 60 2040 60 {lab=vss}
N 2040 60 2040 80 {lab=vss}
C {lab_pin.sym} 2040 80 0 1 {name=l25 lab=vss}
T {1 fin: as N12} 2140 54 0 0 0.2 0.2 {}
T {x, a and b are dynamic. One stage still divides a 50 MHz clock at ss and 100 C, a 10 ns hold} -400 300 0 0 0.2 0.2 {}
