sulharmix trim steps, Q against I at 16 MHz over every gain and phase code
.include $ROOT/benches/sources.spice
.option num_threads=1
.csparam supply={vdd}

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference
xbias IREF VCM VBIAS IAMPI IAMPQ VDD PD VDD 0 sulharmix_bias

* mixers as sources, 300 ohm of switch and the 2 pF shunts, both paths driven alike
vsip SIP MIC dc 0 ac 0.5
vsin SIN MIC dc 0 ac 0.5 180
vsqp SQP MIC dc 0 ac 0.5
vsqn SQN MIC dc 0 ac 0.5 180
xrswip SIP MIP 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswin SIN MIN 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswqp SQP MQP 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswqn SQN MQN 0 sky130_fd_pr__res_high_po W=5 L=3.33
xcsip MIP 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xcsin MIN 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xcsqp MQP 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xcsqn MQN 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* trim pins, stepped from the control section
vgain0 GAIN_TRIM0 0 0
vgain1 GAIN_TRIM1 0 0
vgain2 GAIN_TRIM2 0 0
vgain3 GAIN_TRIM3 0 0
vgain4 GAIN_TRIM4 0 0
vphase0 PHASE_TRIM0 0 0
vphase1 PHASE_TRIM1 0 0
vphase2 PHASE_TRIM2 0 0
vphase3 PHASE_TRIM3 0 0
vphase4 PHASE_TRIM4 0 0

* IF amplifiers as in the top level, the I path at the reset code
xfbi MIP MIN INIP ININ IFIP IFIN CMSI
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampi INIP ININ IFIP IFIN CMSI VCM IAMPI PD VDD 0 sulharmix_ifamp
xfbq MQP MQN INQP INQN IFQP IFQN CMSQ
+ GAIN_TRIM0 GAIN_TRIM1 GAIN_TRIM2 GAIN_TRIM3 GAIN_TRIM4
+ PHASE_TRIM0 PHASE_TRIM1 PHASE_TRIM2 PHASE_TRIM3 PHASE_TRIM4 0 VDD 0 sulharmix_iffb
xampq INQP INQN IFQP IFQN CMSQ VCM IAMPQ PD VDD 0 sulharmix_ifamp

* combiner, IF load, the open test mux with the tester on TEST, and wire
xcombiner IFIP IFQP IFIN IFQN IFP IFN 0 sulharmix_combiner
rload IFP IFN 10k
cload IFP IFN 1p
xtestmux IFIP IFIN IFQP IFQN VBIAS 0 0 0 0 0 TEST VDD 0 sulharmix_testmux
rtest TEST 0 1meg
ctest TEST 0 10p
cwinip INIP 0 10f
cwinin ININ 0 10f
cwinqp INQP 0 10f
cwinqn INQN 0 10f
cwifip IFIP 0 40f
cwifin IFIN 0 40f
cwifqp IFQP 0 40f
cwifqn IFQN 0 40f
cwifp IFP 0 30f
cwifn IFN 0 30f
cwtest TEST 0 50f

* Each analysis carries its own index on this node, so an .ac that fails and leaves the
* previous plot current is caught instead of read twice.
vmark mark 0 dc 0 ac 0
rmark mark 0 1k

.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(mark)

.control
set num_threads=1
set numdgt=8

