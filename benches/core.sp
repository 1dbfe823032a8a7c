sulharmix core bench
.include $ROOT/benches/sources.spice
.include $ROOT/spice/sulharmix_core.spice
.option num_threads=1

vdd VDD 0 {vdd}
iref VDD IREF 20u
xbias IREF VCM VBIAS IAMPI IAMPQ VDD 0 sulharmix_bias
vampi IAMPI 0 0.9
vampq IAMPQ 0 0.9

xlo LOP LON lo_source
xcore LOP LON VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS VBIAS RFP RFN MIP MIN MQP MQN 0 sulharmix_core

* wanted tone, -30 dBm available, through the balun
vrf rfsrc 0 sin(0 0.02 2.456e9)
rrf rfsrc RFIN 50
xbalun RFIN RFP RFN balun

* amplifier inputs: Rin of 2 kohm to the common mode, the first-cut load until the amplifier lands
xrinip MIP VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinin MIN VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinqp MQP VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinqn MQN VCM 0 sky130_fd_pr__res_high_po W=1.41 L=7.45

.control
set num_threads=1
tran 10p 450n 0 5p
linearize v(mip) v(min) v(mqp) v(mqn) v(xcore.xmixer.g0) v(xcore.xmixer.g1) v(xcore.xmixer.g2) v(xcore.xmixer.g3) v(xcore.xmixer.g4) v(xcore.xmixer.g5) v(xcore.xmixer.g6) v(xcore.xmixer.g7)

* whole cycles of LO, RF and IF in the 250 ns window
let window = (time ge 200n) * (time lt 450n)
let weight = mean(window)
let vi = v(mip) - v(min)
let vq = v(mqp) - v(mqn)
let wif = 2 * pi * 16e6
let ia = 2 * mean(vi * cos(wif * time) * window) / weight
let ib = 2 * mean(vi * sin(wif * time) * window) / weight
let qa = 2 * mean(vq * cos(wif * time) * window) / weight
let qb = 2 * mean(vq * sin(wif * time) * window) / weight
let iamp = sqrt(ia * ia + ib * ib)
let qamp = sqrt(qa * qa + qb * qb)
let iphase = 180 / pi * atan(-ib / ia) + 180 * (ia lt 0)
let qphase = 180 / pi * atan(-qb / qa) + 180 * (qa lt 0)
let phase_error = qphase - iphase - 90
let phase_error = phase_error - 360 * (phase_error gt 180) + 360 * (phase_error le -180)
let ratio = qamp / iamp
let cosine = cos(phase_error * pi / 180)
let irr = 10 * log10((1 + 2 * ratio * cosine + ratio * ratio) / (1 - 2 * ratio * cosine + ratio * ratio))
let mismatch = 20 * log10(ratio)

* gate phases at the LO against 45 degree steps
let wlo = 2 * pi * 1.22e9
let spread = 0
let reference = 0
let k = 0
while k lt 8
  let gate = v(xcore.xmixer.g{$&k})
  let ga = 2 * mean(gate * cos(wlo * time) * window) / weight
  let gb = 2 * mean(gate * sin(wlo * time) * window) / weight
  let gphase = 180 / pi * atan(-gb / ga) + 180 * (ga lt 0)
  if k eq 0
    let reference = gphase
  end
  let deviation = gphase - reference + 45 * k
  let deviation = deviation - 360 * (deviation gt 180) + 360 * (deviation le -180)
  let deviation = abs(deviation)
  if deviation gt spread
    let spread = deviation
  end
  let gamp = sqrt(ga * ga + gb * gb)
  echo "gate{$&k}_amplitude_v = $&gamp"
  let k = k + 1
end

if iamp le 0 or qamp le 0
  echo "error: no IF tone"
  quit 1
end
echo "irr_db = $&irr"
echo "mismatch_db = $&mismatch"
echo "phase_error_deg = $&phase_error"
echo "phase_spread_deg = $&spread"
echo "if_i_amplitude_v = $&iamp"
.endc
.end
