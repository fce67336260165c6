v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=settle}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {opin.sym} -400 280 0 0 {name=p8 lab=out_div}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {en inverter, logic only, one fin} 40 -50 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=Nenb_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {en inverter, logic only, one fin} 240 -50 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=Nenb_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {band bit inverter for the bank's n-side, one fin} 440 -50 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=Nbb0_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=band0}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {band bit inverter for the bank's n-side, one fin} 640 -50 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=Nbb0_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=band0}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {band bit inverter for the bank's n-side, one fin} 840 -50 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=Nbb1_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=band1}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {band bit inverter for the bank's n-side, one fin} 1040 -50 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=Nbb1_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {band bit inverter for the bank's n-side, one fin} 1240 -50 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=Nbb2_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {band bit inverter for the bank's n-side, one fin} 1440 -50 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=Nbb2_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reference, wide so it runs in weak inversion and its Vgs falls with heat, which cancels the rise of the V-to-I} 1640 -50 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=Nrf_1 model=nmos_slvt nfin=20}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=rfy}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sets the reference current from the Vgs of Nrf_1, about 15 uA} 1840 -50 0 0 0.2 0.2 {}
C {res.sym} 1800 0 0 0 {name=Rrf value=\{12500*rfac\}}
C {lab_pin.sym} 1800 -30 0 0 {name=l37 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1800 30 0 0 {name=l38 sig_type=std_logic lab=vss}
T {reference follower, eight fins so it keeps its drain headroom at 0.665 V} 2040 -50 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=Nrf_2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 2020 -30 0 0 {name=l39 sig_type=std_logic lab=rfw}
C {lab_pin.sym} 1980 0 0 0 {name=l40 sig_type=std_logic lab=rfy}
C {lab_pin.sym} 2020 30 0 0 {name=l41 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 2020 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {opens the reference loop while en is low, wide so its drop leaves the follower saturated} 2240 -50 0 0 0.2 0.2 {}
C {nfet.sym} 2200 0 0 0 {name=Nrf_en model=nmos_lvt nfin=12}
C {lab_pin.sym} 2220 -30 0 0 {name=l43 sig_type=std_logic lab=rfz}
C {lab_pin.sym} 2180 0 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 30 0 0 {name=l45 sig_type=std_logic lab=rfw}
C {lab_pin.sym} 2220 0 0 0 {name=l46 sig_type=std_logic lab=vss}
T {reference mirror, 16 fins so the low overdrive keeps it saturated when vdd falls} 40 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Nrf_p2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 130 0 0 {name=l47 sig_type=std_logic lab=rfz}
C {lab_pin.sym} -20 160 0 0 {name=l48 sig_type=std_logic lab=rfz}
C {lab_pin.sym} 20 190 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {reference mirror, 16 fins so the low overdrive keeps it saturated when vdd falls} 240 110 0 0 0.2 0.2 {}
C {pfet.sym} 200 160 0 0 {name=Nrf_p1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 130 0 0 {name=l51 sig_type=std_logic lab=rfy}
C {lab_pin.sym} 180 160 0 0 {name=l52 sig_type=std_logic lab=rfz}
C {lab_pin.sym} 220 190 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 160 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {stops the reference while en is low} 440 110 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=Nrf_off model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 130 0 0 {name=l55 sig_type=std_logic lab=rfz}
C {lab_pin.sym} 380 160 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 190 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {stops the reference while en is low} 640 110 0 0 0.2 0.2 {}
C {nfet.sym} 600 160 0 0 {name=Nrf_yoff model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 130 0 0 {name=l59 sig_type=std_logic lab=rfy}
C {lab_pin.sym} 580 160 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 190 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l62 sig_type=std_logic lab=vss}
T {holds the fixed branch off while en is low} 840 110 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=Nrf_ooff model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 130 0 0 {name=l63 sig_type=std_logic lab=fxd}
C {lab_pin.sym} 780 160 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 190 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l66 sig_type=std_logic lab=vss}
T {start-up, off once the reference runs} 1040 110 0 0 0.2 0.2 {}
C {pfet.sym} 1000 160 0 0 {name=Nrf_sp1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 130 0 0 {name=l67 sig_type=std_logic lab=rfs1}
C {lab_pin.sym} 980 160 0 0 {name=l68 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1020 190 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {start-up, off once the reference runs} 1240 110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 160 0 0 {name=Nrf_sp2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1220 130 0 0 {name=l71 sig_type=std_logic lab=rfs2}
C {lab_pin.sym} 1180 160 0 0 {name=l72 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1220 190 0 0 {name=l73 sig_type=std_logic lab=rfs1}
C {lab_pin.sym} 1220 160 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {start-up, off once the reference runs} 1440 110 0 0 0.2 0.2 {}
C {pfet.sym} 1400 160 0 0 {name=Nrf_sp3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1420 130 0 0 {name=l75 sig_type=std_logic lab=rfs3}
C {lab_pin.sym} 1380 160 0 0 {name=l76 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1420 190 0 0 {name=l77 sig_type=std_logic lab=rfs2}
C {lab_pin.sym} 1420 160 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {start-up, off once the reference runs} 1640 110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=Nrf_sp4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1620 130 0 0 {name=l79 sig_type=std_logic lab=rfs}
C {lab_pin.sym} 1580 160 0 0 {name=l80 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1620 190 0 0 {name=l81 sig_type=std_logic lab=rfs3}
C {lab_pin.sym} 1620 160 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {start-up, off once the reference runs} 1840 110 0 0 0.2 0.2 {}
C {nfet.sym} 1800 160 0 0 {name=Nrf_sn model=nmos_slvt nfin=8}
C {lab_pin.sym} 1820 130 0 0 {name=l83 sig_type=std_logic lab=rfs}
C {lab_pin.sym} 1780 160 0 0 {name=l84 sig_type=std_logic lab=rfx}
C {lab_pin.sym} 1820 190 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 160 0 0 {name=l86 sig_type=std_logic lab=vss}
T {start-up, off once the reference runs} 2040 110 0 0 0.2 0.2 {}
C {nfet.sym} 2000 160 0 0 {name=Nrf_s1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 130 0 0 {name=l87 sig_type=std_logic lab=rfz}
C {lab_pin.sym} 1980 160 0 0 {name=l88 sig_type=std_logic lab=rfs}
C {lab_pin.sym} 2020 190 0 0 {name=l89 sig_type=std_logic lab=rfsx}
C {lab_pin.sym} 2020 160 0 0 {name=l90 sig_type=std_logic lab=vss}
T {start-up, off once the reference runs} 2240 110 0 0 0.2 0.2 {}
C {nfet.sym} 2200 160 0 0 {name=Nrf_s2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 130 0 0 {name=l91 sig_type=std_logic lab=rfsx}
C {lab_pin.sym} 2180 160 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 190 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 160 0 0 {name=l94 sig_type=std_logic lab=vss}
T {copies the reference 1:1 into the fixed branch diode} 40 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=Nrf_o model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 290 0 0 {name=l95 sig_type=std_logic lab=fxd}
C {lab_pin.sym} -20 320 0 0 {name=l96 sig_type=std_logic lab=rfz}
C {lab_pin.sym} 20 350 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {fixed branch diode, degenerated like the fixed source so the ratio holds} 240 270 0 0 0.2 0.2 {}
C {nfet.sym} 200 320 0 0 {name=Nfx_d model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l99 sig_type=std_logic lab=fxd}
C {lab_pin.sym} 180 320 0 0 {name=l100 sig_type=std_logic lab=fxd}
C {lab_pin.sym} 220 350 0 0 {name=l101 sig_type=std_logic lab=fxs}
C {lab_pin.sym} 220 320 0 0 {name=l102 sig_type=std_logic lab=vss}
T {degeneration of the fixed diode, its ratio to Rfx sets the fixed current} 440 270 0 0 0.2 0.2 {}
C {res.sym} 400 320 0 0 {name=Rfx_d value=\{6000*rfac\}}
C {lab_pin.sym} 400 290 0 0 {name=l103 sig_type=std_logic lab=fxs}
C {lab_pin.sym} 400 350 0 0 {name=l104 sig_type=std_logic lab=vss}
T {cuts the supply share while en is low, wide so its drop is small against Rsup} 640 270 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=Nsup_en model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 290 0 0 {name=l105 sig_type=std_logic lab=sux}
C {lab_pin.sym} 580 320 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 350 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {adds a share that rises with vdd, which cancels the speed-up of the starved ring at low supply} 840 270 0 0 0.2 0.2 {}
C {res.sym} 800 320 0 0 {name=Rsup value=\{40000*rfac\}}
C {lab_pin.sym} 800 290 0 0 {name=l109 sig_type=std_logic lab=sux}
C {lab_pin.sym} 800 350 0 0 {name=l110 sig_type=std_logic lab=fxd}
T {filter of the fixed-current gate, with Cflt a pole near 27 kHz, well below the loop so its noise at 1 MHz is small} 1040 270 0 0 0.2 0.2 {}
C {res.sym} 1000 320 0 0 {name=Rflt value=\{1e+06*rfac\}}
C {lab_pin.sym} 1000 290 0 0 {name=l111 sig_type=std_logic lab=fxd}
C {lab_pin.sym} 1000 350 0 0 {name=l112 sig_type=std_logic lab=vfix}
T {filter of the fixed-current gate, large so the noise that the filter resistor leaves at 1 MHz stays low} 1240 270 0 0 0.2 0.2 {}
C {cap.sym} 1200 320 0 0 {name=Cflt value=\{6e-12*cfac\}}
C {lab_pin.sym} 1200 290 0 0 {name=l113 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1200 350 0 0 {name=l114 sig_type=std_logic lab=vss}
T {shorts the filter resistor while settle is high, so vfix settles before the band search} 1440 270 0 0 0.2 0.2 {}
C {nfet.sym} 1400 320 0 0 {name=Nflt_sw model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 290 0 0 {name=l115 sig_type=std_logic lab=fxd}
C {lab_pin.sym} 1380 320 0 0 {name=l116 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1420 350 0 0 {name=l117 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1420 320 0 0 {name=l118 sig_type=std_logic lab=vss}
T {fixed current source, most of the ring current at the middle tap} 1640 270 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=Nvi_fix model=nmos_lvt nfin=23}
C {lab_pin.sym} 1620 290 0 0 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 320 0 0 {name=l120 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1620 350 0 0 {name=l121 sig_type=std_logic lab=fxo}
C {lab_pin.sym} 1620 320 0 0 {name=l122 sig_type=std_logic lab=vss}
T {degeneration of the fixed source, cuts its own noise and its gain from vfix} 1840 270 0 0 0.2 0.2 {}
C {res.sym} 1800 320 0 0 {name=Rfx value=\{1000*rfac\}}
C {lab_pin.sym} 1800 290 0 0 {name=l123 sig_type=std_logic lab=fxo}
C {lab_pin.sym} 1800 350 0 0 {name=l124 sig_type=std_logic lab=vss}
T {empties Cflt while en is low, so the fixed source stops; one rvt fin so its leakage through Rflt moves vfix by well under 1 mV hot} 2040 270 0 0 0.2 0.2 {}
C {nfet.sym} 2000 320 0 0 {name=Nfx_off model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 290 0 0 {name=l125 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1980 320 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 350 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l128 sig_type=std_logic lab=vss}
T {vctrl to current, slvt and wide so it still conducts at the 0.23 tap} 2240 270 0 0 0.2 0.2 {}
C {nfet.sym} 2200 320 0 0 {name=Nvi_in model=nmos_slvt nfin=48}
C {lab_pin.sym} 2220 290 0 0 {name=l129 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 320 0 0 {name=l130 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2220 350 0 0 {name=l131 sig_type=std_logic lab=vis}
C {lab_pin.sym} 2220 320 0 0 {name=l132 sig_type=std_logic lab=vss}
T {degeneration of the V-to-I, sets the gain within a band and keeps it linear} 40 430 0 0 0.2 0.2 {}
C {res.sym} 0 480 0 0 {name=Rvi value=\{3000*rfac\}}
C {lab_pin.sym} 0 450 0 0 {name=l133 sig_type=std_logic lab=vis}
C {lab_pin.sym} 0 510 0 0 {name=l134 sig_type=std_logic lab=vie}
T {cuts the V-to-I while en is low, wide so it adds little to the degeneration} 240 430 0 0 0.2 0.2 {}
C {nfet.sym} 200 480 0 0 {name=Nvi_en model=nmos_lvt nfin=16}
C {lab_pin.sym} 220 450 0 0 {name=l135 sig_type=std_logic lab=vie}
C {lab_pin.sym} 180 480 0 0 {name=l136 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 510 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l138 sig_type=std_logic lab=vss}
T {p diode, upper half of a double length for lower flicker noise, slvt at low density for the headroom of the V-to-I} 440 430 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=Nvi_pd1 model=pmos_slvt nfin=80}
C {lab_pin.sym} 420 450 0 0 {name=l139 sig_type=std_logic lab=pdm}
C {lab_pin.sym} 380 480 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 510 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {p diode, lower half of a double length for lower flicker noise, slvt at low density for the headroom of the V-to-I} 640 430 0 0 0.2 0.2 {}
C {pfet.sym} 600 480 0 0 {name=Nvi_pd2 model=pmos_slvt nfin=80}
C {lab_pin.sym} 620 450 0 0 {name=l143 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 480 0 0 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 510 0 0 {name=l145 sig_type=std_logic lab=pdm}
C {lab_pin.sym} 620 480 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {copies the summed current to the n diode, equal to the p diode} 840 430 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=Nvi_pm1 model=pmos_slvt nfin=80}
C {lab_pin.sym} 820 450 0 0 {name=l147 sig_type=std_logic lab=pmm}
C {lab_pin.sym} 780 480 0 0 {name=l148 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 510 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {copies the summed current to the n diode, equal to the p diode} 1040 430 0 0 0.2 0.2 {}
C {pfet.sym} 1000 480 0 0 {name=Nvi_pm2 model=pmos_slvt nfin=80}
C {lab_pin.sym} 1020 450 0 0 {name=l151 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 480 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 510 0 0 {name=l153 sig_type=std_logic lab=pmm}
C {lab_pin.sym} 1020 480 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {n diode, upper half of a double length for lower flicker noise} 1240 430 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=Nvi_nd1 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1220 450 0 0 {name=l155 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 480 0 0 {name=l156 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 510 0 0 {name=l157 sig_type=std_logic lab=ndm}
C {lab_pin.sym} 1220 480 0 0 {name=l158 sig_type=std_logic lab=vss}
T {n diode, lower half of a double length for lower flicker noise} 1440 430 0 0 0.2 0.2 {}
C {nfet.sym} 1400 480 0 0 {name=Nvi_nd2 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1420 450 0 0 {name=l159 sig_type=std_logic lab=ndm}
C {lab_pin.sym} 1380 480 0 0 {name=l160 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 510 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l162 sig_type=std_logic lab=vss}
T {holds vbp at vdd while en is low} 1640 430 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=Nvi_poff model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 450 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 480 0 0 {name=l164 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 510 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {holds vbp against the kick of the ring through the starving devices, pole above 300 MHz} 1840 430 0 0 0.2 0.2 {}
C {cap.sym} 1800 480 0 0 {name=Cbp value=\{5e-13*cfac\}}
C {lab_pin.sym} 1800 450 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 510 0 0 {name=l168 sig_type=std_logic lab=vbp}
T {holds vbn against the kick of the ring through the starving devices, pole above 300 MHz} 2040 430 0 0 0.2 0.2 {}
C {cap.sym} 2000 480 0 0 {name=Cbn value=\{5e-13*cfac\}}
C {lab_pin.sym} 2000 450 0 0 {name=l169 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 510 0 0 {name=l170 sig_type=std_logic lab=vss}
T {holds vbn at vss while en is low} 2240 430 0 0 0.2 0.2 {}
C {nfet.sym} 2200 480 0 0 {name=Nvi_noff model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 450 0 0 {name=l171 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2180 480 0 0 {name=l172 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 510 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 480 0 0 {name=l174 sig_type=std_logic lab=vss}
T {p starving device, slvt like the p diode and 4.5 times it} 40 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Nr0_ps model=pmos_slvt nfin=180}
C {lab_pin.sym} 20 610 0 0 {name=l175 sig_type=std_logic lab=rp0}
C {lab_pin.sym} -20 640 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 670 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {ring inverter, one device, sized with the starving devices for the 6.4 to 8 GHz range} 240 590 0 0 0.2 0.2 {}
C {pfet.sym} 200 640 0 0 {name=Nr0_p1 model=pmos_lvt nfin=220}
C {lab_pin.sym} 220 610 0 0 {name=l179 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 180 640 0 0 {name=l180 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 220 670 0 0 {name=l181 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 220 640 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {ring inverter, one device, sized with the starving devices for the 6.4 to 8 GHz range} 440 590 0 0 0.2 0.2 {}
C {nfet.sym} 400 640 0 0 {name=Nr0_n1 model=nmos_lvt nfin=220}
C {lab_pin.sym} 420 610 0 0 {name=l183 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 380 640 0 0 {name=l184 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 420 670 0 0 {name=l185 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 420 640 0 0 {name=l186 sig_type=std_logic lab=vss}
T {n starving device, 4.5 times the n diode like the p side} 640 590 0 0 0.2 0.2 {}
C {nfet.sym} 600 640 0 0 {name=Nr0_ns model=nmos_lvt nfin=180}
C {lab_pin.sym} 620 610 0 0 {name=l187 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 580 640 0 0 {name=l188 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 670 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l190 sig_type=std_logic lab=vss}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 840 590 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=Nr0_cn0 model=nmos_lvt nfin=80}
C {lab_pin.sym} 820 610 0 0 {name=l191 sig_type=std_logic lab=bn00}
C {lab_pin.sym} 780 640 0 0 {name=l192 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 820 670 0 0 {name=l193 sig_type=std_logic lab=bn00}
C {lab_pin.sym} 820 640 0 0 {name=l194 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 1040 590 0 0 0.2 0.2 {}
C {nfet.sym} 1000 640 0 0 {name=Nr0_sn0 model=nmos_lvt nfin=14}
C {lab_pin.sym} 1020 610 0 0 {name=l195 sig_type=std_logic lab=bn00}
C {lab_pin.sym} 980 640 0 0 {name=l196 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 670 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l198 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 1240 590 0 0 0.2 0.2 {}
C {pfet.sym} 1200 640 0 0 {name=Nr0_cp0 model=pmos_lvt nfin=80}
C {lab_pin.sym} 1220 610 0 0 {name=l199 sig_type=std_logic lab=bp00}
C {lab_pin.sym} 1180 640 0 0 {name=l200 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1220 670 0 0 {name=l201 sig_type=std_logic lab=bp00}
C {lab_pin.sym} 1220 640 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 1440 590 0 0 0.2 0.2 {}
C {pfet.sym} 1400 640 0 0 {name=Nr0_sp0 model=pmos_lvt nfin=14}
C {lab_pin.sym} 1420 610 0 0 {name=l203 sig_type=std_logic lab=bp00}
C {lab_pin.sym} 1380 640 0 0 {name=l204 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1420 670 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 1640 590 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=Nr0_cn1 model=nmos_lvt nfin=160}
C {lab_pin.sym} 1620 610 0 0 {name=l207 sig_type=std_logic lab=bn01}
C {lab_pin.sym} 1580 640 0 0 {name=l208 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1620 670 0 0 {name=l209 sig_type=std_logic lab=bn01}
C {lab_pin.sym} 1620 640 0 0 {name=l210 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 1840 590 0 0 0.2 0.2 {}
C {nfet.sym} 1800 640 0 0 {name=Nr0_sn1 model=nmos_lvt nfin=28}
C {lab_pin.sym} 1820 610 0 0 {name=l211 sig_type=std_logic lab=bn01}
C {lab_pin.sym} 1780 640 0 0 {name=l212 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1820 670 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 640 0 0 {name=l214 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 2040 590 0 0 0.2 0.2 {}
C {pfet.sym} 2000 640 0 0 {name=Nr0_cp1 model=pmos_lvt nfin=160}
C {lab_pin.sym} 2020 610 0 0 {name=l215 sig_type=std_logic lab=bp01}
C {lab_pin.sym} 1980 640 0 0 {name=l216 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 2020 670 0 0 {name=l217 sig_type=std_logic lab=bp01}
C {lab_pin.sym} 2020 640 0 0 {name=l218 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 2240 590 0 0 0.2 0.2 {}
C {pfet.sym} 2200 640 0 0 {name=Nr0_sp1 model=pmos_lvt nfin=28}
C {lab_pin.sym} 2220 610 0 0 {name=l219 sig_type=std_logic lab=bp01}
C {lab_pin.sym} 2180 640 0 0 {name=l220 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 2220 670 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 640 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 40 750 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nr0_cn2 model=nmos_lvt nfin=320}
C {lab_pin.sym} 20 770 0 0 {name=l223 sig_type=std_logic lab=bn02}
C {lab_pin.sym} -20 800 0 0 {name=l224 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 20 830 0 0 {name=l225 sig_type=std_logic lab=bn02}
C {lab_pin.sym} 20 800 0 0 {name=l226 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 240 750 0 0 0.2 0.2 {}
C {nfet.sym} 200 800 0 0 {name=Nr0_sn2 model=nmos_lvt nfin=56}
C {lab_pin.sym} 220 770 0 0 {name=l227 sig_type=std_logic lab=bn02}
C {lab_pin.sym} 180 800 0 0 {name=l228 sig_type=std_logic lab=band2}
C {lab_pin.sym} 220 830 0 0 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l230 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 440 750 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=Nr0_cp2 model=pmos_lvt nfin=320}
C {lab_pin.sym} 420 770 0 0 {name=l231 sig_type=std_logic lab=bp02}
C {lab_pin.sym} 380 800 0 0 {name=l232 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 420 830 0 0 {name=l233 sig_type=std_logic lab=bp02}
C {lab_pin.sym} 420 800 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 640 750 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=Nr0_sp2 model=pmos_lvt nfin=56}
C {lab_pin.sym} 620 770 0 0 {name=l235 sig_type=std_logic lab=bp02}
C {lab_pin.sym} 580 800 0 0 {name=l236 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 620 830 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {stop switch, defined ring state while en is low} 840 750 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=Nr0_st model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 770 0 0 {name=l239 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 780 800 0 0 {name=l240 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 830 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {off dummy, balances the stop switch load on every node} 1040 750 0 0 0.2 0.2 {}
C {nfet.sym} 1000 800 0 0 {name=Nr0_sd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l243 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 980 800 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 830 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l246 sig_type=std_logic lab=vss}
T {buffer first stage, same on all three ring nodes} 1240 750 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=Nb0_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l247 sig_type=std_logic lab=buf0}
C {lab_pin.sym} 1180 800 0 0 {name=l248 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1220 830 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l250 sig_type=std_logic lab=vss}
T {buffer first stage, same on all three ring nodes} 1440 750 0 0 0.2 0.2 {}
C {pfet.sym} 1400 800 0 0 {name=Nb0_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 770 0 0 {name=l251 sig_type=std_logic lab=buf0}
C {lab_pin.sym} 1380 800 0 0 {name=l252 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 1420 830 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {buffer second stage, full-swing edges into the next block} 1640 750 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=Nb0_2n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1620 770 0 0 {name=l255 sig_type=std_logic lab=out_div}
C {lab_pin.sym} 1580 800 0 0 {name=l256 sig_type=std_logic lab=buf0}
C {lab_pin.sym} 1620 830 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l258 sig_type=std_logic lab=vss}
T {buffer second stage, full-swing edges into the next block} 1840 750 0 0 0.2 0.2 {}
C {pfet.sym} 1800 800 0 0 {name=Nb0_2p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 770 0 0 {name=l259 sig_type=std_logic lab=out_div}
C {lab_pin.sym} 1780 800 0 0 {name=l260 sig_type=std_logic lab=buf0}
C {lab_pin.sym} 1820 830 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {p starving device, slvt like the p diode and 4.5 times it} 2040 750 0 0 0.2 0.2 {}
C {pfet.sym} 2000 800 0 0 {name=Nr1_ps model=pmos_slvt nfin=180}
C {lab_pin.sym} 2020 770 0 0 {name=l263 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1980 800 0 0 {name=l264 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 830 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {ring inverter, one device, sized with the starving devices for the 6.4 to 8 GHz range} 2240 750 0 0 0.2 0.2 {}
C {pfet.sym} 2200 800 0 0 {name=Nr1_p1 model=pmos_lvt nfin=220}
C {lab_pin.sym} 2220 770 0 0 {name=l267 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 2180 800 0 0 {name=l268 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 2220 830 0 0 {name=l269 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2220 800 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {ring inverter, one device, sized with the starving devices for the 6.4 to 8 GHz range} 40 910 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=Nr1_n1 model=nmos_lvt nfin=220}
C {lab_pin.sym} 20 930 0 0 {name=l271 sig_type=std_logic lab=ring2}
C {lab_pin.sym} -20 960 0 0 {name=l272 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 20 990 0 0 {name=l273 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 20 960 0 0 {name=l274 sig_type=std_logic lab=vss}
T {n starving device, 4.5 times the n diode like the p side} 240 910 0 0 0.2 0.2 {}
C {nfet.sym} 200 960 0 0 {name=Nr1_ns model=nmos_lvt nfin=180}
C {lab_pin.sym} 220 930 0 0 {name=l275 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 180 960 0 0 {name=l276 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 990 0 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l278 sig_type=std_logic lab=vss}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 440 910 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=Nr1_cn0 model=nmos_lvt nfin=80}
C {lab_pin.sym} 420 930 0 0 {name=l279 sig_type=std_logic lab=bn10}
C {lab_pin.sym} 380 960 0 0 {name=l280 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 420 990 0 0 {name=l281 sig_type=std_logic lab=bn10}
C {lab_pin.sym} 420 960 0 0 {name=l282 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 640 910 0 0 0.2 0.2 {}
C {nfet.sym} 600 960 0 0 {name=Nr1_sn0 model=nmos_lvt nfin=14}
C {lab_pin.sym} 620 930 0 0 {name=l283 sig_type=std_logic lab=bn10}
C {lab_pin.sym} 580 960 0 0 {name=l284 sig_type=std_logic lab=band0}
C {lab_pin.sym} 620 990 0 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l286 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 840 910 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=Nr1_cp0 model=pmos_lvt nfin=80}
C {lab_pin.sym} 820 930 0 0 {name=l287 sig_type=std_logic lab=bp10}
C {lab_pin.sym} 780 960 0 0 {name=l288 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 820 990 0 0 {name=l289 sig_type=std_logic lab=bp10}
C {lab_pin.sym} 820 960 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 1040 910 0 0 0.2 0.2 {}
C {pfet.sym} 1000 960 0 0 {name=Nr1_sp0 model=pmos_lvt nfin=14}
C {lab_pin.sym} 1020 930 0 0 {name=l291 sig_type=std_logic lab=bp10}
C {lab_pin.sym} 980 960 0 0 {name=l292 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1020 990 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l294 sig_type=std_logic lab=vdd}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 1240 910 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=Nr1_cn1 model=nmos_lvt nfin=160}
C {lab_pin.sym} 1220 930 0 0 {name=l295 sig_type=std_logic lab=bn11}
C {lab_pin.sym} 1180 960 0 0 {name=l296 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1220 990 0 0 {name=l297 sig_type=std_logic lab=bn11}
C {lab_pin.sym} 1220 960 0 0 {name=l298 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 1440 910 0 0 0.2 0.2 {}
C {nfet.sym} 1400 960 0 0 {name=Nr1_sn1 model=nmos_lvt nfin=28}
C {lab_pin.sym} 1420 930 0 0 {name=l299 sig_type=std_logic lab=bn11}
C {lab_pin.sym} 1380 960 0 0 {name=l300 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1420 990 0 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l302 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 1640 910 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=Nr1_cp1 model=pmos_lvt nfin=160}
C {lab_pin.sym} 1620 930 0 0 {name=l303 sig_type=std_logic lab=bp11}
C {lab_pin.sym} 1580 960 0 0 {name=l304 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1620 990 0 0 {name=l305 sig_type=std_logic lab=bp11}
C {lab_pin.sym} 1620 960 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 1840 910 0 0 0.2 0.2 {}
C {pfet.sym} 1800 960 0 0 {name=Nr1_sp1 model=pmos_lvt nfin=28}
C {lab_pin.sym} 1820 930 0 0 {name=l307 sig_type=std_logic lab=bp11}
C {lab_pin.sym} 1780 960 0 0 {name=l308 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1820 990 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 960 0 0 {name=l310 sig_type=std_logic lab=vdd}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 2040 910 0 0 0.2 0.2 {}
C {nfet.sym} 2000 960 0 0 {name=Nr1_cn2 model=nmos_lvt nfin=320}
C {lab_pin.sym} 2020 930 0 0 {name=l311 sig_type=std_logic lab=bn12}
C {lab_pin.sym} 1980 960 0 0 {name=l312 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 2020 990 0 0 {name=l313 sig_type=std_logic lab=bn12}
C {lab_pin.sym} 2020 960 0 0 {name=l314 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 2240 910 0 0 0.2 0.2 {}
C {nfet.sym} 2200 960 0 0 {name=Nr1_sn2 model=nmos_lvt nfin=56}
C {lab_pin.sym} 2220 930 0 0 {name=l315 sig_type=std_logic lab=bn12}
C {lab_pin.sym} 2180 960 0 0 {name=l316 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2220 990 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 960 0 0 {name=l318 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 40 1070 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=Nr1_cp2 model=pmos_lvt nfin=320}
C {lab_pin.sym} 20 1090 0 0 {name=l319 sig_type=std_logic lab=bp12}
C {lab_pin.sym} -20 1120 0 0 {name=l320 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 20 1150 0 0 {name=l321 sig_type=std_logic lab=bp12}
C {lab_pin.sym} 20 1120 0 0 {name=l322 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 240 1070 0 0 0.2 0.2 {}
C {pfet.sym} 200 1120 0 0 {name=Nr1_sp2 model=pmos_lvt nfin=56}
C {lab_pin.sym} 220 1090 0 0 {name=l323 sig_type=std_logic lab=bp12}
C {lab_pin.sym} 180 1120 0 0 {name=l324 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 220 1150 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1120 0 0 {name=l326 sig_type=std_logic lab=vdd}
T {stop switch, defined ring state while en is low} 440 1070 0 0 0.2 0.2 {}
C {nfet.sym} 400 1120 0 0 {name=Nr1_st model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 1090 0 0 {name=l327 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 380 1120 0 0 {name=l328 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1150 0 0 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1120 0 0 {name=l330 sig_type=std_logic lab=vss}
T {off dummy, balances the stop switch load on every node} 640 1070 0 0 0.2 0.2 {}
C {pfet.sym} 600 1120 0 0 {name=Nr1_sd model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 1090 0 0 {name=l331 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 580 1120 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1150 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1120 0 0 {name=l334 sig_type=std_logic lab=vdd}
T {buffer first stage, same on all three ring nodes} 840 1070 0 0 0.2 0.2 {}
C {nfet.sym} 800 1120 0 0 {name=Nb1_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 1090 0 0 {name=l335 sig_type=std_logic lab=buf1}
C {lab_pin.sym} 780 1120 0 0 {name=l336 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 820 1150 0 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1120 0 0 {name=l338 sig_type=std_logic lab=vss}
T {buffer first stage, same on all three ring nodes} 1040 1070 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1120 0 0 {name=Nb1_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1090 0 0 {name=l339 sig_type=std_logic lab=buf1}
C {lab_pin.sym} 980 1120 0 0 {name=l340 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1020 1150 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1120 0 0 {name=l342 sig_type=std_logic lab=vdd}
T {buffer second stage, full-swing edges into the next block} 1240 1070 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1120 0 0 {name=Nb1_2n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 1090 0 0 {name=l343 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1180 1120 0 0 {name=l344 sig_type=std_logic lab=buf1}
C {lab_pin.sym} 1220 1150 0 0 {name=l345 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1120 0 0 {name=l346 sig_type=std_logic lab=vss}
T {buffer second stage, full-swing edges into the next block} 1440 1070 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1120 0 0 {name=Nb1_2p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 1090 0 0 {name=l347 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1380 1120 0 0 {name=l348 sig_type=std_logic lab=buf1}
C {lab_pin.sym} 1420 1150 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l350 sig_type=std_logic lab=vdd}
T {p starving device, slvt like the p diode and 4.5 times it} 1640 1070 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1120 0 0 {name=Nr2_ps model=pmos_slvt nfin=180}
C {lab_pin.sym} 1620 1090 0 0 {name=l351 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1580 1120 0 0 {name=l352 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 1150 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1120 0 0 {name=l354 sig_type=std_logic lab=vdd}
T {ring inverter, one device, sized with the starving devices for the 6.4 to 8 GHz range} 1840 1070 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1120 0 0 {name=Nr2_p1 model=pmos_lvt nfin=220}
C {lab_pin.sym} 1820 1090 0 0 {name=l355 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1780 1120 0 0 {name=l356 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 1820 1150 0 0 {name=l357 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1820 1120 0 0 {name=l358 sig_type=std_logic lab=vdd}
T {ring inverter, one device, sized with the starving devices for the 6.4 to 8 GHz range} 2040 1070 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1120 0 0 {name=Nr2_n1 model=nmos_lvt nfin=220}
C {lab_pin.sym} 2020 1090 0 0 {name=l359 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1980 1120 0 0 {name=l360 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 2020 1150 0 0 {name=l361 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 2020 1120 0 0 {name=l362 sig_type=std_logic lab=vss}
T {n starving device, 4.5 times the n diode like the p side} 2240 1070 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1120 0 0 {name=Nr2_ns model=nmos_lvt nfin=180}
C {lab_pin.sym} 2220 1090 0 0 {name=l363 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 2180 1120 0 0 {name=l364 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 1150 0 0 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1120 0 0 {name=l366 sig_type=std_logic lab=vss}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 40 1230 0 0 0.2 0.2 {}
C {nfet.sym} 0 1280 0 0 {name=Nr2_cn0 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 1250 0 0 {name=l367 sig_type=std_logic lab=bn20}
C {lab_pin.sym} -20 1280 0 0 {name=l368 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 20 1310 0 0 {name=l369 sig_type=std_logic lab=bn20}
C {lab_pin.sym} 20 1280 0 0 {name=l370 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 240 1230 0 0 0.2 0.2 {}
C {nfet.sym} 200 1280 0 0 {name=Nr2_sn0 model=nmos_lvt nfin=14}
C {lab_pin.sym} 220 1250 0 0 {name=l371 sig_type=std_logic lab=bn20}
C {lab_pin.sym} 180 1280 0 0 {name=l372 sig_type=std_logic lab=band0}
C {lab_pin.sym} 220 1310 0 0 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1280 0 0 {name=l374 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 440 1230 0 0 0.2 0.2 {}
C {pfet.sym} 400 1280 0 0 {name=Nr2_cp0 model=pmos_lvt nfin=80}
C {lab_pin.sym} 420 1250 0 0 {name=l375 sig_type=std_logic lab=bp20}
C {lab_pin.sym} 380 1280 0 0 {name=l376 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 420 1310 0 0 {name=l377 sig_type=std_logic lab=bp20}
C {lab_pin.sym} 420 1280 0 0 {name=l378 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 640 1230 0 0 0.2 0.2 {}
C {pfet.sym} 600 1280 0 0 {name=Nr2_sp0 model=pmos_lvt nfin=14}
C {lab_pin.sym} 620 1250 0 0 {name=l379 sig_type=std_logic lab=bp20}
C {lab_pin.sym} 580 1280 0 0 {name=l380 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 620 1310 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l382 sig_type=std_logic lab=vdd}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 840 1230 0 0 0.2 0.2 {}
C {nfet.sym} 800 1280 0 0 {name=Nr2_cn1 model=nmos_lvt nfin=160}
C {lab_pin.sym} 820 1250 0 0 {name=l383 sig_type=std_logic lab=bn21}
C {lab_pin.sym} 780 1280 0 0 {name=l384 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 820 1310 0 0 {name=l385 sig_type=std_logic lab=bn21}
C {lab_pin.sym} 820 1280 0 0 {name=l386 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 1040 1230 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1280 0 0 {name=Nr2_sn1 model=nmos_lvt nfin=28}
C {lab_pin.sym} 1020 1250 0 0 {name=l387 sig_type=std_logic lab=bn21}
C {lab_pin.sym} 980 1280 0 0 {name=l388 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 1310 0 0 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1280 0 0 {name=l390 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 1240 1230 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1280 0 0 {name=Nr2_cp1 model=pmos_lvt nfin=160}
C {lab_pin.sym} 1220 1250 0 0 {name=l391 sig_type=std_logic lab=bp21}
C {lab_pin.sym} 1180 1280 0 0 {name=l392 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1220 1310 0 0 {name=l393 sig_type=std_logic lab=bp21}
C {lab_pin.sym} 1220 1280 0 0 {name=l394 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 1440 1230 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1280 0 0 {name=Nr2_sp1 model=pmos_lvt nfin=28}
C {lab_pin.sym} 1420 1250 0 0 {name=l395 sig_type=std_logic lab=bp21}
C {lab_pin.sym} 1380 1280 0 0 {name=l396 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1420 1310 0 0 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1280 0 0 {name=l398 sig_type=std_logic lab=vdd}
T {n MOS capacitor of the band bank, binary weighted, 80 fins a step} 1640 1230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1280 0 0 {name=Nr2_cn2 model=nmos_lvt nfin=320}
C {lab_pin.sym} 1620 1250 0 0 {name=l399 sig_type=std_logic lab=bn22}
C {lab_pin.sym} 1580 1280 0 0 {name=l400 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1620 1310 0 0 {name=l401 sig_type=std_logic lab=bn22}
C {lab_pin.sym} 1620 1280 0 0 {name=l402 sig_type=std_logic lab=vss}
T {band switch to vss, open it leaves the capacitor floating so an off band adds little load} 1840 1230 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1280 0 0 {name=Nr2_sn2 model=nmos_lvt nfin=56}
C {lab_pin.sym} 1820 1250 0 0 {name=l403 sig_type=std_logic lab=bn22}
C {lab_pin.sym} 1780 1280 0 0 {name=l404 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 1310 0 0 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1280 0 0 {name=l406 sig_type=std_logic lab=vss}
T {p MOS capacitor of the band bank, binary weighted, 80 fins a step} 2040 1230 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1280 0 0 {name=Nr2_cp2 model=pmos_lvt nfin=320}
C {lab_pin.sym} 2020 1250 0 0 {name=l407 sig_type=std_logic lab=bp22}
C {lab_pin.sym} 1980 1280 0 0 {name=l408 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 2020 1310 0 0 {name=l409 sig_type=std_logic lab=bp22}
C {lab_pin.sym} 2020 1280 0 0 {name=l410 sig_type=std_logic lab=vdd}
T {band switch to vdd, open it leaves the capacitor floating so an off band adds little load} 2240 1230 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1280 0 0 {name=Nr2_sp2 model=pmos_lvt nfin=56}
C {lab_pin.sym} 2220 1250 0 0 {name=l411 sig_type=std_logic lab=bp22}
C {lab_pin.sym} 2180 1280 0 0 {name=l412 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 2220 1310 0 0 {name=l413 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1280 0 0 {name=l414 sig_type=std_logic lab=vdd}
T {stop switch, defined ring state while en is low} 40 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1440 0 0 {name=Nr2_st model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1410 0 0 {name=l415 sig_type=std_logic lab=ring0}
C {lab_pin.sym} -20 1440 0 0 {name=l416 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1470 0 0 {name=l417 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l418 sig_type=std_logic lab=vss}
T {off dummy, balances the stop switch load on every node} 240 1390 0 0 0.2 0.2 {}
C {pfet.sym} 200 1440 0 0 {name=Nr2_sd model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1410 0 0 {name=l419 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 180 1440 0 0 {name=l420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1470 0 0 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1440 0 0 {name=l422 sig_type=std_logic lab=vdd}
T {buffer first stage, same on all three ring nodes} 440 1390 0 0 0.2 0.2 {}
C {nfet.sym} 400 1440 0 0 {name=Nb2_1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 1410 0 0 {name=l423 sig_type=std_logic lab=buf2}
C {lab_pin.sym} 380 1440 0 0 {name=l424 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 420 1470 0 0 {name=l425 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l426 sig_type=std_logic lab=vss}
T {buffer first stage, same on all three ring nodes} 640 1390 0 0 0.2 0.2 {}
C {pfet.sym} 600 1440 0 0 {name=Nb2_1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 1410 0 0 {name=l427 sig_type=std_logic lab=buf2}
C {lab_pin.sym} 580 1440 0 0 {name=l428 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 620 1470 0 0 {name=l429 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1440 0 0 {name=l430 sig_type=std_logic lab=vdd}
T {buffer second stage, full-swing edges into the next block} 840 1390 0 0 0.2 0.2 {}
C {nfet.sym} 800 1440 0 0 {name=Nb2_2n model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 1410 0 0 {name=l431 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 1440 0 0 {name=l432 sig_type=std_logic lab=buf2}
C {lab_pin.sym} 820 1470 0 0 {name=l433 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1440 0 0 {name=l434 sig_type=std_logic lab=vss}
T {buffer second stage, full-swing edges into the next block} 1040 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1440 0 0 {name=Nb2_2p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 1410 0 0 {name=l435 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 1440 0 0 {name=l436 sig_type=std_logic lab=buf2}
C {lab_pin.sym} 1020 1470 0 0 {name=l437 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1440 0 0 {name=l438 sig_type=std_logic lab=vdd}
T {gate load like the divider clock input, drains tied off} 1240 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1440 0 0 {name=Ndl_n model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 1410 0 0 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1440 0 0 {name=l440 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1220 1470 0 0 {name=l441 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1440 0 0 {name=l442 sig_type=std_logic lab=vss}
T {gate load like the divider clock input, drains tied off} 1440 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1440 0 0 {name=Ndl_p model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 1410 0 0 {name=l443 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1440 0 0 {name=l444 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1420 1470 0 0 {name=l445 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1440 0 0 {name=l446 sig_type=std_logic lab=vdd}
