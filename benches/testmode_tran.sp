sulharmix testmode, sequencer transient

* The bench reads the register's width from the sequencer's RTL, so a longer register is still
* loaded in full. A word one bit short would leave TEST_EN clear.
.param register_width=$REGISTER_WIDTH
.csparam register_width={register_width}

* tester pins, 8 MHz clock with rising edges at n x 125 ns
* word e4 (test mode, mux code 6, 16 clocks a state), then zeros (observe off, trims at zero, upper sideband)
* shifts in on edges 1 to register_width and loads on the edge after
vclk clksource 0 pulse(0 {vdd} 124.5n 1n 1n 61.5n 125n)
vrst rstsource 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd})
vsen sensource 0 pwl(0 0 62n 0 63n {vdd} {register_width * 125n + 62n} {vdd} {register_width * 125n + 63n} 0)
vsdi sdisource 0 pwl(0 0 62n 0 63n {vdd} 437n {vdd} 438n 0 687n 0 688n {vdd} 812n {vdd} 813n 0)
rclk clksource clk 50
rrst rstsource rst_n 50
rsen sensource sen 50
rsdi sdisource sdi 50
cclk clk 0 1p
crst rst_n 0 1p
csen sen 0 1p
csdi sdi 0 1p

* sequencer, with sky130_fd_sc_hd output edges
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
* unknown outputs before the reset read low, which is normal operation
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=250p t_fall=250p)
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sulharmix_seq.vvp"]
aseq_in [clk rst_n sen sdi] [d_clk d_rst_n d_sen d_sdi] seq_adc
* icarus passes vector ports msb first
aseq [d_clk d_rst_n d_sen d_sdi]
+ [d_sdo d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0
+  d_off7 d_off6 d_off5 d_off4 d_off3 d_off2 d_off1 d_off0
+  d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+  d_gain4 d_gain3 d_gain2 d_gain1 d_gain0
+  d_phase4 d_phase3 d_phase2 d_phase1 d_phase0 d_sideband] seq_cosim
aseq_out [d_sdo d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7
+ d_off0 d_off1 d_off2 d_off3 d_off4 d_off5 d_off6 d_off7
+ d_sel0 d_sel1 d_sel2 d_sel3 d_sel4
+ d_gain0 d_gain1 d_gain2 d_gain3 d_gain4
+ d_phase0 d_phase1 d_phase2 d_phase3 d_phase4 d_sideband]
+ [sdo fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 foff0 foff1 foff2 foff3 foff4 foff5 foff6 foff7
+ fsel0 fsel1 fsel2 fsel3 fsel4 fgain0 fgain1 fgain2 fgain3 fgain4 fphase0 fphase1 fphase2 fphase3 fphase4
+ fsideband] seq_dac
csdo sdo 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(test) v(clk) v(vdd) v(xdut.vbias)
save v(xdut.ret0) v(xdut.ret1) v(xdut.ret2) v(xdut.ret3) v(xdut.ret4) v(xdut.ret5) v(xdut.ret6) v(xdut.ret7)
save v(fgain0) v(fgain1) v(fgain2) v(fgain3) v(fgain4) v(fphase0) v(fphase1) v(fphase2) v(fphase3) v(fphase4)
save v(fsideband)
let stop = (register_width + 121) * 125e-9 + 1.1e-6
tran 10n $&stop 0 10n
let half = 0.5 * v(vdd)[0]

* normal mode before the load, every return at VBIAS
let offset = 0
foreach gate 0 1 2 3 4 5 6 7
  let normal_return_v = -1
  meas tran normal_return_v find v(xdut.ret$gate) at=0.5u
  let normal_vbias_v = -1
  meas tran normal_vbias_v find v(xdut.vbias) at=0.5u
  if normal_return_v < 0 or normal_vbias_v < 0
    set failed
  end
  let offset = max(offset, abs(normal_return_v - normal_vbias_v))
end
let normal_return_offset_uv = offset * 1e6
echo "normal_return_offset_uv = $&normal_return_offset_uv"

* trims and sideband low through the run
foreach line fgain0 fgain1 fgain2 fgain3 fgain4 fphase0 fphase1 fphase2 fphase3 fphase4 fsideband
  let trim_max_v = -1
  meas tran trim_max_v max v($line)
  if trim_max_v < -0.1 or trim_max_v > half
    set failed
    echo error: $line leaves zero
  end
end

* each state holds 16 clocks from the load edge and is read over its second microsecond
echo "* state start_s" > testmode_windows.txt
let state = 0
while state < 8
  let edge = register_width + 9 + 16 * state
  let window_start = -1
  meas tran window_start when v(clk)=$&half rise=$&edge
  if window_start < 0
    set failed
    echo error: no rising clock edge $&edge
  end
  echo "$&state $&window_start" >> testmode_windows.txt
  let state = state + 1
end

* in the state 7 window, with the returns of the state 7 reference
let vbias_tran_v = -1
meas tran vbias_tran_v avg v(xdut.vbias) from=$&window_start to=$&window_start+1u
if vbias_tran_v < 0
  set failed
end
echo "vbias $&vbias_tran_v" > testmode_vbias.txt
echo "vbias_tran_v = $&vbias_tran_v"

linearize v(test)
wrdata testmode.txt v(test)

if $?failed
  quit 1
end
.endc
.end
