v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current reference and preset taps. A 1.6 kohm ladder across vdd gives vbot, vlo, vmid, vhi and vtop at 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, and vref at 0.40.} 0 -720 0 0 0.3 0.3 {}
T {The amplifier N6 to N10 forces vref across Rref through N2 and N3, so the unit current is vref / Rref. N4 and N5 copy it to ibias.} 0 -680 0 0 0.3 0.3 {}
T {ibias flows out of this cell into the diode-connected nmos stack of cp: 7.0 uA at tt (eight pump units), scaling as vdd / rfac.} 0 -640 0 0 0.3 0.3 {}
T {en low opens the ladder (the taps rise to vdd) and turns the V-to-I and its amplifier off.} 0 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=vref}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbot}
C {opin.sym} -400 120 0 0 {name=p4 lab=vlo}
C {opin.sym} -400 160 0 0 {name=p5 lab=vmid}
C {opin.sym} -400 200 0 0 {name=p6 lab=vhi}
C {opin.sym} -400 240 0 0 {name=p7 lab=vtop}
C {opin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
N -60 -400 0 -400 {lab=vdd}
N 0 -400 800 -400 {lab=vdd}
N 800 -400 1400 -400 {lab=vdd}
N 1400 -400 1700 -400 {lab=vdd}
N 1700 -400 2100 -400 {lab=vdd}
N 2100 -400 2600 -400 {lab=vdd}
C {lab_pin.sym} -60 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -60 280 0 280 {lab=vss}
N 0 280 620 280 {lab=vss}
N 620 280 1020 280 {lab=vss}
N 1020 280 2600 280 {lab=vss}
C {lab_pin.sym} -60 280 0 0 {name=l2 sig_type=std_logic lab=vss}
T {ladder switch: about 68 ohm, taken out of R1 so that the taps hold their fractions} 110 184 0 0 0.15 0.15 {}
C {nfet.sym} -20 190 0 0 {name=N1 model=nmos_lvt nfin=96}
N 0 150 0 160 {lab=foot}
C {lab_pin.sym} 0 160 0 1 {name=l27 sig_type=std_logic lab=foot}
N -40 190 -60 190 {lab=en}
C {lab_pin.sym} -60 190 0 0 {name=l3 sig_type=std_logic lab=en}
N 0 220 0 280 {lab=vss}
N 0 190 20 190 {lab=vss}
N 20 190 20 210 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ladder, 0.23 - 68 ohm of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 114 0 0 0.15 0.15 {}
C {res.sym} 0 120 0 0 {name=R1 value=\{300*rfac\}}
N 0 80 0 90 {lab=vbot}
N -40 80 0 80 {lab=vbot}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=vbot}
T {ladder, 0.13 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 34 0 0 0.15 0.15 {}
C {res.sym} 0 40 0 0 {name=R2 value=\{208*rfac\}}
N 0 70 0 80 {lab=vbot}
N 0 0 0 10 {lab=vlo}
N -40 0 0 0 {lab=vlo}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=vlo}
T {ladder, 0.04 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 -46 0 0 0.15 0.15 {}
C {res.sym} 0 -40 0 0 {name=R3 value=\{64*rfac\}}
N 0 -10 0 0 {lab=vlo}
N 0 -80 0 -70 {lab=vref}
N -40 -80 0 -80 {lab=vref}
C {lab_pin.sym} -40 -80 0 0 {name=l7 sig_type=std_logic lab=vref}
T {ladder, 0.10 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 -126 0 0 0.15 0.15 {}
C {res.sym} 0 -120 0 0 {name=R4 value=\{160*rfac\}}
N 0 -90 0 -80 {lab=vref}
N 0 -160 0 -150 {lab=vmid}
N -40 -160 0 -160 {lab=vmid}
C {lab_pin.sym} -40 -160 0 0 {name=l8 sig_type=std_logic lab=vmid}
T {ladder, 0.14 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 -206 0 0 0.15 0.15 {}
C {res.sym} 0 -200 0 0 {name=R5 value=\{224*rfac\}}
N 0 -170 0 -160 {lab=vmid}
N 0 -240 0 -230 {lab=vhi}
N -40 -240 0 -240 {lab=vhi}
C {lab_pin.sym} -40 -240 0 0 {name=l9 sig_type=std_logic lab=vhi}
T {ladder, 0.13 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 -286 0 0 0.15 0.15 {}
C {res.sym} 0 -280 0 0 {name=R6 value=\{208*rfac\}}
N 0 -250 0 -240 {lab=vhi}
N 0 -320 0 -310 {lab=vtop}
N -40 -320 0 -320 {lab=vtop}
C {lab_pin.sym} -40 -320 0 0 {name=l10 sig_type=std_logic lab=vtop}
T {ladder, 0.23 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 110 -366 0 0 0.15 0.15 {}
C {res.sym} 0 -360 0 0 {name=R7 value=\{368*rfac\}}
N 0 -400 0 -390 {lab=vdd}
N 0 -330 0 -320 {lab=vtop}
T {Rref, same kind as R1: vref / Rref = eight pump units} 2720 -6 0 0 0.15 0.15 {}
C {res.sym} 2600 0 0 0 {name=R8 value=\{39.8k*rfac\}}
N 2600 -120 2600 -30 {lab=vx}
N 2600 30 2600 280 {lab=vss}
T {V-to-I device, two in series for length, about 0.9 uA a fin} 2720 -346 0 0 0.15 0.15 {}
C {pfet.sym} 2580 -340 2 1 {name=N2 model=pmos_lvt nfin=8}
N 2600 -400 2600 -370 {lab=vdd}
N 2600 -310 2600 -290 {lab=refstack}
C {lab_pin.sym} 2600 -290 0 1 {name=l28 sig_type=std_logic lab=refstack}
N 2560 -340 2520 -340 {lab=gate}
N 2520 -340 2520 -260 {lab=gate}
N 2600 -340 2620 -340 {lab=vdd}
N 2620 -340 2620 -360 {lab=vdd}
C {lab_pin.sym} 2620 -360 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {V-to-I device, second half of the stack} 2720 -266 0 0 0.15 0.15 {}
C {pfet.sym} 2580 -260 2 1 {name=N3 model=pmos_lvt nfin=8}
N 2560 -260 2520 -260 {lab=gate}
N 2520 -260 2520 -100 {lab=gate}
N 2600 -230 2600 -120 {lab=vx}
N 2600 -120 2640 -120 {lab=vx}
C {lab_pin.sym} 2640 -120 0 1 {name=l12 sig_type=std_logic lab=vx}
N 2600 -260 2620 -260 {lab=vdd}
N 2620 -260 2620 -280 {lab=vdd}
C {lab_pin.sym} 2620 -280 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {ibias mirror, a copy of N2 and N3} 2220 -346 0 0 0.15 0.15 {}
C {pfet.sym} 2080 -340 2 1 {name=N4 model=pmos_lvt nfin=8}
N 2100 -400 2100 -370 {lab=vdd}
N 2100 -310 2100 -290 {lab=outstack}
C {lab_pin.sym} 2100 -290 0 1 {name=l30 sig_type=std_logic lab=outstack}
N 2060 -340 2020 -340 {lab=gate}
N 2020 -340 2020 -260 {lab=gate}
N 2100 -340 2120 -340 {lab=vdd}
N 2120 -340 2120 -360 {lab=vdd}
C {lab_pin.sym} 2120 -360 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {ibias mirror, second half; its drain sits near vref} 2220 -266 0 0 0.15 0.15 {}
C {pfet.sym} 2080 -260 2 1 {name=N5 model=pmos_lvt nfin=8}
N 2060 -260 2020 -260 {lab=gate}
N 2020 -260 2020 -100 {lab=gate}
N 2100 -230 2100 -180 {lab=ibias}
C {lab_pin.sym} 2100 -180 0 1 {name=l15 sig_type=std_logic lab=ibias}
N 2100 -260 2120 -260 {lab=vdd}
N 2120 -260 2120 -280 {lab=vdd}
C {lab_pin.sym} 2120 -280 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {amplifier tail from vmid: a few uA, off when en is low} 920 -346 0 0 0.15 0.15 {}
C {pfet.sym} 780 -340 2 1 {name=N6 model=pmos_lvt nfin=2}
N 800 -400 800 -370 {lab=vdd}
N 760 -340 740 -340 {lab=vmid}
C {lab_pin.sym} 740 -340 0 0 {name=l17 sig_type=std_logic lab=vmid}
N 800 -310 800 -280 {lab=tail}
N 620 -280 800 -280 {lab=tail}
C {lab_pin.sym} 800 -280 0 1 {name=l31 sig_type=std_logic lab=tail}
N 800 -280 1020 -280 {lab=tail}
N 800 -340 820 -340 {lab=vdd}
N 820 -340 820 -360 {lab=vdd}
C {lab_pin.sym} 820 -360 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {input pair at vref: 8 fins keep the offset a few mV} 1140 -226 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -220 2 1 {name=N7 model=pmos_lvt nfin=8}
N 1020 -280 1020 -250 {lab=tail}
N 980 -220 960 -220 {lab=vref}
C {lab_pin.sym} 960 -220 0 0 {name=l19 sig_type=std_logic lab=vref}
N 1020 -190 1020 -100 {lab=gate}
N 1020 -100 1020 30 {lab=gate}
N 1020 -100 1400 -100 {lab=gate}
C {lab_pin.sym} 1400 -100 0 1 {name=l29 sig_type=std_logic lab=gate}
N 1020 -220 1040 -220 {lab=vdd}
N 1040 -220 1040 -240 {lab=vdd}
C {lab_pin.sym} 1040 -240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {input pair at the Rref node} 740 -226 0 0 0.15 0.15 {}
C {pfet.sym} 600 -220 2 1 {name=N8 model=pmos_lvt nfin=8}
N 620 -280 620 -250 {lab=tail}
N 580 -220 560 -220 {lab=vx}
C {lab_pin.sym} 560 -220 0 0 {name=l21 sig_type=std_logic lab=vx}
N 620 -190 620 0 {lab=load}
N 620 0 620 30 {lab=load}
N 620 -220 640 -220 {lab=vdd}
N 640 -220 640 -240 {lab=vdd}
C {lab_pin.sym} 640 -240 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {mirror load} 740 54 0 0 0.15 0.15 {}
C {nfet.sym} 600 60 0 0 {name=N9 model=nmos_lvt nfin=4}
N 560 0 620 0 {lab=load}
N 560 0 560 60 {lab=load}
N 560 60 580 60 {lab=load}
N 620 0 940 0 {lab=load}
C {lab_pin.sym} 940 0 0 1 {name=l32 sig_type=std_logic lab=load}
N 620 90 620 280 {lab=vss}
N 620 60 640 60 {lab=vss}
N 640 60 640 80 {lab=vss}
C {lab_pin.sym} 640 80 0 1 {name=l23 sig_type=std_logic lab=vss}
T {mirror load, output side} 1140 54 0 0 0.15 0.15 {}
C {nfet.sym} 1000 60 0 0 {name=N10 model=nmos_lvt nfin=4}
N 940 0 940 60 {lab=load}
N 940 60 980 60 {lab=load}
N 1020 90 1020 280 {lab=vss}
N 1020 60 1040 60 {lab=vss}
N 1040 60 1040 80 {lab=vss}
C {lab_pin.sym} 1040 80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {dominant pole, well below the Rref node pole} 1712 -306 0 0 0.15 0.15 {}
C {cap.sym} 1700 -320 0 0 {name=C1 value=\{0.2p*cfac\}}
N 1700 -400 1700 -350 {lab=vdd}
N 1700 -290 1700 -100 {lab=gate}
N 1400 -100 1700 -100 {lab=gate}
N 1700 -100 2020 -100 {lab=gate}
N 2020 -100 2520 -100 {lab=gate}
T {turns the V-to-I off when en is low} 1520 -346 0 0 0.15 0.15 {}
C {pfet.sym} 1380 -340 2 1 {name=N11 model=pmos_lvt nfin=2}
N 1400 -400 1400 -370 {lab=vdd}
N 1360 -340 1340 -340 {lab=en}
C {lab_pin.sym} 1340 -340 0 0 {name=l25 sig_type=std_logic lab=en}
N 1400 -310 1400 -100 {lab=gate}
N 1400 -340 1420 -340 {lab=vdd}
N 1420 -340 1420 -360 {lab=vdd}
C {lab_pin.sym} 1420 -360 0 1 {name=l26 sig_type=std_logic lab=vdd}
