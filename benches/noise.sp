sulharmix noise figure estimate from .noise at static LO states
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ VDD 0 VDD 0 sulharmix

* LO as its two 50 ohm sources, driven only in the first .ac
vlop lopen 0 dc 0 ac 1.414
vlon lonen 0 dc 0 ac 1.414 180
rlop lopen LOP 50
rlon lonen LON 50

* the balun seen from the switches at the band: 100 ohm differential, AC-coupled.
* The static states take it at every frequency, and its resistors are noiseless
* so that the analyses give the noise the IP adds.
vrf rfep rfen dc 0 ac 0
rrfp rfep rfpc 50 noisy=0
rrfn rfen rfnc 50 noisy=0
crfp rfpc RFP 10n
crfn rfnc RFN 10n
rrfdcp rfep 0 1g noisy=0
rrfdcn rfen 0 1g noisy=0

* the next stage and the tester make no noise of the IP's
rload IFP IFN 10k noisy=0
cload IFP IFN 1p
rtest TEST 0 1meg noisy=0
ctest TEST 0 10p

* gate forcing, open until the static states
vforce0 gforce0 0 dc 0
vforce1 gforce1 0 dc 0
vforce2 gforce2 0 dc 0
vforce3 gforce3 0 dc 0
vforce4 gforce4 0 dc 0
vforce5 gforce5 0 dc 0
vforce6 gforce6 0 dc 0
vforce7 gforce7 0 dc 0
rforce0 gforce0 xdut.g0 1e12 noisy=0
rforce1 gforce1 xdut.g1 1e12 noisy=0
rforce2 gforce2 xdut.g2 1e12 noisy=0
rforce3 gforce3 xdut.g3 1e12 noisy=0
rforce4 gforce4 xdut.g4 1e12 noisy=0
rforce5 gforce5 xdut.g5 1e12 noisy=0
rforce6 gforce6 xdut.g6 1e12 noisy=0
rforce7 gforce7 xdut.g7 1e12 noisy=0

* poly resistor check, the Rin size alone, fed a current
icheck 0 rcheck dc 10u ac 1
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po W=2.85 L=8.48

.control
set num_threads=1
set filetype=ascii

* bias and the check resistor
op
let vbias = v(xdut.vbias)
let rpoly = v(rcheck) / 10u
set vbias = "$&vbias"
set rpoly = "$&rpoly"
echo "vbias $vbias" > noise.txt

noise v(rcheck) icheck lin 1 16meg 16meg
let polynoise = onoise_spectrum
echo "poly $rpoly $&polynoise" >> noise.txt

* gate phasors at the LO
ac lin 1 1.22g 1.22g
let m0 = mag(v(xdut.g0))
let m1 = mag(v(xdut.g1))
let m2 = mag(v(xdut.g2))
let m3 = mag(v(xdut.g3))
let m4 = mag(v(xdut.g4))
let m5 = mag(v(xdut.g5))
let m6 = mag(v(xdut.g6))
let m7 = mag(v(xdut.g7))
let p0 = ph(v(xdut.g0))
let p1 = ph(v(xdut.g1))
let p2 = ph(v(xdut.g2))
let p3 = ph(v(xdut.g3))
let p4 = ph(v(xdut.g4))
let p5 = ph(v(xdut.g5))
let p6 = ph(v(xdut.g6))
let p7 = ph(v(xdut.g7))
set m0 = "$&m0"
set p0 = "$&p0"
set m1 = "$&m1"
set p1 = "$&p1"
set m2 = "$&m2"
set p2 = "$&p2"
set m3 = "$&m3"
set p3 = "$&p3"
set m4 = "$&m4"
set p4 = "$&p4"
set m5 = "$&m5"
set p5 = "$&p5"
set m6 = "$&m6"
set p6 = "$&p6"
set m7 = "$&m7"
set p7 = "$&p7"
echo "gate 0 $m0 $p0" >> noise.txt
echo "gate 1 $m1 $p1" >> noise.txt
echo "gate 2 $m2 $p2" >> noise.txt
echo "gate 3 $m3 $p3" >> noise.txt
echo "gate 4 $m4 $p4" >> noise.txt
echo "gate 5 $m5 $p5" >> noise.txt
echo "gate 6 $m6 $p6" >> noise.txt
echo "gate 7 $m7 $p7" >> noise.txt

* sixteen static states over one LO cycle, each gate at VBIAS plus its LO value
alter vlop acmag = 0
alter vlon acmag = 0
alter vrf acmag = 1
alter rforce0 = 1e-3
alter rforce1 = 1e-3
alter rforce2 = 1e-3
alter rforce3 = 1e-3
alter rforce4 = 1e-3
alter rforce5 = 1e-3
alter rforce6 = 1e-3
alter rforce7 = 1e-3
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let theta = 2 * pi * $j / 16
  let g0 = $vbias + $m0 * cos(theta + $p0)
  let g1 = $vbias + $m1 * cos(theta + $p1)
  let g2 = $vbias + $m2 * cos(theta + $p2)
  let g3 = $vbias + $m3 * cos(theta + $p3)
  let g4 = $vbias + $m4 * cos(theta + $p4)
  let g5 = $vbias + $m5 * cos(theta + $p5)
  let g6 = $vbias + $m6 * cos(theta + $p6)
  let g7 = $vbias + $m7 * cos(theta + $p7)
  alter vforce0 dc = $&g0
  alter vforce1 dc = $&g1
  alter vforce2 dc = $&g2
  alter vforce3 dc = $&g3
  alter vforce4 dc = $&g4
  alter vforce5 dc = $&g5
  alter vforce6 dc = $&g6
  alter vforce7 dc = $&g7
  ac lin 1 16meg 16meg
  let hre = real(v(ifp) - v(ifn))
  let him = imag(v(ifp) - v(ifn))
  set hre = "$&hre"
  set him = "$&him"
  noise v(ifp, ifn) vrf lin 1 16meg 16meg 1
  let onoise = onoise_spectrum

  * each generator's share, for the budget in meas/noise.tcl
  write contributions_$j all
  let theta = 2 * pi * $j / 16
  echo "state $&theta $hre $him $&onoise" >> noise.txt
end
.endc
.end
