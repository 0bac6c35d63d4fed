v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vcco}
C {opin.sym} -300 -240 0 0 {name=p3 lab=tap_a}
C {opin.sym} -300 -210 0 0 {name=p4 lab=tap_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vcco}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vcco}
T {twice the nmos to balance the edges} -60 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {w sets the gain with the drawn wiring, about 50 MHz per uA after trim} -60 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l9 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 220 -130 0 1 {name=l10 sig_type=std_logic lab=vcco}
C {lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=vcco}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l13 sig_type=std_logic lab=tap_a}
C {lab_pin.sym} 220 70 0 1 {name=l14 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 420 -130 0 1 {name=l18 sig_type=std_logic lab=vcco}
C {lab_pin.sym} 420 -70 0 1 {name=l19 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 420 -100 0 1 {name=l20 sig_type=std_logic lab=vcco}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 420 70 0 1 {name=l22 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 420 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l25 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 620 -130 0 1 {name=l26 sig_type=std_logic lab=vcco}
C {lab_pin.sym} 620 -70 0 1 {name=l27 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 620 -100 0 1 {name=l28 sig_type=std_logic lab=vcco}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 sig_type=std_logic lab=ring3}
C {lab_pin.sym} 620 70 0 1 {name=l30 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l33 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 820 -130 0 1 {name=l34 sig_type=std_logic lab=vcco}
C {lab_pin.sym} 820 -70 0 1 {name=l35 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 820 -100 0 1 {name=l36 sig_type=std_logic lab=vcco}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l37 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 820 70 0 1 {name=l38 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 820 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {ring supplied only by the current into vcco, pmos bulks on vcco} -300 -420 0 0 0.25 0.25 {}
