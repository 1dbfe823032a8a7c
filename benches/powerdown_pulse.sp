sulharmix EN pulsed low for 200 ns, LO off
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* EN through 1 kohm with 1 ns edges, low from 1 to 1.2 us
ven enable 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.2u 0 1.201u {vdd})
ren enable EN 1k

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ EN 0 VDD 0 sulharmix

rlop LOP 0 50
rlon LON 0 50
rrf 0 RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(en) v(xdut.vcm) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 5n 6u 0 1n
linearize v(en) v(xdut.vcm) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
let en = v(en)
let vcm = v(xdut.vcm)
let ifip = v(xdut.ifip)
let ifin = v(xdut.ifin)
let ifqp = v(xdut.ifqp)
let ifqn = v(xdut.ifqn)
wrdata pulse.txt en vcm ifip ifin ifqp ifqn
echo "edge 1.2005e-6" > edge.txt
.endc
.end
