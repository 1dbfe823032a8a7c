v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IIP}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=IQP}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IIN}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=IQN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=OP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ON}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R10
W=2.85
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IIP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C10 model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=IQN}
C {lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=A0}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R20
W=2.85
L=33.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 0 330 0 0 {name=l7 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=C20 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l9 sig_type=std_logic lab=A3}
C {lab_pin.sym} 100 330 0 0 {name=l10 sig_type=std_logic lab=OP}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R11
W=2.85
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l11 sig_type=std_logic lab=IQP}
C {lab_pin.sym} 200 30 0 0 {name=l12 sig_type=std_logic lab=A1}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C11 model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l14 sig_type=std_logic lab=IIP}
C {lab_pin.sym} 300 30 0 0 {name=l15 sig_type=std_logic lab=A1}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R21
W=2.85
L=33.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l16 sig_type=std_logic lab=A1}
C {lab_pin.sym} 200 330 0 0 {name=l17 sig_type=std_logic lab=B1}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C21 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=A0}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=B1}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R12
W=2.85
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l21 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 400 30 0 0 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C12 model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l24 sig_type=std_logic lab=IQP}
C {lab_pin.sym} 500 30 0 0 {name=l25 sig_type=std_logic lab=A2}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R22
W=2.85
L=33.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l26 sig_type=std_logic lab=A2}
C {lab_pin.sym} 400 330 0 0 {name=l27 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C22 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l29 sig_type=std_logic lab=A1}
C {lab_pin.sym} 500 330 0 0 {name=l30 sig_type=std_logic lab=ON}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R13
W=2.85
L=16.35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l31 sig_type=std_logic lab=IQN}
C {lab_pin.sym} 600 30 0 0 {name=l32 sig_type=std_logic lab=A3}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C13 model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l34 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 700 30 0 0 {name=l35 sig_type=std_logic lab=A3}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R23
W=2.85
L=33.89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l36 sig_type=std_logic lab=A3}
C {lab_pin.sym} 600 330 0 0 {name=l37 sig_type=std_logic lab=B3}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C23 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l39 sig_type=std_logic lab=A2}
C {lab_pin.sym} 700 330 0 0 {name=l40 sig_type=std_logic lab=B3}
T {stage 1: 2 kohm and 3.99 pF, pole at 20 MHz, twice the impedance to unload the output stages. Resistors at W 2.85, because at W 1 their mismatch left the worst of 12 samples 46 dB below the wanted response} -40 60 0 0 0.2 0.2 {}
T {stage 2: 4 kohm and 3.06 pF, pole at 13 MHz} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RD
W=2.85
L=86.53
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=B1}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=B3}
C {lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=CD model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l44 sig_type=std_logic lab=B1}
C {lab_pin.sym} 100 630 0 0 {name=l45 sig_type=std_logic lab=B3}
T {dummy of the 90 and 270 degree outputs, equal to the IF load of 10 kohm and 1 pF} -40 660 0 0 0.2 0.2 {}
T {each output takes its capacitor from the input one phase behind, so Q leading I passes} -40 -120 0 0 0.2 0.2 {}
