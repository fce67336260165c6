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
T {ladder switch: about 68 ohm, taken out of R1 so that the taps hold their fractions} -20 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=96}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vss_l}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ladder, 0.23 - 68 ohm of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 240 40 0 0 0.15 0.15 {}
C {res.sym} 260 0 0 0 {name=R1 value=\{300*rfac\}}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=vss_l}
T {ladder, 0.13 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 500 40 0 0 0.15 0.15 {}
C {res.sym} 520 0 0 0 {name=R2 value=\{208*rfac\}}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=vbot}
T {ladder, 0.04 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 760 40 0 0 0.15 0.15 {}
C {res.sym} 780 0 0 0 {name=R3 value=\{64*rfac\}}
C {lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=vlo}
T {ladder, 0.10 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 1020 40 0 0 0.15 0.15 {}
C {res.sym} 1040 0 0 0 {name=R4 value=\{160*rfac\}}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=vref}
T {ladder, 0.14 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 1280 40 0 0 0.15 0.15 {}
C {res.sym} 1300 0 0 0 {name=R5 value=\{224*rfac\}}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=vmid}
T {ladder, 0.13 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} 1540 40 0 0 0.15 0.15 {}
C {res.sym} 1560 0 0 0 {name=R6 value=\{208*rfac\}}
C {lab_pin.sym} 1560 -30 0 0 {name=l15 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1560 30 0 0 {name=l16 sig_type=std_logic lab=vhi}
T {ladder, 0.23 of 1.6 kohm: at most 400 ohm at a tap, 0.31 mW at tt} -20 220 0 0 0.15 0.15 {}
C {res.sym} 0 180 0 0 {name=R7 value=\{368*rfac\}}
C {lab_pin.sym} 0 150 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 210 0 0 {name=l18 sig_type=std_logic lab=vtop}
T {Rref, same kind as R1: vref / Rref = eight pump units} 240 220 0 0 0.15 0.15 {}
C {res.sym} 260 180 0 0 {name=R8 value=\{39.8k*rfac\}}
C {lab_pin.sym} 260 150 0 0 {name=l19 sig_type=std_logic lab=vx}
C {lab_pin.sym} 260 210 0 0 {name=l20 sig_type=std_logic lab=vss}
T {V-to-I device, two in series for length, about 0.9 uA a fin} 500 220 0 0 0.15 0.15 {}
C {pfet.sym} 520 180 0 0 {name=N2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 540 150 0 0 {name=l21 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 500 180 0 1 {name=l22 sig_type=std_logic lab=vg}
C {lab_pin.sym} 540 210 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 180 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {V-to-I device, second half of the stack} 760 220 0 0 0.15 0.15 {}
C {pfet.sym} 780 180 0 0 {name=N3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 800 150 0 0 {name=l25 sig_type=std_logic lab=vx}
C {lab_pin.sym} 760 180 0 1 {name=l26 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 210 0 0 {name=l27 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 800 180 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {ibias mirror, a copy of N2 and N3} 1020 220 0 0 0.15 0.15 {}
C {pfet.sym} 1040 180 0 0 {name=N4 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1060 150 0 0 {name=l29 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 1020 180 0 1 {name=l30 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1060 210 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 180 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {ibias mirror, second half; its drain sits near vref} 1280 220 0 0 0.15 0.15 {}
C {pfet.sym} 1300 180 0 0 {name=N5 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1320 150 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 180 0 1 {name=l34 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1320 210 0 0 {name=l35 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 1320 180 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {amplifier tail from vmid: a few uA, off when en is low} 1540 220 0 0 0.15 0.15 {}
C {pfet.sym} 1560 180 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 150 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540 180 0 1 {name=l38 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1580 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 180 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {input pair at vref: 8 fins keep the offset a few mV} -20 400 0 0 0.15 0.15 {}
C {pfet.sym} 0 360 0 0 {name=N7 model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 330 0 0 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 360 0 1 {name=l42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 390 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 360 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {input pair at the Rref node} 240 400 0 0 0.15 0.15 {}
C {pfet.sym} 260 360 0 0 {name=N8 model=pmos_lvt nfin=8}
C {lab_pin.sym} 280 330 0 0 {name=l45 sig_type=std_logic lab=da}
C {lab_pin.sym} 240 360 0 1 {name=l46 sig_type=std_logic lab=vx}
C {lab_pin.sym} 280 390 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {mirror load} 500 400 0 0 0.15 0.15 {}
C {nfet.sym} 520 360 0 0 {name=N9 model=nmos_lvt nfin=4}
C {lab_pin.sym} 540 330 0 0 {name=l49 sig_type=std_logic lab=da}
C {lab_pin.sym} 500 360 0 1 {name=l50 sig_type=std_logic lab=da}
C {lab_pin.sym} 540 390 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 360 0 0 {name=l52 sig_type=std_logic lab=vss}
T {mirror load, output side} 760 400 0 0 0.15 0.15 {}
C {nfet.sym} 780 360 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 800 330 0 0 {name=l53 sig_type=std_logic lab=vg}
C {lab_pin.sym} 760 360 0 1 {name=l54 sig_type=std_logic lab=da}
C {lab_pin.sym} 800 390 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 360 0 0 {name=l56 sig_type=std_logic lab=vss}
T {dominant pole, well below the Rref node pole} 1020 400 0 0 0.15 0.15 {}
C {cap.sym} 1040 360 0 0 {name=C1 value=\{0.2p*cfac\}}
C {lab_pin.sym} 1040 330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 390 0 0 {name=l58 sig_type=std_logic lab=vg}
T {turns the V-to-I off when en is low} 1280 400 0 0 0.15 0.15 {}
C {pfet.sym} 1300 360 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 330 0 0 {name=l59 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 360 0 1 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 390 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 360 0 0 {name=l62 sig_type=std_logic lab=vdd}
