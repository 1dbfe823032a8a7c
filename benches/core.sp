sulharmix core bench, drawn core with its real load
.include $ROOT/benches/sources.spice
* the load stays schematic, and the core configuration judges the drawn core alone
.include $ROOT/build/xschem/sulharmix_bias.spice
.include $ROOT/build/xschem/sulharmix_iffb.spice
.include $ROOT/build/xschem/sulharmix_ifamp.spice
.include $ROOT/build/xschem/sulharmix_combiner.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference
xbias IREF VCM VBIAS IAMPI IAMPQ VDD PD VDD 0 sulharmix_bias

xlo LOP LON lo_source
xcore LOP LON VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS RFP RFN MIP MIN MQP MQN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 G0 G1 G2 G3 G4 G5 G6 G7 0 sulharmix_core

* wanted tone, -30 dBm available, through the balun
vrf rfsrc 0 sin(0 0.02 2.456e9)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

* IF amplifiers with the trims at the reset code, combiner and the IF load
xfbi MIP MIN INIP ININ IFIP IFIN CMSI
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampi INIP ININ IFIP IFIN CMSI VCM IAMPI PD VDD 0 sulharmix_ifamp
xfbq MQP MQN INQP INQN IFQP IFQN CMSQ
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampq INQP INQN IFQP IFQN CMSQ VCM IAMPQ PD VDD 0 sulharmix_ifamp
xcombiner IFIP IFQP IFIN IFQN IFP IFN 0 sulharmix_combiner
rload IFP IFN 10k
cload IFP IFN 1p

.save v(mip) v(min) v(mqp) v(mqn) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)
+ v(rfp) v(rfn) v(ifp) v(ifn) v(vbias)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 20p 450n 200n 10p
linearize v(mip) v(min) v(mqp) v(mqn) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(rfp) v(rfn) v(ifp) v(ifn) v(vbias)
wrdata core.txt v(mip) v(min) v(mqp) v(mqn) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(rfp) v(rfn) v(ifp) v(ifn) v(vbias)
.endc
.end
