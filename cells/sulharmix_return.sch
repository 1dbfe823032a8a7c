v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ON}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=OFF}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=VBIAS}
C {opin.sym} -300 -140 0 0 {name=p4 lab=RET}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MONP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=ON_B}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {minimum inverter, drives one gate} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MONN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=ON_B}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=ON}
C {lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MNORP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=ON}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {nor of ON and OFF, pass enable} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MNORP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l19 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 880 0 0 0 {name=l20 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 920 30 0 1 {name=l21 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 920 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {series pair, slow rise is harmless} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNORN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {minimum} 1160 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNORN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1520 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {minimum} 1460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPASSINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=PASS_B}
C {lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {minimum inverter} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MPASSINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l35 sig_type=std_logic lab=PASS_B}
C {lab_pin.sym} 280 200 0 0 {name=l36 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 320 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPULLUP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l40 sig_type=std_logic lab=ON_B}
C {lab_pin.sym} 620 230 0 1 {name=l41 sig_type=std_logic lab=RET}
C {lab_pin.sym} 620 200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {gate fully on, only a gate to hold, so small} 560 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MPULLDOWN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l43 sig_type=std_logic lab=RET}
C {lab_pin.sym} 880 200 0 0 {name=l44 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 920 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {gate off, small to keep its leakage off VBIAS} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MPASSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l47 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1180 200 0 0 {name=l48 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 1220 230 0 1 {name=l49 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1220 200 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {helps at ff, nearly off at ss where VBIAS is 1.2 V} 1160 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPASSP L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l51 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1480 200 0 0 {name=l52 sig_type=std_logic lab=PASS_B}
C {lab_pin.sym} 1520 230 0 1 {name=l53 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1520 200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {W 16 keeps the pass near 4% of the 19 kohm bias resistor} 1460 245 0 0 0.15 0.15 {}
