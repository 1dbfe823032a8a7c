sulharmix_seq in d_cosim, a few states after a serial load

.param vdd=1.8
.option num_threads=1

vdd vdd 0 {vdd}

* tester pins, 50 MHz clock with 1 ns edges
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_n 0 pwl(0 {vdd} 1.5n {vdd} 2.5n 0 5.5n 0 6.5n {vdd})
vsen sen 0 pwl(0 0 19.5n 0 20.5n {vdd} 179.5n {vdd} 180.5n 0)
vsdi sdi 0 pwl(0 0 19.5n 0 20.5n {vdd} 79.5n {vdd} 80.5n 0)

* bridges
.model seq_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 t_rise=200p t_fall=200p)
.model seq_cosim d_cosim simulation="ivlng" sim_args=["build/seq/sulharmix_seq.vvp"]

aseq_in [clk rst_n sen sdi] [d_clk d_rst_n d_sen d_sdi] seq_adc
* icarus passes vector ports msb first
aseq [d_clk d_rst_n d_sen d_sdi]
+ [d_sdo d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0
+  d_off7 d_off6 d_off5 d_off4 d_off3 d_off2 d_off1 d_off0
+  d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] seq_cosim
aseq_out [d_sdo d_on0 d_on1 d_on2 d_on3 d_off0 d_off1 d_sel0 d_sel1 d_sel2 d_sel3 d_sel4]
+ [sdo on0 on1 on2 on3 off0 off1 sel0 sel1 sel2 sel3 sel4] seq_dac

* return selector inputs see about 10 fF
cload_on0 on0 0 10f
cload_on1 on1 0 10f
cload_on2 on2 0 10f
cload_on3 on3 0 10f
cload_off0 off0 0 10f
cload_off1 off1 0 10f

.control
set num_threads=1
tran 0.1n 280n

* word e0 (test mode, mux code 6, one clock a state) loads on the edge at 190 ns
let errors = 0
let on0_at_185 = -1
meas tran on0_at_185 find v(on0) at=185n
if on0_at_185 < 0 or on0_at_185 > 0.1
  let errors = errors + 1
  echo error: on0 at 185 ns is $&on0_at_185, expected 0
end
let sdo_at_185 = -1
meas tran sdo_at_185 find v(sdo) at=185n
if sdo_at_185 < 1.7
  let errors = errors + 1
  echo error: sdo at 185 ns is $&sdo_at_185, expected 1
end
let on0_at_200 = -1
meas tran on0_at_200 find v(on0) at=200n
if on0_at_200 < 1.7
  let errors = errors + 1
  echo error: on0 at 200 ns is $&on0_at_200, expected 1
end
let off0_at_200 = -1
meas tran off0_at_200 find v(off0) at=200n
if off0_at_200 < 0 or off0_at_200 > 0.1
  let errors = errors + 1
  echo error: off0 at 200 ns is $&off0_at_200, expected 0
end
let off1_at_200 = -1
meas tran off1_at_200 find v(off1) at=200n
if off1_at_200 < 1.7
  let errors = errors + 1
  echo error: off1 at 200 ns is $&off1_at_200, expected 1
end
let sel0_at_200 = -1
meas tran sel0_at_200 find v(sel0) at=200n
if sel0_at_200 < 1.7
  let errors = errors + 1
  echo error: sel0 at 200 ns is $&sel0_at_200, expected 1
end
let sel2_at_200 = -1
meas tran sel2_at_200 find v(sel2) at=200n
if sel2_at_200 < 0 or sel2_at_200 > 0.1
  let errors = errors + 1
  echo error: sel2 at 200 ns is $&sel2_at_200, expected 0
end
let on0_at_220 = -1
meas tran on0_at_220 find v(on0) at=220n
if on0_at_220 < 0 or on0_at_220 > 0.1
  let errors = errors + 1
  echo error: on0 at 220 ns is $&on0_at_220, expected 0
end
let on1_at_220 = -1
meas tran on1_at_220 find v(on1) at=220n
if on1_at_220 < 1.7
  let errors = errors + 1
  echo error: on1 at 220 ns is $&on1_at_220, expected 1
end
let off0_at_220 = -1
meas tran off0_at_220 find v(off0) at=220n
if off0_at_220 < 1.7
  let errors = errors + 1
  echo error: off0 at 220 ns is $&off0_at_220, expected 1
end
let sel2_at_220 = -1
meas tran sel2_at_220 find v(sel2) at=220n
if sel2_at_220 < 1.7
  let errors = errors + 1
  echo error: sel2 at 220 ns is $&sel2_at_220, expected 1
end
let on2_at_240 = -1
meas tran on2_at_240 find v(on2) at=240n
if on2_at_240 < 1.7
  let errors = errors + 1
  echo error: on2 at 240 ns is $&on2_at_240, expected 1
end
let sel1_at_240 = -1
meas tran sel1_at_240 find v(sel1) at=240n
if sel1_at_240 < 1.7
  let errors = errors + 1
  echo error: sel1 at 240 ns is $&sel1_at_240, expected 1
end
let on3_at_260 = -1
meas tran on3_at_260 find v(on3) at=260n
if on3_at_260 < 1.7
  let errors = errors + 1
  echo error: on3 at 260 ns is $&on3_at_260, expected 1
end
let sel3_at_260 = -1
meas tran sel3_at_260 find v(sel3) at=260n
if sel3_at_260 < 1.7
  let errors = errors + 1
  echo error: sel3 at 260 ns is $&sel3_at_260, expected 1
end
let sel0_at_260 = -1
meas tran sel0_at_260 find v(sel0) at=260n
if sel0_at_260 < 0 or sel0_at_260 > 0.1
  let errors = errors + 1
  echo error: sel0 at 260 ns is $&sel0_at_260, expected 0
end
echo cosim_errors = $&errors
if errors > 0
  quit 1
end
.endc
.end
