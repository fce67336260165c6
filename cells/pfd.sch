v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Npru model=pmos_lvt nfin=2}
N 20 -30 20 -50 {lab=xu_m}
C {lab_pin.sym} 20 -50 0 0 {name=l_Npru_d sig_type=std_logic lab=xu_m}
N -20 0 -40 0 {lab=rst}
C {lab_pin.sym} -40 0 0 0 {name=l_Npru_g sig_type=std_logic lab=rst}
N 20 30 20 50 {lab=vdd}
C {lab_pin.sym} 20 50 0 0 {name=l_Npru_s sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l_Npru_b sig_type=std_logic lab=vdd}
T {precharge, series with reset gate} -40 60 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=Npcu model=pmos_lvt nfin=2}
N 280 -30 280 -50 {lab=xu}
C {lab_pin.sym} 280 -50 0 0 {name=l_Npcu_d sig_type=std_logic lab=xu}
N 240 0 220 0 {lab=ref}
C {lab_pin.sym} 220 0 0 0 {name=l_Npcu_g sig_type=std_logic lab=ref}
N 280 30 280 50 {lab=xu_m}
C {lab_pin.sym} 280 50 0 0 {name=l_Npcu_s sig_type=std_logic lab=xu_m}
N 280 0 300 0 {lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l_Npcu_b sig_type=std_logic lab=vdd}
T {precharge while clock low} 220 60 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nnru model=nmos_lvt nfin=3}
N 540 -30 540 -50 {lab=xu}
C {lab_pin.sym} 540 -50 0 0 {name=l_Nnru_d sig_type=std_logic lab=xu}
N 500 0 480 0 {lab=rst}
C {lab_pin.sym} 480 0 0 0 {name=l_Nnru_g sig_type=std_logic lab=rst}
N 540 30 540 50 {lab=vss}
C {lab_pin.sym} 540 50 0 0 {name=l_Nnru_s sig_type=std_logic lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l_Nnru_b sig_type=std_logic lab=vss}
T {reset discharge} 480 60 0 0 0.2 0.2 {}
C {pfet.sym} 780 0 0 0 {name=Npau model=pmos_lvt nfin=3}
N 800 -30 800 -50 {lab=au}
C {lab_pin.sym} 800 -50 0 0 {name=l_Npau_d sig_type=std_logic lab=au}
N 760 0 740 0 {lab=xu}
C {lab_pin.sym} 740 0 0 0 {name=l_Npau_g sig_type=std_logic lab=xu}
N 800 30 800 50 {lab=vdd}
C {lab_pin.sym} 800 50 0 0 {name=l_Npau_s sig_type=std_logic lab=vdd}
N 800 0 820 0 {lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_Npau_b sig_type=std_logic lab=vdd}
T {sets reset speed of output} 740 60 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nnau model=nmos_lvt nfin=2}
N 1060 -30 1060 -50 {lab=au}
C {lab_pin.sym} 1060 -50 0 0 {name=l_Nnau_d sig_type=std_logic lab=au}
N 1020 0 1000 0 {lab=ref}
C {lab_pin.sym} 1000 0 0 0 {name=l_Nnau_g sig_type=std_logic lab=ref}
N 1060 30 1060 50 {lab=au_m}
C {lab_pin.sym} 1060 50 0 0 {name=l_Nnau_s sig_type=std_logic lab=au_m}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l_Nnau_b sig_type=std_logic lab=vss}
T {clock edge sets output} 1000 60 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=Nnbu model=nmos_lvt nfin=2}
N 1320 -30 1320 -50 {lab=au_m}
C {lab_pin.sym} 1320 -50 0 0 {name=l_Nnbu_d sig_type=std_logic lab=au_m}
N 1280 0 1260 0 {lab=xu}
C {lab_pin.sym} 1260 0 0 0 {name=l_Nnbu_g sig_type=std_logic lab=xu}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 0 {name=l_Nnbu_s sig_type=std_logic lab=vss}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l_Nnbu_b sig_type=std_logic lab=vss}
T {armed by precharged node} 1260 60 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=Nprd model=pmos_lvt nfin=2}
N 1580 -30 1580 -50 {lab=xd_m}
C {lab_pin.sym} 1580 -50 0 0 {name=l_Nprd_d sig_type=std_logic lab=xd_m}
N 1540 0 1520 0 {lab=rst}
C {lab_pin.sym} 1520 0 0 0 {name=l_Nprd_g sig_type=std_logic lab=rst}
N 1580 30 1580 50 {lab=vdd}
C {lab_pin.sym} 1580 50 0 0 {name=l_Nprd_s sig_type=std_logic lab=vdd}
N 1580 0 1600 0 {lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l_Nprd_b sig_type=std_logic lab=vdd}
T {precharge, series with reset gate} 1520 60 0 0 0.2 0.2 {}
C {pfet.sym} 1820 0 0 0 {name=Npcd model=pmos_lvt nfin=2}
N 1840 -30 1840 -50 {lab=xd}
C {lab_pin.sym} 1840 -50 0 0 {name=l_Npcd_d sig_type=std_logic lab=xd}
N 1800 0 1780 0 {lab=fb}
C {lab_pin.sym} 1780 0 0 0 {name=l_Npcd_g sig_type=std_logic lab=fb}
N 1840 30 1840 50 {lab=xd_m}
C {lab_pin.sym} 1840 50 0 0 {name=l_Npcd_s sig_type=std_logic lab=xd_m}
N 1840 0 1860 0 {lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l_Npcd_b sig_type=std_logic lab=vdd}
T {precharge while clock low} 1780 60 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nnrd model=nmos_lvt nfin=3}
N 20 170 20 150 {lab=xd}
C {lab_pin.sym} 20 150 0 0 {name=l_Nnrd_d sig_type=std_logic lab=xd}
N -20 200 -40 200 {lab=rst}
C {lab_pin.sym} -40 200 0 0 {name=l_Nnrd_g sig_type=std_logic lab=rst}
N 20 230 20 250 {lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l_Nnrd_s sig_type=std_logic lab=vss}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l_Nnrd_b sig_type=std_logic lab=vss}
T {reset discharge} -40 260 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=Npad model=pmos_lvt nfin=3}
N 280 170 280 150 {lab=ad}
C {lab_pin.sym} 280 150 0 0 {name=l_Npad_d sig_type=std_logic lab=ad}
N 240 200 220 200 {lab=xd}
C {lab_pin.sym} 220 200 0 0 {name=l_Npad_g sig_type=std_logic lab=xd}
N 280 230 280 250 {lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l_Npad_s sig_type=std_logic lab=vdd}
N 280 200 300 200 {lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l_Npad_b sig_type=std_logic lab=vdd}
T {sets reset speed of output} 220 260 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=Nnad model=nmos_lvt nfin=2}
N 540 170 540 150 {lab=ad}
C {lab_pin.sym} 540 150 0 0 {name=l_Nnad_d sig_type=std_logic lab=ad}
N 500 200 480 200 {lab=fb}
C {lab_pin.sym} 480 200 0 0 {name=l_Nnad_g sig_type=std_logic lab=fb}
N 540 230 540 250 {lab=ad_m}
C {lab_pin.sym} 540 250 0 0 {name=l_Nnad_s sig_type=std_logic lab=ad_m}
N 540 200 560 200 {lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l_Nnad_b sig_type=std_logic lab=vss}
T {clock edge sets output} 480 260 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=Nnbd model=nmos_lvt nfin=2}
N 800 170 800 150 {lab=ad_m}
C {lab_pin.sym} 800 150 0 0 {name=l_Nnbd_d sig_type=std_logic lab=ad_m}
N 760 200 740 200 {lab=xd}
C {lab_pin.sym} 740 200 0 0 {name=l_Nnbd_g sig_type=std_logic lab=xd}
N 800 230 800 250 {lab=vss}
C {lab_pin.sym} 800 250 0 0 {name=l_Nnbd_s sig_type=std_logic lab=vss}
N 800 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_Nnbd_b sig_type=std_logic lab=vss}
T {armed by precharged node} 740 260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=Nnor1 model=pmos_lvt nfin=2}
N 1060 170 1060 150 {lab=d0_m}
C {lab_pin.sym} 1060 150 0 0 {name=l_Nnor1_d sig_type=std_logic lab=d0_m}
N 1020 200 1000 200 {lab=au}
C {lab_pin.sym} 1000 200 0 0 {name=l_Nnor1_g sig_type=std_logic lab=au}
N 1060 230 1060 250 {lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l_Nnor1_s sig_type=std_logic lab=vdd}
N 1060 200 1080 200 {lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l_Nnor1_b sig_type=std_logic lab=vdd}
T {AND of both outputs} 1000 260 0 0 0.2 0.2 {}
C {pfet.sym} 1300 200 0 0 {name=Nnor2 model=pmos_lvt nfin=2}
N 1320 170 1320 150 {lab=d0}
C {lab_pin.sym} 1320 150 0 0 {name=l_Nnor2_d sig_type=std_logic lab=d0}
N 1280 200 1260 200 {lab=ad}
C {lab_pin.sym} 1260 200 0 0 {name=l_Nnor2_g sig_type=std_logic lab=ad}
N 1320 230 1320 250 {lab=d0_m}
C {lab_pin.sym} 1320 250 0 0 {name=l_Nnor2_s sig_type=std_logic lab=d0_m}
N 1320 200 1340 200 {lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l_Nnor2_b sig_type=std_logic lab=vdd}
T {AND of both outputs} 1260 260 0 0 0.2 0.2 {}
C {nfet.sym} 1560 200 0 0 {name=Nnor3 model=nmos_lvt nfin=1}
N 1580 170 1580 150 {lab=d0}
C {lab_pin.sym} 1580 150 0 0 {name=l_Nnor3_d sig_type=std_logic lab=d0}
N 1540 200 1520 200 {lab=au}
C {lab_pin.sym} 1520 200 0 0 {name=l_Nnor3_g sig_type=std_logic lab=au}
N 1580 230 1580 250 {lab=vss}
C {lab_pin.sym} 1580 250 0 0 {name=l_Nnor3_s sig_type=std_logic lab=vss}
N 1580 200 1600 200 {lab=vss}
C {lab_pin.sym} 1600 200 0 0 {name=l_Nnor3_b sig_type=std_logic lab=vss}
T {AND of both outputs} 1520 260 0 0 0.2 0.2 {}
C {nfet.sym} 1820 200 0 0 {name=Nnor4 model=nmos_lvt nfin=1}
N 1840 170 1840 150 {lab=d0}
C {lab_pin.sym} 1840 150 0 0 {name=l_Nnor4_d sig_type=std_logic lab=d0}
N 1800 200 1780 200 {lab=ad}
C {lab_pin.sym} 1780 200 0 0 {name=l_Nnor4_g sig_type=std_logic lab=ad}
N 1840 230 1840 250 {lab=vss}
C {lab_pin.sym} 1840 250 0 0 {name=l_Nnor4_s sig_type=std_logic lab=vss}
N 1840 200 1860 200 {lab=vss}
C {lab_pin.sym} 1860 200 0 0 {name=l_Nnor4_b sig_type=std_logic lab=vss}
T {AND of both outputs} 1780 260 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Ndl1p model=pmos_lvt nfin=1}
N 20 370 20 350 {lab=d1}
C {lab_pin.sym} 20 350 0 0 {name=l_Ndl1p_d sig_type=std_logic lab=d1}
N -20 400 -40 400 {lab=d0}
C {lab_pin.sym} -40 400 0 0 {name=l_Ndl1p_g sig_type=std_logic lab=d0}
N 20 430 20 450 {lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l_Ndl1p_s sig_type=std_logic lab=vdd}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 0 {name=l_Ndl1p_b sig_type=std_logic lab=vdd}
T {reset delay sets minimum pulse} -40 460 0 0 0.2 0.2 {}
C {nfet.sym} 260 400 0 0 {name=Ndl1n model=nmos_lvt nfin=1}
N 280 370 280 350 {lab=d1}
C {lab_pin.sym} 280 350 0 0 {name=l_Ndl1n_d sig_type=std_logic lab=d1}
N 240 400 220 400 {lab=d0}
C {lab_pin.sym} 220 400 0 0 {name=l_Ndl1n_g sig_type=std_logic lab=d0}
N 280 430 280 450 {lab=vss}
C {lab_pin.sym} 280 450 0 0 {name=l_Ndl1n_s sig_type=std_logic lab=vss}
N 280 400 300 400 {lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l_Ndl1n_b sig_type=std_logic lab=vss}
T {reset delay sets minimum pulse} 220 460 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=Nrs1 model=pmos_lvt nfin=2}
N 540 370 540 350 {lab=rst}
C {lab_pin.sym} 540 350 0 0 {name=l_Nrs1_d sig_type=std_logic lab=rst}
N 500 400 480 400 {lab=en}
C {lab_pin.sym} 480 400 0 0 {name=l_Nrs1_g sig_type=std_logic lab=en}
N 540 430 540 450 {lab=vdd}
C {lab_pin.sym} 540 450 0 0 {name=l_Nrs1_s sig_type=std_logic lab=vdd}
N 540 400 560 400 {lab=vdd}
C {lab_pin.sym} 560 400 0 0 {name=l_Nrs1_b sig_type=std_logic lab=vdd}
T {en low holds reset} 480 460 0 0 0.2 0.2 {}
C {pfet.sym} 780 400 0 0 {name=Nrs2 model=pmos_lvt nfin=2}
N 800 370 800 350 {lab=rst}
C {lab_pin.sym} 800 350 0 0 {name=l_Nrs2_d sig_type=std_logic lab=rst}
N 760 400 740 400 {lab=d1}
C {lab_pin.sym} 740 400 0 0 {name=l_Nrs2_g sig_type=std_logic lab=d1}
N 800 430 800 450 {lab=vdd}
C {lab_pin.sym} 800 450 0 0 {name=l_Nrs2_s sig_type=std_logic lab=vdd}
N 800 400 820 400 {lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l_Nrs2_b sig_type=std_logic lab=vdd}
T {reset on delayed AND} 740 460 0 0 0.2 0.2 {}
C {nfet.sym} 1040 400 0 0 {name=Nrs3 model=nmos_lvt nfin=4}
N 1060 370 1060 350 {lab=rst}
C {lab_pin.sym} 1060 350 0 0 {name=l_Nrs3_d sig_type=std_logic lab=rst}
N 1020 400 1000 400 {lab=en}
C {lab_pin.sym} 1000 400 0 0 {name=l_Nrs3_g sig_type=std_logic lab=en}
N 1060 430 1060 450 {lab=rst_m}
C {lab_pin.sym} 1060 450 0 0 {name=l_Nrs3_s sig_type=std_logic lab=rst_m}
N 1060 400 1080 400 {lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l_Nrs3_b sig_type=std_logic lab=vss}
T {drives four reset gates} 1000 460 0 0 0.2 0.2 {}
C {nfet.sym} 1300 400 0 0 {name=Nrs4 model=nmos_lvt nfin=4}
N 1320 370 1320 350 {lab=rst_m}
C {lab_pin.sym} 1320 350 0 0 {name=l_Nrs4_d sig_type=std_logic lab=rst_m}
N 1280 400 1260 400 {lab=d1}
C {lab_pin.sym} 1260 400 0 0 {name=l_Nrs4_g sig_type=std_logic lab=d1}
N 1320 430 1320 450 {lab=vss}
C {lab_pin.sym} 1320 450 0 0 {name=l_Nrs4_s sig_type=std_logic lab=vss}
N 1320 400 1340 400 {lab=vss}
C {lab_pin.sym} 1340 400 0 0 {name=l_Nrs4_b sig_type=std_logic lab=vss}
T {drives four reset gates} 1260 460 0 0 0.2 0.2 {}
C {nfet.sym} 1560 400 0 0 {name=Ntgun model=nmos_lvt nfin=1}
N 1580 370 1580 350 {lab=aut}
C {lab_pin.sym} 1580 350 0 0 {name=l_Ntgun_d sig_type=std_logic lab=aut}
N 1540 400 1520 400 {lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l_Ntgun_g sig_type=std_logic lab=vdd}
N 1580 430 1580 450 {lab=au}
C {lab_pin.sym} 1580 450 0 0 {name=l_Ntgun_s sig_type=std_logic lab=au}
N 1580 400 1600 400 {lab=vss}
C {lab_pin.sym} 1600 400 0 0 {name=l_Ntgun_b sig_type=std_logic lab=vss}
T {always-on gate matches inverter delay} 1520 460 0 0 0.2 0.2 {}
C {pfet.sym} 1820 400 0 0 {name=Ntgup model=pmos_lvt nfin=1}
N 1840 370 1840 350 {lab=aut}
C {lab_pin.sym} 1840 350 0 0 {name=l_Ntgup_d sig_type=std_logic lab=aut}
N 1800 400 1780 400 {lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l_Ntgup_g sig_type=std_logic lab=vss}
N 1840 430 1840 450 {lab=au}
C {lab_pin.sym} 1840 450 0 0 {name=l_Ntgup_s sig_type=std_logic lab=au}
N 1840 400 1860 400 {lab=vdd}
C {lab_pin.sym} 1860 400 0 0 {name=l_Ntgup_b sig_type=std_logic lab=vdd}
T {always-on gate matches inverter delay} 1780 460 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nopup model=pmos_lvt nfin=4}
N 20 570 20 550 {lab=up}
C {lab_pin.sym} 20 550 0 0 {name=l_Nopup_d sig_type=std_logic lab=up}
N -20 600 -40 600 {lab=aut}
C {lab_pin.sym} -40 600 0 0 {name=l_Nopup_g sig_type=std_logic lab=aut}
N 20 630 20 650 {lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l_Nopup_s sig_type=std_logic lab=vdd}
N 20 600 40 600 {lab=vdd}
C {lab_pin.sym} 40 600 0 0 {name=l_Nopup_b sig_type=std_logic lab=vdd}
T {drives pump switch gates} -40 660 0 0 0.2 0.2 {}
C {nfet.sym} 260 600 0 0 {name=Nopun model=nmos_lvt nfin=4}
N 280 570 280 550 {lab=up}
C {lab_pin.sym} 280 550 0 0 {name=l_Nopun_d sig_type=std_logic lab=up}
N 240 600 220 600 {lab=aut}
C {lab_pin.sym} 220 600 0 0 {name=l_Nopun_g sig_type=std_logic lab=aut}
N 280 630 280 650 {lab=vss}
C {lab_pin.sym} 280 650 0 0 {name=l_Nopun_s sig_type=std_logic lab=vss}
N 280 600 300 600 {lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l_Nopun_b sig_type=std_logic lab=vss}
T {drives pump switch gates} 220 660 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=Nbfup model=pmos_lvt nfin=2}
N 540 570 540 550 {lab=aub}
C {lab_pin.sym} 540 550 0 0 {name=l_Nbfup_d sig_type=std_logic lab=aub}
N 500 600 480 600 {lab=au}
C {lab_pin.sym} 480 600 0 0 {name=l_Nbfup_g sig_type=std_logic lab=au}
N 540 630 540 650 {lab=vdd}
C {lab_pin.sym} 540 650 0 0 {name=l_Nbfup_s sig_type=std_logic lab=vdd}
N 540 600 560 600 {lab=vdd}
C {lab_pin.sym} 560 600 0 0 {name=l_Nbfup_b sig_type=std_logic lab=vdd}
T {complement path} 480 660 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=Nbfun model=nmos_lvt nfin=2}
N 800 570 800 550 {lab=aub}
C {lab_pin.sym} 800 550 0 0 {name=l_Nbfun_d sig_type=std_logic lab=aub}
N 760 600 740 600 {lab=au}
C {lab_pin.sym} 740 600 0 0 {name=l_Nbfun_g sig_type=std_logic lab=au}
N 800 630 800 650 {lab=vss}
C {lab_pin.sym} 800 650 0 0 {name=l_Nbfun_s sig_type=std_logic lab=vss}
N 800 600 820 600 {lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l_Nbfun_b sig_type=std_logic lab=vss}
T {complement path} 740 660 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=Nonup model=pmos_lvt nfin=4}
N 1060 570 1060 550 {lab=upb}
C {lab_pin.sym} 1060 550 0 0 {name=l_Nonup_d sig_type=std_logic lab=upb}
N 1020 600 1000 600 {lab=aub}
C {lab_pin.sym} 1000 600 0 0 {name=l_Nonup_g sig_type=std_logic lab=aub}
N 1060 630 1060 650 {lab=vdd}
C {lab_pin.sym} 1060 650 0 0 {name=l_Nonup_s sig_type=std_logic lab=vdd}
N 1060 600 1080 600 {lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l_Nonup_b sig_type=std_logic lab=vdd}
T {drives pump switch gates} 1000 660 0 0 0.2 0.2 {}
C {nfet.sym} 1300 600 0 0 {name=Nonun model=nmos_lvt nfin=4}
N 1320 570 1320 550 {lab=upb}
C {lab_pin.sym} 1320 550 0 0 {name=l_Nonun_d sig_type=std_logic lab=upb}
N 1280 600 1260 600 {lab=aub}
C {lab_pin.sym} 1260 600 0 0 {name=l_Nonun_g sig_type=std_logic lab=aub}
N 1320 630 1320 650 {lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l_Nonun_s sig_type=std_logic lab=vss}
N 1320 600 1340 600 {lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l_Nonun_b sig_type=std_logic lab=vss}
T {drives pump switch gates} 1260 660 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=Ntgdn model=nmos_lvt nfin=1}
N 1580 570 1580 550 {lab=adt}
C {lab_pin.sym} 1580 550 0 0 {name=l_Ntgdn_d sig_type=std_logic lab=adt}
N 1540 600 1520 600 {lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l_Ntgdn_g sig_type=std_logic lab=vdd}
N 1580 630 1580 650 {lab=ad}
C {lab_pin.sym} 1580 650 0 0 {name=l_Ntgdn_s sig_type=std_logic lab=ad}
N 1580 600 1600 600 {lab=vss}
C {lab_pin.sym} 1600 600 0 0 {name=l_Ntgdn_b sig_type=std_logic lab=vss}
T {always-on gate matches inverter delay} 1520 660 0 0 0.2 0.2 {}
C {pfet.sym} 1820 600 0 0 {name=Ntgdp model=pmos_lvt nfin=1}
N 1840 570 1840 550 {lab=adt}
C {lab_pin.sym} 1840 550 0 0 {name=l_Ntgdp_d sig_type=std_logic lab=adt}
N 1800 600 1780 600 {lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l_Ntgdp_g sig_type=std_logic lab=vss}
N 1840 630 1840 650 {lab=ad}
C {lab_pin.sym} 1840 650 0 0 {name=l_Ntgdp_s sig_type=std_logic lab=ad}
N 1840 600 1860 600 {lab=vdd}
C {lab_pin.sym} 1860 600 0 0 {name=l_Ntgdp_b sig_type=std_logic lab=vdd}
T {always-on gate matches inverter delay} 1780 660 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nopdp model=pmos_lvt nfin=4}
N 20 770 20 750 {lab=dn}
C {lab_pin.sym} 20 750 0 0 {name=l_Nopdp_d sig_type=std_logic lab=dn}
N -20 800 -40 800 {lab=adt}
C {lab_pin.sym} -40 800 0 0 {name=l_Nopdp_g sig_type=std_logic lab=adt}
N 20 830 20 850 {lab=vdd}
C {lab_pin.sym} 20 850 0 0 {name=l_Nopdp_s sig_type=std_logic lab=vdd}
N 20 800 40 800 {lab=vdd}
C {lab_pin.sym} 40 800 0 0 {name=l_Nopdp_b sig_type=std_logic lab=vdd}
T {drives pump switch gates} -40 860 0 0 0.2 0.2 {}
C {nfet.sym} 260 800 0 0 {name=Nopdn model=nmos_lvt nfin=4}
N 280 770 280 750 {lab=dn}
C {lab_pin.sym} 280 750 0 0 {name=l_Nopdn_d sig_type=std_logic lab=dn}
N 240 800 220 800 {lab=adt}
C {lab_pin.sym} 220 800 0 0 {name=l_Nopdn_g sig_type=std_logic lab=adt}
N 280 830 280 850 {lab=vss}
C {lab_pin.sym} 280 850 0 0 {name=l_Nopdn_s sig_type=std_logic lab=vss}
N 280 800 300 800 {lab=vss}
C {lab_pin.sym} 300 800 0 0 {name=l_Nopdn_b sig_type=std_logic lab=vss}
T {drives pump switch gates} 220 860 0 0 0.2 0.2 {}
C {pfet.sym} 520 800 0 0 {name=Nbfdp model=pmos_lvt nfin=2}
N 540 770 540 750 {lab=adb}
C {lab_pin.sym} 540 750 0 0 {name=l_Nbfdp_d sig_type=std_logic lab=adb}
N 500 800 480 800 {lab=ad}
C {lab_pin.sym} 480 800 0 0 {name=l_Nbfdp_g sig_type=std_logic lab=ad}
N 540 830 540 850 {lab=vdd}
C {lab_pin.sym} 540 850 0 0 {name=l_Nbfdp_s sig_type=std_logic lab=vdd}
N 540 800 560 800 {lab=vdd}
C {lab_pin.sym} 560 800 0 0 {name=l_Nbfdp_b sig_type=std_logic lab=vdd}
T {complement path} 480 860 0 0 0.2 0.2 {}
C {nfet.sym} 780 800 0 0 {name=Nbfdn model=nmos_lvt nfin=2}
N 800 770 800 750 {lab=adb}
C {lab_pin.sym} 800 750 0 0 {name=l_Nbfdn_d sig_type=std_logic lab=adb}
N 760 800 740 800 {lab=ad}
C {lab_pin.sym} 740 800 0 0 {name=l_Nbfdn_g sig_type=std_logic lab=ad}
N 800 830 800 850 {lab=vss}
C {lab_pin.sym} 800 850 0 0 {name=l_Nbfdn_s sig_type=std_logic lab=vss}
N 800 800 820 800 {lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l_Nbfdn_b sig_type=std_logic lab=vss}
T {complement path} 740 860 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Nondp model=pmos_lvt nfin=4}
N 1060 770 1060 750 {lab=dnb}
C {lab_pin.sym} 1060 750 0 0 {name=l_Nondp_d sig_type=std_logic lab=dnb}
N 1020 800 1000 800 {lab=adb}
C {lab_pin.sym} 1000 800 0 0 {name=l_Nondp_g sig_type=std_logic lab=adb}
N 1060 830 1060 850 {lab=vdd}
C {lab_pin.sym} 1060 850 0 0 {name=l_Nondp_s sig_type=std_logic lab=vdd}
N 1060 800 1080 800 {lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l_Nondp_b sig_type=std_logic lab=vdd}
T {drives pump switch gates} 1000 860 0 0 0.2 0.2 {}
C {nfet.sym} 1300 800 0 0 {name=Nondn model=nmos_lvt nfin=4}
N 1320 770 1320 750 {lab=dnb}
C {lab_pin.sym} 1320 750 0 0 {name=l_Nondn_d sig_type=std_logic lab=dnb}
N 1280 800 1260 800 {lab=adb}
C {lab_pin.sym} 1260 800 0 0 {name=l_Nondn_g sig_type=std_logic lab=adb}
N 1320 830 1320 850 {lab=vss}
C {lab_pin.sym} 1320 850 0 0 {name=l_Nondn_s sig_type=std_logic lab=vss}
N 1320 800 1340 800 {lab=vss}
C {lab_pin.sym} 1340 800 0 0 {name=l_Nondn_b sig_type=std_logic lab=vss}
T {drives pump switch gates} 1260 860 0 0 0.2 0.2 {}
T {Dynamic tri-state PFD with delayed reset} -400 -120 0 0 0.3 0.3 {}
