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
C {ipin.sym} -300 -60 0 0 {name=p9 lab=GAIN_TRIM0}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=GAIN_TRIM1}
C {ipin.sym} -300 -20 0 0 {name=p11 lab=GAIN_TRIM2}
C {ipin.sym} -300 0 0 0 {name=p12 lab=GAIN_TRIM3}
C {ipin.sym} -300 20 0 0 {name=p13 lab=GAIN_TRIM4}
C {ipin.sym} -300 40 0 0 {name=p14 lab=PHASE_TRIM0}
C {ipin.sym} -300 60 0 0 {name=p15 lab=PHASE_TRIM1}
C {ipin.sym} -300 80 0 0 {name=p16 lab=PHASE_TRIM2}
C {ipin.sym} -300 100 0 0 {name=p17 lab=PHASE_TRIM3}
C {ipin.sym} -300 120 0 0 {name=p18 lab=PHASE_TRIM4}
C {ipin.sym} -300 140 0 0 {name=p20 lab=SIDEBAND}
C {iopin.sym} -300 160 0 0 {name=p19 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RINP W=2.85 L=8.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=MP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {1.11 kohm, 1 kohm beside the gain branch that is on at reset. The series capacitor leaves the offset at unity gain, so Rin is set by noise alone.} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RINN W=2.85 L=8.48 model=res_high_po spiceprefix=X mult=1}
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
C {lab_pin.sym} 0 430 0 0 {name=l20 sig_type=std_logic lab=YP}
T {30 pF DC block, corner near 4 MHz with Rin and the switch} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CINN model=cap_mim_m3_1 W=122 L=122 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 300 430 0 0 {name=l22 sig_type=std_logic lab=YN}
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
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RINSEG0P W=0.35 L=161.405 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l29 sig_type=std_logic lab=MP}
C {lab_pin.sym} 0 630 0 0 {name=l30 sig_type=std_logic lab=SEG0P}
C {lab_pin.sym} -20 600 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {162 kohm, gain bit 0. Every segment is W 0.35, which keeps the poly capacitance of this longest one small enough that an open branch loads MP by under 0.5% of its step. Each length is its binary share of resistance less the 0.97 um that the heads add.} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RINSEG1P W=0.35 L=80.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l32 sig_type=std_logic lab=MP}
C {lab_pin.sym} 300 630 0 0 {name=l33 sig_type=std_logic lab=SEG1P}
C {lab_pin.sym} 280 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {80.8 kohm, gain bit 1} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RINSEG2P W=0.35 L=39.625 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l35 sig_type=std_logic lab=MP}
C {lab_pin.sym} 600 630 0 0 {name=l36 sig_type=std_logic lab=SEG2P}
C {lab_pin.sym} 580 600 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {40.4 kohm, gain bit 2} 560 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RINSEG3P W=0.35 L=19.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l38 sig_type=std_logic lab=MP}
C {lab_pin.sym} 900 630 0 0 {name=l39 sig_type=std_logic lab=SEG3P}
C {lab_pin.sym} 880 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {20.2 kohm, gain bit 3} 860 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RINSEG4P W=0.35 L=9.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l41 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1200 630 0 0 {name=l42 sig_type=std_logic lab=SEG4P}
C {lab_pin.sym} 1180 600 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {10.1 kohm, gain sign bit. Its switch is on at reset, so code 0 is half scale, and 31 steps of about 0.04 dB span the Q gain.} 1160 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MGAIN0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l44 sig_type=std_logic lab=SEG0P}
C {lab_pin.sym} -20 800 0 0 {name=l45 sig_type=std_logic lab=GAIN_TRIM0}
C {lab_pin.sym} 20 830 0 1 {name=l46 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 800 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {1.6 kohm at tt, 1% of its segment, so its spread over the corners moves the branch by a small part of a step. Every width is binary, so that ratio is the same in each branch.} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MGAIN1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l48 sig_type=std_logic lab=SEG1P}
C {lab_pin.sym} 280 800 0 0 {name=l49 sig_type=std_logic lab=GAIN_TRIM1}
C {lab_pin.sym} 320 830 0 1 {name=l50 sig_type=std_logic lab=XP}
C {lab_pin.sym} 320 800 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {twice MGAIN0P} 260 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MGAIN2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l52 sig_type=std_logic lab=SEG2P}
C {lab_pin.sym} 580 800 0 0 {name=l53 sig_type=std_logic lab=GAIN_TRIM2}
C {lab_pin.sym} 620 830 0 1 {name=l54 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 800 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {four times MGAIN0P} 560 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MGAIN3P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l56 sig_type=std_logic lab=SEG3P}
C {lab_pin.sym} 880 800 0 0 {name=l57 sig_type=std_logic lab=GAIN_TRIM3}
C {lab_pin.sym} 920 830 0 1 {name=l58 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920 800 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {eight times MGAIN0P} 860 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MGAIN4P L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l60 sig_type=std_logic lab=SEG4P}
C {lab_pin.sym} 1180 800 0 0 {name=l61 sig_type=std_logic lab=GAIN_TRIM4_B}
C {lab_pin.sym} 1220 830 0 1 {name=l62 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 800 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {sixteen times MGAIN0P, about 100 ohm. Every node of the network sits near 0.59 V, so the gate sees about 1.2 V.} 1160 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RINSEG0N W=0.35 L=161.405 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l64 sig_type=std_logic lab=MN}
C {lab_pin.sym} 0 1030 0 0 {name=l65 sig_type=std_logic lab=SEG0N}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {matches RINSEG0P} -40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RINSEG1N W=0.35 L=80.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l67 sig_type=std_logic lab=MN}
C {lab_pin.sym} 300 1030 0 0 {name=l68 sig_type=std_logic lab=SEG1N}
C {lab_pin.sym} 280 1000 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {matches RINSEG1P} 260 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RINSEG2N W=0.35 L=39.625 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l70 sig_type=std_logic lab=MN}
C {lab_pin.sym} 600 1030 0 0 {name=l71 sig_type=std_logic lab=SEG2N}
C {lab_pin.sym} 580 1000 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {matches RINSEG2P} 560 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=RINSEG3N W=0.35 L=19.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 0 {name=l73 sig_type=std_logic lab=MN}
C {lab_pin.sym} 900 1030 0 0 {name=l74 sig_type=std_logic lab=SEG3N}
C {lab_pin.sym} 880 1000 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {matches RINSEG3P} 860 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RINSEG4N W=0.35 L=9.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l76 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1200 1030 0 0 {name=l77 sig_type=std_logic lab=SEG4N}
C {lab_pin.sym} 1180 1000 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {matches RINSEG4P} 1160 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MGAIN0N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l79 sig_type=std_logic lab=SEG0N}
C {lab_pin.sym} -20 1200 0 0 {name=l80 sig_type=std_logic lab=GAIN_TRIM0}
C {lab_pin.sym} 20 1230 0 1 {name=l81 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 1200 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {matches MGAIN0P} -40 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MGAIN1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l83 sig_type=std_logic lab=SEG1N}
C {lab_pin.sym} 280 1200 0 0 {name=l84 sig_type=std_logic lab=GAIN_TRIM1}
C {lab_pin.sym} 320 1230 0 1 {name=l85 sig_type=std_logic lab=XN}
C {lab_pin.sym} 320 1200 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {matches MGAIN1P} 260 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MGAIN2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l87 sig_type=std_logic lab=SEG2N}
C {lab_pin.sym} 580 1200 0 0 {name=l88 sig_type=std_logic lab=GAIN_TRIM2}
C {lab_pin.sym} 620 1230 0 1 {name=l89 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 1200 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {matches MGAIN2P} 560 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MGAIN3N L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l91 sig_type=std_logic lab=SEG3N}
C {lab_pin.sym} 880 1200 0 0 {name=l92 sig_type=std_logic lab=GAIN_TRIM3}
C {lab_pin.sym} 920 1230 0 1 {name=l93 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 1200 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {matches MGAIN3P} 860 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MGAIN4N L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l95 sig_type=std_logic lab=SEG4N}
C {lab_pin.sym} 1180 1200 0 0 {name=l96 sig_type=std_logic lab=GAIN_TRIM4_B}
C {lab_pin.sym} 1220 1230 0 1 {name=l97 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 1200 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {matches MGAIN4P} 1160 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CPHASE0P model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l99 sig_type=std_logic lab=PHS0P}
C {lab_pin.sym} 0 1430 0 0 {name=l100 sig_type=std_logic lab=OUTN}
T {phase bit 0, one 1.8 um unit of 7.6 fF, about 0.3 degrees at 16 MHz across the 8 kohm Rf. The unit clears capm.1 (1 um) and the units sit 0.84 um apart (capm.2a). Bottom plate on OUTN, so the switch node carries the top plate.} -40 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CPHASE1P model=cap_mim_m3_1 W=1.8 L=1.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l101 sig_type=std_logic lab=PHS1P}
C {lab_pin.sym} 300 1430 0 0 {name=l102 sig_type=std_logic lab=OUTN}
T {two units} 260 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=CPHASE2P model=cap_mim_m3_1 W=1.8 L=1.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l103 sig_type=std_logic lab=PHS2P}
C {lab_pin.sym} 600 1430 0 0 {name=l104 sig_type=std_logic lab=OUTN}
T {four units} 560 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=CPHASE3P model=cap_mim_m3_1 W=1.8 L=1.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l105 sig_type=std_logic lab=PHS3P}
C {lab_pin.sym} 900 1430 0 0 {name=l106 sig_type=std_logic lab=OUTN}
T {eight units} 860 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CPHASE4P model=cap_mim_m3_1 W=1.8 L=1.8 MF=16 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l107 sig_type=std_logic lab=PHS4P}
C {lab_pin.sym} 1200 1430 0 0 {name=l108 sig_type=std_logic lab=OUTN}
T {sixteen units, phase sign bit, on at reset so code 0 is half scale. A positive code delays Q.} 1160 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MPHASE0P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l109 sig_type=std_logic lab=PHS0P}
C {lab_pin.sym} -20 1600 0 0 {name=l110 sig_type=std_logic lab=PHASE_TRIM0}
C {lab_pin.sym} 20 1630 0 1 {name=l111 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 1600 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {On the INP side, where the swing is smallest. Widths are binary like the capacitors, so each switch stays under 0.5% of its bit's reactance at 16 MHz and adds no gain step of its own.} -40 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MPHASE1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l113 sig_type=std_logic lab=PHS1P}
C {lab_pin.sym} 280 1600 0 0 {name=l114 sig_type=std_logic lab=PHASE_TRIM1}
C {lab_pin.sym} 320 1630 0 1 {name=l115 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 1600 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {twice MPHASE0P} 260 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MPHASE2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l117 sig_type=std_logic lab=PHS2P}
C {lab_pin.sym} 580 1600 0 0 {name=l118 sig_type=std_logic lab=PHASE_TRIM2}
C {lab_pin.sym} 620 1630 0 1 {name=l119 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 1600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {four times MPHASE0P} 560 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MPHASE3P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l121 sig_type=std_logic lab=PHS3P}
C {lab_pin.sym} 880 1600 0 0 {name=l122 sig_type=std_logic lab=PHASE_TRIM3}
C {lab_pin.sym} 920 1630 0 1 {name=l123 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {eight times MPHASE0P} 860 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MPHASE4P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l125 sig_type=std_logic lab=PHS4P}
C {lab_pin.sym} 1180 1600 0 0 {name=l126 sig_type=std_logic lab=PHASE_TRIM4_B}
C {lab_pin.sym} 1220 1630 0 1 {name=l127 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {sixteen times MPHASE0P} 1160 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CPHASE0N model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l129 sig_type=std_logic lab=PHS0N}
C {lab_pin.sym} 0 1830 0 0 {name=l130 sig_type=std_logic lab=OUTP}
T {matches CPHASE0P} -40 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=CPHASE1N model=cap_mim_m3_1 W=1.8 L=1.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l131 sig_type=std_logic lab=PHS1N}
C {lab_pin.sym} 300 1830 0 0 {name=l132 sig_type=std_logic lab=OUTP}
T {matches CPHASE1P} 260 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=CPHASE2N model=cap_mim_m3_1 W=1.8 L=1.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l133 sig_type=std_logic lab=PHS2N}
C {lab_pin.sym} 600 1830 0 0 {name=l134 sig_type=std_logic lab=OUTP}
T {matches CPHASE2P} 560 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CPHASE3N model=cap_mim_m3_1 W=1.8 L=1.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l135 sig_type=std_logic lab=PHS3N}
C {lab_pin.sym} 900 1830 0 0 {name=l136 sig_type=std_logic lab=OUTP}
T {matches CPHASE3P} 860 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CPHASE4N model=cap_mim_m3_1 W=1.8 L=1.8 MF=16 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l137 sig_type=std_logic lab=PHS4N}
C {lab_pin.sym} 1200 1830 0 0 {name=l138 sig_type=std_logic lab=OUTP}
T {matches CPHASE4P} 1160 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MPHASE0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l139 sig_type=std_logic lab=PHS0N}
C {lab_pin.sym} -20 2000 0 0 {name=l140 sig_type=std_logic lab=PHASE_TRIM0}
C {lab_pin.sym} 20 2030 0 1 {name=l141 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 2000 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {matches MPHASE0P} -40 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MPHASE1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l143 sig_type=std_logic lab=PHS1N}
C {lab_pin.sym} 280 2000 0 0 {name=l144 sig_type=std_logic lab=PHASE_TRIM1}
C {lab_pin.sym} 320 2030 0 1 {name=l145 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 2000 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {matches MPHASE1P} 260 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MPHASE2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l147 sig_type=std_logic lab=PHS2N}
C {lab_pin.sym} 580 2000 0 0 {name=l148 sig_type=std_logic lab=PHASE_TRIM2}
C {lab_pin.sym} 620 2030 0 1 {name=l149 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 2000 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {matches MPHASE2P} 560 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MPHASE3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l151 sig_type=std_logic lab=PHS3N}
C {lab_pin.sym} 880 2000 0 0 {name=l152 sig_type=std_logic lab=PHASE_TRIM3}
C {lab_pin.sym} 920 2030 0 1 {name=l153 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 2000 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {matches MPHASE3P} 860 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MPHASE4N L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l155 sig_type=std_logic lab=PHS4N}
C {lab_pin.sym} 1180 2000 0 0 {name=l156 sig_type=std_logic lab=PHASE_TRIM4_B}
C {lab_pin.sym} 1220 2030 0 1 {name=l157 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 2000 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {matches MPHASE4P} 1160 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MGINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l160 sig_type=std_logic lab=GAIN_TRIM4}
C {lab_pin.sym} 20 2230 0 1 {name=l161 sig_type=std_logic lab=GAIN_TRIM4_B}
C {lab_pin.sym} 20 2200 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {minimum inverter, the sign bit to offset binary. Static, so size does not matter.} -40 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MGINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l163 sig_type=std_logic lab=GAIN_TRIM4_B}
C {lab_pin.sym} 280 2200 0 0 {name=l164 sig_type=std_logic lab=GAIN_TRIM4}
C {lab_pin.sym} 320 2230 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2200 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MPINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 2200 0 0 {name=l168 sig_type=std_logic lab=PHASE_TRIM4}
C {lab_pin.sym} 620 2230 0 1 {name=l169 sig_type=std_logic lab=PHASE_TRIM4_B}
C {lab_pin.sym} 620 2200 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {minimum inverter, as for the gain sign} 560 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MPINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l171 sig_type=std_logic lab=PHASE_TRIM4_B}
C {lab_pin.sym} 880 2200 0 0 {name=l172 sig_type=std_logic lab=PHASE_TRIM4}
C {lab_pin.sym} 920 2230 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2200 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {minimum inverter} 860 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MSTRAIGHTP L=0.15 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l175 sig_type=std_logic lab=YP}
C {lab_pin.sym} -20 2400 0 0 {name=l176 sig_type=std_logic lab=SIDEBAND_B}
C {lab_pin.sym} 20 2430 0 1 {name=l177 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 2400 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {Sideband select. 21 ohm at ss_hot, 1.8% of Rin there, and the I path carries the same crossing held straight. At the virtual ground the channel sees a few mV, so it stays linear. Fingers of 4 um as in the trim switches.} -40 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MCROSSP L=0.15 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l179 sig_type=std_logic lab=YP}
C {lab_pin.sym} 280 2400 0 0 {name=l180 sig_type=std_logic lab=SIDEBAND}
C {lab_pin.sym} 320 2430 0 1 {name=l181 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 2400 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {matches MSTRAIGHTP, on with SIDEBAND high, which inverts Q} 260 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MSTRAIGHTN L=0.15 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l183 sig_type=std_logic lab=YN}
C {lab_pin.sym} 580 2400 0 0 {name=l184 sig_type=std_logic lab=SIDEBAND_B}
C {lab_pin.sym} 620 2430 0 1 {name=l185 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 2400 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {matches MSTRAIGHTP} 560 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MCROSSN L=0.15 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l187 sig_type=std_logic lab=YN}
C {lab_pin.sym} 880 2400 0 0 {name=l188 sig_type=std_logic lab=SIDEBAND}
C {lab_pin.sym} 920 2430 0 1 {name=l189 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 2400 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {matches MSTRAIGHTP} 860 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MSINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l192 sig_type=std_logic lab=SIDEBAND}
C {lab_pin.sym} 1220 2430 0 1 {name=l193 sig_type=std_logic lab=SIDEBAND_B}
C {lab_pin.sym} 1220 2400 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {minimum inverter, as for the trim sign bits} 1160 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MSINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l195 sig_type=std_logic lab=SIDEBAND_B}
C {lab_pin.sym} 1480 2400 0 0 {name=l196 sig_type=std_logic lab=SIDEBAND}
C {lab_pin.sym} 1520 2430 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2400 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {minimum inverter} 1460 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MHOLD0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l199 sig_type=std_logic lab=PHS0P}
C {lab_pin.sym} -20 2600 0 0 {name=l200 sig_type=std_logic lab=PHASE_TRIM0_B}
C {lab_pin.sym} 20 2630 0 1 {name=l201 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 20 2600 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {Holds the switch node at CMS, the DC level of INP, while its capacitor is out, so the node no longer floats. It only carries leakage, so it is minimum size, about 10 kohm at ss_cold.} -40 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MHOLD1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l203 sig_type=std_logic lab=PHS1P}
C {lab_pin.sym} 280 2600 0 0 {name=l204 sig_type=std_logic lab=PHASE_TRIM1_B}
C {lab_pin.sym} 320 2630 0 1 {name=l205 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 320 2600 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 260 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MHOLD2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l207 sig_type=std_logic lab=PHS2P}
C {lab_pin.sym} 580 2600 0 0 {name=l208 sig_type=std_logic lab=PHASE_TRIM2_B}
C {lab_pin.sym} 620 2630 0 1 {name=l209 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 620 2600 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 560 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MHOLD3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l211 sig_type=std_logic lab=PHS3P}
C {lab_pin.sym} 880 2600 0 0 {name=l212 sig_type=std_logic lab=PHASE_TRIM3_B}
C {lab_pin.sym} 920 2630 0 1 {name=l213 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 920 2600 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 860 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MHOLD4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l215 sig_type=std_logic lab=PHS4P}
C {lab_pin.sym} 1180 2600 0 0 {name=l216 sig_type=std_logic lab=PHASE_TRIM4}
C {lab_pin.sym} 1220 2630 0 1 {name=l217 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1220 2600 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {matches MHOLD0P, off at reset with the sign bit's switch on} 1160 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MHOLD0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l219 sig_type=std_logic lab=PHS0N}
C {lab_pin.sym} -20 2800 0 0 {name=l220 sig_type=std_logic lab=PHASE_TRIM0_B}
C {lab_pin.sym} 20 2830 0 1 {name=l221 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 20 2800 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} -40 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2800 0 0 {name=MHOLD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l223 sig_type=std_logic lab=PHS1N}
C {lab_pin.sym} 280 2800 0 0 {name=l224 sig_type=std_logic lab=PHASE_TRIM1_B}
C {lab_pin.sym} 320 2830 0 1 {name=l225 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 320 2800 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 260 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=MHOLD2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l227 sig_type=std_logic lab=PHS2N}
C {lab_pin.sym} 580 2800 0 0 {name=l228 sig_type=std_logic lab=PHASE_TRIM2_B}
C {lab_pin.sym} 620 2830 0 1 {name=l229 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 620 2800 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 560 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2800 0 0 {name=MHOLD3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l231 sig_type=std_logic lab=PHS3N}
C {lab_pin.sym} 880 2800 0 0 {name=l232 sig_type=std_logic lab=PHASE_TRIM3_B}
C {lab_pin.sym} 920 2830 0 1 {name=l233 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 920 2800 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 860 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MHOLD4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l235 sig_type=std_logic lab=PHS4N}
C {lab_pin.sym} 1180 2800 0 0 {name=l236 sig_type=std_logic lab=PHASE_TRIM4}
C {lab_pin.sym} 1220 2830 0 1 {name=l237 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1220 2800 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {matches MHOLD0P} 1160 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MHINV0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l240 sig_type=std_logic lab=PHASE_TRIM0}
C {lab_pin.sym} 20 3030 0 1 {name=l241 sig_type=std_logic lab=PHASE_TRIM0_B}
C {lab_pin.sym} 20 3000 0 1 {name=l242 sig_type=std_logic lab=VDD}
T {minimum inverter, each phase bit's complement for its hold switches} -40 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3000 0 0 {name=MHINV0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l243 sig_type=std_logic lab=PHASE_TRIM0_B}
C {lab_pin.sym} 280 3000 0 0 {name=l244 sig_type=std_logic lab=PHASE_TRIM0}
C {lab_pin.sym} 320 3030 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3000 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {minimum inverter} 260 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MHINV1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 3000 0 0 {name=l248 sig_type=std_logic lab=PHASE_TRIM1}
C {lab_pin.sym} 620 3030 0 1 {name=l249 sig_type=std_logic lab=PHASE_TRIM1_B}
C {lab_pin.sym} 620 3000 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {minimum inverter} 560 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=MHINV1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l251 sig_type=std_logic lab=PHASE_TRIM1_B}
C {lab_pin.sym} 880 3000 0 0 {name=l252 sig_type=std_logic lab=PHASE_TRIM1}
C {lab_pin.sym} 920 3030 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 3000 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {minimum inverter} 860 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MHINV2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=l256 sig_type=std_logic lab=PHASE_TRIM2}
C {lab_pin.sym} 1220 3030 0 1 {name=l257 sig_type=std_logic lab=PHASE_TRIM2_B}
C {lab_pin.sym} 1220 3000 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {minimum inverter} 1160 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=MHINV2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l259 sig_type=std_logic lab=PHASE_TRIM2_B}
C {lab_pin.sym} 1480 3000 0 0 {name=l260 sig_type=std_logic lab=PHASE_TRIM2}
C {lab_pin.sym} 1520 3030 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3000 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {minimum inverter} 1460 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3000 0 0 {name=MHINV3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 3000 0 0 {name=l264 sig_type=std_logic lab=PHASE_TRIM3}
C {lab_pin.sym} 1820 3030 0 1 {name=l265 sig_type=std_logic lab=PHASE_TRIM3_B}
C {lab_pin.sym} 1820 3000 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {minimum inverter} 1760 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3000 0 0 {name=MHINV3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l267 sig_type=std_logic lab=PHASE_TRIM3_B}
C {lab_pin.sym} 2080 3000 0 0 {name=l268 sig_type=std_logic lab=PHASE_TRIM3}
C {lab_pin.sym} 2120 3030 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3000 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {minimum inverter} 2060 3045 0 0 0.15 0.15 {}
