* testmode bench circuit, shared by the sequencer transient and the .ac reference

vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference

* LO source off, its two 50 ohm stay
rlop LOP 0 50
rlon LON 0 50

* tester tone, 40 mV differential at 1 MHz, AC-coupled
* 100 pF settles the RF nodes in about 0.2 us after a state change moves their DC, well inside the settling microsecond
vtonep tonep 0 dc 0 ac 0.5 sin(0 20m 1e6)
vtonen tonen 0 dc 0 ac 0.5 180 sin(0 -20m 1e6)
rtonep tonep tonepc 50
rtonen tonen tonenc 50
ccouplep tonepc RFP 100p
ccouplen tonenc RFN 100p

* loads
rif IFP IFN 10k
cif IFP IFN 1p
rtest TEST 0 1meg
ctest TEST 0 10p

xdut LOP LON RFP RFN IFP IFN IREF TEST
+ ret_on0 ret_on1 ret_on2 ret_on3 ret_on4 ret_on5 ret_on6 ret_on7
+ ret_off0 ret_off1 ret_off2 ret_off3 ret_off4 ret_off5 ret_off6 ret_off7
+ mux_sel0 mux_sel1 mux_sel2 mux_sel3 mux_sel4
+ gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4
+ phase_trim0 phase_trim1 phase_trim2 phase_trim3 phase_trim4
+ VDD sideband VDD 0 sulharmix

* logic output resistance
ron0 fon0 ret_on0 500
ron1 fon1 ret_on1 500
ron2 fon2 ret_on2 500
ron3 fon3 ret_on3 500
ron4 fon4 ret_on4 500
ron5 fon5 ret_on5 500
ron6 fon6 ret_on6 500
ron7 fon7 ret_on7 500
roff0 foff0 ret_off0 500
roff1 foff1 ret_off1 500
roff2 foff2 ret_off2 500
roff3 foff3 ret_off3 500
roff4 foff4 ret_off4 500
roff5 foff5 ret_off5 500
roff6 foff6 ret_off6 500
roff7 foff7 ret_off7 500
rsel0 fsel0 mux_sel0 500
rsel1 fsel1 mux_sel1 500
rsel2 fsel2 mux_sel2 500
rsel3 fsel3 mux_sel3 500
rsel4 fsel4 mux_sel4 500
rgain0 fgain0 gain_trim0 500
rgain1 fgain1 gain_trim1 500
rgain2 fgain2 gain_trim2 500
rgain3 fgain3 gain_trim3 500
rgain4 fgain4 gain_trim4 500
rphase0 fphase0 phase_trim0 500
rphase1 fphase1 phase_trim1 500
rphase2 fphase2 phase_trim2 500
rphase3 fphase3 phase_trim3 500
rphase4 fphase4 phase_trim4 500
rsideband fsideband sideband 500
