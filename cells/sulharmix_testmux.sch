v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IFIP}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=IFIN}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=IFQP}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=IFQN}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=VBIAS}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=SEL0}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=SEL1}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=SEL2}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=SEL3}
C {ipin.sym} -300 -120 0 0 {name=p10 lab=SEL4}
C {opin.sym} -300 -100 0 0 {name=p11 lab=TEST}
C {iopin.sym} -300 -80 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINV0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=SEL0_B}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {minimum inverter} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINV0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=SEL0_B}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 320 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPASS0N L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l22 sig_type=std_logic lab=IFIP}
C {lab_pin.sym} 580 0 0 0 {name=l23 sig_type=std_logic lab=SEL0_BUF}
C {lab_pin.sym} 620 30 0 1 {name=l24 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 620 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {W 14 in two fingers, 115 ohm near VCM at tt, so the pole with the 10 pF tester load is near 140 MHz (170 ohm and 95 MHz at ss_hot) and a 2% spread of the gates moves a 16 MHz reading by a few thousandths of a dB. The drain takes the shared finger, so the amplifier output sees the smaller junction. Off, the gate puts about 10 fF on its output.} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPASS0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l26 sig_type=std_logic lab=IFIP}
C {lab_pin.sym} 880 0 0 0 {name=l27 sig_type=std_logic lab=SEL0_B}
C {lab_pin.sym} 920 30 0 1 {name=l28 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 0 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {keeps the upper swing, small off capacitance. Left at W 2, because near VCM its body effect leaves it all but off.} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MINV1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l31 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 20 230 0 1 {name=l32 sig_type=std_logic lab=SEL1_B}
C {lab_pin.sym} 20 200 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {minimum inverter} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MINV1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l34 sig_type=std_logic lab=SEL1_B}
C {lab_pin.sym} 280 200 0 0 {name=l35 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 320 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MPASS1N L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l38 sig_type=std_logic lab=IFIN}
C {lab_pin.sym} 580 200 0 0 {name=l39 sig_type=std_logic lab=SEL1_BUF}
C {lab_pin.sym} 620 230 0 1 {name=l40 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 620 200 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {same as the IFIP gate} 560 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPASS1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l42 sig_type=std_logic lab=IFIN}
C {lab_pin.sym} 880 200 0 0 {name=l43 sig_type=std_logic lab=SEL1_B}
C {lab_pin.sym} 920 230 0 1 {name=l44 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 200 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {same as the IFIP gate} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MINV2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 20 430 0 1 {name=l48 sig_type=std_logic lab=SEL2_B}
C {lab_pin.sym} 20 400 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {minimum inverter} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MINV2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l50 sig_type=std_logic lab=SEL2_B}
C {lab_pin.sym} 280 400 0 0 {name=l51 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 320 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MPASS2N L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l54 sig_type=std_logic lab=IFQP}
C {lab_pin.sym} 580 400 0 0 {name=l55 sig_type=std_logic lab=SEL2_BUF}
C {lab_pin.sym} 620 430 0 1 {name=l56 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 620 400 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {same as the IFIP gate} 560 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPASS2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l58 sig_type=std_logic lab=IFQP}
C {lab_pin.sym} 880 400 0 0 {name=l59 sig_type=std_logic lab=SEL2_B}
C {lab_pin.sym} 920 430 0 1 {name=l60 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 400 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {same as the IFIP gate} 860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MINV3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l63 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 20 630 0 1 {name=l64 sig_type=std_logic lab=SEL3_B}
C {lab_pin.sym} 20 600 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {minimum inverter} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MINV3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l66 sig_type=std_logic lab=SEL3_B}
C {lab_pin.sym} 280 600 0 0 {name=l67 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 320 630 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MPASS3N L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l70 sig_type=std_logic lab=IFQN}
C {lab_pin.sym} 580 600 0 0 {name=l71 sig_type=std_logic lab=SEL3_BUF}
C {lab_pin.sym} 620 630 0 1 {name=l72 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 620 600 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {same as the IFIP gate} 560 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPASS3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l74 sig_type=std_logic lab=IFQN}
C {lab_pin.sym} 880 600 0 0 {name=l75 sig_type=std_logic lab=SEL3_B}
C {lab_pin.sym} 920 630 0 1 {name=l76 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 600 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {same as the IFIP gate} 860 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MINV4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l79 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 20 830 0 1 {name=l80 sig_type=std_logic lab=SEL4_B}
C {lab_pin.sym} 20 800 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {minimum inverter} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MINV4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l82 sig_type=std_logic lab=SEL4_B}
C {lab_pin.sym} 280 800 0 0 {name=l83 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 320 830 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MPASS4N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l86 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 580 800 0 0 {name=l87 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 620 830 0 1 {name=l88 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 620 800 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {DC reading into 1 Mohm, any few kohm will do} 560 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPASS4P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l90 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 880 800 0 0 {name=l91 sig_type=std_logic lab=SEL4_B}
C {lab_pin.sym} 920 830 0 1 {name=l92 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 800 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {carries VBIAS near 1 V, where the nfet is weak} 860 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MDRV0P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l95 sig_type=std_logic lab=SEL0_B}
C {lab_pin.sym} 1220 30 0 1 {name=l96 sig_type=std_logic lab=SEL0_BUF}
C {lab_pin.sym} 1220 0 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MDRV0N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l98 sig_type=std_logic lab=SEL0_BUF}
C {lab_pin.sym} 1480 0 0 0 {name=l99 sig_type=std_logic lab=SEL0_B}
C {lab_pin.sym} 1520 30 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MDRV1P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l103 sig_type=std_logic lab=SEL1_B}
C {lab_pin.sym} 1220 230 0 1 {name=l104 sig_type=std_logic lab=SEL1_BUF}
C {lab_pin.sym} 1220 200 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MDRV1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l106 sig_type=std_logic lab=SEL1_BUF}
C {lab_pin.sym} 1480 200 0 0 {name=l107 sig_type=std_logic lab=SEL1_B}
C {lab_pin.sym} 1520 230 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MDRV2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l111 sig_type=std_logic lab=SEL2_B}
C {lab_pin.sym} 1220 430 0 1 {name=l112 sig_type=std_logic lab=SEL2_BUF}
C {lab_pin.sym} 1220 400 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MDRV2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l114 sig_type=std_logic lab=SEL2_BUF}
C {lab_pin.sym} 1480 400 0 0 {name=l115 sig_type=std_logic lab=SEL2_B}
C {lab_pin.sym} 1520 430 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MDRV3P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l119 sig_type=std_logic lab=SEL3_B}
C {lab_pin.sym} 1220 630 0 1 {name=l120 sig_type=std_logic lab=SEL3_BUF}
C {lab_pin.sym} 1220 600 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MDRV3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l122 sig_type=std_logic lab=SEL3_BUF}
C {lab_pin.sym} 1480 600 0 0 {name=l123 sig_type=std_logic lab=SEL3_B}
C {lab_pin.sym} 1520 630 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {gate driver of the wide nfet, twice the minimum inverter. It keeps the sequencer output loaded by one minimum inverter, as before the gate was widened.} 1160 45 0 0 0.15 0.15 {}
T {twice the minimum inverter} 1460 45 0 0 0.15 0.15 {}
T {same as MDRV0P} 1160 245 0 0 0.15 0.15 {}
T {same as MDRV0N} 1460 245 0 0 0.15 0.15 {}
T {same as MDRV0P} 1160 445 0 0 0.15 0.15 {}
T {same as MDRV0N} 1460 445 0 0 0.15 0.15 {}
T {same as MDRV0P} 1160 645 0 0 0.15 0.15 {}
T {same as MDRV0N} 1460 645 0 0 0.15 0.15 {}
