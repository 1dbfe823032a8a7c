v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PH0}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=PH1}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=PH2}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=PH3}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=PH4}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=PH5}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=PH6}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=PH7}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=RET0}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=RET1}
C {ipin.sym} -300 0 0 0 {name=p11 lab=RET2}
C {ipin.sym} -300 20 0 0 {name=p12 lab=RET3}
C {ipin.sym} -300 40 0 0 {name=p13 lab=RET4}
C {ipin.sym} -300 60 0 0 {name=p14 lab=RET5}
C {ipin.sym} -300 80 0 0 {name=p15 lab=RET6}
C {ipin.sym} -300 100 0 0 {name=p16 lab=RET7}
C {iopin.sym} -300 120 0 0 {name=p17 lab=RFP}
C {iopin.sym} -300 140 0 0 {name=p18 lab=RFN}
C {iopin.sym} -300 160 0 0 {name=p19 lab=MIP}
C {iopin.sym} -300 180 0 0 {name=p20 lab=MIN}
C {iopin.sym} -300 200 0 0 {name=p21 lab=MQP}
C {iopin.sym} -300 220 0 0 {name=p22 lab=MQN}
C {opin.sym} -300 240 0 0 {name=p24 lab=G0}
C {opin.sym} -300 260 0 0 {name=p25 lab=G1}
C {opin.sym} -300 280 0 0 {name=p26 lab=G2}
C {opin.sym} -300 300 0 0 {name=p27 lab=G3}
C {opin.sym} -300 320 0 0 {name=p28 lab=G4}
C {opin.sym} -300 340 0 0 {name=p29 lab=G5}
C {opin.sym} -300 360 0 0 {name=p30 lab=G6}
C {opin.sym} -300 380 0 0 {name=p31 lab=G7}
C {iopin.sym} -300 400 0 0 {name=p23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CG0 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l24 sig_type=std_logic lab=PH0}
C {lab_pin.sym} 0 30 0 0 {name=l25 sig_type=std_logic lab=G0}
T {0.49 pF, 12x the gate load} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RB0 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l26 sig_type=std_logic lab=G0}
C {lab_pin.sym} 300 30 0 0 {name=l27 sig_type=std_logic lab=RET0}
C {lab_pin.sym} 280 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CG1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l29 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 600 30 0 0 {name=l30 sig_type=std_logic lab=G1}
T {0.49 pF, 12x the gate load} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RB1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l31 sig_type=std_logic lab=G1}
C {lab_pin.sym} 900 30 0 0 {name=l32 sig_type=std_logic lab=RET1}
C {lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CG2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l34 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1200 30 0 0 {name=l35 sig_type=std_logic lab=G2}
T {0.49 pF, 12x the gate load} 1160 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RB2 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l36 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1500 30 0 0 {name=l37 sig_type=std_logic lab=RET2}
C {lab_pin.sym} 1480 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 1460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CG3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l39 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 0 230 0 0 {name=l40 sig_type=std_logic lab=G3}
T {0.49 pF, 12x the gate load} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RB3 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l41 sig_type=std_logic lab=G3}
C {lab_pin.sym} 300 230 0 0 {name=l42 sig_type=std_logic lab=RET3}
C {lab_pin.sym} 280 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CG4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l44 sig_type=std_logic lab=PH4}
C {lab_pin.sym} 600 230 0 0 {name=l45 sig_type=std_logic lab=G4}
T {0.49 pF, 12x the gate load} 560 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RB4 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l46 sig_type=std_logic lab=G4}
C {lab_pin.sym} 900 230 0 0 {name=l47 sig_type=std_logic lab=RET4}
C {lab_pin.sym} 880 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CG5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l49 sig_type=std_logic lab=PH5}
C {lab_pin.sym} 1200 230 0 0 {name=l50 sig_type=std_logic lab=G5}
T {0.49 pF, 12x the gate load} 1160 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RB5 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l51 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1500 230 0 0 {name=l52 sig_type=std_logic lab=RET5}
C {lab_pin.sym} 1480 200 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 1460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CG6 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l54 sig_type=std_logic lab=PH6}
C {lab_pin.sym} 0 430 0 0 {name=l55 sig_type=std_logic lab=G6}
T {0.49 pF, 12x the gate load} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RB6 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l56 sig_type=std_logic lab=G6}
C {lab_pin.sym} 300 430 0 0 {name=l57 sig_type=std_logic lab=RET6}
C {lab_pin.sym} 280 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CG7 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l59 sig_type=std_logic lab=PH7}
C {lab_pin.sym} 600 430 0 0 {name=l60 sig_type=std_logic lab=G7}
T {0.49 pF, 12x the gate load} 560 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RB7 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l61 sig_type=std_logic lab=G7}
C {lab_pin.sym} 900 430 0 0 {name=l62 sig_type=std_logic lab=RET7}
C {lab_pin.sym} 880 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {19 kohm, 27x the 700 ohm phase source} 860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MS0P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l64 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 1180 400 0 0 {name=l65 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1220 430 0 1 {name=l66 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 1220 400 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} 1160 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MS0N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l68 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 1480 400 0 0 {name=l69 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1520 430 0 1 {name=l70 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 1520 400 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {same as its pair} 1460 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MS4P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l72 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=G4}
C {lab_pin.sym} 20 630 0 1 {name=l74 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 20 600 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MS4N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l76 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 280 600 0 0 {name=l77 sig_type=std_logic lab=G4}
C {lab_pin.sym} 320 630 0 1 {name=l78 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 320 600 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {same as its pair} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MS2P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l80 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 580 600 0 0 {name=l81 sig_type=std_logic lab=G2}
C {lab_pin.sym} 620 630 0 1 {name=l82 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 620 600 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} 560 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MS2N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l84 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 880 600 0 0 {name=l85 sig_type=std_logic lab=G2}
C {lab_pin.sym} 920 630 0 1 {name=l86 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 920 600 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {same as its pair} 860 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MS6P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l88 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 1180 600 0 0 {name=l89 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1220 630 0 1 {name=l90 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 1220 600 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} 1160 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MS6N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l92 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 1480 600 0 0 {name=l93 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1520 630 0 1 {name=l94 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 1520 600 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {same as its pair} 1460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MS1P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l96 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -20 800 0 0 {name=l97 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 830 0 1 {name=l98 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 20 800 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MS1N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l100 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 280 800 0 0 {name=l101 sig_type=std_logic lab=G1}
C {lab_pin.sym} 320 830 0 1 {name=l102 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 320 800 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {same as its pair} 260 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MS5P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l104 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 580 800 0 0 {name=l105 sig_type=std_logic lab=G5}
C {lab_pin.sym} 620 830 0 1 {name=l106 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 620 800 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} 560 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MS5N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l108 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 880 800 0 0 {name=l109 sig_type=std_logic lab=G5}
C {lab_pin.sym} 920 830 0 1 {name=l110 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 920 800 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {same as its pair} 860 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MS3P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l112 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 1180 800 0 0 {name=l113 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1220 830 0 1 {name=l114 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 1220 800 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} 1160 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=MS3N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l116 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 1480 800 0 0 {name=l117 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1520 830 0 1 {name=l118 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 1520 800 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {same as its pair} 1460 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MS7P L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l120 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -20 1000 0 0 {name=l121 sig_type=std_logic lab=G7}
C {lab_pin.sym} 20 1030 0 1 {name=l122 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 20 1000 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {W 10 for about 180 ohm at the LO peak} -40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MS7N L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l124 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 280 1000 0 0 {name=l125 sig_type=std_logic lab=G7}
C {lab_pin.sym} 320 1030 0 1 {name=l126 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 320 1000 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {same as its pair} 260 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CSMIP0 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l128 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 600 1030 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {2 pF in four units, pole near 200 MHz with the mixer source} 560 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CSMIP1 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l130 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 600 1230 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {unit of the array} 560 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=CSMIP2 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l132 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 600 1430 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {unit of the array} 560 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CSMIP3 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l134 sig_type=std_logic lab=MIP}
C {lab_pin.sym} 600 1630 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {unit of the array} 560 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=CSMIN0 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l136 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 900 1030 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {2 pF in four units, pole near 200 MHz with the mixer source} 860 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CSMIN1 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l138 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 900 1230 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {unit of the array} 860 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=CSMIN2 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l140 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 900 1430 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {unit of the array} 860 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=CSMIN3 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l142 sig_type=std_logic lab=MIN}
C {lab_pin.sym} 900 1630 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {unit of the array} 860 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CSMQP0 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l144 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 1200 1030 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {2 pF in four units, pole near 200 MHz with the mixer source} 1160 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CSMQP1 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l146 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 1200 1230 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {unit of the array} 1160 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CSMQP2 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l148 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 1200 1430 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {unit of the array} 1160 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CSMQP3 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l150 sig_type=std_logic lab=MQP}
C {lab_pin.sym} 1200 1630 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {unit of the array} 1160 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CSMQN0 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l152 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 1500 1030 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {2 pF in four units, pole near 200 MHz with the mixer source} 1460 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CSMQN1 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l154 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 1500 1230 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {unit of the array} 1460 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CSMQN2 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l156 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 1500 1430 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {unit of the array} 1460 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CSMQN3 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l158 sig_type=std_logic lab=MQN}
C {lab_pin.sym} 1500 1630 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {unit of the array} 1460 1645 0 0 0.15 0.15 {}
