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
T {master diode, 10 uA at low overdrive so the sources into vcco keep 0.2 V} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l_RF_P lab=ibias}
C {lab_pin.sym} 400 30 0 1 {name=l_RF_M lab=vbp}
T {bias filter 5 k, vbp settles in 30 ns with the dac gates} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l_CF_c0 lab=vbp}
C {lab_pin.sym} 800 30 0 1 {name=l_CF_c1 lab=vdd}
T {bias filter 0.6 pF} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M1 w=16u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_M1_D lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l_M1_G lab=vbp}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_M1_B lab=vdd}
T {10 uA for vbn} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 w=8u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M2_D lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l_M2_G lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l_M2_B lab=vss}
T {l=4u, the sink and source must track} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_M5_D lab=vcg}
C {lab_pin.sym} 1980 0 0 0 {name=l_M5_G lab=vbp}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_M5_B lab=vdd}
T {5 uA load of the boost amplifier} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M6_D lab=vcg}
C {lab_pin.sym} -20 300 0 0 {name=l_M6_G lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l_M6_B lab=vss}
T {gain boost, holds the input near 0.3 V} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 w=12u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l_M7_D lab=in}
C {lab_pin.sym} 380 300 0 0 {name=l_M7_G lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l_M7_S lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l_M7_B lab=vss}
T {15 uA sink} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8 w=8u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l_M8_D lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l_M8_G lab=vcg}
C {lab_pin.sym} 820 330 0 1 {name=l_M8_S lab=in}
C {lab_pin.sym} 820 300 0 1 {name=l_M8_B lab=vss}
T {common-gate input, boosted to about 200 ohm} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 w=62u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l_M9_D lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l_M9_G lab=vbp}
C {lab_pin.sym} 1220 270 0 1 {name=l_M9_S lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l_M9_B lab=vdd}
T {15 uA plus the 5.7 uA fixed vcco current} 1140 350 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=CW1 value=10f m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l_CW1_p lab=in}
C {lab_pin.sym} 1600 330 0 1 {name=l_CW1_m lab=vss}
T {wire load estimate, removed once drawn} 1540 350 0 0 0.2 0.2 {}
C {capa.sym} 2000 300 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l_CW2_p lab=vcg}
C {lab_pin.sym} 2000 330 0 1 {name=l_CW2_m lab=vss}
T {wire load estimate, removed once drawn} 1940 350 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=in}
C {opin.sym} -400 -420 0 0 {name=p5 lab=out}
C {opin.sym} -400 -380 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -340 0 0 {name=p7 lab=vbn}
