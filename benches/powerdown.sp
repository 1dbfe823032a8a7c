sulharmix power-down, supply current with EN low and wake-up from two starts, LO off
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
* a little trapezoidal damping, because the supply current otherwise rings by microamperes from
* step to step once the IP is off
.option num_threads=1 xmu=0.495

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* EN through 1 kohm with 1 ns edges: up at once, down at 10 us, up again at 15 us
ven enable 0 pwl(0 0 1n {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd})
ren enable EN 1k

* sequencer outputs at reset
xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ EN 0 VDD 0 sulharmix

* LO off, its two 50 ohm stay
rlop LOP 0 50
rlon LON 0 50

rrf 0 RFIN 50
xbalun RFIN RFP RFN balun

rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

* The operating point holds the amplifier outputs at VDD with EN low, so Rf, CMS, the input
* capacitors and the mixer nodes start high with them, the state that once latched the amplifier.
* The hold ends at time zero, as EN rises.
.ic v(xdut.ifip)={vdd} v(xdut.ifin)={vdd} v(xdut.ifqp)={vdd} v(xdut.ifqn)={vdd}

.save v(en) v(vdd) i(vdd) v(xdut.vbias) v(xdut.vcm) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
+ v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 5n 25u 0 1n
linearize v(en) v(vdd) i(vdd) v(xdut.vbias) v(xdut.vcm) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn) v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)
let en = v(en)
let supply = v(vdd)
let current = -i(vdd)
let vbias = v(xdut.vbias)
let vcm = v(xdut.vcm)
let ifip = v(xdut.ifip)
let ifin = v(xdut.ifin)
let ifqp = v(xdut.ifqp)
let ifqn = v(xdut.ifqn)
let mip = v(xdut.mip)
let min = v(xdut.min)
let mqp = v(xdut.mqp)
let mqn = v(xdut.mqn)
wrdata powerdown.txt en supply current vbias vcm ifip ifin ifqp ifqn mip min mqp mqn
.endc
.end
