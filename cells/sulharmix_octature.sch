v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=LOP}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=LON}
C {opin.sym} -300 -160 0 0 {name=p3 lab=PH0}
C {opin.sym} -300 -140 0 0 {name=p4 lab=PH1}
C {opin.sym} -300 -120 0 0 {name=p5 lab=PH2}
C {opin.sym} -300 -100 0 0 {name=p6 lab=PH3}
C {opin.sym} -300 -80 0 0 {name=p7 lab=PH4}
C {opin.sym} -300 -60 0 0 {name=p8 lab=PH5}
C {opin.sym} -300 -40 0 0 {name=p9 lab=PH6}
C {opin.sym} -300 -20 0 0 {name=p10 lab=PH7}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R10 W=5.73 L=2.30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 30 0 0 {name=l13 sig_type=std_logic lab=A0}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {200 ohm, W 5.73 for matching} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C10 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=A0}
C {lab_pin.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=LOP}
T {0.52 pF, pole 1.525 GHz} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R11 W=5.73 L=2.30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=A1}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {200 ohm, W 5.73 for matching} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C11 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l20 sig_type=std_logic lab=A1}
C {lab_pin.sym} 900 30 0 0 {name=l21 sig_type=std_logic lab=LON}
T {0.52 pF, pole 1.525 GHz} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R12 W=5.73 L=2.30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l22 sig_type=std_logic lab=LON}
C {lab_pin.sym} 1200 30 0 0 {name=l23 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {200 ohm, W 5.73 for matching} 1160 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C12 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l25 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1500 30 0 0 {name=l26 sig_type=std_logic lab=LON}
T {0.52 pF, pole 1.525 GHz} 1460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R13 W=5.73 L=2.30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l27 sig_type=std_logic lab=LON}
C {lab_pin.sym} 0 230 0 0 {name=l28 sig_type=std_logic lab=A3}
C {lab_pin.sym} -20 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {200 ohm, W 5.73 for matching} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C13 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l30 sig_type=std_logic lab=A3}
C {lab_pin.sym} 300 230 0 0 {name=l31 sig_type=std_logic lab=LOP}
T {0.52 pF, pole 1.525 GHz} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R20 W=5.73 L=5.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l32 sig_type=std_logic lab=A0}
C {lab_pin.sym} 600 230 0 0 {name=l33 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {400 ohm} 560 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C20 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l35 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 900 230 0 0 {name=l36 sig_type=std_logic lab=A1}
T {0.41 pF, pole 0.976 GHz} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R21 W=5.73 L=5.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l37 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1200 230 0 0 {name=l38 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1180 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {400 ohm} 1160 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C21 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l40 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1500 230 0 0 {name=l41 sig_type=std_logic lab=A2}
T {0.41 pF, pole 0.976 GHz} 1460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R22 W=5.73 L=5.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l42 sig_type=std_logic lab=A2}
C {lab_pin.sym} 0 430 0 0 {name=l43 sig_type=std_logic lab=Q2}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {400 ohm} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C22 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l45 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 300 430 0 0 {name=l46 sig_type=std_logic lab=A3}
T {0.41 pF, pole 0.976 GHz} 260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R23 W=5.73 L=5.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l47 sig_type=std_logic lab=A3}
C {lab_pin.sym} 600 430 0 0 {name=l48 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 580 400 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {400 ohm} 560 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C23 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l50 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 900 430 0 0 {name=l51 sig_type=std_logic lab=A0}
T {0.41 pF, pole 0.976 GHz} 860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R30 W=5.73 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l52 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 1200 430 0 0 {name=l53 sig_type=std_logic lab=PH0}
C {lab_pin.sym} 1180 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {5 units of 200 ohm} 1160 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R40 W=5.73 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l55 sig_type=std_logic lab=PH0}
C {lab_pin.sym} 1500 430 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {12 units, tap 12/17 behind 60/17 units} 1460 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R31 W=5.73 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l58 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 0 630 0 0 {name=l59 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {5 units of 200 ohm} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R41 W=5.73 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 300 630 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {12 units, tap 12/17 behind 60/17 units} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R32 W=5.73 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l64 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 600 630 0 0 {name=l65 sig_type=std_logic lab=PH4}
C {lab_pin.sym} 580 600 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {5 units of 200 ohm} 560 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R42 W=5.73 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l67 sig_type=std_logic lab=PH4}
C {lab_pin.sym} 900 630 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {12 units, tap 12/17 behind 60/17 units} 860 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R33 W=5.73 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l70 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1200 630 0 0 {name=l71 sig_type=std_logic lab=PH6}
C {lab_pin.sym} 1180 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {5 units of 200 ohm} 1160 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R43 W=5.73 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l73 sig_type=std_logic lab=PH6}
C {lab_pin.sym} 1500 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {12 units, tap 12/17 behind 60/17 units} 1460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R50 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l76 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 0 830 0 0 {name=l77 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -20 800 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {120/17 units} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R60 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l79 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 300 830 0 0 {name=l80 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 280 800 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {120/17 units} 260 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R51 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l82 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 600 830 0 0 {name=l83 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 580 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {120/17 units} 560 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=R61 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 770 0 0 {name=l85 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 900 830 0 0 {name=l86 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 880 800 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {120/17 units} 860 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R52 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l88 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1200 830 0 0 {name=l89 sig_type=std_logic lab=PH5}
C {lab_pin.sym} 1180 800 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {120/17 units} 1160 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R62 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l91 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1500 830 0 0 {name=l92 sig_type=std_logic lab=PH5}
C {lab_pin.sym} 1480 800 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {120/17 units} 1460 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R53 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l94 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 0 1030 0 0 {name=l95 sig_type=std_logic lab=PH7}
C {lab_pin.sym} -20 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {120/17 units} -40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R63 W=5.73 L=23.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l97 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 300 1030 0 0 {name=l98 sig_type=std_logic lab=PH7}
C {lab_pin.sym} 280 1000 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {120/17 units} 260 1045 0 0 0.15 0.15 {}
