* sulharmix: sub-harmonic Hartley image-reject downconverter

.subckt sulharmix LOP LON RFP RFN IFP IFN IREF TEST
+ RET_ON0 RET_ON1 RET_ON2 RET_ON3 RET_ON4 RET_ON5 RET_ON6 RET_ON7
+ RET_OFF0 RET_OFF1 RET_OFF2 RET_OFF3 RET_OFF4 RET_OFF5 RET_OFF6 RET_OFF7
+ MUX_SEL0 MUX_SEL1 MUX_SEL2 MUX_SEL3 MUX_SEL4
+ GAIN_TRIM0 GAIN_TRIM1 GAIN_TRIM2 GAIN_TRIM3 GAIN_TRIM4
+ PHASE_TRIM0 PHASE_TRIM1 PHASE_TRIM2 PHASE_TRIM3 PHASE_TRIM4 EN SIDEBAND VDD VSS

* bias
xbias IREF VCM VBIAS IAMPI IAMPQ EN PD VDD VSS sulharmix_bias

* octature network and switch array
xcore LOP LON RET0 RET1 RET2 RET3 RET4 RET5 RET6 RET7 RFP RFN MIP MIN MQP MQN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 G0 G1 G2 G3 G4 G5 G6 G7 VSS sulharmix_core

* IF amplifiers
* I path at the reset code and straight, so both paths carry the half-scale trim and the crossing
xfbi MIP MIN INIP ININ IFIP IFIN CMSI
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS sulharmix_iffb
xampi INIP ININ IFIP IFIN CMSI VCM IAMPI PD VDD VSS sulharmix_ifamp
xfbq MQP MQN INQP INQN IFQP IFQN CMSQ
+ GAIN_TRIM0 GAIN_TRIM1 GAIN_TRIM2 GAIN_TRIM3 GAIN_TRIM4
+ PHASE_TRIM0 PHASE_TRIM1 PHASE_TRIM2 PHASE_TRIM3 PHASE_TRIM4 SIDEBAND VDD VSS sulharmix_iffb
xampq INQP INQN IFQP IFQN CMSQ VCM IAMPQ PD VDD VSS sulharmix_ifamp

* combiner, wanted sequence to IFP and IFN
xcombiner IFIP IFQP IFIN IFQN IFP IFN VSS sulharmix_combiner

* return selectors
xret0 RET_ON0 RET_OFF0 VBIAS RET0 VDD VSS sulharmix_return
xret1 RET_ON1 RET_OFF1 VBIAS RET1 VDD VSS sulharmix_return
xret2 RET_ON2 RET_OFF2 VBIAS RET2 VDD VSS sulharmix_return
xret3 RET_ON3 RET_OFF3 VBIAS RET3 VDD VSS sulharmix_return
xret4 RET_ON4 RET_OFF4 VBIAS RET4 VDD VSS sulharmix_return
xret5 RET_ON5 RET_OFF5 VBIAS RET5 VDD VSS sulharmix_return
xret6 RET_ON6 RET_OFF6 VBIAS RET6 VDD VSS sulharmix_return
xret7 RET_ON7 RET_OFF7 VBIAS RET7 VDD VSS sulharmix_return

* test mux
xtestmux IFIP IFIN IFQP IFQN VBIAS MUX_SEL0 MUX_SEL1 MUX_SEL2 MUX_SEL3 MUX_SEL4 TEST VDD VSS sulharmix_testmux

* estimated wire loads
cwinip INIP VSS 10f
cwinin ININ VSS 10f
cwinqp INQP VSS 10f
cwinqn INQN VSS 10f
cwifip IFIP VSS 40f
cwifin IFIN VSS 40f
cwifqp IFQP VSS 40f
cwifqn IFQN VSS 40f
cwifp IFP VSS 30f
cwifn IFN VSS 30f
cwvbias VBIAS VSS 60f
cwvcm VCM VSS 60f
cwpd PD VSS 40f
cwret0 RET0 VSS 15f
cwret1 RET1 VSS 15f
cwret2 RET2 VSS 15f
cwret3 RET3 VSS 15f
cwret4 RET4 VSS 15f
cwret5 RET5 VSS 15f
cwret6 RET6 VSS 15f
cwret7 RET7 VSS 15f
cwtest TEST VSS 50f
.ends
