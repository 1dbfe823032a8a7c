sulharmix testmode, .ac reference of each state

* one gate at VDD and seven at VSS, the mux following the active gate as mux code 6 does
.param state=0 normal=0
.func match(a, b) {1 - min(1, abs(a - b))}
von0 fon0 0 {(1-normal)*vdd*match(state, 0)}
von1 fon1 0 {(1-normal)*vdd*match(state, 1)}
von2 fon2 0 {(1-normal)*vdd*match(state, 2)}
von3 fon3 0 {(1-normal)*vdd*match(state, 3)}
von4 fon4 0 {(1-normal)*vdd*match(state, 4)}
von5 fon5 0 {(1-normal)*vdd*match(state, 5)}
von6 fon6 0 {(1-normal)*vdd*match(state, 6)}
von7 fon7 0 {(1-normal)*vdd*match(state, 7)}
voff0 foff0 0 {(1-normal)*vdd*(1 - match(state, 0))}
voff1 foff1 0 {(1-normal)*vdd*(1 - match(state, 1))}
voff2 foff2 0 {(1-normal)*vdd*(1 - match(state, 2))}
voff3 foff3 0 {(1-normal)*vdd*(1 - match(state, 3))}
voff4 foff4 0 {(1-normal)*vdd*(1 - match(state, 4))}
voff5 foff5 0 {(1-normal)*vdd*(1 - match(state, 5))}
voff6 foff6 0 {(1-normal)*vdd*(1 - match(state, 6))}
voff7 foff7 0 {(1-normal)*vdd*(1 - match(state, 7))}
vsel0 fsel0 0 {(1-normal)*vdd*(match(state, 0) + match(state, 4))}
vsel1 fsel1 0 {(1-normal)*vdd*(match(state, 2) + match(state, 6))}
vsel2 fsel2 0 {(1-normal)*vdd*(match(state, 1) + match(state, 5))}
vsel3 fsel3 0 {(1-normal)*vdd*(match(state, 3) + match(state, 7))}
vsel4 fsel4 0 0

* trims at reset
vgain0 fgain0 0 0
vgain1 fgain1 0 0
vgain2 fgain2 0 0
vgain3 fgain3 0 0
vgain4 fgain4 0 0
vphase0 fphase0 0 0
vphase1 fphase1 0 0
vphase2 fphase2 0 0
vphase3 fphase3 0 0
vphase4 fphase4 0 0

* upper sideband
vsideband fsideband 0 0

* AC current into return 0 in normal operation, for the resistance of its VBIAS pass
iprobe 0 xdut.ret0 dc 0 ac {normal}

* operating points well inside the 0.1 mV that VBIAS must keep against the transient
.option reltol=1e-5

.control
set num_threads=1
set numdgt=12

echo "* state ifi_gain ifq_gain vbias_v" > testmode_reference.txt
foreach state 0 1 2 3 4 5 6 7
  alterparam state=$state
  reset
  save v(vdd) v(test) v(xdut.vbias) v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
  save v(xdut.ret0) v(xdut.ret1) v(xdut.ret2) v(xdut.ret3) v(xdut.ret4) v(xdut.ret5) v(xdut.ret6) v(xdut.ret7)
  op
  let k = $state
  let supply = v(vdd)
  let vbias = v(xdut.vbias)
  set vbias = "$&vbias"
  echo "state{$&k}_vbias_v = $&vbias"
  foreach gate 0 1 2 3 4 5 6 7
    let j = $gate
    let ret = v(xdut.ret$gate)
    echo "state{$&k}_ret{$&j}_v = $&ret"
    if j = k
      if ret < supply - 0.01
        set failed
        echo error: return $gate in state $state is not at VDD
      end
    else
      if ret > 0.01
        set failed
        echo error: return $gate in state $state is not at VSS
      end
    end
  end

  ac lin 1 1e6 1e6
  let ifi = mag(v(xdut.ifip) - v(xdut.ifin))
  let ifq = mag(v(xdut.ifqp) - v(xdut.ifqn))
  echo "$state $&ifi $&ifq $vbias" >> testmode_reference.txt

  * mux resistance from the phase of TEST against the tapped output, about 10 pF at TEST
  let path = $state - 4 * floor($state / 4)
  let tapped = v(xdut.ifip)
  if path = 1
    let tapped = v(xdut.ifqp)
  end
  if path = 2
    let tapped = v(xdut.ifin)
  end
  if path = 3
    let tapped = v(xdut.ifqn)
  end
  let ratio = v(test) / tapped
  let mux_ohm = -imag(ratio) / real(ratio) / (2 * pi * 1e6 * 10.06e-12)
  let k = $state
  echo "state{$&k}_mux_ohm = $&mux_ohm"
end

* normal operation, every return at VBIAS
alterparam normal=1
reset
save v(xdut.vbias) v(xdut.ret0)
ac lin 1 1e6 1e6
let normal_pass_ohm = mag(v(xdut.ret0) - v(xdut.vbias))
echo "normal_pass_ohm = $&normal_pass_ohm"

if $?failed
  quit 1
end
.endc
.end
