v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=MP}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=MN}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=OUTN}
C {opin.sym} -300 -80 0 0 {name=p7 lab=CMS}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=MP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {1 kohm. The series capacitor leaves the offset at unity gain, so Rin is set by noise alone.} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RINN W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=MN}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {matches RINP} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RFP W=1.41 L=33.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {8 kohm, gain 6.2 over Rin and 300 ohm of switch, about the first cut's amplifier swing for its linearity} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RFN W=1.41 L=33.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches RFP} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RSP W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 230 0 0 {name=l14 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {5 kohm, light beside the combiner, fast into the sense gates} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RSN W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 230 0 0 {name=l17 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 280 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {matches RSP} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CINP model=cap_mim_m3_1 W=122 L=122 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l19 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 430 0 0 {name=l20 sig_type=std_logic lab=INP}
T {30 pF DC block, corner near 4 MHz with Rin and the switch} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CINN model=cap_mim_m3_1 W=122 L=122 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 300 430 0 0 {name=l22 sig_type=std_logic lab=INN}
T {matches CINP} 260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RBP W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l23 sig_type=std_logic lab=MP}
C {lab_pin.sym} 600 430 0 0 {name=l24 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 580 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {20 kohm, holds the switch channels at the output common mode, twenty times Rin} 560 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RBN W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l26 sig_type=std_logic lab=MN}
C {lab_pin.sym} 900 430 0 0 {name=l27 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 880 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches RBP} 860 445 0 0 0.15 0.15 {}
