sulharmix trim search, observe readings at TEST and the chain before and after trim
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* returns as in normal operation, which is also the observe state's
xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ sel0 sel1 sel2 sel3 0
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ phase_trim0 phase_trim1 phase_trim2 phase_trim3 phase_trim4
+ VDD sideband VDD 0 sulharmix

xlo LOP LON lo_source

* -30 dBm available from 50 ohm, 2.424 GHz while v(tone) is high and 2.456 GHz while it is low
vtone tone 0 dc 0
brf rfsrc 0 v = v(tone) > 0.5 ? 0.02 * sin(2 * pi * 2.424e9 * time) : 0.02 * sin(2 * pi * 2.456e9 * time)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

* mux taps for IFIP, IFIN, IFQP and IFQN, and the sideband, set by the search
vsel0 fsel0 0 dc 0
vsel1 fsel1 0 dc 0
vsel2 fsel2 0 dc 0
vsel3 fsel3 0 dc 0
rsel0 fsel0 sel0 500
rsel1 fsel1 sel1 500
rsel2 fsel2 sel2 500
rsel3 fsel3 sel3 500
vsideband fsideband 0 dc 0
rsideband fsideband sideband 500

* trim codes, two's complement, set by the search
vgain0 fgain0 0 dc 0
vgain1 fgain1 0 dc 0
vgain2 fgain2 0 dc 0
vgain3 fgain3 0 dc 0
vgain4 fgain4 0 dc 0
vphase0 fphase0 0 dc 0
vphase1 fphase1 0 dc 0
vphase2 fphase2 0 dc 0
vphase3 fphase3 0 dc 0
vphase4 fphase4 0 dc 0
rgain0 fgain0 gain_trim0 500
rgain1 fgain1 gain_trim1 500
rgain2 fgain2 gain_trim2 500
rgain3 fgain3 gain_trim3 500
rgain4 fgain4 gain_trim4 500
rphase0 fphase0 phase_trim0 500
rphase1 fphase1 phase_trim1 500
rphase2 fphase2 phase_trim2 500
rphase3 fphase3 phase_trim3 500
rphase4 fphase4 phase_trim4 500

* IF load and the tester load on TEST
rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(test) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
+ v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)
.end