* gain codes -16 to +15 with the phase code at 0, then the phase codes with the gain code at 0
let gain_sweep_db = vector(32) * 0
let gain_sweep_delay_deg = vector(32) * 0
let phase_sweep_db = vector(32) * 0
let phase_sweep_delay_deg = vector(32) * 0
let runs = 0
foreach trim gain phase
  let index = 0
  while index < 32
    let code = index - 16
    let unsigned = code - 32 * floor(code / 32)
    let bit = 0
    while bit < 5
      let level = supply * (floor(unsigned / 2^bit) - 2 * floor(unsigned / 2^(bit + 1)))
      let number = bit
      alter @v{$trim}{$&number}[dc] = $&level
      let bit = bit + 1
    end
    let runs = runs + 1
    alter @vmark[acmag] = $&runs
    ac lin 1 16meg 16meg
    if abs(mag(v(mark)) - runs) > 1e-6
      echo "error: the .ac of $trim code $&code did not run"
      quit 1
    end

    * Q against I, the delay positive when Q lags
    let ratio = (v(ifqp) - v(ifqn)) / (v(ifip) - v(ifin))
    let {$trim}_sweep_db[index] = db(ratio)
    let {$trim}_sweep_delay_deg[index] = -ph(ratio) * 180 / pi
    destroy $curplot
    let index = index + 1
  end

  * back to the reset code before the other sweep
  let bit = 0
  while bit < 5
    let number = bit
    alter @v{$trim}{$&number}[dc] = 0
    let bit = bit + 1
  end
end

* steps of each sweep
let gain_steps = gain_sweep_db[1,31] - gain_sweep_db[0,30]
let phase_steps = phase_sweep_delay_deg[1,31] - phase_sweep_delay_deg[0,30]
let gain_range_db = gain_sweep_db[31] - gain_sweep_db[0]
let gain_step_db = gain_range_db / 31
let gain_step_max_db = vecmax(gain_steps)
let gain_step_min_db = vecmin(gain_steps)
let gain_step_max_ratio = gain_step_max_db / gain_step_db
let gain_step_min_ratio = gain_step_min_db / gain_step_db
let phase_range_deg = phase_sweep_delay_deg[31] - phase_sweep_delay_deg[0]
let phase_step_deg = phase_range_deg / 31
let phase_step_max_deg = vecmax(phase_steps)
let phase_step_min_deg = vecmin(phase_steps)
let phase_step_max_ratio = phase_step_max_deg / phase_step_deg
let phase_step_min_ratio = phase_step_min_deg / phase_step_deg

* cross terms, code +15 against -16
let phase_over_gain_range_deg = gain_sweep_delay_deg[31] - gain_sweep_delay_deg[0]
let phase_per_gain_code_deg = phase_over_gain_range_deg / 31
let gain_over_phase_range_db = phase_sweep_db[31] - phase_sweep_db[0]
let gain_per_phase_code_db = gain_over_phase_range_db / 31

* Q against I at the reset code, where both paths carry the half-scale trim
let reset_gain_mismatch_db = gain_sweep_db[16]
let reset_delay_deg = gain_sweep_delay_deg[16]

echo "gain_step_db = $&gain_step_db"
echo "gain_step_max_db = $&gain_step_max_db"
echo "gain_step_min_db = $&gain_step_min_db"
echo "gain_step_max_ratio = $&gain_step_max_ratio"
echo "gain_step_min_ratio = $&gain_step_min_ratio"
echo "gain_range_db = $&gain_range_db"
echo "phase_step_deg = $&phase_step_deg"
echo "phase_step_max_deg = $&phase_step_max_deg"
echo "phase_step_min_deg = $&phase_step_min_deg"
echo "phase_step_max_ratio = $&phase_step_max_ratio"
echo "phase_step_min_ratio = $&phase_step_min_ratio"
echo "phase_range_deg = $&phase_range_deg"
echo "phase_per_gain_code_deg = $&phase_per_gain_code_deg"
echo "phase_over_gain_range_deg = $&phase_over_gain_range_deg"
echo "gain_per_phase_code_db = $&gain_per_phase_code_db"
echo "gain_over_phase_range_db = $&gain_over_phase_range_db"
echo "reset_gain_mismatch_db = $&reset_gain_mismatch_db"
echo "reset_delay_deg = $&reset_delay_deg"

* both sweeps for the record; wrdata cannot write vectors of the constants plot
set width=160
let trim_code = vector(32) - 16
print trim_code gain_sweep_db gain_sweep_delay_deg phase_sweep_db phase_sweep_delay_deg > trim_sweeps.txt
.endc
.end
