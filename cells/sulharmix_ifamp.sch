v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=CMS}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=VCM}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -300 -160 0 0 {name=p10 lab=PD}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBIAS L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {19 uA diode at low overdrive, so TAIL and CTAIL stay out of triode at ss_cold. Twice the first current, to charge the wide source gates twice as fast at power-up} -40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MTAIL L=1 W=512 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {300 uA input tail, four times the first cut, so the pair gm triples and its noise voltage falls} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCTAIL L=1 W=132.7 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {82 uA CMFB tail, twice the diode current, so each diode carries a quarter of its load} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MOUTP L=1 W=520 nf=65 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {about 310 uA class A source mirrored from the diode, no bias loop. The combiner at twice the impedance needs less.} 860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MOUTN L=1 W=520 nf=65 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {matches MOUTP} 1160 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MINP L=0.5 W=512 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {lvt for tail headroom at VCM. Short and wide for gm near weak inversion, 256 um2 for about 1 mV of pair offset} -40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MINN L=0.5 W=512 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 200 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 230 0 1 {name=l27 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 320 200 0 1 {name=l28 sig_type=std_logic lab=TAIL}
T {matches MINP} 260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MLOADP L=1 W=16.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {155 uA load, sinks the pair and the keeper. Four fingers of the diode, so the ratio holds at every corner.} 560 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MLOADN L=1 W=16.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches MLOADP} 860 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MDRVP L=0.25 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output driver, gm near 6 mS into the combiner. lvt keeps D1P low, so the input pair stays saturated at ff, 85 C and 1.7 V.} 1160 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MDRVN L=0.25 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 200 0 0 {name=l42 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1520 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matches MDRVP} 1460 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MSENSE L=1 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 sig_type=std_logic lab=SSENSE}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 20 430 0 1 {name=l47 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=SSENSE}
T {CMFB sense, CMS high lowers CMB. Wide so it runs near weak inversion.} -40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MREF L=1 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l49 sig_type=std_logic lab=SREF}
C {lab_pin.sym} 280 400 0 0 {name=l50 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 430 0 1 {name=l51 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 320 400 0 1 {name=l52 sig_type=std_logic lab=SREF}
T {CMFB reference side, matches MSENSE} 260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MCMB L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l53 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 580 400 0 0 {name=l54 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 620 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {39 uA diode, one finger of each load. Short to keep the CMB pole above the common-mode unity gain.} 560 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MCMR L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l57 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 880 400 0 0 {name=l58 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 920 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {balances the sense pair drains} 860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RZP W=2 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l61 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 0 630 0 0 {name=l62 sig_type=std_logic lab=ZP}
C {lab_pin.sym} -20 600 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {2.4 kohm puts the Miller zero near 80 MHz, which holds the phase margin when no mixer switch conducts} -40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RZN W=2 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l64 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 300 630 0 0 {name=l65 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 280 600 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {matches RZP} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CMILP model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l67 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 600 630 0 0 {name=l68 sig_type=std_logic lab=OUTP}
T {0.88 pF Miller, about 37 MHz loop unity at tt with the pair at three times its first gm} 560 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CMILN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l69 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 900 630 0 0 {name=l70 sig_type=std_logic lab=OUTN}
T {matches CMILP} 860 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MKEEPP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l72 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 430 0 1 {name=l73 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1220 400 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {5 uA keeper. It lifts D1P when the outputs and so the inputs start high and the pair is cut off, which would otherwise hold the outputs at VDD.} 1160 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MKEEPN L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 430 0 1 {name=l77 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1520 400 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {matches MKEEPP} 1460 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RDSENSE W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l79 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 1200 630 0 0 {name=l80 sig_type=std_logic lab=SSENSE}
C {lab_pin.sym} 1180 600 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {3.3 kohm. Degeneration holds the common-mode loop below the 150 MHz poles at CMB and CMS, and a wide weakly inverted pair keeps the drop small enough for CTAIL at ss_cold.} 1160 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RDREF W=1.41 L=13.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l82 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 1500 630 0 0 {name=l83 sig_type=std_logic lab=SREF}
C {lab_pin.sym} 1480 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {matches RDSENSE} 1460 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MPDP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l100 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 800 0 0 {name=l101 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 830 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {holds OUTP at VSS in power-down, and through Rf, CMS and the input network every node behind it. About 7 kohm at tt is ample against leakage, and L 1 keeps its own leakage small while EN is high} -40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MPDN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l104 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 800 0 0 {name=l105 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 830 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {matches MPDP} 260 845 0 0 0.15 0.15 {}
