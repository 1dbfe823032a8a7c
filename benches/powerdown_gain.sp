sulharmix conversion gain while waking from power-down, LO on, wanted tone
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* EN through 1 kohm, up at 50 ns from the powered-down operating point; windows count from 50 ns
ven enable 0 pwl(0 0 50n 0 51n {vdd})
ren enable EN 1k

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ EN 0 VDD 0 sulharmix

xlo LOP LON lo_source

* -30 dBm available from 50 ohm, wanted tone
vrf rfsrc 0 sin(0 0.02 2.456e9)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 20p 3.05u 300n 20p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata gain.txt v(ifp) v(ifn) v(rfp) v(rfn)
echo "edge 50e-9" > edge.txt
.endc
.end
