* sulharmix_core: octature network and switch array

.subckt sulharmix_core LOP LON RET0 RET1 RET2 RET3 RET4 RET5 RET6 RET7 RFP RFN MIP MIN MQP MQN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 G0 G1 G2 G3 G4 G5 G6 G7 VSS
xoctature LOP LON PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VSS sulharmix_octature
xmixer PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 RET0 RET1 RET2 RET3 RET4 RET5 RET6 RET7 RFP RFN MIP MIN MQP MQN
+ G0 G1 G2 G3 G4 G5 G6 G7 VSS sulharmix_mixer
.ends
