sulharmix core bench
.include $ROOT/benches/sources.spice
.option num_threads=1

vdd VDD 0 {vdd}
iref VDD IREF 20u
xbias IREF VCM VBIAS IAMPI IAMPQ VDD 0 sulharmix_bias
vampi IAMPI 0 0.9
vampq IAMPQ 0 0.9

xlo LOP LON lo_source
xcore LOP LON VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS RFP RFN MIP MIN MQP MQN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 G0 G1 G2 G3 G4 G5 G6 G7 0 sulharmix_core

* wanted tone, -30 dBm available, through the balun
vrf rfsrc 0 sin(0 0.02 2.456e9)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

* amplifier inputs: Rin of 2 kohm to the common mode, the first-cut load until the amplifier lands
xrinip MIP VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinin MIN VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinqp MQP VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinqn MQN VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 450n 0 5p
linearize v(mip) v(min) v(mqp) v(mqn) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)
wrdata core.txt v(mip) v(min) v(mqp) v(mqn) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)
.endc
.end
