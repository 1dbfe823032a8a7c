sulharmix idle, supply ramp with the LO on and RF terminated
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

* supply ramps from zero while the LO runs
vdd VDD 0 pwl(0 0 100n {vdd})
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ VDD 0 VDD 0 sulharmix

xlo LOP LON lo_source

* RF source terminated, its 50 ohm is where the LO leakage is taken
rrf 0 RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(vdd) v(rfin) v(ifp) v(ifn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn) v(xdut.vcm) v(xdut.vbias) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* window 0.9 to 1.15 us, once VBIAS has charged the gate-coupling caps
tran 20p 1150n 900n 20p
linearize v(vdd) v(rfin) v(ifp) v(ifn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn) v(xdut.vcm) v(xdut.vbias) i(vdd)
let rfin = v(rfin)
let ifp = v(ifp)
let ifn = v(ifn)
let ifip = v(xdut.ifip)
let ifin = v(xdut.ifin)
let ifqp = v(xdut.ifqp)
let ifqn = v(xdut.ifqn)
let vcm = v(xdut.vcm)
let vbias = v(xdut.vbias)
let power = -v(vdd) * i(vdd)
let supply = v(vdd)
wrdata idle.txt rfin ifp ifn ifip ifin ifqp ifqn vcm vbias power supply
echo "start 900e-9" > window.txt
.endc
.end
