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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP W=1.41 L=7.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=MP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {2 kohm, over four times the switch resistance} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RINN W=1.41 L=7.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=MN}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {2 kohm, matches RINP} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RFP W=1.41 L=48.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {11.5 kohm, gain 5 over Rin and 300 ohm of switch} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RFN W=1.41 L=48.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {11.5 kohm, matches RFP} 860 45 0 0 0.15 0.15 {}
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
