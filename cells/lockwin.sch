v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clr}
C {opin.sym} -400 120 0 0 {name=p4 lab=pe}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Niup model=pmos_lvt nfin=1}
N 20 -30 20 -50 {lab=upn}
C {lab_pin.sym} 20 -50 0 0 {name=l_Niup_d sig_type=std_logic lab=upn}
N -20 0 -40 0 {lab=up}
C {lab_pin.sym} -40 0 0 0 {name=l_Niup_g sig_type=std_logic lab=up}
N 20 30 20 50 {lab=vdd}
C {lab_pin.sym} 20 50 0 0 {name=l_Niup_s sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l_Niup_b sig_type=std_logic lab=vdd}
T {one fin, the only load on up, as the PFD is benched} -40 60 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=Niun model=nmos_lvt nfin=1}
N 280 -30 280 -50 {lab=upn}
C {lab_pin.sym} 280 -50 0 0 {name=l_Niun_d sig_type=std_logic lab=upn}
N 240 0 220 0 {lab=up}
C {lab_pin.sym} 220 0 0 0 {name=l_Niun_g sig_type=std_logic lab=up}
N 280 30 280 50 {lab=vss}
C {lab_pin.sym} 280 50 0 0 {name=l_Niun_s sig_type=std_logic lab=vss}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l_Niun_b sig_type=std_logic lab=vss}
T {one fin, the only load on up, as the PFD is benched} 220 60 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=Nidp model=pmos_lvt nfin=1}
N 540 -30 540 -50 {lab=dnn}
C {lab_pin.sym} 540 -50 0 0 {name=l_Nidp_d sig_type=std_logic lab=dnn}
N 500 0 480 0 {lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l_Nidp_g sig_type=std_logic lab=dn}
N 540 30 540 50 {lab=vdd}
C {lab_pin.sym} 540 50 0 0 {name=l_Nidp_s sig_type=std_logic lab=vdd}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l_Nidp_b sig_type=std_logic lab=vdd}
T {one fin, matched to the up inverter} 480 60 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=Nidn model=nmos_lvt nfin=1}
N 800 -30 800 -50 {lab=dnn}
C {lab_pin.sym} 800 -50 0 0 {name=l_Nidn_d sig_type=std_logic lab=dnn}
N 760 0 740 0 {lab=dn}
C {lab_pin.sym} 740 0 0 0 {name=l_Nidn_g sig_type=std_logic lab=dn}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 0 {name=l_Nidn_s sig_type=std_logic lab=vss}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_Nidn_b sig_type=std_logic lab=vss}
T {one fin, matched to the up inverter} 740 60 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=Nbup model=pmos_lvt nfin=2}
N 1060 -30 1060 -50 {lab=upd}
C {lab_pin.sym} 1060 -50 0 0 {name=l_Nbup_d sig_type=std_logic lab=upd}
N 1020 0 1000 0 {lab=upn}
C {lab_pin.sym} 1000 0 0 0 {name=l_Nbup_g sig_type=std_logic lab=upn}
N 1060 30 1060 50 {lab=vdd}
C {lab_pin.sym} 1060 50 0 0 {name=l_Nbup_s sig_type=std_logic lab=vdd}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l_Nbup_b sig_type=std_logic lab=vdd}
T {two fins, buffers up for the difference gate} 1000 60 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=Nbun model=nmos_lvt nfin=2}
N 1320 -30 1320 -50 {lab=upd}
C {lab_pin.sym} 1320 -50 0 0 {name=l_Nbun_d sig_type=std_logic lab=upd}
N 1280 0 1260 0 {lab=upn}
C {lab_pin.sym} 1260 0 0 0 {name=l_Nbun_g sig_type=std_logic lab=upn}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 0 {name=l_Nbun_s sig_type=std_logic lab=vss}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l_Nbun_b sig_type=std_logic lab=vss}
T {two fins, buffers up for the difference gate} 1260 60 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=Nbdp model=pmos_lvt nfin=2}
N 1580 -30 1580 -50 {lab=dnd}
C {lab_pin.sym} 1580 -50 0 0 {name=l_Nbdp_d sig_type=std_logic lab=dnd}
N 1540 0 1520 0 {lab=dnn}
C {lab_pin.sym} 1520 0 0 0 {name=l_Nbdp_g sig_type=std_logic lab=dnn}
N 1580 30 1580 50 {lab=vdd}
C {lab_pin.sym} 1580 50 0 0 {name=l_Nbdp_s sig_type=std_logic lab=vdd}
N 1580 0 1600 0 {lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l_Nbdp_b sig_type=std_logic lab=vdd}
T {two fins, matched to the up buffer} 1520 60 0 0 0.2 0.2 {}
C {nfet.sym} 1820 0 0 0 {name=Nbdn model=nmos_lvt nfin=2}
N 1840 -30 1840 -50 {lab=dnd}
C {lab_pin.sym} 1840 -50 0 0 {name=l_Nbdn_d sig_type=std_logic lab=dnd}
N 1800 0 1780 0 {lab=dnn}
C {lab_pin.sym} 1780 0 0 0 {name=l_Nbdn_g sig_type=std_logic lab=dnn}
N 1840 30 1840 50 {lab=vss}
C {lab_pin.sym} 1840 50 0 0 {name=l_Nbdn_s sig_type=std_logic lab=vss}
N 1840 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l_Nbdn_b sig_type=std_logic lab=vss}
T {two fins, matched to the up buffer} 1780 60 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nx1n model=nmos_lvt nfin=2}
N 20 170 20 150 {lab=xb}
C {lab_pin.sym} 20 150 0 0 {name=l_Nx1n_d sig_type=std_logic lab=xb}
N -20 200 -40 200 {lab=upd}
C {lab_pin.sym} -40 200 0 0 {name=l_Nx1n_g sig_type=std_logic lab=upd}
N 20 230 20 250 {lab=xm1}
C {lab_pin.sym} 20 250 0 0 {name=l_Nx1n_s sig_type=std_logic lab=xm1}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l_Nx1n_b sig_type=std_logic lab=vss}
T {two fins so the stack falls as fast as one fin} -40 260 0 0 0.2 0.2 {}
C {nfet.sym} 260 200 0 0 {name=Nx2n model=nmos_lvt nfin=2}
N 280 170 280 150 {lab=xm1}
C {lab_pin.sym} 280 150 0 0 {name=l_Nx2n_d sig_type=std_logic lab=xm1}
N 240 200 220 200 {lab=dnn}
C {lab_pin.sym} 220 200 0 0 {name=l_Nx2n_g sig_type=std_logic lab=dnn}
N 280 230 280 250 {lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l_Nx2n_s sig_type=std_logic lab=vss}
N 280 200 300 200 {lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l_Nx2n_b sig_type=std_logic lab=vss}
T {two fins, stacked with Nx1n} 220 260 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=Nx3n model=nmos_lvt nfin=2}
N 540 170 540 150 {lab=xb}
C {lab_pin.sym} 540 150 0 0 {name=l_Nx3n_d sig_type=std_logic lab=xb}
N 500 200 480 200 {lab=upn}
C {lab_pin.sym} 480 200 0 0 {name=l_Nx3n_g sig_type=std_logic lab=upn}
N 540 230 540 250 {lab=xm2}
C {lab_pin.sym} 540 250 0 0 {name=l_Nx3n_s sig_type=std_logic lab=xm2}
N 540 200 560 200 {lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l_Nx3n_b sig_type=std_logic lab=vss}
T {two fins, mirror of Nx1n for a DN excess} 480 260 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=Nx4n model=nmos_lvt nfin=2}
N 800 170 800 150 {lab=xm2}
C {lab_pin.sym} 800 150 0 0 {name=l_Nx4n_d sig_type=std_logic lab=xm2}
N 760 200 740 200 {lab=dnd}
C {lab_pin.sym} 740 200 0 0 {name=l_Nx4n_g sig_type=std_logic lab=dnd}
N 800 230 800 250 {lab=vss}
C {lab_pin.sym} 800 250 0 0 {name=l_Nx4n_s sig_type=std_logic lab=vss}
N 800 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_Nx4n_b sig_type=std_logic lab=vss}
T {two fins, stacked with Nx3n} 740 260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=Nx1p model=pmos_lvt nfin=2}
N 1060 170 1060 150 {lab=xp}
C {lab_pin.sym} 1060 150 0 0 {name=l_Nx1p_d sig_type=std_logic lab=xp}
N 1020 200 1000 200 {lab=upd}
C {lab_pin.sym} 1000 200 0 0 {name=l_Nx1p_g sig_type=std_logic lab=upd}
N 1060 230 1060 250 {lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l_Nx1p_s sig_type=std_logic lab=vdd}
N 1060 200 1080 200 {lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l_Nx1p_b sig_type=std_logic lab=vdd}
T {two fins, stacked pull-up as strong as one fin} 1000 260 0 0 0.2 0.2 {}
C {pfet.sym} 1300 200 0 0 {name=Nx2p model=pmos_lvt nfin=2}
N 1320 170 1320 150 {lab=xp}
C {lab_pin.sym} 1320 150 0 0 {name=l_Nx2p_d sig_type=std_logic lab=xp}
N 1280 200 1260 200 {lab=dnn}
C {lab_pin.sym} 1260 200 0 0 {name=l_Nx2p_g sig_type=std_logic lab=dnn}
N 1320 230 1320 250 {lab=vdd}
C {lab_pin.sym} 1320 250 0 0 {name=l_Nx2p_s sig_type=std_logic lab=vdd}
N 1320 200 1340 200 {lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l_Nx2p_b sig_type=std_logic lab=vdd}
T {two fins, parallel to Nx1p} 1260 260 0 0 0.2 0.2 {}
C {pfet.sym} 1560 200 0 0 {name=Nx3p model=pmos_lvt nfin=2}
N 1580 170 1580 150 {lab=xb}
C {lab_pin.sym} 1580 150 0 0 {name=l_Nx3p_d sig_type=std_logic lab=xb}
N 1540 200 1520 200 {lab=upn}
C {lab_pin.sym} 1520 200 0 0 {name=l_Nx3p_g sig_type=std_logic lab=upn}
N 1580 230 1580 250 {lab=xp}
C {lab_pin.sym} 1580 250 0 0 {name=l_Nx3p_s sig_type=std_logic lab=xp}
N 1580 200 1600 200 {lab=vdd}
C {lab_pin.sym} 1600 200 0 0 {name=l_Nx3p_b sig_type=std_logic lab=vdd}
T {two fins, stacked with Nx1p} 1520 260 0 0 0.2 0.2 {}
C {pfet.sym} 1820 200 0 0 {name=Nx4p model=pmos_lvt nfin=2}
N 1840 170 1840 150 {lab=xb}
C {lab_pin.sym} 1840 150 0 0 {name=l_Nx4p_d sig_type=std_logic lab=xb}
N 1800 200 1780 200 {lab=dnd}
C {lab_pin.sym} 1780 200 0 0 {name=l_Nx4p_g sig_type=std_logic lab=dnd}
N 1840 230 1840 250 {lab=xp}
C {lab_pin.sym} 1840 250 0 0 {name=l_Nx4p_s sig_type=std_logic lab=xp}
N 1840 200 1860 200 {lab=vdd}
C {lab_pin.sym} 1860 200 0 0 {name=l_Nx4p_b sig_type=std_logic lab=vdd}
T {two fins, parallel to Nx3p} 1780 260 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Nc1pa model=pmos_lvt nfin=1}
N 20 370 20 350 {lab=c1p}
C {lab_pin.sym} 20 350 0 0 {name=l_Nc1pa_d sig_type=std_logic lab=c1p}
N -20 400 -40 400 {lab=xb}
C {lab_pin.sym} -40 400 0 0 {name=l_Nc1pa_g sig_type=std_logic lab=xb}
N 20 430 20 450 {lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l_Nc1pa_s sig_type=std_logic lab=vdd}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 0 {name=l_Nc1pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, holds the set past the reference edge} -40 460 0 0 0.2 0.2 {}
C {pfet.sym} 260 400 0 0 {name=Nc1pb model=pmos_lvt nfin=1}
N 280 370 280 350 {lab=w1}
C {lab_pin.sym} 280 350 0 0 {name=l_Nc1pb_d sig_type=std_logic lab=w1}
N 240 400 220 400 {lab=xb}
C {lab_pin.sym} 220 400 0 0 {name=l_Nc1pb_g sig_type=std_logic lab=xb}
N 280 430 280 450 {lab=c1p}
C {lab_pin.sym} 280 450 0 0 {name=l_Nc1pb_s sig_type=std_logic lab=c1p}
N 280 400 300 400 {lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l_Nc1pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 220 460 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=Nc1na model=nmos_lvt nfin=1}
N 540 370 540 350 {lab=w1}
C {lab_pin.sym} 540 350 0 0 {name=l_Nc1na_d sig_type=std_logic lab=w1}
N 500 400 480 400 {lab=xb}
C {lab_pin.sym} 480 400 0 0 {name=l_Nc1na_g sig_type=std_logic lab=xb}
N 540 430 540 450 {lab=c1n}
C {lab_pin.sym} 540 450 0 0 {name=l_Nc1na_s sig_type=std_logic lab=c1n}
N 540 400 560 400 {lab=vss}
C {lab_pin.sym} 560 400 0 0 {name=l_Nc1na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, holds the set past the reference edge} 480 460 0 0 0.2 0.2 {}
C {nfet.sym} 780 400 0 0 {name=Nc1nb model=nmos_lvt nfin=1}
N 800 370 800 350 {lab=c1n}
C {lab_pin.sym} 800 350 0 0 {name=l_Nc1nb_d sig_type=std_logic lab=c1n}
N 760 400 740 400 {lab=xb}
C {lab_pin.sym} 740 400 0 0 {name=l_Nc1nb_g sig_type=std_logic lab=xb}
N 800 430 800 450 {lab=vss}
C {lab_pin.sym} 800 450 0 0 {name=l_Nc1nb_s sig_type=std_logic lab=vss}
N 800 400 820 400 {lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l_Nc1nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 740 460 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=Nc2pa model=pmos_lvt nfin=1}
N 1060 370 1060 350 {lab=c2p}
C {lab_pin.sym} 1060 350 0 0 {name=l_Nc2pa_d sig_type=std_logic lab=c2p}
N 1020 400 1000 400 {lab=w1}
C {lab_pin.sym} 1000 400 0 0 {name=l_Nc2pa_g sig_type=std_logic lab=w1}
N 1060 430 1060 450 {lab=vdd}
C {lab_pin.sym} 1060 450 0 0 {name=l_Nc2pa_s sig_type=std_logic lab=vdd}
N 1060 400 1080 400 {lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l_Nc2pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, holds the set past the reference edge} 1000 460 0 0 0.2 0.2 {}
C {pfet.sym} 1300 400 0 0 {name=Nc2pb model=pmos_lvt nfin=1}
N 1320 370 1320 350 {lab=w2}
C {lab_pin.sym} 1320 350 0 0 {name=l_Nc2pb_d sig_type=std_logic lab=w2}
N 1280 400 1260 400 {lab=w1}
C {lab_pin.sym} 1260 400 0 0 {name=l_Nc2pb_g sig_type=std_logic lab=w1}
N 1320 430 1320 450 {lab=c2p}
C {lab_pin.sym} 1320 450 0 0 {name=l_Nc2pb_s sig_type=std_logic lab=c2p}
N 1320 400 1340 400 {lab=vdd}
C {lab_pin.sym} 1340 400 0 0 {name=l_Nc2pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 1260 460 0 0 0.2 0.2 {}
C {nfet.sym} 1560 400 0 0 {name=Nc2na model=nmos_lvt nfin=1}
N 1580 370 1580 350 {lab=w2}
C {lab_pin.sym} 1580 350 0 0 {name=l_Nc2na_d sig_type=std_logic lab=w2}
N 1540 400 1520 400 {lab=w1}
C {lab_pin.sym} 1520 400 0 0 {name=l_Nc2na_g sig_type=std_logic lab=w1}
N 1580 430 1580 450 {lab=c2n}
C {lab_pin.sym} 1580 450 0 0 {name=l_Nc2na_s sig_type=std_logic lab=c2n}
N 1580 400 1600 400 {lab=vss}
C {lab_pin.sym} 1600 400 0 0 {name=l_Nc2na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, holds the set past the reference edge} 1520 460 0 0 0.2 0.2 {}
C {nfet.sym} 1820 400 0 0 {name=Nc2nb model=nmos_lvt nfin=1}
N 1840 370 1840 350 {lab=c2n}
C {lab_pin.sym} 1840 350 0 0 {name=l_Nc2nb_d sig_type=std_logic lab=c2n}
N 1800 400 1780 400 {lab=w1}
C {lab_pin.sym} 1780 400 0 0 {name=l_Nc2nb_g sig_type=std_logic lab=w1}
N 1840 430 1840 450 {lab=vss}
C {lab_pin.sym} 1840 450 0 0 {name=l_Nc2nb_s sig_type=std_logic lab=vss}
N 1840 400 1860 400 {lab=vss}
C {lab_pin.sym} 1860 400 0 0 {name=l_Nc2nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 1780 460 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nc3pa model=pmos_lvt nfin=1}
N 20 570 20 550 {lab=c3p}
C {lab_pin.sym} 20 550 0 0 {name=l_Nc3pa_d sig_type=std_logic lab=c3p}
N -20 600 -40 600 {lab=w2}
C {lab_pin.sym} -40 600 0 0 {name=l_Nc3pa_g sig_type=std_logic lab=w2}
N 20 630 20 650 {lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l_Nc3pa_s sig_type=std_logic lab=vdd}
N 20 600 40 600 {lab=vdd}
C {lab_pin.sym} 40 600 0 0 {name=l_Nc3pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, holds the set past the reference edge} -40 660 0 0 0.2 0.2 {}
C {pfet.sym} 260 600 0 0 {name=Nc3pb model=pmos_lvt nfin=1}
N 280 570 280 550 {lab=w3}
C {lab_pin.sym} 280 550 0 0 {name=l_Nc3pb_d sig_type=std_logic lab=w3}
N 240 600 220 600 {lab=w2}
C {lab_pin.sym} 220 600 0 0 {name=l_Nc3pb_g sig_type=std_logic lab=w2}
N 280 630 280 650 {lab=c3p}
C {lab_pin.sym} 280 650 0 0 {name=l_Nc3pb_s sig_type=std_logic lab=c3p}
N 280 600 300 600 {lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l_Nc3pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 220 660 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=Nc3na model=nmos_lvt nfin=1}
N 540 570 540 550 {lab=w3}
C {lab_pin.sym} 540 550 0 0 {name=l_Nc3na_d sig_type=std_logic lab=w3}
N 500 600 480 600 {lab=w2}
C {lab_pin.sym} 480 600 0 0 {name=l_Nc3na_g sig_type=std_logic lab=w2}
N 540 630 540 650 {lab=c3n}
C {lab_pin.sym} 540 650 0 0 {name=l_Nc3na_s sig_type=std_logic lab=c3n}
N 540 600 560 600 {lab=vss}
C {lab_pin.sym} 560 600 0 0 {name=l_Nc3na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, holds the set past the reference edge} 480 660 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=Nc3nb model=nmos_lvt nfin=1}
N 800 570 800 550 {lab=c3n}
C {lab_pin.sym} 800 550 0 0 {name=l_Nc3nb_d sig_type=std_logic lab=c3n}
N 760 600 740 600 {lab=w2}
C {lab_pin.sym} 740 600 0 0 {name=l_Nc3nb_g sig_type=std_logic lab=w2}
N 800 630 800 650 {lab=vss}
C {lab_pin.sym} 800 650 0 0 {name=l_Nc3nb_s sig_type=std_logic lab=vss}
N 800 600 820 600 {lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l_Nc3nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 740 660 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=Nc4pa model=pmos_lvt nfin=1}
N 1060 570 1060 550 {lab=c4p}
C {lab_pin.sym} 1060 550 0 0 {name=l_Nc4pa_d sig_type=std_logic lab=c4p}
N 1020 600 1000 600 {lab=w3}
C {lab_pin.sym} 1000 600 0 0 {name=l_Nc4pa_g sig_type=std_logic lab=w3}
N 1060 630 1060 650 {lab=vdd}
C {lab_pin.sym} 1060 650 0 0 {name=l_Nc4pa_s sig_type=std_logic lab=vdd}
N 1060 600 1080 600 {lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l_Nc4pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, holds the set past the reference edge} 1000 660 0 0 0.2 0.2 {}
C {pfet.sym} 1300 600 0 0 {name=Nc4pb model=pmos_lvt nfin=1}
N 1320 570 1320 550 {lab=w4}
C {lab_pin.sym} 1320 550 0 0 {name=l_Nc4pb_d sig_type=std_logic lab=w4}
N 1280 600 1260 600 {lab=w3}
C {lab_pin.sym} 1260 600 0 0 {name=l_Nc4pb_g sig_type=std_logic lab=w3}
N 1320 630 1320 650 {lab=c4p}
C {lab_pin.sym} 1320 650 0 0 {name=l_Nc4pb_s sig_type=std_logic lab=c4p}
N 1320 600 1340 600 {lab=vdd}
C {lab_pin.sym} 1340 600 0 0 {name=l_Nc4pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 1260 660 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=Nc4na model=nmos_lvt nfin=1}
N 1580 570 1580 550 {lab=w4}
C {lab_pin.sym} 1580 550 0 0 {name=l_Nc4na_d sig_type=std_logic lab=w4}
N 1540 600 1520 600 {lab=w3}
C {lab_pin.sym} 1520 600 0 0 {name=l_Nc4na_g sig_type=std_logic lab=w3}
N 1580 630 1580 650 {lab=c4n}
C {lab_pin.sym} 1580 650 0 0 {name=l_Nc4na_s sig_type=std_logic lab=c4n}
N 1580 600 1600 600 {lab=vss}
C {lab_pin.sym} 1600 600 0 0 {name=l_Nc4na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, holds the set past the reference edge} 1520 660 0 0 0.2 0.2 {}
C {nfet.sym} 1820 600 0 0 {name=Nc4nb model=nmos_lvt nfin=1}
N 1840 570 1840 550 {lab=c4n}
C {lab_pin.sym} 1840 550 0 0 {name=l_Nc4nb_d sig_type=std_logic lab=c4n}
N 1800 600 1780 600 {lab=w3}
C {lab_pin.sym} 1780 600 0 0 {name=l_Nc4nb_g sig_type=std_logic lab=w3}
N 1840 630 1840 650 {lab=vss}
C {lab_pin.sym} 1840 650 0 0 {name=l_Nc4nb_s sig_type=std_logic lab=vss}
N 1840 600 1860 600 {lab=vss}
C {lab_pin.sym} 1860 600 0 0 {name=l_Nc4nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 1780 660 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nc5pa model=pmos_lvt nfin=1}
N 20 770 20 750 {lab=c5p}
C {lab_pin.sym} 20 750 0 0 {name=l_Nc5pa_d sig_type=std_logic lab=c5p}
N -20 800 -40 800 {lab=w4}
C {lab_pin.sym} -40 800 0 0 {name=l_Nc5pa_g sig_type=std_logic lab=w4}
N 20 830 20 850 {lab=vdd}
C {lab_pin.sym} 20 850 0 0 {name=l_Nc5pa_s sig_type=std_logic lab=vdd}
N 20 800 40 800 {lab=vdd}
C {lab_pin.sym} 40 800 0 0 {name=l_Nc5pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, holds the set past the reference edge} -40 860 0 0 0.2 0.2 {}
C {pfet.sym} 260 800 0 0 {name=Nc5pb model=pmos_lvt nfin=1}
N 280 770 280 750 {lab=w5}
C {lab_pin.sym} 280 750 0 0 {name=l_Nc5pb_d sig_type=std_logic lab=w5}
N 240 800 220 800 {lab=w4}
C {lab_pin.sym} 220 800 0 0 {name=l_Nc5pb_g sig_type=std_logic lab=w4}
N 280 830 280 850 {lab=c5p}
C {lab_pin.sym} 280 850 0 0 {name=l_Nc5pb_s sig_type=std_logic lab=c5p}
N 280 800 300 800 {lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l_Nc5pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 220 860 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=Nc5na model=nmos_lvt nfin=1}
N 540 770 540 750 {lab=w5}
C {lab_pin.sym} 540 750 0 0 {name=l_Nc5na_d sig_type=std_logic lab=w5}
N 500 800 480 800 {lab=w4}
C {lab_pin.sym} 480 800 0 0 {name=l_Nc5na_g sig_type=std_logic lab=w4}
N 540 830 540 850 {lab=c5n}
C {lab_pin.sym} 540 850 0 0 {name=l_Nc5na_s sig_type=std_logic lab=c5n}
N 540 800 560 800 {lab=vss}
C {lab_pin.sym} 560 800 0 0 {name=l_Nc5na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, holds the set past the reference edge} 480 860 0 0 0.2 0.2 {}
C {nfet.sym} 780 800 0 0 {name=Nc5nb model=nmos_lvt nfin=1}
N 800 770 800 750 {lab=c5n}
C {lab_pin.sym} 800 750 0 0 {name=l_Nc5nb_d sig_type=std_logic lab=c5n}
N 760 800 740 800 {lab=w4}
C {lab_pin.sym} 740 800 0 0 {name=l_Nc5nb_g sig_type=std_logic lab=w4}
N 800 830 800 850 {lab=vss}
C {lab_pin.sym} 800 850 0 0 {name=l_Nc5nb_s sig_type=std_logic lab=vss}
N 800 800 820 800 {lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l_Nc5nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 740 860 0 0 0.2 0.2 {}
C {pfet.sym} 1040 800 0 0 {name=Nc6pa model=pmos_lvt nfin=1}
N 1060 770 1060 750 {lab=c6p}
C {lab_pin.sym} 1060 750 0 0 {name=l_Nc6pa_d sig_type=std_logic lab=c6p}
N 1020 800 1000 800 {lab=w5}
C {lab_pin.sym} 1000 800 0 0 {name=l_Nc6pa_g sig_type=std_logic lab=w5}
N 1060 830 1060 850 {lab=vdd}
C {lab_pin.sym} 1060 850 0 0 {name=l_Nc6pa_s sig_type=std_logic lab=vdd}
N 1060 800 1080 800 {lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l_Nc6pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, sets the window} 1000 860 0 0 0.2 0.2 {}
C {pfet.sym} 1300 800 0 0 {name=Nc6pb model=pmos_lvt nfin=1}
N 1320 770 1320 750 {lab=w6}
C {lab_pin.sym} 1320 750 0 0 {name=l_Nc6pb_d sig_type=std_logic lab=w6}
N 1280 800 1260 800 {lab=w5}
C {lab_pin.sym} 1260 800 0 0 {name=l_Nc6pb_g sig_type=std_logic lab=w5}
N 1320 830 1320 850 {lab=c6p}
C {lab_pin.sym} 1320 850 0 0 {name=l_Nc6pb_s sig_type=std_logic lab=c6p}
N 1320 800 1340 800 {lab=vdd}
C {lab_pin.sym} 1340 800 0 0 {name=l_Nc6pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 1260 860 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=Nc6na model=nmos_lvt nfin=1}
N 1580 770 1580 750 {lab=w6}
C {lab_pin.sym} 1580 750 0 0 {name=l_Nc6na_d sig_type=std_logic lab=w6}
N 1540 800 1520 800 {lab=w5}
C {lab_pin.sym} 1520 800 0 0 {name=l_Nc6na_g sig_type=std_logic lab=w5}
N 1580 830 1580 850 {lab=c6n}
C {lab_pin.sym} 1580 850 0 0 {name=l_Nc6na_s sig_type=std_logic lab=c6n}
N 1580 800 1600 800 {lab=vss}
C {lab_pin.sym} 1600 800 0 0 {name=l_Nc6na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, sets the window} 1520 860 0 0 0.2 0.2 {}
C {nfet.sym} 1820 800 0 0 {name=Nc6nb model=nmos_lvt nfin=1}
N 1840 770 1840 750 {lab=c6n}
C {lab_pin.sym} 1840 750 0 0 {name=l_Nc6nb_d sig_type=std_logic lab=c6n}
N 1800 800 1780 800 {lab=w5}
C {lab_pin.sym} 1780 800 0 0 {name=l_Nc6nb_g sig_type=std_logic lab=w5}
N 1840 830 1840 850 {lab=vss}
C {lab_pin.sym} 1840 850 0 0 {name=l_Nc6nb_s sig_type=std_logic lab=vss}
N 1840 800 1860 800 {lab=vss}
C {lab_pin.sym} 1860 800 0 0 {name=l_Nc6nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 1780 860 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Nc7pa model=pmos_lvt nfin=1}
N 20 970 20 950 {lab=c7p}
C {lab_pin.sym} 20 950 0 0 {name=l_Nc7pa_d sig_type=std_logic lab=c7p}
N -20 1000 -40 1000 {lab=w6}
C {lab_pin.sym} -40 1000 0 0 {name=l_Nc7pa_g sig_type=std_logic lab=w6}
N 20 1030 20 1050 {lab=vdd}
C {lab_pin.sym} 20 1050 0 0 {name=l_Nc7pa_s sig_type=std_logic lab=vdd}
N 20 1000 40 1000 {lab=vdd}
C {lab_pin.sym} 40 1000 0 0 {name=l_Nc7pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, sets the window} -40 1060 0 0 0.2 0.2 {}
C {pfet.sym} 260 1000 0 0 {name=Nc7pb model=pmos_lvt nfin=1}
N 280 970 280 950 {lab=w7}
C {lab_pin.sym} 280 950 0 0 {name=l_Nc7pb_d sig_type=std_logic lab=w7}
N 240 1000 220 1000 {lab=w6}
C {lab_pin.sym} 220 1000 0 0 {name=l_Nc7pb_g sig_type=std_logic lab=w6}
N 280 1030 280 1050 {lab=c7p}
C {lab_pin.sym} 280 1050 0 0 {name=l_Nc7pb_s sig_type=std_logic lab=c7p}
N 280 1000 300 1000 {lab=vdd}
C {lab_pin.sym} 300 1000 0 0 {name=l_Nc7pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 220 1060 0 0 0.2 0.2 {}
C {nfet.sym} 520 1000 0 0 {name=Nc7na model=nmos_lvt nfin=1}
N 540 970 540 950 {lab=w7}
C {lab_pin.sym} 540 950 0 0 {name=l_Nc7na_d sig_type=std_logic lab=w7}
N 500 1000 480 1000 {lab=w6}
C {lab_pin.sym} 480 1000 0 0 {name=l_Nc7na_g sig_type=std_logic lab=w6}
N 540 1030 540 1050 {lab=c7n}
C {lab_pin.sym} 540 1050 0 0 {name=l_Nc7na_s sig_type=std_logic lab=c7n}
N 540 1000 560 1000 {lab=vss}
C {lab_pin.sym} 560 1000 0 0 {name=l_Nc7na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, sets the window} 480 1060 0 0 0.2 0.2 {}
C {nfet.sym} 780 1000 0 0 {name=Nc7nb model=nmos_lvt nfin=1}
N 800 970 800 950 {lab=c7n}
C {lab_pin.sym} 800 950 0 0 {name=l_Nc7nb_d sig_type=std_logic lab=c7n}
N 760 1000 740 1000 {lab=w6}
C {lab_pin.sym} 740 1000 0 0 {name=l_Nc7nb_g sig_type=std_logic lab=w6}
N 800 1030 800 1050 {lab=vss}
C {lab_pin.sym} 800 1050 0 0 {name=l_Nc7nb_s sig_type=std_logic lab=vss}
N 800 1000 820 1000 {lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l_Nc7nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 740 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1000 0 0 {name=Nc8pa model=pmos_lvt nfin=1}
N 1060 970 1060 950 {lab=c8p}
C {lab_pin.sym} 1060 950 0 0 {name=l_Nc8pa_d sig_type=std_logic lab=c8p}
N 1020 1000 1000 1000 {lab=w7}
C {lab_pin.sym} 1000 1000 0 0 {name=l_Nc8pa_g sig_type=std_logic lab=w7}
N 1060 1030 1060 1050 {lab=vdd}
C {lab_pin.sym} 1060 1050 0 0 {name=l_Nc8pa_s sig_type=std_logic lab=vdd}
N 1060 1000 1080 1000 {lab=vdd}
C {lab_pin.sym} 1080 1000 0 0 {name=l_Nc8pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, sets the window} 1000 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1000 0 0 {name=Nc8pb model=pmos_lvt nfin=1}
N 1320 970 1320 950 {lab=w8}
C {lab_pin.sym} 1320 950 0 0 {name=l_Nc8pb_d sig_type=std_logic lab=w8}
N 1280 1000 1260 1000 {lab=w7}
C {lab_pin.sym} 1260 1000 0 0 {name=l_Nc8pb_g sig_type=std_logic lab=w7}
N 1320 1030 1320 1050 {lab=c8p}
C {lab_pin.sym} 1320 1050 0 0 {name=l_Nc8pb_s sig_type=std_logic lab=c8p}
N 1320 1000 1340 1000 {lab=vdd}
C {lab_pin.sym} 1340 1000 0 0 {name=l_Nc8pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 1260 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1000 0 0 {name=Nc8na model=nmos_lvt nfin=1}
N 1580 970 1580 950 {lab=w8}
C {lab_pin.sym} 1580 950 0 0 {name=l_Nc8na_d sig_type=std_logic lab=w8}
N 1540 1000 1520 1000 {lab=w7}
C {lab_pin.sym} 1520 1000 0 0 {name=l_Nc8na_g sig_type=std_logic lab=w7}
N 1580 1030 1580 1050 {lab=c8n}
C {lab_pin.sym} 1580 1050 0 0 {name=l_Nc8na_s sig_type=std_logic lab=c8n}
N 1580 1000 1600 1000 {lab=vss}
C {lab_pin.sym} 1600 1000 0 0 {name=l_Nc8na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, sets the window} 1520 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1000 0 0 {name=Nc8nb model=nmos_lvt nfin=1}
N 1840 970 1840 950 {lab=c8n}
C {lab_pin.sym} 1840 950 0 0 {name=l_Nc8nb_d sig_type=std_logic lab=c8n}
N 1800 1000 1780 1000 {lab=w7}
C {lab_pin.sym} 1780 1000 0 0 {name=l_Nc8nb_g sig_type=std_logic lab=w7}
N 1840 1030 1840 1050 {lab=vss}
C {lab_pin.sym} 1840 1050 0 0 {name=l_Nc8nb_s sig_type=std_logic lab=vss}
N 1840 1000 1860 1000 {lab=vss}
C {lab_pin.sym} 1860 1000 0 0 {name=l_Nc8nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 1780 1060 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=Nc9pa model=pmos_lvt nfin=1}
N 20 1170 20 1150 {lab=c9p}
C {lab_pin.sym} 20 1150 0 0 {name=l_Nc9pa_d sig_type=std_logic lab=c9p}
N -20 1200 -40 1200 {lab=w8}
C {lab_pin.sym} -40 1200 0 0 {name=l_Nc9pa_g sig_type=std_logic lab=w8}
N 20 1230 20 1250 {lab=vdd}
C {lab_pin.sym} 20 1250 0 0 {name=l_Nc9pa_s sig_type=std_logic lab=vdd}
N 20 1200 40 1200 {lab=vdd}
C {lab_pin.sym} 40 1200 0 0 {name=l_Nc9pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, sets the window} -40 1260 0 0 0.2 0.2 {}
C {pfet.sym} 260 1200 0 0 {name=Nc9pb model=pmos_lvt nfin=1}
N 280 1170 280 1150 {lab=w9}
C {lab_pin.sym} 280 1150 0 0 {name=l_Nc9pb_d sig_type=std_logic lab=w9}
N 240 1200 220 1200 {lab=w8}
C {lab_pin.sym} 220 1200 0 0 {name=l_Nc9pb_g sig_type=std_logic lab=w8}
N 280 1230 280 1250 {lab=c9p}
C {lab_pin.sym} 280 1250 0 0 {name=l_Nc9pb_s sig_type=std_logic lab=c9p}
N 280 1200 300 1200 {lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=l_Nc9pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 220 1260 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=Nc9na model=nmos_lvt nfin=1}
N 540 1170 540 1150 {lab=w9}
C {lab_pin.sym} 540 1150 0 0 {name=l_Nc9na_d sig_type=std_logic lab=w9}
N 500 1200 480 1200 {lab=w8}
C {lab_pin.sym} 480 1200 0 0 {name=l_Nc9na_g sig_type=std_logic lab=w8}
N 540 1230 540 1250 {lab=c9n}
C {lab_pin.sym} 540 1250 0 0 {name=l_Nc9na_s sig_type=std_logic lab=c9n}
N 540 1200 560 1200 {lab=vss}
C {lab_pin.sym} 560 1200 0 0 {name=l_Nc9na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, sets the window} 480 1260 0 0 0.2 0.2 {}
C {nfet.sym} 780 1200 0 0 {name=Nc9nb model=nmos_lvt nfin=1}
N 800 1170 800 1150 {lab=c9n}
C {lab_pin.sym} 800 1150 0 0 {name=l_Nc9nb_d sig_type=std_logic lab=c9n}
N 760 1200 740 1200 {lab=w8}
C {lab_pin.sym} 740 1200 0 0 {name=l_Nc9nb_g sig_type=std_logic lab=w8}
N 800 1230 800 1250 {lab=vss}
C {lab_pin.sym} 800 1250 0 0 {name=l_Nc9nb_s sig_type=std_logic lab=vss}
N 800 1200 820 1200 {lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l_Nc9nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 740 1260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1200 0 0 {name=Nc10pa model=pmos_lvt nfin=1}
N 1060 1170 1060 1150 {lab=c10p}
C {lab_pin.sym} 1060 1150 0 0 {name=l_Nc10pa_d sig_type=std_logic lab=c10p}
N 1020 1200 1000 1200 {lab=w9}
C {lab_pin.sym} 1000 1200 0 0 {name=l_Nc10pa_g sig_type=std_logic lab=w9}
N 1060 1230 1060 1250 {lab=vdd}
C {lab_pin.sym} 1060 1250 0 0 {name=l_Nc10pa_s sig_type=std_logic lab=vdd}
N 1060 1200 1080 1200 {lab=vdd}
C {lab_pin.sym} 1080 1200 0 0 {name=l_Nc10pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, sets the window} 1000 1260 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1200 0 0 {name=Nc10pb model=pmos_lvt nfin=1}
N 1320 1170 1320 1150 {lab=w10}
C {lab_pin.sym} 1320 1150 0 0 {name=l_Nc10pb_d sig_type=std_logic lab=w10}
N 1280 1200 1260 1200 {lab=w9}
C {lab_pin.sym} 1260 1200 0 0 {name=l_Nc10pb_g sig_type=std_logic lab=w9}
N 1320 1230 1320 1250 {lab=c10p}
C {lab_pin.sym} 1320 1250 0 0 {name=l_Nc10pb_s sig_type=std_logic lab=c10p}
N 1320 1200 1340 1200 {lab=vdd}
C {lab_pin.sym} 1340 1200 0 0 {name=l_Nc10pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 1260 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=Nc10na model=nmos_lvt nfin=1}
N 1580 1170 1580 1150 {lab=w10}
C {lab_pin.sym} 1580 1150 0 0 {name=l_Nc10na_d sig_type=std_logic lab=w10}
N 1540 1200 1520 1200 {lab=w9}
C {lab_pin.sym} 1520 1200 0 0 {name=l_Nc10na_g sig_type=std_logic lab=w9}
N 1580 1230 1580 1250 {lab=c10n}
C {lab_pin.sym} 1580 1250 0 0 {name=l_Nc10na_s sig_type=std_logic lab=c10n}
N 1580 1200 1600 1200 {lab=vss}
C {lab_pin.sym} 1600 1200 0 0 {name=l_Nc10na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, sets the window} 1520 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1200 0 0 {name=Nc10nb model=nmos_lvt nfin=1}
N 1840 1170 1840 1150 {lab=c10n}
C {lab_pin.sym} 1840 1150 0 0 {name=l_Nc10nb_d sig_type=std_logic lab=c10n}
N 1800 1200 1780 1200 {lab=w9}
C {lab_pin.sym} 1780 1200 0 0 {name=l_Nc10nb_g sig_type=std_logic lab=w9}
N 1840 1230 1840 1250 {lab=vss}
C {lab_pin.sym} 1840 1250 0 0 {name=l_Nc10nb_s sig_type=std_logic lab=vss}
N 1840 1200 1860 1200 {lab=vss}
C {lab_pin.sym} 1860 1200 0 0 {name=l_Nc10nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 1780 1260 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=Nc11pa model=pmos_lvt nfin=1}
N 20 1370 20 1350 {lab=c11p}
C {lab_pin.sym} 20 1350 0 0 {name=l_Nc11pa_d sig_type=std_logic lab=c11p}
N -20 1400 -40 1400 {lab=w10}
C {lab_pin.sym} -40 1400 0 0 {name=l_Nc11pa_g sig_type=std_logic lab=w10}
N 20 1430 20 1450 {lab=vdd}
C {lab_pin.sym} 20 1450 0 0 {name=l_Nc11pa_s sig_type=std_logic lab=vdd}
N 20 1400 40 1400 {lab=vdd}
C {lab_pin.sym} 40 1400 0 0 {name=l_Nc11pa_b sig_type=std_logic lab=vdd}
T {one fin, two in series for twice the length, sets the window} -40 1460 0 0 0.2 0.2 {}
C {pfet.sym} 260 1400 0 0 {name=Nc11pb model=pmos_lvt nfin=1}
N 280 1370 280 1350 {lab=w11}
C {lab_pin.sym} 280 1350 0 0 {name=l_Nc11pb_d sig_type=std_logic lab=w11}
N 240 1400 220 1400 {lab=w10}
C {lab_pin.sym} 220 1400 0 0 {name=l_Nc11pb_g sig_type=std_logic lab=w10}
N 280 1430 280 1450 {lab=c11p}
C {lab_pin.sym} 280 1450 0 0 {name=l_Nc11pb_s sig_type=std_logic lab=c11p}
N 280 1400 300 1400 {lab=vdd}
C {lab_pin.sym} 300 1400 0 0 {name=l_Nc11pb_b sig_type=std_logic lab=vdd}
T {second of the series pair} 220 1460 0 0 0.2 0.2 {}
C {nfet.sym} 520 1400 0 0 {name=Nc11na model=nmos_lvt nfin=1}
N 540 1370 540 1350 {lab=w11}
C {lab_pin.sym} 540 1350 0 0 {name=l_Nc11na_d sig_type=std_logic lab=w11}
N 500 1400 480 1400 {lab=w10}
C {lab_pin.sym} 480 1400 0 0 {name=l_Nc11na_g sig_type=std_logic lab=w10}
N 540 1430 540 1450 {lab=c11n}
C {lab_pin.sym} 540 1450 0 0 {name=l_Nc11na_s sig_type=std_logic lab=c11n}
N 540 1400 560 1400 {lab=vss}
C {lab_pin.sym} 560 1400 0 0 {name=l_Nc11na_b sig_type=std_logic lab=vss}
T {one fin, two in series for twice the length, sets the window} 480 1460 0 0 0.2 0.2 {}
C {nfet.sym} 780 1400 0 0 {name=Nc11nb model=nmos_lvt nfin=1}
N 800 1370 800 1350 {lab=c11n}
C {lab_pin.sym} 800 1350 0 0 {name=l_Nc11nb_d sig_type=std_logic lab=c11n}
N 760 1400 740 1400 {lab=w10}
C {lab_pin.sym} 740 1400 0 0 {name=l_Nc11nb_g sig_type=std_logic lab=w10}
N 800 1430 800 1450 {lab=vss}
C {lab_pin.sym} 800 1450 0 0 {name=l_Nc11nb_s sig_type=std_logic lab=vss}
N 800 1400 820 1400 {lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l_Nc11nb_b sig_type=std_logic lab=vss}
T {second of the series pair} 740 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1400 0 0 {name=Ns1n model=nmos_lvt nfin=2}
N 1060 1370 1060 1350 {lab=sb}
C {lab_pin.sym} 1060 1350 0 0 {name=l_Ns1n_d sig_type=std_logic lab=sb}
N 1020 1400 1000 1400 {lab=w5}
C {lab_pin.sym} 1000 1400 0 0 {name=l_Ns1n_g sig_type=std_logic lab=w5}
N 1060 1430 1060 1450 {lab=sm1}
C {lab_pin.sym} 1060 1450 0 0 {name=l_Ns1n_s sig_type=std_logic lab=sm1}
N 1060 1400 1080 1400 {lab=vss}
C {lab_pin.sym} 1080 1400 0 0 {name=l_Ns1n_b sig_type=std_logic lab=vss}
T {two fins for a three-high stack} 1000 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1400 0 0 {name=Ns2n model=nmos_lvt nfin=2}
N 1320 1370 1320 1350 {lab=sm1}
C {lab_pin.sym} 1320 1350 0 0 {name=l_Ns2n_d sig_type=std_logic lab=sm1}
N 1280 1400 1260 1400 {lab=w11}
C {lab_pin.sym} 1260 1400 0 0 {name=l_Ns2n_g sig_type=std_logic lab=w11}
N 1320 1430 1320 1450 {lab=sm2}
C {lab_pin.sym} 1320 1450 0 0 {name=l_Ns2n_s sig_type=std_logic lab=sm2}
N 1320 1400 1340 1400 {lab=vss}
C {lab_pin.sym} 1340 1400 0 0 {name=l_Ns2n_b sig_type=std_logic lab=vss}
T {two fins for a three-high stack} 1260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1400 0 0 {name=Ns3n model=nmos_lvt nfin=2}
N 1580 1370 1580 1350 {lab=sm2}
C {lab_pin.sym} 1580 1350 0 0 {name=l_Ns3n_d sig_type=std_logic lab=sm2}
N 1540 1400 1520 1400 {lab=clrb}
C {lab_pin.sym} 1520 1400 0 0 {name=l_Ns3n_g sig_type=std_logic lab=clrb}
N 1580 1430 1580 1450 {lab=vss}
C {lab_pin.sym} 1580 1450 0 0 {name=l_Ns3n_s sig_type=std_logic lab=vss}
N 1580 1400 1600 1400 {lab=vss}
C {lab_pin.sym} 1600 1400 0 0 {name=l_Ns3n_b sig_type=std_logic lab=vss}
T {two fins, keeps a set out while clr is high} 1520 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1820 1400 0 0 {name=Ns1p model=pmos_lvt nfin=1}
N 1840 1370 1840 1350 {lab=sb}
C {lab_pin.sym} 1840 1350 0 0 {name=l_Ns1p_d sig_type=std_logic lab=sb}
N 1800 1400 1780 1400 {lab=w5}
C {lab_pin.sym} 1780 1400 0 0 {name=l_Ns1p_g sig_type=std_logic lab=w5}
N 1840 1430 1840 1450 {lab=vdd}
C {lab_pin.sym} 1840 1450 0 0 {name=l_Ns1p_s sig_type=std_logic lab=vdd}
N 1840 1400 1860 1400 {lab=vdd}
C {lab_pin.sym} 1860 1400 0 0 {name=l_Ns1p_b sig_type=std_logic lab=vdd}
T {one fin, only restores sb} 1780 1460 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Ns2p model=pmos_lvt nfin=1}
N 20 1570 20 1550 {lab=sb}
C {lab_pin.sym} 20 1550 0 0 {name=l_Ns2p_d sig_type=std_logic lab=sb}
N -20 1600 -40 1600 {lab=w11}
C {lab_pin.sym} -40 1600 0 0 {name=l_Ns2p_g sig_type=std_logic lab=w11}
N 20 1630 20 1650 {lab=vdd}
C {lab_pin.sym} 20 1650 0 0 {name=l_Ns2p_s sig_type=std_logic lab=vdd}
N 20 1600 40 1600 {lab=vdd}
C {lab_pin.sym} 40 1600 0 0 {name=l_Ns2p_b sig_type=std_logic lab=vdd}
T {one fin, only restores sb} -40 1660 0 0 0.2 0.2 {}
C {pfet.sym} 260 1600 0 0 {name=Ns3p model=pmos_lvt nfin=1}
N 280 1570 280 1550 {lab=sb}
C {lab_pin.sym} 280 1550 0 0 {name=l_Ns3p_d sig_type=std_logic lab=sb}
N 240 1600 220 1600 {lab=clrb}
C {lab_pin.sym} 220 1600 0 0 {name=l_Ns3p_g sig_type=std_logic lab=clrb}
N 280 1630 280 1650 {lab=vdd}
C {lab_pin.sym} 280 1650 0 0 {name=l_Ns3p_s sig_type=std_logic lab=vdd}
N 280 1600 300 1600 {lab=vdd}
C {lab_pin.sym} 300 1600 0 0 {name=l_Ns3p_b sig_type=std_logic lab=vdd}
T {one fin, only restores sb} 220 1660 0 0 0.2 0.2 {}
C {nfet.sym} 520 1600 0 0 {name=Nl1n model=nmos_lvt nfin=2}
N 540 1570 540 1550 {lab=q}
C {lab_pin.sym} 540 1550 0 0 {name=l_Nl1n_d sig_type=std_logic lab=q}
N 500 1600 480 1600 {lab=sb}
C {lab_pin.sym} 480 1600 0 0 {name=l_Nl1n_g sig_type=std_logic lab=sb}
N 540 1630 540 1650 {lab=lm1}
C {lab_pin.sym} 540 1650 0 0 {name=l_Nl1n_s sig_type=std_logic lab=lm1}
N 540 1600 560 1600 {lab=vss}
C {lab_pin.sym} 560 1600 0 0 {name=l_Nl1n_b sig_type=std_logic lab=vss}
T {two fins, stacked so the latch flips inside a short set} 480 1660 0 0 0.2 0.2 {}
C {nfet.sym} 780 1600 0 0 {name=Nl2n model=nmos_lvt nfin=2}
N 800 1570 800 1550 {lab=lm1}
C {lab_pin.sym} 800 1550 0 0 {name=l_Nl2n_d sig_type=std_logic lab=lm1}
N 760 1600 740 1600 {lab=qb}
C {lab_pin.sym} 740 1600 0 0 {name=l_Nl2n_g sig_type=std_logic lab=qb}
N 800 1630 800 1650 {lab=vss}
C {lab_pin.sym} 800 1650 0 0 {name=l_Nl2n_s sig_type=std_logic lab=vss}
N 800 1600 820 1600 {lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l_Nl2n_b sig_type=std_logic lab=vss}
T {two fins, stacked with Nl1n} 740 1660 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=Nl1p model=pmos_lvt nfin=1}
N 1060 1570 1060 1550 {lab=q}
C {lab_pin.sym} 1060 1550 0 0 {name=l_Nl1p_d sig_type=std_logic lab=q}
N 1020 1600 1000 1600 {lab=sb}
C {lab_pin.sym} 1000 1600 0 0 {name=l_Nl1p_g sig_type=std_logic lab=sb}
N 1060 1630 1060 1650 {lab=vdd}
C {lab_pin.sym} 1060 1650 0 0 {name=l_Nl1p_s sig_type=std_logic lab=vdd}
N 1060 1600 1080 1600 {lab=vdd}
C {lab_pin.sym} 1080 1600 0 0 {name=l_Nl1p_b sig_type=std_logic lab=vdd}
T {one fin, set side pull-up} 1000 1660 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1600 0 0 {name=Nl2p model=pmos_lvt nfin=1}
N 1320 1570 1320 1550 {lab=q}
C {lab_pin.sym} 1320 1550 0 0 {name=l_Nl2p_d sig_type=std_logic lab=q}
N 1280 1600 1260 1600 {lab=qb}
C {lab_pin.sym} 1260 1600 0 0 {name=l_Nl2p_g sig_type=std_logic lab=qb}
N 1320 1630 1320 1650 {lab=vdd}
C {lab_pin.sym} 1320 1650 0 0 {name=l_Nl2p_s sig_type=std_logic lab=vdd}
N 1320 1600 1340 1600 {lab=vdd}
C {lab_pin.sym} 1340 1600 0 0 {name=l_Nl2p_b sig_type=std_logic lab=vdd}
T {one fin, holds q} 1260 1660 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1600 0 0 {name=Nl3n model=nmos_lvt nfin=2}
N 1580 1570 1580 1550 {lab=qb}
C {lab_pin.sym} 1580 1550 0 0 {name=l_Nl3n_d sig_type=std_logic lab=qb}
N 1540 1600 1520 1600 {lab=clrb}
C {lab_pin.sym} 1520 1600 0 0 {name=l_Nl3n_g sig_type=std_logic lab=clrb}
N 1580 1630 1580 1650 {lab=lm2}
C {lab_pin.sym} 1580 1650 0 0 {name=l_Nl3n_s sig_type=std_logic lab=lm2}
N 1580 1600 1600 1600 {lab=vss}
C {lab_pin.sym} 1600 1600 0 0 {name=l_Nl3n_b sig_type=std_logic lab=vss}
T {two fins, stacked with Nl4n} 1520 1660 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1600 0 0 {name=Nl4n model=nmos_lvt nfin=2}
N 1840 1570 1840 1550 {lab=lm2}
C {lab_pin.sym} 1840 1550 0 0 {name=l_Nl4n_d sig_type=std_logic lab=lm2}
N 1800 1600 1780 1600 {lab=q}
C {lab_pin.sym} 1780 1600 0 0 {name=l_Nl4n_g sig_type=std_logic lab=q}
N 1840 1630 1840 1650 {lab=vss}
C {lab_pin.sym} 1840 1650 0 0 {name=l_Nl4n_s sig_type=std_logic lab=vss}
N 1840 1600 1860 1600 {lab=vss}
C {lab_pin.sym} 1860 1600 0 0 {name=l_Nl4n_b sig_type=std_logic lab=vss}
T {two fins, holds qb low} 1780 1660 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=Nl3p model=pmos_lvt nfin=1}
N 20 1770 20 1750 {lab=qb}
C {lab_pin.sym} 20 1750 0 0 {name=l_Nl3p_d sig_type=std_logic lab=qb}
N -20 1800 -40 1800 {lab=clrb}
C {lab_pin.sym} -40 1800 0 0 {name=l_Nl3p_g sig_type=std_logic lab=clrb}
N 20 1830 20 1850 {lab=vdd}
C {lab_pin.sym} 20 1850 0 0 {name=l_Nl3p_s sig_type=std_logic lab=vdd}
N 20 1800 40 1800 {lab=vdd}
C {lab_pin.sym} 40 1800 0 0 {name=l_Nl3p_b sig_type=std_logic lab=vdd}
T {one fin, clear pulls qb high} -40 1860 0 0 0.2 0.2 {}
C {pfet.sym} 260 1800 0 0 {name=Nl4p model=pmos_lvt nfin=1}
N 280 1770 280 1750 {lab=qb}
C {lab_pin.sym} 280 1750 0 0 {name=l_Nl4p_d sig_type=std_logic lab=qb}
N 240 1800 220 1800 {lab=q}
C {lab_pin.sym} 220 1800 0 0 {name=l_Nl4p_g sig_type=std_logic lab=q}
N 280 1830 280 1850 {lab=vdd}
C {lab_pin.sym} 280 1850 0 0 {name=l_Nl4p_s sig_type=std_logic lab=vdd}
N 280 1800 300 1800 {lab=vdd}
C {lab_pin.sym} 300 1800 0 0 {name=l_Nl4p_b sig_type=std_logic lab=vdd}
T {one fin, holds qb} 220 1860 0 0 0.2 0.2 {}
C {pfet.sym} 520 1800 0 0 {name=Nrp model=pmos_lvt nfin=1}
N 540 1770 540 1750 {lab=clrb}
C {lab_pin.sym} 540 1750 0 0 {name=l_Nrp_d sig_type=std_logic lab=clrb}
N 500 1800 480 1800 {lab=clr}
C {lab_pin.sym} 480 1800 0 0 {name=l_Nrp_g sig_type=std_logic lab=clr}
N 540 1830 540 1850 {lab=vdd}
C {lab_pin.sym} 540 1850 0 0 {name=l_Nrp_s sig_type=std_logic lab=vdd}
N 540 1800 560 1800 {lab=vdd}
C {lab_pin.sym} 560 1800 0 0 {name=l_Nrp_b sig_type=std_logic lab=vdd}
T {one fin, light load on the logic's clr} 480 1860 0 0 0.2 0.2 {}
C {nfet.sym} 780 1800 0 0 {name=Nrn model=nmos_lvt nfin=1}
N 800 1770 800 1750 {lab=clrb}
C {lab_pin.sym} 800 1750 0 0 {name=l_Nrn_d sig_type=std_logic lab=clrb}
N 760 1800 740 1800 {lab=clr}
C {lab_pin.sym} 740 1800 0 0 {name=l_Nrn_g sig_type=std_logic lab=clr}
N 800 1830 800 1850 {lab=vss}
C {lab_pin.sym} 800 1850 0 0 {name=l_Nrn_s sig_type=std_logic lab=vss}
N 800 1800 820 1800 {lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l_Nrn_b sig_type=std_logic lab=vss}
T {one fin, light load on the logic's clr} 740 1860 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1800 0 0 {name=Nop model=pmos_lvt nfin=2}
N 1060 1770 1060 1750 {lab=pe}
C {lab_pin.sym} 1060 1750 0 0 {name=l_Nop_d sig_type=std_logic lab=pe}
N 1020 1800 1000 1800 {lab=qb}
C {lab_pin.sym} 1000 1800 0 0 {name=l_Nop_g sig_type=std_logic lab=qb}
N 1060 1830 1060 1850 {lab=vdd}
C {lab_pin.sym} 1060 1850 0 0 {name=l_Nop_s sig_type=std_logic lab=vdd}
N 1060 1800 1080 1800 {lab=vdd}
C {lab_pin.sym} 1080 1800 0 0 {name=l_Nop_b sig_type=std_logic lab=vdd}
T {two fins to drive the logic's input and wire} 1000 1860 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1800 0 0 {name=Non model=nmos_lvt nfin=2}
N 1320 1770 1320 1750 {lab=pe}
C {lab_pin.sym} 1320 1750 0 0 {name=l_Non_d sig_type=std_logic lab=pe}
N 1280 1800 1260 1800 {lab=qb}
C {lab_pin.sym} 1260 1800 0 0 {name=l_Non_g sig_type=std_logic lab=qb}
N 1320 1830 1320 1850 {lab=vss}
C {lab_pin.sym} 1320 1850 0 0 {name=l_Non_s sig_type=std_logic lab=vss}
N 1320 1800 1340 1800 {lab=vss}
C {lab_pin.sym} 1340 1800 0 0 {name=l_Non_b sig_type=std_logic lab=vss}
T {two fins to drive the logic's input and wire} 1260 1860 0 0 0.2 0.2 {}
T {Phase window: UP and DN widths compared through a delay chain} -400 -120 0 0 0.3 0.3 {}
