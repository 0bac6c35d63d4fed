v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_D lab=pulled}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G lab=drive}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B lab=vss}
T {pull-down of the drive inverter, RSLOW sets its edge} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 w=48u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_M2_D lab=driven}
C {lab_pin.sym} 380 0 0 0 {name=l_M2_G lab=drive}
C {lab_pin.sym} 420 -30 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l_M2_B lab=vdd}
T {pull-up of the drive inverter, turns M3 on about 50 ps after the pin} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 w=40u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_M3_D lab=d}
C {lab_pin.sym} 780 0 0 0 {name=l_M3_G lab=driven}
C {lab_pin.sym} 820 30 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l_M3_B lab=vss}
T {pull-down, gate at vdd, wide so its delay barely moves} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 w=160u l=0.18u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_M4_D lab=d}
C {lab_pin.sym} 1180 0 0 0 {name=l_M4_G lab=driven}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M4_S lab=rail}
C {lab_pin.sym} 1220 0 0 1 {name=l_M4_B lab=rail}
T {pull-up alone, well on the rail so vdd sets no body bias, 0.18 um for matching} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=RS w=0.5u l=1148.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l_RS_P lab=d}
C {lab_pin.sym} 2000 30 0 1 {name=l_RS_M lab=xs}
T {R_s = 0.5 R_p (16.1 k), a wider window than 0.6; drawn as 23 units of 49.96 um} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CS w=19.76u l=19.76u model=cap_cmim spiceprefix=X m=8}
C {lab_pin.sym} 0 270 0 1 {name=l_CS_c0 lab=xs}
C {lab_pin.sym} 0 330 0 1 {name=l_CS_c1 lab=x}
T {C_s = 4.81 pF in 8 units of 19.76 um, centres the window at 2 MHz over the corners on the extracted bridge} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CP w=19.76u l=19.76u model=cap_cmim spiceprefix=X m=4}
C {lab_pin.sym} 400 270 0 1 {name=l_CP_c0 lab=x}
C {lab_pin.sym} 400 330 0 1 {name=l_CP_c1 lab=vss}
T {C_p = 0.5 C_s, 4 units in common centroid with C_s} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RP w=0.5u l=2284u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l_RP_P lab=x}
C {lab_pin.sym} 800 330 0 1 {name=l_RP_M lab=out}
T {R_p = 32 k, the buffer input adds 0.2 k; drawn as 46 units of 49.96 um} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M6 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l_M6_D lab=reft}
C {lab_pin.sym} 1180 300 0 0 {name=l_M6_G lab=vbp}
C {lab_pin.sym} 1220 270 0 1 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l_M6_B lab=vdd}
T {replica current, the master's size, long for a flat rail over vdd} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 300 0 0 {name=RR1 w=0.5u l=1105.9u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l_RR1_P lab=reft}
C {lab_pin.sym} 1600 330 0 1 {name=l_RR1_M lab=rr}
T {replica, half rsil; drawn as 22 units of 49.96 um among R_s and R_p} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RR2 w=0.5u l=29.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l_RR2_P lab=rr}
C {lab_pin.sym} 2000 330 0 1 {name=l_RR2_M lab=vss}
T {half rppd sets the rail tempco} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RD1 w=0.5u l=76.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l_RD1_P lab=rail}
C {lab_pin.sym} 0 630 0 1 {name=l_RD1_M lab=railt}
T {rail tap at one half, matched pair, 40 k each so the amplifier gate adds no pole near unity gain} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RD2 w=0.5u l=76.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l_RD2_P lab=railt}
C {lab_pin.sym} 400 630 0 1 {name=l_RD2_M lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M7 w=16u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l_M7_D lab=tail}
C {lab_pin.sym} 780 600 0 0 {name=l_M7_G lab=vbp}
C {lab_pin.sym} 820 570 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l_M7_B lab=vdd}
T {amplifier tail 10 uA} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M8 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l_M8_D lab=da}
C {lab_pin.sym} 1180 600 0 0 {name=l_M8_G lab=railt}
C {lab_pin.sym} 1220 570 0 1 {name=l_M8_S lab=tail}
C {lab_pin.sym} 1220 600 0 1 {name=l_M8_B lab=vdd}
T {pmos pair for taps at 0.22 to 0.45 V, large so the rail offset stays near 2 mV} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M9 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l_M9_D lab=s1}
C {lab_pin.sym} 1580 600 0 0 {name=l_M9_G lab=reft}
C {lab_pin.sym} 1620 570 0 1 {name=l_M9_S lab=tail}
C {lab_pin.sym} 1620 600 0 1 {name=l_M9_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M10 w=6u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l_M10_D lab=da}
C {lab_pin.sym} 1980 600 0 0 {name=l_M10_G lab=da}
C {lab_pin.sym} 2020 630 0 1 {name=l_M10_S lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l_M10_B lab=vss}
T {mirror load, long for matching} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M11 w=6u l=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_M11_D lab=s1}
C {lab_pin.sym} -20 900 0 0 {name=l_M11_G lab=da}
C {lab_pin.sym} 20 930 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l_M11_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M12 w=8u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l_M12_D lab=rail}
C {lab_pin.sym} 380 900 0 0 {name=l_M12_G lab=s1}
C {lab_pin.sym} 420 930 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l_M12_B lab=vss}
T {class-a output, sinks the excess} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M13 w=128u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l_M13_D lab=rail}
C {lab_pin.sym} 780 900 0 0 {name=l_M13_G lab=vbp_filtered}
C {lab_pin.sym} 820 870 0 1 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l_M13_B lab=vdd}
T {80 uA source, doubled with M12 to settle the rail sooner} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CC w=22u l=22u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l_CC_c0 lab=rail}
C {lab_pin.sym} 1200 930 0 1 {name=l_CC_c1 lab=s1}
T {Miller compensation, 59 deg worst margin} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CR w=21.16u l=21.16u model=cap_cmim spiceprefix=X m=9}
C {lab_pin.sym} 1600 870 0 1 {name=l_CR_c0 lab=rail}
C {lab_pin.sym} 1600 930 0 1 {name=l_CR_c1 lab=vss}
T {rail reservoir 6.2 pF in 9 units, larger gains little supply and costs margin} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RSLOW w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l_RSLOW_P lab=pulled}
C {lab_pin.sym} 800 1230 0 1 {name=l_RSLOW_M lab=driven}
T {about 1 k, the pull-up turns on later at high vdd and offsets the faster gates; 7 um balances ss against ff} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RFILTER w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l_RFILTER_P lab=vbp}
C {lab_pin.sym} 1200 1230 0 1 {name=l_RFILTER_M lab=vbp_filtered}
T {100 k before the gate of M13, so the rail steps through its Cgd stay off the shared vbp; drawn as 5 units of 38.4 um} 1140 1250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=drive}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -340 0 0 {name=p5 lab=out}
