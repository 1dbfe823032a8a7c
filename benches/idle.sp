sulharmix idle, supply ramp with the LO on and RF terminated
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix_core.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

* supply ramps from zero while the LO runs
vdd VDD 0 pwl(0 0 100n {vdd})
iref VDD IREF 20u

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 VDD 0 sulharmix

xlo LOP LON lo_source

* RF source terminated, its 50 ohm is where the LO leakage is taken
rrf 0 RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.save v(vdd) v(rfin) v(ifp) v(ifn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn) v(xdut.vcm) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* window 600 to 850 ns, after VBIAS has settled through its 100 ns filter
tran 20p 850n 600n 10p
linearize v(vdd) v(rfin) v(ifp) v(ifn) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn) v(xdut.vcm) i(vdd)
let rfin = v(rfin)
let ifp = v(ifp)
let ifn = v(ifn)
let ifip = v(xdut.ifip)
let ifin = v(xdut.ifin)
let ifqp = v(xdut.ifqp)
let ifqn = v(xdut.ifqn)
let vcm = v(xdut.vcm)
let power = -v(vdd) * i(vdd)
wrdata idle.txt rfin ifp ifn ifip ifin ifqp ifqn vcm power
echo "start 600e-9" > window.txt
.endc
.end
