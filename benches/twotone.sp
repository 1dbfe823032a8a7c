sulharmix chain, two tones inside the IF band
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* sequencer outputs at reset
xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ VDD 0 VDD 0 sulharmix

xlo LOP LON lo_source

* -20 dBm available in each tone from 50 ohm, 15 and 17 MHz above twice the LO
brf rfsrc 0 v = 0.06325 * (sin(2 * pi * 2.455e9 * time) + sin(2 * pi * 2.457e9 * time))
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.mip) v(xdut.min)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* products read over 200 to 1200 ns
tran 20p 1200n 200n 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.mip) v(xdut.min)
let ifip = v(xdut.ifip)
let ifin = v(xdut.ifin)
let mip = v(xdut.mip)
let min = v(xdut.min)
wrdata twotone.txt v(ifp) v(ifn) v(rfp) v(rfn) ifip ifin mip min
.endc
.end
