sulharmix model bench, IF amplifiers with their combiner load, and the combiner driven one input at a time
.include $ROOT/benches/sources.spice
.option num_threads=1

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference
xbias IREF VCM VBIAS IAMPI IAMPQ VDD PD VDD 0 sulharmix_bias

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

* both IF amplifiers with the trims at the reset code, the combiner and the IF load
xfbi MIP MIN INIP ININ IFIP IFIN CMSI
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampi INIP ININ IFIP IFIN CMSI VCM IAMPI PD VDD 0 sulharmix_ifamp
xfbq MQP MQN INQP INQN IFQP IFQN CMSQ
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampq INQP INQN IFQP IFQN CMSQ VCM IAMPQ PD VDD 0 sulharmix_ifamp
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

* combiner alone, one copy for each input, the other three held at the common mode
vcm cm 0 {vdd / 3}
vdrive0 drive0 0 dc {vdd / 3} ac 1
xcombiner0 drive0 cm cm cm op0 on0 0 sulharmix_combiner
rload0 op0 on0 10k
cload0 op0 on0 1p
cwop0 op0 0 30f
cwon0 on0 0 30f

vdrive1 drive1 0 dc {vdd / 3} ac 1
xcombiner1 cm drive1 cm cm op1 on1 0 sulharmix_combiner
rload1 op1 on1 10k
cload1 op1 on1 1p
cwop1 op1 0 30f
cwon1 on1 0 30f

vdrive2 drive2 0 dc {vdd / 3} ac 1
xcombiner2 cm cm drive2 cm op2 on2 0 sulharmix_combiner
rload2 op2 on2 10k
cload2 op2 on2 1p
cwop2 op2 0 30f
cwon2 on2 0 30f

vdrive3 drive3 0 dc {vdd / 3} ac 1
xcombiner3 cm cm cm drive3 op3 on3 0 sulharmix_combiner
rload3 op3 on3 10k
cload3 op3 on3 1p
cwop3 op3 0 30f
cwon3 on3 0 30f

.save v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
+ v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3)

.control
set num_threads=1
set numdgt=12

* responses over the IF channel and well beyond it
ac dec 20 1meg 40meg
let ifamp_i = (v(ifip) - v(ifin)) / (v(mip) - v(min))
let ifamp_q = (v(ifqp) - v(ifqn)) / (v(mqp) - v(mqn))
let ifamp_i_re = real(ifamp_i)
let ifamp_i_im = imag(ifamp_i)
let ifamp_q_re = real(ifamp_q)
let ifamp_q_im = imag(ifamp_q)
let combiner0_re = real(v(op0) - v(on0))
let combiner0_im = imag(v(op0) - v(on0))
let combiner1_re = real(v(op1) - v(on1))
let combiner1_im = imag(v(op1) - v(on1))
let combiner2_re = real(v(op2) - v(on2))
let combiner2_im = imag(v(op2) - v(on2))
let combiner3_re = real(v(op3) - v(on3))
let combiner3_im = imag(v(op3) - v(on3))
set wr_singlescale
set wr_vecnames
wrdata ifamp_ac.txt ifamp_i_re ifamp_i_im ifamp_q_re ifamp_q_im
wrdata combiner_ac.txt combiner0_re combiner0_im combiner1_re combiner1_im combiner2_re combiner2_im combiner3_re combiner3_im

* eleven levels of the compression sweep
tran 0.2n 4125n 0 0.2n
linearize v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
wrdata sweep.txt v(mip) v(min) v(mqp) v(mqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
