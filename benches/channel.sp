sulharmix channel, wanted tones 14 and 18 MHz above twice the LO, then their images
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* sequencer outputs as at reset, or one gate fully on and seven off as in test mode
.param state=0 normal=1
.func match(a, b) {1 - min(1, abs(a - b))}
von0 on0 0 {(1-normal)*vdd*match(state, 0)}
von1 on1 0 {(1-normal)*vdd*match(state, 1)}
von2 on2 0 {(1-normal)*vdd*match(state, 2)}
von3 on3 0 {(1-normal)*vdd*match(state, 3)}
von4 on4 0 {(1-normal)*vdd*match(state, 4)}
von5 on5 0 {(1-normal)*vdd*match(state, 5)}
von6 on6 0 {(1-normal)*vdd*match(state, 6)}
von7 on7 0 {(1-normal)*vdd*match(state, 7)}
voff0 off0 0 {(1-normal)*vdd*(1 - match(state, 0))}
voff1 off1 0 {(1-normal)*vdd*(1 - match(state, 1))}
voff2 off2 0 {(1-normal)*vdd*(1 - match(state, 2))}
voff3 off3 0 {(1-normal)*vdd*(1 - match(state, 3))}
voff4 off4 0 {(1-normal)*vdd*(1 - match(state, 4))}
voff5 off5 0 {(1-normal)*vdd*(1 - match(state, 5))}
voff6 off6 0 {(1-normal)*vdd*(1 - match(state, 6))}
voff7 off7 0 {(1-normal)*vdd*(1 - match(state, 7))}

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ on0 on1 on2 on3 on4 on5 on6 on7
+ off0 off1 off2 off3 off4 off5 off6 off7
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ VDD 0 VDD 0 sulharmix

xlo LOP LON lo_source

* -30 dBm available a tone from 50 ohm, the wanted pair until 700 ns and the image pair after it
brf rfsrc 0 v = time < 700e-9 ? 0.02 * (sin(2 * pi * 2.454e9 * time) + sin(2 * pi * 2.458e9 * time))
+ : 0.02 * (sin(2 * pi * 2.426e9 * time) + sin(2 * pi * 2.422e9 * time))
vrfac rfac rfsrc dc 0 ac 1
rrf rfac RFIN 50
xbalun RFIN RFP RFN balun

* IF load and the tester load on TEST
rload IFP IFN 10k
cload IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* mixer node over the RF pins at 1 MHz in each test state, LO at rest
foreach state 0 1 2 3 4 5 6 7
  alterparam normal=0
  alterparam state=$state
  reset
  save v(rfp) v(rfn) v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn)
  ac lin 1 1e6 1e6
  let k = $state
  let gain = mag(v(xdut.mip) - v(xdut.min)) / mag(v(rfp) - v(rfn))
  if k - 2 * floor(k / 2) = 1
    let gain = mag(v(xdut.mqp) - v(xdut.mqn)) / mag(v(rfp) - v(rfn))
  end
  echo "state{$&k}_switch_gain = $&gain"
  destroy all
end

* normal operation, wanted window 200 to 700 ns, image window 800 to 1300 ns
alterparam normal=1
reset
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 20p 1300n 200n 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata channel.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
