v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=trim0}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=trim1}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=trim3}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=trim4}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=trim5}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=dither0}
C {ipin.sym} -300 0 0 0 {name=p11 lab=dither1}
C {ipin.sym} -300 30 0 0 {name=p12 lab=dither2}
C {opin.sym} -300 60 0 0 {name=p13 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=8u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=source0}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit finger 0.58u x 8u, 0.11 uA (1.4 % of the 9 uA centre at ff), fingers keep the bits in ratio} -60 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l5 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 20 0 1 {name=l6 sig_type=std_logic lab=source0}
C {lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {switch, on while its pin is low} -60 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=M3 l=8u w=1.16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -100 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 270 -130 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -70 0 1 {name=l11 sig_type=std_logic lab=source1}
C {lab_pin.sym} 270 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 50 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 50 0 0 {name=l13 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 270 20 0 1 {name=l14 sig_type=std_logic lab=source1}
C {lab_pin.sym} 270 80 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 270 50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M5 l=8u w=2.32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l19 sig_type=std_logic lab=source2}
C {lab_pin.sym} 520 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 50 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 0 {name=l21 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 520 20 0 1 {name=l22 sig_type=std_logic lab=source2}
C {lab_pin.sym} 520 80 0 1 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 50 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=M7 l=8u w=4.64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -100 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 770 -130 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -70 0 1 {name=l27 sig_type=std_logic lab=source3}
C {lab_pin.sym} 770 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 50 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper-bit switches scale with their current, so their drop stays small} 690 145 0 0 0.25 0.25 {}
C {lab_pin.sym} 730 50 0 0 {name=l29 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 770 20 0 1 {name=l30 sig_type=std_logic lab=source3}
C {lab_pin.sym} 770 80 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 770 50 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M9 l=8u w=9.28u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l35 sig_type=std_logic lab=source4}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 50 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 50 0 0 {name=l37 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1020 20 0 1 {name=l38 sig_type=std_logic lab=source4}
C {lab_pin.sym} 1020 80 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 50 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=M11 l=8u w=18.56u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -100 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1270 -130 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -70 0 1 {name=l43 sig_type=std_logic lab=source5}
C {lab_pin.sym} 1270 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 50 0 0 {name=M12 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 50 0 0 {name=l45 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1270 20 0 1 {name=l46 sig_type=std_logic lab=source5}
C {lab_pin.sym} 1270 80 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1270 50 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M13 l=8u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -130 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -70 0 1 {name=l51 sig_type=std_logic lab=source_d0}
C {lab_pin.sym} 1520 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {unit finger 0.21u x 8u, about 45 nA, one dither step of about 1.15 ring cycles a period at tt} 1440 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 50 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 50 0 0 {name=l53 sig_type=std_logic lab=dither0}
C {lab_pin.sym} 1520 20 0 1 {name=l54 sig_type=std_logic lab=source_d0}
C {lab_pin.sym} 1520 80 0 1 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 50 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -100 0 0 {name=M15 l=8u w=0.42u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -100 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1770 -130 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -70 0 1 {name=l59 sig_type=std_logic lab=source_d1}
C {lab_pin.sym} 1770 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 50 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 50 0 0 {name=l61 sig_type=std_logic lab=dither1}
C {lab_pin.sym} 1770 20 0 1 {name=l62 sig_type=std_logic lab=source_d1}
C {lab_pin.sym} 1770 80 0 1 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 1770 50 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M17 l=8u w=0.84u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -130 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l67 sig_type=std_logic lab=source_d2}
C {lab_pin.sym} 2020 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 50 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 50 0 0 {name=l69 sig_type=std_logic lab=dither2}
C {lab_pin.sym} 2020 20 0 1 {name=l70 sig_type=std_logic lab=source_d2}
C {lab_pin.sym} 2020 80 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 50 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {capa.sym} 2300 50 0 0 {name=cw_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 20 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 2300 80 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire load estimate, removed once drawn} 2240 95 0 0 0.25 0.25 {}
T {series nodes share diffusion with their switch, so they carry no wire load} -300 -500 0 0 0.25 0.25 {}
T {out feeds the buffer's input node near 0.3 V, so every source keeps 0.7 V or more and none sits on vcco} -300 -470 0 0 0.25 0.25 {}
