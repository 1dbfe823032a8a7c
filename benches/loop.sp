sulharmix IF amplifier loop bench
.include $ROOT/benches/sources.spice
.option num_threads=1

vdd VDD 0 {vdd}
vsupply VDD VDDI 0
vrefsupply REFSUPPLY 0 {vdd}
xiref IREF VDD REFSUPPLY reference
xbias IREF VCM VBIAS IAMPI IAMPQ VDD PD VDD 0 sulharmix_bias

* I mixer as a source, 300 ohm of switch and the 2 pF shunts
* The series switches open the source for the state in which no mixer switch conducts (LO off, or a Q
* state in test mode), where the feedback factor is highest. W 40 adds about 20 ohm when on.
vsrcp MIC SRCIP dc 0 ac 0
vsrcn MIC SRCIN dc 0 ac 0
xrswip SRCIP SWIP 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswin SRCIN SWIN 0 sky130_fd_pr__res_high_po W=5 L=3.33
vdrive DRIVE 0 {vdd}
xswip MIP DRIVE SWIP 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xswin MIN DRIVE SWIN 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcsip MIP 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xcsin MIN 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* amplifier under test, trims at the reset code
xfbi MIP MIN INIP ININ IFIP IFIN CMSI
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampi INIP ININ OUTP OUTN CMSI VCM IAMPI PD VDDI 0 sulharmix_ifamp
cwinip INIP 0 10f
cwinin ININ 0 10f

* Tian probes, one in each output
vprobep OUTP IFIP dc 0 ac 0
vproben OUTN IFIN dc 0 ac 0
iprobep 0 IFIP dc 0 ac 0
iproben 0 IFIN dc 0 ac 0

* Q path, closed, so the combiner sees its real drive
xrswqp MQC MQP 0 sky130_fd_pr__res_high_po W=5 L=3.33
xrswqn MQC MQN 0 sky130_fd_pr__res_high_po W=5 L=3.33
xcsqp MQP 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xcsqn MQN 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xfbq MQP MQN INQP INQN IFQP IFQN CMSQ
+ 0 0 0 0 0 0 0 0 0 0 0 VDD 0 sulharmix_iffb
xampq INQP INQN IFQP IFQN CMSQ VCM IAMPQ PD VDD 0 sulharmix_ifamp
cwinqp INQP 0 10f
cwinqn INQN 0 10f

* combiner with the IF load
xcombiner IFIP IFQP IFIN IFQN IFP IFN 0 sulharmix_combiner
xrload IFP IFN 0 sky130_fd_pr__res_high_po W=1 L=29.6
xcload IFP IFN sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* wire and the open test-mux gate
cwifip IFIP 0 50f
cwifin IFIN 0 50f
cwifqp IFQP 0 50f
cwifqn IFQN 0 50f
cwifp IFP 0 30f
cwifn IFN 0 30f

.control
set num_threads=1
op

