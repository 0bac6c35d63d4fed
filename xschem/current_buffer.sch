v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M0_D lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_M0_G lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l_M0_S lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_M0_B lab=vdd}
T {master diode, 10 uA at low overdrive} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l_RF_P lab=ibias}
C {lab_pin.sym} 400 30 0 1 {name=l_RF_M lab=vbp}
T {bias filter 5 k, vbp settles in 30 ns with the dac gates} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l_CF_c0 lab=vbp}
C {lab_pin.sym} 800 30 0 1 {name=l_CF_c1 lab=vdd}
T {bias filter 0.6 pF} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M1 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_M1_D lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l_M1_G lab=vbp}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_M1_B lab=vdd}
T {5 uA for vbn, fingers as M0's} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M2_D lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l_M2_G lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l_M2_B lab=vss}
T {vbn diode, two 2.5 uA fingers, the nmos unit} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 w=8u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_M5_D lab=vcg}
C {lab_pin.sym} 1980 0 0 0 {name=l_M5_G lab=vbp}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_M5_B lab=vdd}
T {4 uA load of the boost amplifier} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M6_D lab=vcg}
C {lab_pin.sym} -20 300 0 0 {name=l_M6_G lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l_M6_B lab=vss}
T {gain boost, holds the input near 0.3 V} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 w=16u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l_M7_D lab=in}
C {lab_pin.sym} 380 300 0 0 {name=l_M7_G lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l_M7_S lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l_M7_B lab=vss}
T {20 uA sink, so M8 keeps 5 uA at the bridge peak with the whole dac on} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8 w=8u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l_M8_D lab=fold}
C {lab_pin.sym} 780 300 0 0 {name=l_M8_G lab=vcg}
C {lab_pin.sym} 820 330 0 1 {name=l_M8_S lab=in}
C {lab_pin.sym} 820 300 0 1 {name=l_M8_B lab=vss}
T {common-gate input, boosted to 0.1 to 0.45 k} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12 w=8u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_M12_D lab=sink}
C {lab_pin.sym} -20 600 0 0 {name=l_M12_G lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_M12_B lab=vss}
T {10 uA for the fold bias, four units} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M17 w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_M17_D lab=vbf}
C {lab_pin.sym} -20 900 0 0 {name=l_M17_G lab=vcn}
C {lab_pin.sym} 20 930 0 1 {name=l_M17_S lab=sink}
C {lab_pin.sym} 20 900 0 1 {name=l_M17_B lab=vss}
T {holds the drain of M12 at vbn} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M18 w=4u l=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l_M18_D lab=vcn}
C {lab_pin.sym} 780 900 0 0 {name=l_M18_G lab=vbp}
C {lab_pin.sym} 820 870 0 1 {name=l_M18_S lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l_M18_B lab=vdd}
T {1.5 uA for vcn} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M19 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_M19_D lab=vcn}
C {lab_pin.sym} 1180 900 0 0 {name=l_M19_G lab=vcn}
C {lab_pin.sym} 1220 930 0 1 {name=l_M19_S lab=ncn}
C {lab_pin.sym} 1220 900 0 1 {name=l_M19_B lab=vss}
T {copy of M17 at its density} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M20 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l_M20_D lab=ncn}
C {lab_pin.sym} 1580 900 0 0 {name=l_M20_G lab=ncn}
C {lab_pin.sym} 1620 930 0 1 {name=l_M20_S lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l_M20_B lab=vss}
T {one nmos unit, ncn sits at vbn} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 w=10u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l_M11_D lab=replica}
C {lab_pin.sym} 380 600 0 0 {name=l_M11_G lab=vbf}
C {lab_pin.sym} 420 570 0 1 {name=l_M11_S lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l_M11_B lab=vdd}
T {fold replica, 10 uA; a low ratio to M9 keeps vbf stiff} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M16 w=20u l=0.35u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l_M16_D lab=vbf}
C {lab_pin.sym} 380 900 0 0 {name=l_M16_G lab=vcp}
C {lab_pin.sym} 420 870 0 1 {name=l_M16_S lab=replica}
C {lab_pin.sym} 420 900 0 1 {name=l_M16_B lab=vdd}
T {replica drain at the fold voltage} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M9 w=30u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l_M9_D lab=fold}
C {lab_pin.sym} 780 600 0 0 {name=l_M9_G lab=vbf}
C {lab_pin.sym} 820 570 0 1 {name=l_M9_S lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l_M9_B lab=vdd}
T {fold source, 30 uA, short and narrow so the fold node carries little capacitance} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M10 w=20u l=0.35u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l_M10_D lab=out}
C {lab_pin.sym} 1180 600 0 0 {name=l_M10_G lab=vcp}
C {lab_pin.sym} 1220 570 0 1 {name=l_M10_S lab=fold}
C {lab_pin.sym} 1220 600 0 1 {name=l_M10_B lab=vdd}
T {cascode, 10 uA + dac + i_b} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M14 w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l_M14_D lab=vcp}
C {lab_pin.sym} 1580 600 0 0 {name=l_M14_G lab=vbn}
C {lab_pin.sym} 1620 630 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l_M14_B lab=vss}
T {2.5 uA for vcp} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M13 w=0.45u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l_M13_D lab=vcp}
C {lab_pin.sym} 1980 600 0 0 {name=l_M13_G lab=vcp}
C {lab_pin.sym} 2020 570 0 1 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l_M13_B lab=vdd}
T {narrow, leaves M9 about 120 mV so M10 keeps 130 mV at the top of vcco at ss} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M15 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l_M15_D lab=out}
C {lab_pin.sym} 2380 600 0 0 {name=l_M15_G lab=vbn}
C {lab_pin.sym} 2420 630 0 1 {name=l_M15_S lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l_M15_B lab=vss}
T {bleed 5 uA, keeps the cascode on at the ff trough and the trim codes mid-range} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CC w=5.2u l=5.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2800 270 0 1 {name=l_CC_c0 lab=vcg}
C {lab_pin.sym} 2800 330 0 1 {name=l_CC_c1 lab=vss}
T {boost loop compensation, 40 fF} 2740 350 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=in}
C {opin.sym} -400 -420 0 0 {name=p5 lab=out}
C {opin.sym} -400 -380 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -340 0 0 {name=p7 lab=vbn}
