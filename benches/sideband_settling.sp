sulharmix settling after SIDEBAND rises, lower-sideband wanted tone throughout
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* sequencer outputs at reset, SIDEBAND from the register through 1 kohm with a 1 ns edge at 400 ns
vsideband sbsrc 0 pwl(0 0 400n 0 401n {vdd})
rsideband sbsrc SIDEBAND 1k
xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ VDD SIDEBAND VDD 0 sulharmix

xlo LOP LON lo_source

* -30 dBm available from 50 ohm at 2.424 GHz, the image until SIDEBAND rises
brf rfsrc 0 v = 0.02 * sin(2 * pi * 2.424e9 * time)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(ifp) v(ifn) v(sideband)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

tran 20p 1300n 200n 10p
linearize v(ifp) v(ifn) v(sideband)
wrdata settling.txt v(ifp) v(ifn) v(sideband)
echo "edge 400e-9" > window.txt
.endc
.end