* operating point figures
* The tail margin is the source-drain voltage of MTAIL less the vdsat that the model reports for it.
* MTAIL is reached by its schematic name, so a renumbered netlist stops the run with an error here.
let supply_op_ma = i(vsupply) * 1e3
let vsd_tail = v(vddi) - v(xampi.tail)
let vdsat_tail = abs(@m.xampi.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = (vsd_tail - vdsat_tail) * 1e3
let cm_offset_mv = ((v(ifip) + v(ifin)) / 2 - v(vcm)) * 1e3
let vcm_v = v(vcm)
print supply_op_ma tail_margin_mv vsd_tail vdsat_tail cm_offset_mv vcm_v

* each loop in both source states, driven first
* A state's loop gain is taken from its four probe runs; the closed-loop gain needs the driven source.
set state = driven
foreach open 0 1
  if $open = 1
    set state = open
    alter @vdrive[dc] = 0
  end

  * differential loop, series voltage then shunt current
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 180
  ac dec 40 1e4 1e10
  set voltage_dm = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac dec 40 1e4 1e10
  set current_dm = $curplot

  * common-mode loop
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @iproben[acphase] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 0
  ac dec 40 1e4 1e10
  set voltage_cm = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac dec 40 1e4 1e10
  set current_cm = $curplot
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0

  * loop gain (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -va/vb from the voltage run and Ti = ia/ib
  * from the current run, where ia flows into the amplifier pin and ib into the rest of the loop
  let tv_dm = -({$voltage_dm}.v(outp) - {$voltage_dm}.v(outn)) / ({$voltage_dm}.v(ifip) - {$voltage_dm}.v(ifin))
  let ia_dm = -({$current_dm}.i(vprobep) - {$current_dm}.i(vproben))
  let ti_dm = ia_dm / (2 - ia_dm)
  let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
  let tv_cm = -({$voltage_cm}.v(outp) + {$voltage_cm}.v(outn)) / ({$voltage_cm}.v(ifip) + {$voltage_cm}.v(ifin))
  let ia_cm = -({$current_cm}.i(vprobep) + {$current_cm}.i(vproben))
  let ti_cm = ia_cm / (2 - ia_cm)
  let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
  let t_dm_db = db(t_dm)
  let t_cm_db = db(t_cm)
  let t_dm_deg = cph(t_dm) * 180 / pi
  let t_cm_deg = cph(t_cm) * 180 / pi
  set loop_{$state} = $curplot

  let dm_unity = -1
  let cm_unity = -1
  meas ac dm_unity when t_dm_db=0 fall=1
  meas ac cm_unity when t_cm_db=0 fall=1
  if dm_unity < 0
    echo "error: no unity crossing of the differential loop, $state source"
    quit 1
  end
  if cm_unity < 0
    echo "error: no unity crossing of the common-mode loop, $state source"
    quit 1
  end
  meas ac dm_phase find t_dm_deg at=dm_unity
  meas ac cm_phase find t_cm_deg at=cm_unity
  * 10 kHz stands for DC
  meas ac dm_dc find t_dm_db at=1e4
  meas ac cm_dc find t_cm_db at=1e4
  let dm_margin = 180 + dm_phase
  let cm_margin = 180 + cm_phase
  let dm_unity_mhz = dm_unity / 1e6
  let cm_unity_mhz = cm_unity / 1e6
  set dm_margin_{$state} = "$&dm_margin"
  set cm_margin_{$state} = "$&cm_margin"
  set dm_unity_{$state} = "$&dm_unity_mhz"
  set cm_unity_{$state} = "$&cm_unity_mhz"
  set dm_dc_{$state} = "$&dm_dc"
  set cm_dc_{$state} = "$&cm_dc"

  * closed loop, mixer drive
  if $open = 0
    alter @vsrcp[acmag] = 0.5
    alter @vsrcn[acmag] = 0.5
    alter @vsrcn[acphase] = 180
    ac dec 40 1e4 1e10
    alter @vsrcp[acmag] = 0
    alter @vsrcn[acmag] = 0
    let gain_db = db(v(ifip) - v(ifin))
    meas ac if_gain find gain_db at=16e6
    meas ac if_gain_low find gain_db at=1e5
    let if_gain_error = if_gain - if_gain_low
    set if_gain = "$&if_gain"
    set if_gain_error = "$&if_gain_error"
  end
end

setplot $loop_driven
let t_dm_open_db = {$loop_open}.t_dm_db
let t_dm_open_deg = {$loop_open}.t_dm_deg
let t_cm_open_db = {$loop_open}.t_cm_db
let t_cm_open_deg = {$loop_open}.t_cm_deg
set wr_singlescale
set wr_vecnames
wrdata loop.txt t_dm_db t_dm_deg t_cm_db t_cm_deg t_dm_open_db t_dm_open_deg t_cm_open_db t_cm_open_deg

* the lower margin of the two states is the loop's
let dm_margin_deg = $dm_margin_driven
if $dm_margin_open < $dm_margin_driven
  let dm_margin_deg = $dm_margin_open
end
let cm_margin_deg = $cm_margin_driven
if $cm_margin_open < $cm_margin_driven
  let cm_margin_deg = $cm_margin_open
end
echo "dm_margin_driven_deg = $dm_margin_driven"
echo "dm_margin_open_deg = $dm_margin_open"
echo "cm_margin_driven_deg = $cm_margin_driven"
echo "cm_margin_open_deg = $cm_margin_open"
echo "dm_unity_mhz = $dm_unity_driven"
echo "dm_unity_open_mhz = $dm_unity_open"
echo "cm_unity_mhz = $cm_unity_driven"
echo "cm_unity_open_mhz = $cm_unity_open"
echo "dm_dc_gain_db = $dm_dc_driven"
echo "cm_dc_gain_db = $cm_dc_driven"
echo "if_gain_db = $if_gain"
echo "if_gain_error_db = $if_gain_error"
print dm_margin_deg cm_margin_deg
.endc
.end
