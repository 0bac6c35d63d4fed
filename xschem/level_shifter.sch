v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=tap_a}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=tap_b}
C {opin.sym} -300 -150 0 0 {name=p6 lab=clk}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -360 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 -300 0 1 {name=l2 sig_type=std_logic lab=tail_gate}
T {low-pass with the M1 gate, keeps ring-rate ripple on vbp off the tail} -60 -285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l3 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 220 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {30 uA tail, three times the bias master} 140 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l7 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 120 -180 0 1 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -120 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 -150 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {small pair, it loads the ring} 40 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l11 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 320 -180 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -120 0 1 {name=l13 sig_type=std_logic lab=amp}
C {lab_pin.sym} 320 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 20 0 1 {name=l16 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 80 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 50 0 1 {name=l18 sig_type=std_logic lab=vss}
T {mirror load, fast at 30 uA, four times the minimum area so its mismatch keeps the duty cycle within 40 to 60 % at ss} 40 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 20 0 1 {name=l20 sig_type=std_logic lab=amp}
C {lab_pin.sym} 320 80 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -150 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -150 0 0 {name=l23 sig_type=std_logic lab=amp}
C {lab_pin.sym} 570 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -120 0 1 {name=l25 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 570 -150 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {low threshold centres the duty cycle} 490 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 50 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 50 0 0 {name=l27 sig_type=std_logic lab=amp}
C {lab_pin.sym} 570 20 0 1 {name=l28 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 570 80 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l31 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 820 -180 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -150 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {drives the 10 fF clock load} 740 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 50 0 0 {name=l35 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 820 20 0 1 {name=l36 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 80 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 50 0 1 {name=l38 sig_type=std_logic lab=vss}
