v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=clk_p}
C {opin.sym} -200 80 0 0 {name=p3 lab=clk_n}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {Input stage} 0 -120 0 0 0.5 0.5 {}
C {nfet.sym} 0 160 0 0 {name=N0n model=nmos_lvt nfin=2}
N -40 160 -20 160 {lab=in}
C {lab_pin.sym} -40 160 0 0 {name=l1 lab=in}
N 20 110 20 130 {lab=a}
C {lab_pin.sym} 20 110 0 1 {name=l2 lab=a}
N 20 190 20 210 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l3 lab=vss}
N 20 160 40 160 {lab=vss}
C {lab_pin.sym} 40 160 0 1 {name=l4 lab=vss}
T {lvt, a falls early to centre the duty at ss with T2p and C2n} 60 170 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N0p model=pmos_slvt nfin=2}
N -40 0 -20 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=in}
N 20 -50 20 -30 {lab=a}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=a}
N 20 30 20 50 {lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=vdd}
T {4 fins of gate load on the ring buffer} 60 10 0 0 0.2 0.2 {}
T {True path} 600 -120 0 0 0.5 0.5 {}
C {nfet.sym} 600 160 0 0 {name=NT1n model=nmos_lvt nfin=2}
N 560 160 580 160 {lab=a}
C {lab_pin.sym} 560 160 0 0 {name=l9 lab=a}
N 620 110 620 130 {lab=t1}
C {lab_pin.sym} 620 110 0 1 {name=l10 lab=t1}
N 620 190 620 210 {lab=vss}
C {lab_pin.sym} 620 210 0 1 {name=l11 lab=vss}
N 620 160 640 160 {lab=vss}
C {lab_pin.sym} 640 160 0 1 {name=l12 lab=vss}
T {delay of the pass gate in the other path} 660 170 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=NT1p model=pmos_slvt nfin=2}
N 560 0 580 0 {lab=a}
C {lab_pin.sym} 560 0 0 0 {name=l13 lab=a}
N 620 -50 620 -30 {lab=t1}
C {lab_pin.sym} 620 -50 0 1 {name=l14 lab=t1}
N 620 30 620 50 {lab=vdd}
C {lab_pin.sym} 620 50 0 1 {name=l15 lab=vdd}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l16 lab=vdd}
T {slvt, as strong per fin as the lvt n device} 660 10 0 0 0.2 0.2 {}
C {nfet.sym} 900 160 0 0 {name=NT2n model=nmos_lvt nfin=6}
N 860 160 880 160 {lab=t1}
C {lab_pin.sym} 860 160 0 0 {name=l17 lab=t1}
N 920 110 920 130 {lab=t2}
C {lab_pin.sym} 920 110 0 1 {name=l18 lab=t2}
N 920 190 920 210 {lab=vss}
C {lab_pin.sym} 920 210 0 1 {name=l19 lab=vss}
N 920 160 940 160 {lab=vss}
C {lab_pin.sym} 940 160 0 1 {name=l20 lab=vss}
T {fanout of 4 into the output stage} 960 170 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=NT2p model=pmos_slvt nfin=7}
N 860 0 880 0 {lab=t1}
C {lab_pin.sym} 860 0 0 0 {name=l21 lab=t1}
N 920 -50 920 -30 {lab=t2}
C {lab_pin.sym} 920 -50 0 1 {name=l22 lab=t2}
N 920 30 920 50 {lab=vdd}
C {lab_pin.sym} 920 50 0 1 {name=l23 lab=vdd}
N 920 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l24 lab=vdd}
T {one fin over T2n, takes back the input stage lead at tt and ff} 960 10 0 0 0.2 0.2 {}
C {nfet.sym} 600 480 0 0 {name=NT3n model=nmos_lvt nfin=24}
N 560 480 580 480 {lab=t2}
C {lab_pin.sym} 560 480 0 0 {name=l25 lab=t2}
N 620 430 620 450 {lab=clk_p}
C {lab_pin.sym} 620 430 0 1 {name=l26 lab=clk_p}
N 620 510 620 530 {lab=vss}
C {lab_pin.sym} 620 530 0 1 {name=l27 lab=vss}
N 620 480 640 480 {lab=vss}
C {lab_pin.sym} 640 480 0 1 {name=l28 lab=vss}
T {drives 20 fF with about 12 ps edges at tt} 660 490 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=NT3p model=pmos_slvt nfin=24}
N 560 320 580 320 {lab=t2}
C {lab_pin.sym} 560 320 0 0 {name=l29 lab=t2}
N 620 270 620 290 {lab=clk_p}
C {lab_pin.sym} 620 270 0 1 {name=l30 lab=clk_p}
N 620 350 620 370 {lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l31 lab=vdd}
N 620 320 640 320 {lab=vdd}
C {lab_pin.sym} 640 320 0 1 {name=l32 lab=vdd}
T {slvt, as strong per fin as the lvt n device} 660 330 0 0 0.2 0.2 {}
T {Complement path} 1200 -120 0 0 0.5 0.5 {}
C {nfet.sym} 1200 160 0 0 {name=NC1n model=nmos_lvt nfin=2}
N 1160 160 1180 160 {lab=vdd}
C {lab_pin.sym} 1160 160 0 0 {name=l33 lab=vdd}
N 1220 110 1220 130 {lab=c1}
C {lab_pin.sym} 1220 110 0 1 {name=l34 lab=c1}
N 1220 190 1220 210 {lab=a}
C {lab_pin.sym} 1220 210 0 1 {name=l35 lab=a}
N 1220 160 1240 160 {lab=vss}
C {lab_pin.sym} 1240 160 0 1 {name=l36 lab=vss}
T {pass gate in place of an inverter, sized to T1's delay} 1260 170 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NC1p model=pmos_slvt nfin=2}
N 1160 0 1180 0 {lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l37 lab=vss}
N 1220 -50 1220 -30 {lab=c1}
C {lab_pin.sym} 1220 -50 0 1 {name=l38 lab=c1}
N 1220 30 1220 50 {lab=a}
C {lab_pin.sym} 1220 50 0 1 {name=l39 lab=a}
N 1220 0 1240 0 {lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l40 lab=vdd}
T {as the n device} 1260 10 0 0 0.2 0.2 {}
C {nfet.sym} 1500 160 0 0 {name=NC2n model=nmos_lvt nfin=7}
N 1460 160 1480 160 {lab=c1}
C {lab_pin.sym} 1460 160 0 0 {name=l41 lab=c1}
N 1520 110 1520 130 {lab=c2}
C {lab_pin.sym} 1520 110 0 1 {name=l42 lab=c2}
N 1520 190 1520 210 {lab=vss}
C {lab_pin.sym} 1520 210 0 1 {name=l43 lab=vss}
N 1520 160 1540 160 {lab=vss}
C {lab_pin.sym} 1540 160 0 1 {name=l44 lab=vss}
T {one fin over C2p, as T2p} 1560 170 0 0 0.2 0.2 {}
C {pfet.sym} 1500 0 0 0 {name=NC2p model=pmos_slvt nfin=6}
N 1460 0 1480 0 {lab=c1}
C {lab_pin.sym} 1460 0 0 0 {name=l45 lab=c1}
N 1520 -50 1520 -30 {lab=c2}
C {lab_pin.sym} 1520 -50 0 1 {name=l46 lab=c2}
N 1520 30 1520 50 {lab=vdd}
C {lab_pin.sym} 1520 50 0 1 {name=l47 lab=vdd}
N 1520 0 1540 0 {lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l48 lab=vdd}
T {same as T2} 1560 10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=NC3n model=nmos_lvt nfin=24}
N 1160 480 1180 480 {lab=c2}
C {lab_pin.sym} 1160 480 0 0 {name=l49 lab=c2}
N 1220 430 1220 450 {lab=clk_n}
C {lab_pin.sym} 1220 430 0 1 {name=l50 lab=clk_n}
N 1220 510 1220 530 {lab=vss}
C {lab_pin.sym} 1220 530 0 1 {name=l51 lab=vss}
N 1220 480 1240 480 {lab=vss}
C {lab_pin.sym} 1240 480 0 1 {name=l52 lab=vss}
T {same as T3} 1260 490 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=NC3p model=pmos_slvt nfin=24}
N 1160 320 1180 320 {lab=c2}
C {lab_pin.sym} 1160 320 0 0 {name=l53 lab=c2}
N 1220 270 1220 290 {lab=clk_n}
C {lab_pin.sym} 1220 270 0 1 {name=l54 lab=clk_n}
N 1220 350 1220 370 {lab=vdd}
C {lab_pin.sym} 1220 370 0 1 {name=l55 lab=vdd}
N 1220 320 1240 320 {lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l56 lab=vdd}
T {same as T3} 1260 330 0 0 0.2 0.2 {}
T {Cross-coupled pairs} 1800 -120 0 0 0.5 0.5 {}
C {nfet.sym} 1800 160 0 0 {name=NK2An model=nmos_lvt nfin=2}
N 1760 160 1780 160 {lab=t2}
C {lab_pin.sym} 1760 160 0 0 {name=l57 lab=t2}
N 1820 110 1820 130 {lab=c2}
C {lab_pin.sym} 1820 110 0 1 {name=l58 lab=c2}
N 1820 190 1820 210 {lab=vss}
C {lab_pin.sym} 1820 210 0 1 {name=l59 lab=vss}
N 1820 160 1840 160 {lab=vss}
C {lab_pin.sym} 1840 160 0 1 {name=l60 lab=vss}
T {a third of C2, aligns c2 with t2} 1860 170 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=NK2Ap model=pmos_slvt nfin=2}
N 1760 0 1780 0 {lab=t2}
C {lab_pin.sym} 1760 0 0 0 {name=l61 lab=t2}
N 1820 -50 1820 -30 {lab=c2}
C {lab_pin.sym} 1820 -50 0 1 {name=l62 lab=c2}
N 1820 30 1820 50 {lab=vdd}
C {lab_pin.sym} 1820 50 0 1 {name=l63 lab=vdd}
N 1820 0 1840 0 {lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l64 lab=vdd}
T {as the n device} 1860 10 0 0 0.2 0.2 {}
C {nfet.sym} 2100 160 0 0 {name=NK2Bn model=nmos_lvt nfin=2}
N 2060 160 2080 160 {lab=c2}
C {lab_pin.sym} 2060 160 0 0 {name=l65 lab=c2}
N 2120 110 2120 130 {lab=t2}
C {lab_pin.sym} 2120 110 0 1 {name=l66 lab=t2}
N 2120 190 2120 210 {lab=vss}
C {lab_pin.sym} 2120 210 0 1 {name=l67 lab=vss}
N 2120 160 2140 160 {lab=vss}
C {lab_pin.sym} 2140 160 0 1 {name=l68 lab=vss}
T {a third of T2, aligns t2 with c2} 2160 170 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=NK2Bp model=pmos_slvt nfin=2}
N 2060 0 2080 0 {lab=c2}
C {lab_pin.sym} 2060 0 0 0 {name=l69 lab=c2}
N 2120 -50 2120 -30 {lab=t2}
C {lab_pin.sym} 2120 -50 0 1 {name=l70 lab=t2}
N 2120 30 2120 50 {lab=vdd}
C {lab_pin.sym} 2120 50 0 1 {name=l71 lab=vdd}
N 2120 0 2140 0 {lab=vdd}
C {lab_pin.sym} 2140 0 0 1 {name=l72 lab=vdd}
T {as the n device} 2160 10 0 0 0.2 0.2 {}
C {nfet.sym} 1800 480 0 0 {name=NK3An model=nmos_lvt nfin=4}
N 1760 480 1780 480 {lab=clk_p}
C {lab_pin.sym} 1760 480 0 0 {name=l73 lab=clk_p}
N 1820 430 1820 450 {lab=clk_n}
C {lab_pin.sym} 1820 430 0 1 {name=l74 lab=clk_n}
N 1820 510 1820 530 {lab=vss}
C {lab_pin.sym} 1820 530 0 1 {name=l75 lab=vss}
N 1820 480 1840 480 {lab=vss}
C {lab_pin.sym} 1840 480 0 1 {name=l76 lab=vss}
T {a sixth of C3, aligns the output crossings} 1860 490 0 0 0.2 0.2 {}
C {pfet.sym} 1800 320 0 0 {name=NK3Ap model=pmos_slvt nfin=4}
N 1760 320 1780 320 {lab=clk_p}
C {lab_pin.sym} 1760 320 0 0 {name=l77 lab=clk_p}
N 1820 270 1820 290 {lab=clk_n}
C {lab_pin.sym} 1820 270 0 1 {name=l78 lab=clk_n}
N 1820 350 1820 370 {lab=vdd}
C {lab_pin.sym} 1820 370 0 1 {name=l79 lab=vdd}
N 1820 320 1840 320 {lab=vdd}
C {lab_pin.sym} 1840 320 0 1 {name=l80 lab=vdd}
T {as the n device} 1860 330 0 0 0.2 0.2 {}
C {nfet.sym} 2100 480 0 0 {name=NK3Bn model=nmos_lvt nfin=4}
N 2060 480 2080 480 {lab=clk_n}
C {lab_pin.sym} 2060 480 0 0 {name=l81 lab=clk_n}
N 2120 430 2120 450 {lab=clk_p}
C {lab_pin.sym} 2120 430 0 1 {name=l82 lab=clk_p}
N 2120 510 2120 530 {lab=vss}
C {lab_pin.sym} 2120 530 0 1 {name=l83 lab=vss}
N 2120 480 2140 480 {lab=vss}
C {lab_pin.sym} 2140 480 0 1 {name=l84 lab=vss}
T {a sixth of T3, aligns the output crossings} 2160 490 0 0 0.2 0.2 {}
C {pfet.sym} 2100 320 0 0 {name=NK3Bp model=pmos_slvt nfin=4}
N 2060 320 2080 320 {lab=clk_n}
C {lab_pin.sym} 2060 320 0 0 {name=l85 lab=clk_n}
N 2120 270 2120 290 {lab=clk_p}
C {lab_pin.sym} 2120 270 0 1 {name=l86 lab=clk_p}
N 2120 350 2120 370 {lab=vdd}
C {lab_pin.sym} 2120 370 0 1 {name=l87 lab=vdd}
N 2120 320 2140 320 {lab=vdd}
C {lab_pin.sym} 2140 320 0 1 {name=l88 lab=vdd}
T {as the n device} 2160 330 0 0 0.2 0.2 {}
