v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IREF}
C {opin.sym} -300 -180 0 0 {name=p2 lab=VCM}
C {opin.sym} -300 -160 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=IAMPI}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=IAMPQ}
C {ipin.sym} -300 -100 0 0 {name=p8 lab=EN}
C {opin.sym} -300 -80 0 0 {name=p9 lab=PD}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {20 uA diode, long for matching} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MAI L=2 W=9.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=IAMPI}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {19 uA to the I amplifier, W 9.5 for the 20 uA its diode was sized at} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MAQ L=2 W=9.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 sig_type=std_logic lab=IAMPQ}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {19 uA to the Q amplifier} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MFEED L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l20 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {40 uA into the pfet mirror} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDROP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l24 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {20 uA through the drop resistor} 1160 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPD L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l29 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 1520 30 0 1 {name=l30 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 1520 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {40 uA diode} 1460 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPR L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 20 230 0 1 {name=l34 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 20 200 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {40 uA, 20 to the replica and 20 to the drop. VBIAS charges the gate-coupling caps with the replica current, which brings it up within 0.8 us of the supply} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MREP L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l36 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 280 200 0 0 {name=l37 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 320 230 0 1 {name=l38 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {1 uA/um at L 0.15 sits near threshold, 5 um fingers like the switches} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RDROP W=0.7 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l40 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 600 230 0 0 {name=l41 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {3.9 kohm with its ends, 77 mV at 20 uA puts VBIAS 0.53 V above VCM at tt} 560 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CVB model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l43 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 900 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {2 pF, quiets the returns} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RCM1 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l45 sig_type=std_logic lab=DIVIDER}
C {lab_pin.sym} 1200 230 0 0 {name=l46 sig_type=std_logic lab=VCMTOP}
C {lab_pin.sym} 1180 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {6 kohm} 1160 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RCM2 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l48 sig_type=std_logic lab=VCMTOP}
C {lab_pin.sym} 1500 230 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {6 kohm} 1460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RCM3 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {6 kohm, 100 uA divider} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CCM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l54 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {5 pF} 260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSINK L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l56 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 400 0 0 {name=l57 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 620 430 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {20 uA sink, returns the replica current so the divider sees none} 560 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MENABLE L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l100 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 600 0 0 {name=l101 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l102 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 20 600 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {opens IREF in power-down. 5 mV at tt and 23 mV at ss_cold in series with the diode, whose gate sits behind it, so no mirror moves} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MREFOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l104 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 280 600 0 0 {name=l105 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 630 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {holds the mirror gates at VSS in power-down, so no mirror leaks} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MIOFFI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l109 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 630 0 1 {name=l110 sig_type=std_logic lab=IAMPI}
C {lab_pin.sym} 620 600 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {lifts the I amplifier bias line to VDD in power-down, which turns off its tails, CMFB tail, output stage and keepers} 560 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MIOFFQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l113 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 630 0 1 {name=l114 sig_type=std_logic lab=IAMPQ}
C {lab_pin.sym} 920 600 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {the same for the Q amplifier} 860 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MDIVIDER L=0.35 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l117 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 630 0 1 {name=l118 sig_type=std_logic lab=DIVIDER}
C {lab_pin.sym} 1220 600 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {opens the top of the VCM divider in power-down. Wide, so its 39 ohm at tt against the 18 kohm divider lowers VCM by 0.2%. L 0.35, because at L 0.15 it leaked 3.5 uA at ff, 85 C} 1160 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MCMOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l120 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 600 0 0 {name=l121 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 630 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {holds VCM at VSS in power-down} 1460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MVBOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l124 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 800 0 0 {name=l125 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 830 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {holds VBIAS at VSS in power-down, so the switches stay off under the LO swing and the RF port is isolated} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MINVP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l129 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 830 0 1 {name=l130 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 800 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {PD, the inverse of EN, for the pull-downs here and at the amplifier outputs} 260 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MINVN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l132 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 800 0 0 {name=l133 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 830 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {inverter pull-down} 560 845 0 0 0.15 0.15 {}
