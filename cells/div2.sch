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
C {pfet.sym} 0 -160 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
T {1 fin: stage 1 pull-up, off the clock path} 60 -170 0 0 0.2 0.2 {}
C {pfet.sym} 0 -80 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vdd}
T {1 fin: clock input, 4 fins of clock load in all} 60 -90 0 0 0.2 0.2 {}
C {nfet.sym} 0 80 0 0 {name=N3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 50 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=x}
C {lab_pin.sym} 20 110 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=vss}
T {1 fin: stage 1 pull-down, light load on x} 60 70 0 0 0.2 0.2 {}
C {pfet.sym} 400 -80 0 0 {name=N4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 -110 0 0 {name=l13 lab=b}
C {lab_pin.sym} 380 -80 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 -50 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -80 0 0 {name=l16 lab=vdd}
T {1 fin: precharge of b, clock load} 460 -90 0 0 0.2 0.2 {}
C {nfet.sym} 400 80 0 0 {name=N5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 50 0 0 {name=l17 lab=b}
C {lab_pin.sym} 380 80 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 110 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 420 80 0 0 {name=l20 lab=vss}
T {1 fin: evaluate, light load on a} 460 70 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 130 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l24 lab=vss}
T {1 fin: clocked foot of stage 2} 460 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 -80 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -110 0 0 {name=l25 lab=x}
C {lab_pin.sym} 780 -80 0 0 {name=l26 lab=b}
C {lab_pin.sym} 820 -50 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -80 0 0 {name=l28 lab=vdd}
T {1 fin: x pull-up, still divides above 20 GHz at ss} 860 -90 0 0 0.2 0.2 {}
C {nfet.sym} 800 80 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 50 0 0 {name=l29 lab=x}
C {lab_pin.sym} 780 80 0 0 {name=l30 lab=b}
C {lab_pin.sym} 820 110 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 820 80 0 0 {name=l32 lab=vss}
T {1 fin: light load on b} 860 70 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 130 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 780 160 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l36 lab=vss}
T {1 fin: clocked foot of stage 3} 860 150 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -80 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 -110 0 0 {name=l37 lab=q}
C {lab_pin.sym} 1180 -80 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1220 -50 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -80 0 0 {name=l40 lab=vdd}
T {1 fin: drives the next clock input, 4 fins and the wire} 1260 -90 0 0 0.2 0.2 {}
C {nfet.sym} 1200 80 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 50 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1180 80 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1220 110 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 80 0 0 {name=l44 lab=vss}
T {1 fin: as N10} 1260 70 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -80 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 -110 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1580 -80 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1620 -50 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 -80 0 0 {name=l48 lab=vdd}
T {1 fin: complement, drives one 1-fin tap} 1660 -90 0 0 0.2 0.2 {}
C {nfet.sym} 1600 80 0 0 {name=N13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 50 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 1580 80 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1620 110 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 80 0 0 {name=l52 lab=vss}
T {1 fin: as N12} 1660 70 0 0 0.2 0.2 {}
T {x, a and b are dynamic. One stage still divides a 50 MHz clock at ss and 100 C, a 10 ns hold} -400 160 0 0 0.2 0.2 {}
