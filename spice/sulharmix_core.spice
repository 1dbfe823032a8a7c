* sulharmix_core: octature network and switch array

.subckt sulharmix_core LOP LON RET0 RET1 RET2 RET3 RET4 RET5 RET6 RET7 RFP RFN MIP MIN MQP MQN VSS
xoctature LOP LON PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VSS sulharmix_octature
xmixer PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 RET0 RET1 RET2 RET3 RET4 RET5 RET6 RET7 RFP RFN MIP MIN MQP MQN VSS sulharmix_mixer

* estimated wire loads, dropped once the core is drawn and extracted
cwph0 PH0 VSS 10f
cwph1 PH1 VSS 10f
cwph2 PH2 VSS 10f
cwph3 PH3 VSS 10f
cwph4 PH4 VSS 10f
cwph5 PH5 VSS 10f
cwph6 PH6 VSS 10f
cwph7 PH7 VSS 10f
cwlop LOP VSS 20f
cwlon LON VSS 20f
cwrfp RFP VSS 40f
cwrfn RFN VSS 40f
cwmip MIP VSS 20f
cwmin MIN VSS 20f
cwmqp MQP VSS 20f
cwmqn MQN VSS 20f
.ends
