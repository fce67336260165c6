v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vbot}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vlo}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vhi}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vtop}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sel0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sel2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=sel3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=sel4}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {res.sym} 0 0 0 0 {name=R1 value=\{10k*rfac\}}
N 0 -30 0 -50 {lab=vctrl}
C {lab_pin.sym} 0 -50 0 0 {name=l_R1_P sig_type=std_logic lab=vctrl}
N 0 30 0 50 {lab=vc1}
C {lab_pin.sym} 0 50 0 0 {name=l_R1_M sig_type=std_logic lab=vc1}
T {loop filter zero} -40 60 0 0 0.2 0.2 {}
C {cap.sym} 260 0 0 0 {name=C1 value=\{16p*cfac\}}
N 260 -30 260 -50 {lab=vc1}
C {lab_pin.sym} 260 -50 0 0 {name=l_C1_P sig_type=std_logic lab=vc1}
N 260 30 260 50 {lab=vss}
C {lab_pin.sym} 260 50 0 0 {name=l_C1_M sig_type=std_logic lab=vss}
T {b = C1/C2 = 80} 220 60 0 0 0.2 0.2 {}
C {cap.sym} 520 0 0 0 {name=C2 value=\{0.2p*cfac\}}
N 520 -30 520 -50 {lab=vctrl}
C {lab_pin.sym} 520 -50 0 0 {name=l_C2_P sig_type=std_logic lab=vctrl}
N 520 30 520 50 {lab=vss}
C {lab_pin.sym} 520 50 0 0 {name=l_C2_M sig_type=std_logic lab=vss}
T {third pole} 480 60 0 0 0.2 0.2 {}
C {pfet.sym} 780 0 0 0 {name=Ninv0p model=pmos_lvt nfin=2}
N 800 -30 800 -50 {lab=selb0}
C {lab_pin.sym} 800 -50 0 0 {name=l_Ninv0p_d sig_type=std_logic lab=selb0}
N 760 0 740 0 {lab=sel0}
C {lab_pin.sym} 740 0 0 0 {name=l_Ninv0p_g sig_type=std_logic lab=sel0}
N 800 30 800 50 {lab=vdd}
C {lab_pin.sym} 800 50 0 0 {name=l_Ninv0p_s sig_type=std_logic lab=vdd}
N 800 0 820 0 {lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_Ninv0p_b sig_type=std_logic lab=vdd}
T {complement for the PMOS side} 740 60 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Ninv0n model=nmos_lvt nfin=2}
N 1060 -30 1060 -50 {lab=selb0}
C {lab_pin.sym} 1060 -50 0 0 {name=l_Ninv0n_d sig_type=std_logic lab=selb0}
N 1020 0 1000 0 {lab=sel0}
C {lab_pin.sym} 1000 0 0 0 {name=l_Ninv0n_g sig_type=std_logic lab=sel0}
N 1060 30 1060 50 {lab=vss}
C {lab_pin.sym} 1060 50 0 0 {name=l_Ninv0n_s sig_type=std_logic lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l_Ninv0n_b sig_type=std_logic lab=vss}
T {complement for the PMOS side} 1000 60 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=Nj0n model=nmos_rvt nfin=120}
N 1320 -30 1320 -50 {lab=vc1}
C {lab_pin.sym} 1320 -50 0 0 {name=l_Nj0n_d sig_type=std_logic lab=vc1}
N 1280 0 1260 0 {lab=sel0}
C {lab_pin.sym} 1260 0 0 0 {name=l_Nj0n_g sig_type=std_logic lab=sel0}
N 1320 30 1320 50 {lab=vbot}
C {lab_pin.sym} 1320 50 0 0 {name=l_Nj0n_s sig_type=std_logic lab=vbot}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l_Nj0n_b sig_type=std_logic lab=vss}
T {NMOS carries 0.23 vdd, RVT cuts channel leakage near vss} 1260 60 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=Nj0p model=pmos_lvt nfin=4}
N 1580 -30 1580 -50 {lab=vc1}
C {lab_pin.sym} 1580 -50 0 0 {name=l_Nj0p_d sig_type=std_logic lab=vc1}
N 1540 0 1520 0 {lab=selb0}
C {lab_pin.sym} 1520 0 0 0 {name=l_Nj0p_g sig_type=std_logic lab=selb0}
N 1580 30 1580 50 {lab=vbot}
C {lab_pin.sym} 1580 50 0 0 {name=l_Nj0p_s sig_type=std_logic lab=vbot}
N 1580 0 1600 0 {lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l_Nj0p_b sig_type=std_logic lab=vdd}
T {NMOS carries 0.23 vdd, RVT cuts channel leakage near vss} 1520 60 0 0 0.2 0.2 {}
C {nfet.sym} 1820 0 0 0 {name=Nc0n model=nmos_rvt nfin=15}
N 1840 -30 1840 -50 {lab=vctrl}
C {lab_pin.sym} 1840 -50 0 0 {name=l_Nc0n_d sig_type=std_logic lab=vctrl}
N 1800 0 1780 0 {lab=sel0}
C {lab_pin.sym} 1780 0 0 0 {name=l_Nc0n_g sig_type=std_logic lab=sel0}
N 1840 30 1840 50 {lab=vbot}
C {lab_pin.sym} 1840 50 0 0 {name=l_Nc0n_s sig_type=std_logic lab=vbot}
N 1840 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l_Nc0n_b sig_type=std_logic lab=vss}
T {one eighth of the C1 gate, C2 is C1/18} 1780 60 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Nc0p model=pmos_lvt nfin=1}
N 20 170 20 150 {lab=vctrl}
C {lab_pin.sym} 20 150 0 0 {name=l_Nc0p_d sig_type=std_logic lab=vctrl}
N -20 200 -40 200 {lab=selb0}
C {lab_pin.sym} -40 200 0 0 {name=l_Nc0p_g sig_type=std_logic lab=selb0}
N 20 230 20 250 {lab=vbot}
C {lab_pin.sym} 20 250 0 0 {name=l_Nc0p_s sig_type=std_logic lab=vbot}
N 20 200 40 200 {lab=vdd}
C {lab_pin.sym} 40 200 0 0 {name=l_Nc0p_b sig_type=std_logic lab=vdd}
T {one eighth of the C1 gate, C2 is C1/18} -40 260 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=Ninv1p model=pmos_lvt nfin=2}
N 280 170 280 150 {lab=selb1}
C {lab_pin.sym} 280 150 0 0 {name=l_Ninv1p_d sig_type=std_logic lab=selb1}
N 240 200 220 200 {lab=sel1}
C {lab_pin.sym} 220 200 0 0 {name=l_Ninv1p_g sig_type=std_logic lab=sel1}
N 280 230 280 250 {lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l_Ninv1p_s sig_type=std_logic lab=vdd}
N 280 200 300 200 {lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l_Ninv1p_b sig_type=std_logic lab=vdd}
T {complement for the PMOS side} 220 260 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=Ninv1n model=nmos_lvt nfin=2}
N 540 170 540 150 {lab=selb1}
C {lab_pin.sym} 540 150 0 0 {name=l_Ninv1n_d sig_type=std_logic lab=selb1}
N 500 200 480 200 {lab=sel1}
C {lab_pin.sym} 480 200 0 0 {name=l_Ninv1n_g sig_type=std_logic lab=sel1}
N 540 230 540 250 {lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l_Ninv1n_s sig_type=std_logic lab=vss}
N 540 200 560 200 {lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l_Ninv1n_b sig_type=std_logic lab=vss}
T {complement for the PMOS side} 480 260 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=Nj1n model=nmos_lvt nfin=100}
N 800 170 800 150 {lab=vc1}
C {lab_pin.sym} 800 150 0 0 {name=l_Nj1n_d sig_type=std_logic lab=vc1}
N 760 200 740 200 {lab=sel1}
C {lab_pin.sym} 740 200 0 0 {name=l_Nj1n_g sig_type=std_logic lab=sel1}
N 800 230 800 250 {lab=vlo}
C {lab_pin.sym} 800 250 0 0 {name=l_Nj1n_s sig_type=std_logic lab=vlo}
N 800 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_Nj1n_b sig_type=std_logic lab=vss}
T {NMOS carries 0.36 vdd} 740 260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=Nj1p model=pmos_lvt nfin=16}
N 1060 170 1060 150 {lab=vc1}
C {lab_pin.sym} 1060 150 0 0 {name=l_Nj1p_d sig_type=std_logic lab=vc1}
N 1020 200 1000 200 {lab=selb1}
C {lab_pin.sym} 1000 200 0 0 {name=l_Nj1p_g sig_type=std_logic lab=selb1}
N 1060 230 1060 250 {lab=vlo}
C {lab_pin.sym} 1060 250 0 0 {name=l_Nj1p_s sig_type=std_logic lab=vlo}
N 1060 200 1080 200 {lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l_Nj1p_b sig_type=std_logic lab=vdd}
T {NMOS carries 0.36 vdd} 1000 260 0 0 0.2 0.2 {}
C {nfet.sym} 1300 200 0 0 {name=Nc1n model=nmos_lvt nfin=12}
N 1320 170 1320 150 {lab=vctrl}
C {lab_pin.sym} 1320 150 0 0 {name=l_Nc1n_d sig_type=std_logic lab=vctrl}
N 1280 200 1260 200 {lab=sel1}
C {lab_pin.sym} 1260 200 0 0 {name=l_Nc1n_g sig_type=std_logic lab=sel1}
N 1320 230 1320 250 {lab=vlo}
C {lab_pin.sym} 1320 250 0 0 {name=l_Nc1n_s sig_type=std_logic lab=vlo}
N 1320 200 1340 200 {lab=vss}
C {lab_pin.sym} 1340 200 0 0 {name=l_Nc1n_b sig_type=std_logic lab=vss}
T {one eighth of the C1 gate, C2 is C1/18} 1260 260 0 0 0.2 0.2 {}
C {pfet.sym} 1560 200 0 0 {name=Nc1p model=pmos_lvt nfin=2}
N 1580 170 1580 150 {lab=vctrl}
C {lab_pin.sym} 1580 150 0 0 {name=l_Nc1p_d sig_type=std_logic lab=vctrl}
N 1540 200 1520 200 {lab=selb1}
C {lab_pin.sym} 1520 200 0 0 {name=l_Nc1p_g sig_type=std_logic lab=selb1}
N 1580 230 1580 250 {lab=vlo}
C {lab_pin.sym} 1580 250 0 0 {name=l_Nc1p_s sig_type=std_logic lab=vlo}
N 1580 200 1600 200 {lab=vdd}
C {lab_pin.sym} 1600 200 0 0 {name=l_Nc1p_b sig_type=std_logic lab=vdd}
T {one eighth of the C1 gate, C2 is C1/18} 1520 260 0 0 0.2 0.2 {}
C {pfet.sym} 1820 200 0 0 {name=Ninv2p model=pmos_lvt nfin=2}
N 1840 170 1840 150 {lab=selb2}
C {lab_pin.sym} 1840 150 0 0 {name=l_Ninv2p_d sig_type=std_logic lab=selb2}
N 1800 200 1780 200 {lab=sel2}
C {lab_pin.sym} 1780 200 0 0 {name=l_Ninv2p_g sig_type=std_logic lab=sel2}
N 1840 230 1840 250 {lab=vdd}
C {lab_pin.sym} 1840 250 0 0 {name=l_Ninv2p_s sig_type=std_logic lab=vdd}
N 1840 200 1860 200 {lab=vdd}
C {lab_pin.sym} 1860 200 0 0 {name=l_Ninv2p_b sig_type=std_logic lab=vdd}
T {complement for the PMOS side} 1780 260 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Ninv2n model=nmos_lvt nfin=2}
N 20 370 20 350 {lab=selb2}
C {lab_pin.sym} 20 350 0 0 {name=l_Ninv2n_d sig_type=std_logic lab=selb2}
N -20 400 -40 400 {lab=sel2}
C {lab_pin.sym} -40 400 0 0 {name=l_Ninv2n_g sig_type=std_logic lab=sel2}
N 20 430 20 450 {lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l_Ninv2n_s sig_type=std_logic lab=vss}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 0 0 {name=l_Ninv2n_b sig_type=std_logic lab=vss}
T {complement for the PMOS side} -40 460 0 0 0.2 0.2 {}
C {nfet.sym} 260 400 0 0 {name=Nj2n model=nmos_lvt nfin=60}
N 280 370 280 350 {lab=vc1}
C {lab_pin.sym} 280 350 0 0 {name=l_Nj2n_d sig_type=std_logic lab=vc1}
N 240 400 220 400 {lab=sel2}
C {lab_pin.sym} 220 400 0 0 {name=l_Nj2n_g sig_type=std_logic lab=sel2}
N 280 430 280 450 {lab=vmid}
C {lab_pin.sym} 280 450 0 0 {name=l_Nj2n_s sig_type=std_logic lab=vmid}
N 280 400 300 400 {lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l_Nj2n_b sig_type=std_logic lab=vss}
T {both halves, PMOS favoured for its low junction leakage} 220 460 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=Nj2p model=pmos_lvt nfin=120}
N 540 370 540 350 {lab=vc1}
C {lab_pin.sym} 540 350 0 0 {name=l_Nj2p_d sig_type=std_logic lab=vc1}
N 500 400 480 400 {lab=selb2}
C {lab_pin.sym} 480 400 0 0 {name=l_Nj2p_g sig_type=std_logic lab=selb2}
N 540 430 540 450 {lab=vmid}
C {lab_pin.sym} 540 450 0 0 {name=l_Nj2p_s sig_type=std_logic lab=vmid}
N 540 400 560 400 {lab=vdd}
C {lab_pin.sym} 560 400 0 0 {name=l_Nj2p_b sig_type=std_logic lab=vdd}
T {both halves, PMOS favoured for its low junction leakage} 480 460 0 0 0.2 0.2 {}
C {nfet.sym} 780 400 0 0 {name=Nc2n model=nmos_lvt nfin=7}
N 800 370 800 350 {lab=vctrl}
C {lab_pin.sym} 800 350 0 0 {name=l_Nc2n_d sig_type=std_logic lab=vctrl}
N 760 400 740 400 {lab=sel2}
C {lab_pin.sym} 740 400 0 0 {name=l_Nc2n_g sig_type=std_logic lab=sel2}
N 800 430 800 450 {lab=vmid}
C {lab_pin.sym} 800 450 0 0 {name=l_Nc2n_s sig_type=std_logic lab=vmid}
N 800 400 820 400 {lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l_Nc2n_b sig_type=std_logic lab=vss}
T {one eighth of the C1 gate, C2 is C1/18} 740 460 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=Nc2p model=pmos_lvt nfin=15}
N 1060 370 1060 350 {lab=vctrl}
C {lab_pin.sym} 1060 350 0 0 {name=l_Nc2p_d sig_type=std_logic lab=vctrl}
N 1020 400 1000 400 {lab=selb2}
C {lab_pin.sym} 1000 400 0 0 {name=l_Nc2p_g sig_type=std_logic lab=selb2}
N 1060 430 1060 450 {lab=vmid}
C {lab_pin.sym} 1060 450 0 0 {name=l_Nc2p_s sig_type=std_logic lab=vmid}
N 1060 400 1080 400 {lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l_Nc2p_b sig_type=std_logic lab=vdd}
T {one eighth of the C1 gate, C2 is C1/18} 1000 460 0 0 0.2 0.2 {}
C {pfet.sym} 1300 400 0 0 {name=Ninv3p model=pmos_lvt nfin=2}
N 1320 370 1320 350 {lab=selb3}
C {lab_pin.sym} 1320 350 0 0 {name=l_Ninv3p_d sig_type=std_logic lab=selb3}
N 1280 400 1260 400 {lab=sel3}
C {lab_pin.sym} 1260 400 0 0 {name=l_Ninv3p_g sig_type=std_logic lab=sel3}
N 1320 430 1320 450 {lab=vdd}
C {lab_pin.sym} 1320 450 0 0 {name=l_Ninv3p_s sig_type=std_logic lab=vdd}
N 1320 400 1340 400 {lab=vdd}
C {lab_pin.sym} 1340 400 0 0 {name=l_Ninv3p_b sig_type=std_logic lab=vdd}
T {complement for the PMOS side} 1260 460 0 0 0.2 0.2 {}
C {nfet.sym} 1560 400 0 0 {name=Ninv3n model=nmos_lvt nfin=2}
N 1580 370 1580 350 {lab=selb3}
C {lab_pin.sym} 1580 350 0 0 {name=l_Ninv3n_d sig_type=std_logic lab=selb3}
N 1540 400 1520 400 {lab=sel3}
C {lab_pin.sym} 1520 400 0 0 {name=l_Ninv3n_g sig_type=std_logic lab=sel3}
N 1580 430 1580 450 {lab=vss}
C {lab_pin.sym} 1580 450 0 0 {name=l_Ninv3n_s sig_type=std_logic lab=vss}
N 1580 400 1600 400 {lab=vss}
C {lab_pin.sym} 1600 400 0 0 {name=l_Ninv3n_b sig_type=std_logic lab=vss}
T {complement for the PMOS side} 1520 460 0 0 0.2 0.2 {}
C {nfet.sym} 1820 400 0 0 {name=Nj3n model=nmos_lvt nfin=16}
N 1840 370 1840 350 {lab=vc1}
C {lab_pin.sym} 1840 350 0 0 {name=l_Nj3n_d sig_type=std_logic lab=vc1}
N 1800 400 1780 400 {lab=sel3}
C {lab_pin.sym} 1780 400 0 0 {name=l_Nj3n_g sig_type=std_logic lab=sel3}
N 1840 430 1840 450 {lab=vhi}
C {lab_pin.sym} 1840 450 0 0 {name=l_Nj3n_s sig_type=std_logic lab=vhi}
N 1840 400 1860 400 {lab=vss}
C {lab_pin.sym} 1860 400 0 0 {name=l_Nj3n_b sig_type=std_logic lab=vss}
T {PMOS carries 0.64 vdd} 1780 460 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nj3p model=pmos_lvt nfin=150}
N 20 570 20 550 {lab=vc1}
C {lab_pin.sym} 20 550 0 0 {name=l_Nj3p_d sig_type=std_logic lab=vc1}
N -20 600 -40 600 {lab=selb3}
C {lab_pin.sym} -40 600 0 0 {name=l_Nj3p_g sig_type=std_logic lab=selb3}
N 20 630 20 650 {lab=vhi}
C {lab_pin.sym} 20 650 0 0 {name=l_Nj3p_s sig_type=std_logic lab=vhi}
N 20 600 40 600 {lab=vdd}
C {lab_pin.sym} 40 600 0 0 {name=l_Nj3p_b sig_type=std_logic lab=vdd}
T {PMOS carries 0.64 vdd} -40 660 0 0 0.2 0.2 {}
C {nfet.sym} 260 600 0 0 {name=Nc3n model=nmos_lvt nfin=2}
N 280 570 280 550 {lab=vctrl}
C {lab_pin.sym} 280 550 0 0 {name=l_Nc3n_d sig_type=std_logic lab=vctrl}
N 240 600 220 600 {lab=sel3}
C {lab_pin.sym} 220 600 0 0 {name=l_Nc3n_g sig_type=std_logic lab=sel3}
N 280 630 280 650 {lab=vhi}
C {lab_pin.sym} 280 650 0 0 {name=l_Nc3n_s sig_type=std_logic lab=vhi}
N 280 600 300 600 {lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l_Nc3n_b sig_type=std_logic lab=vss}
T {one eighth of the C1 gate, C2 is C1/18} 220 660 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=Nc3p model=pmos_lvt nfin=18}
N 540 570 540 550 {lab=vctrl}
C {lab_pin.sym} 540 550 0 0 {name=l_Nc3p_d sig_type=std_logic lab=vctrl}
N 500 600 480 600 {lab=selb3}
C {lab_pin.sym} 480 600 0 0 {name=l_Nc3p_g sig_type=std_logic lab=selb3}
N 540 630 540 650 {lab=vhi}
C {lab_pin.sym} 540 650 0 0 {name=l_Nc3p_s sig_type=std_logic lab=vhi}
N 540 600 560 600 {lab=vdd}
C {lab_pin.sym} 560 600 0 0 {name=l_Nc3p_b sig_type=std_logic lab=vdd}
T {one eighth of the C1 gate, C2 is C1/18} 480 660 0 0 0.2 0.2 {}
C {pfet.sym} 780 600 0 0 {name=Ninv4p model=pmos_lvt nfin=2}
N 800 570 800 550 {lab=selb4}
C {lab_pin.sym} 800 550 0 0 {name=l_Ninv4p_d sig_type=std_logic lab=selb4}
N 760 600 740 600 {lab=sel4}
C {lab_pin.sym} 740 600 0 0 {name=l_Ninv4p_g sig_type=std_logic lab=sel4}
N 800 630 800 650 {lab=vdd}
C {lab_pin.sym} 800 650 0 0 {name=l_Ninv4p_s sig_type=std_logic lab=vdd}
N 800 600 820 600 {lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l_Ninv4p_b sig_type=std_logic lab=vdd}
T {complement for the PMOS side} 740 660 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=Ninv4n model=nmos_lvt nfin=2}
N 1060 570 1060 550 {lab=selb4}
C {lab_pin.sym} 1060 550 0 0 {name=l_Ninv4n_d sig_type=std_logic lab=selb4}
N 1020 600 1000 600 {lab=sel4}
C {lab_pin.sym} 1000 600 0 0 {name=l_Ninv4n_g sig_type=std_logic lab=sel4}
N 1060 630 1060 650 {lab=vss}
C {lab_pin.sym} 1060 650 0 0 {name=l_Ninv4n_s sig_type=std_logic lab=vss}
N 1060 600 1080 600 {lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l_Ninv4n_b sig_type=std_logic lab=vss}
T {complement for the PMOS side} 1000 660 0 0 0.2 0.2 {}
C {nfet.sym} 1300 600 0 0 {name=Nj4n model=nmos_lvt nfin=4}
N 1320 570 1320 550 {lab=vc1}
C {lab_pin.sym} 1320 550 0 0 {name=l_Nj4n_d sig_type=std_logic lab=vc1}
N 1280 600 1260 600 {lab=sel4}
C {lab_pin.sym} 1260 600 0 0 {name=l_Nj4n_g sig_type=std_logic lab=sel4}
N 1320 630 1320 650 {lab=vtop}
C {lab_pin.sym} 1320 650 0 0 {name=l_Nj4n_s sig_type=std_logic lab=vtop}
N 1320 600 1340 600 {lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l_Nj4n_b sig_type=std_logic lab=vss}
T {PMOS carries 0.77 vdd, RVT cuts channel leakage near vdd} 1260 660 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=Nj4p model=pmos_rvt nfin=150}
N 1580 570 1580 550 {lab=vc1}
C {lab_pin.sym} 1580 550 0 0 {name=l_Nj4p_d sig_type=std_logic lab=vc1}
N 1540 600 1520 600 {lab=selb4}
C {lab_pin.sym} 1520 600 0 0 {name=l_Nj4p_g sig_type=std_logic lab=selb4}
N 1580 630 1580 650 {lab=vtop}
C {lab_pin.sym} 1580 650 0 0 {name=l_Nj4p_s sig_type=std_logic lab=vtop}
N 1580 600 1600 600 {lab=vdd}
C {lab_pin.sym} 1600 600 0 0 {name=l_Nj4p_b sig_type=std_logic lab=vdd}
T {PMOS carries 0.77 vdd, RVT cuts channel leakage near vdd} 1520 660 0 0 0.2 0.2 {}
C {nfet.sym} 1820 600 0 0 {name=Nc4n model=nmos_lvt nfin=1}
N 1840 570 1840 550 {lab=vctrl}
C {lab_pin.sym} 1840 550 0 0 {name=l_Nc4n_d sig_type=std_logic lab=vctrl}
N 1800 600 1780 600 {lab=sel4}
C {lab_pin.sym} 1780 600 0 0 {name=l_Nc4n_g sig_type=std_logic lab=sel4}
N 1840 630 1840 650 {lab=vtop}
C {lab_pin.sym} 1840 650 0 0 {name=l_Nc4n_s sig_type=std_logic lab=vtop}
N 1840 600 1860 600 {lab=vss}
C {lab_pin.sym} 1860 600 0 0 {name=l_Nc4n_b sig_type=std_logic lab=vss}
T {one eighth of the C1 gate, C2 is C1/18} 1780 660 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nc4p model=pmos_rvt nfin=18}
N 20 770 20 750 {lab=vctrl}
C {lab_pin.sym} 20 750 0 0 {name=l_Nc4p_d sig_type=std_logic lab=vctrl}
N -20 800 -40 800 {lab=selb4}
C {lab_pin.sym} -40 800 0 0 {name=l_Nc4p_g sig_type=std_logic lab=selb4}
N 20 830 20 850 {lab=vtop}
C {lab_pin.sym} 20 850 0 0 {name=l_Nc4p_s sig_type=std_logic lab=vtop}
N 20 800 40 800 {lab=vdd}
C {lab_pin.sym} 40 800 0 0 {name=l_Nc4p_b sig_type=std_logic lab=vdd}
T {one eighth of the C1 gate, C2 is C1/18} -40 860 0 0 0.2 0.2 {}
T {Loop filter with preset taps} -400 -120 0 0 0.3 0.3 {}
