sulharmix chain, wanted then image tone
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

* -30 dBm available from 50 ohm, the wanted tone until 450 ns and the image after it
brf rfsrc 0 v = time < 450e-9 ? 0.02 * sin(2 * pi * 2.456e9 * time) : 0.02 * sin(2 * pi * 2.424e9 * time)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

* IF load and the tester load on TEST
rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
+ v(xdut.mip) v(xdut.min)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* wanted window 200 to 450 ns, image window 550 to 800 ns
tran 20p 800n 200n 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn) v(xdut.mip) v(xdut.min)
let ifip = v(xdut.ifip)
let ifin = v(xdut.ifin)
let ifqp = v(xdut.ifqp)
let ifqn = v(xdut.ifqn)
let mip = v(xdut.mip)
let min = v(xdut.min)
wrdata wanted.txt v(ifp) v(ifn) v(rfp) v(rfn) ifip ifin ifqp ifqn mip min
wrdata image.txt v(ifp) v(ifn) v(rfp) v(rfn) ifip ifin ifqp ifqn mip min
echo "wanted 200e-9" > window.txt
echo "image 550e-9" >> window.txt
.endc
.end
