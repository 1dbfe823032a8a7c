sulharmix model bench, IF amplifiers with their combiner load, and the combiner's sequence response
.option num_threads=1

vdd VDD 0 {vdd}
iref VDD IREF 20u
xbias IREF VCM VBIAS IAMPI IAMPQ VDD 0 sulharmix_bias

* Mixer as a source, 300 ohm of switch and four 15.75 um shunt units a node. The level rises 3 dB
* every 375 ns (six IF cycles, so each step falls on a zero crossing) from 20 mV differential.
.param sweep_step=375n
.func level(t) {0.02 * pow(2, floor(t / sweep_step) / 2)}
bsrcip MIC SIP v = 0.5 * level(time) * sin(2 * pi * 16e6 * time)
bsrcin MIC SIN v = -0.5 * level(time) * sin(2 * pi * 16e6 * time)
bsrcqp MIC SQP v = 0.5 * level(time) * cos(2 * pi * 16e6 * time)
bsrcqn MIC SQN v = -0.5 * level(time) * cos(2 * pi * 16e6 * time)
vacip SIP ACIP dc 0 ac 0.5 0
vacin SIN ACIN dc 0 ac 0.5 180
vacqp SQP ACQP dc 0 ac 0.5 90
vacqn SQN ACQN dc 0 ac 0.5 270
xrswip ACIP MIP 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswin ACIN MIN 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswqp ACQP MQP 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswqn ACQN MQN 0 sky130_fd_pr__res_high_po W=5 L=3.33
xcsip1 MIP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsip2 MIP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsip3 MIP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsip4 MIP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsin1 MIN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsin2 MIN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsin3 MIN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsin4 MIN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqp1 MQP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqp2 MQP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqp3 MQP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqp4 MQP 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqn1 MQN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqn2 MQN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqn3 MQN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75
xcsqn4 MQN 0 sky130_fd_pr__cap_mim_m3_1 W=15.75 L=15.75

* both IF amplifiers, the combiner and the IF load
xfbi MIP MIN INIP ININ IFIP IFIN CMSI 0 sulharmix_iffb
xampi INIP ININ IFIP IFIN CMSI VCM IAMPI VDD 0 sulharmix_ifamp
xfbq MQP MQN INQP INQN IFQP IFQN CMSQ 0 sulharmix_iffb
xampq INQP INQN IFQP IFQN CMSQ VCM IAMPQ VDD 0 sulharmix_ifamp
xcombiner IFIP IFQP IFIN IFQN IFP IFN 0 sulharmix_combiner
rload IFP IFN 10k
cload IFP IFN 1p

* wire and the open test-mux gate
cwinip INIP 0 10f
cwinin ININ 0 10f
cwinqp INQP 0 10f
cwinqn INQN 0 10f
cwifip IFIP 0 50f
cwifin IFIN 0 50f
cwifqp IFQP 0 50f
cwifqn IFQN 0 50f
cwifp IFP 0 30f
cwifn IFN 0 30f

* combiner alone, one copy on each sequence, unit differential I and Q
vwip wip 0 dc {vdd / 3} ac 0.5 0
vwqp wqp 0 dc {vdd / 3} ac 0.5 90
vwin win 0 dc {vdd / 3} ac 0.5 180
vwqn wqn 0 dc {vdd / 3} ac 0.5 270
xwanted wip wqp win wqn wop won 0 sulharmix_combiner
rwload wop won 10k
cwload wop won 1p
cwopw wop 0 30f
cwonw won 0 30f

vuip uip 0 dc {vdd / 3} ac 0.5 0
vuqp uqp 0 dc {vdd / 3} ac 0.5 270
vuin uin 0 dc {vdd / 3} ac 0.5 180
vuqn uqn 0 dc {vdd / 3} ac 0.5 90
xunwanted uip uqp uin uqn uop uon 0 sulharmix_combiner
ruload uop uon 10k
cuload uop uon 1p
cwopu uop 0 30f
cwonu uon 0 30f

.save v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(wop) v(won) v(uop) v(uon)

.control
set num_threads=1
set numdgt=12

ac lin 1 16meg 16meg
let ifamp_i = (v(ifip) - v(ifin)) / (v(mip) - v(min))
let ifamp_q = (v(ifqp) - v(ifqn)) / (v(mqp) - v(mqn))
let wanted = v(wop) - v(won)
let unwanted = v(uop) - v(uon)
let ifamp_i_gain_re = real(ifamp_i)
let ifamp_i_gain_im = imag(ifamp_i)
let ifamp_q_gain_re = real(ifamp_q)
let ifamp_q_gain_im = imag(ifamp_q)
let combiner_wanted_re = real(wanted)
let combiner_wanted_im = imag(wanted)
let combiner_unwanted_re = real(unwanted)
let combiner_unwanted_im = imag(unwanted)
print ifamp_i_gain_re ifamp_i_gain_im ifamp_q_gain_re ifamp_q_gain_im
print combiner_wanted_re combiner_wanted_im combiner_unwanted_re combiner_unwanted_im

* eleven levels of the compression sweep
tran 0.2n 4125n 0 0.2n
set wr_singlescale
set wr_vecnames
linearize v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
wrdata sweep.txt v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
