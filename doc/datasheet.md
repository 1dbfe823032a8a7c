# sulharmix datasheet

sulharmix is a sub-harmonic Hartley image-reject downconverter for the 16 MHz low-IF receiver of a 2.4 GHz radio, in SKY130 (sky130A). The LO runs at 1.22 GHz, half the RF, so the switches of its two double-balanced resistive mixers commutate at 2.44 GHz while LO leakage at the RF port is not converted to DC. The wanted channel is the upper sideband at 2.456 GHz and the image is the lower sideband at 2.424 GHz.

An octature network turns the differential LO into eight phases 45 degrees apart. Each phase drives one switch gate through a coupling capacitor, and each gate is biased from its own return node. The I mixer takes the phases 0, 90, 180 and 270 degrees and the Q mixer takes the odd ones, so the two mixers are in quadrature at 2.44 GHz. Fully differential IF amplifiers with resistive feedback and common-mode feedback follow the mixers through DC-blocked input resistors, and a two-stage RC polyphase combiner passes the upper sideband to IFP and IFN and rejects the image. A serially loaded sequencer steps the gates through the eight octature states in test mode, and a transmission-gate mux brings an amplifier output or the switch bias to the TEST pin.

```
LOP,LON -> octature network -> PH0..PH7 -> coupling caps -> switch array -> MIP..MQN -> IF amp I/Q -> IFIP..IFQN -> combiner -> IFP,IFN
                                         bias resistors <- RET0..RET7 <- return selectors <- sequencer <- CLK, RST_N, SEN, SDI (SDO)
IREF -> bias: VBIAS (replica), VCM, amplifier bias            test mux (IFIP, IFIN, IFQP, IFQN, VBIAS) -> TEST
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| LOP, LON | input | LO, 1.22 GHz, +10 dBm available from a 100 ohm differential source |
| RFP, RFN | input | RF from the balun's differential output, AC-coupled outside the core |
| IFP, IFN | output | IF, 16 MHz, into 10 kohm and 1 pF differential |
| IREF | input | 20 uA reference current, sunk by the IP |
| TEST | analog output | test mux output, loaded by 10 pF and 1 Mohm |
| CLK | input | sequencer clock, at most 50 MHz, free to stop in normal operation |
| RST_N | input | asynchronous reset, low active, which selects normal operation |
| SEN, SDI | input | serial enable and data |
| SDO | output | serial readback |

The transistor netlist spice/sulharmix.spice has no sequencer. Its pins RET_ON0..7, RET_OFF0..7, MUX_SEL0..4, GAIN_TRIM0..4 and PHASE_TRIM0..4 take the sequencer's outputs (rtl/sulharmix_seq.sv), which the testmode bench runs in ngspice's d_cosim, and are low in normal operation after reset. The other benches tie them low. The real-number model rtl/sulharmix_model.sv has the pins of the table.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| process | SKY130 tt, ss and ff, with resistors and capacitors at either extreme |
| LO | 1.22 GHz, +10 dBm available from 100 ohm differential (1.41 V peak open circuit a side) |
| RF | 2.456 GHz wanted, 2.424 GHz image, through a 50 to 100 ohm balun with a DC-blocked output |
| IF load | 10 kohm and 1 pF differential |
| TEST load | 10 pF and 1 Mohm to VSS |
| IREF | 20 uA |

## Register and test mode

The register is 19 bits. Bits are shifted in on the rising CLK edge while SEN is high, TEST_EN first and the least significant bit of PHASE_TRIM last, and SDO is the bit shifted out. All fields update together on the first rising CLK edge with SEN low after SEN was high. That edge clears the dwell counter and starts state 0, so a tester knows the state from the number of clock edges after the load. RST_N clears the register and every field, which is normal operation with both trims at zero.

| field | bits | meaning |
|---|---|---|
| TEST_EN | 18 | 0 normal operation, 1 test mode |
| MUX | 17:15 | 0 open, 1 IFIP, 2 IFIN, 3 IFQP, 4 IFQN, 5 VBIAS, 6 the path of the active gate, 7 open |
| DWELL | 14:11 | CLK cycles in each state, as a power of two |
| OBSERVE | 10 | with TEST_EN, the gates on the LO at their normal bias and the mux held on its code |
| GAIN_TRIM | 9:5 | Q path gain, signed steps from -16 to +15 about mid-scale |
| PHASE_TRIM | 4:0 | Q path phase at 16 MHz, signed steps from -16 to +15 about mid-scale |

The trims are two's complement, so zero, the reset value, is no trim. They reach the analog side as loaded (outputs gain_trim and phase_trim, pins GAIN_TRIM0..4 and PHASE_TRIM0..4) and act in normal operation and in test mode alike. The trim circuits of the IF feedback cells are not in the transistor netlist yet, so at this commit the pins reach no device.

Because SDO is the last bit of the shift register, a 19-bit shift reads out the word that the register held, and the load edge at its end takes whatever was shifted in. A tester that reads back feeds SDO to SDI, which leaves the register and every field as they were. The load still restarts state 0, as every load does.

In test mode the LO is off. State k holds return k at VDD, so gate k is fully on, and the other seven returns at VSS. Gates 0 and 4 connect RF straight to the I amplifier and gates 2 and 6 crossed, and gates 1, 5 and 3, 7 do the same for the Q amplifier. With MUX = 6 the mux follows the active gate (states 0 and 4 IFIP, 1 and 5 IFQP, 2 and 6 IFIN, 3 and 7 IFQN), so every state reads the same polarity at TEST. A 1 MHz tone at RFP and RFN then gives the gain of each switch and its IF path, and the ratio of the mean Q reading to the mean I reading is the I/Q amplitude mismatch. The 1 MHz tone lies below the amplifiers' input high-pass corner near 4 MHz, so it reaches the amplifier outputs about 12 dB below the in-band gain, which leaves the I/Q ratio as it is. The mux conducts only while TEST_EN is set, so clearing TEST_EN alone returns the IF nodes to their normal load. The reset state is normal operation, with every return at VBIAS and the mux open.

With TEST_EN and OBSERVE set, every return stays at VBIAS, so the LO drives the gates as in normal operation, and the mux stays on the path that MUX names. The tester applies its wanted RF tone and reads TEST coherently with it at IFIP and then at IFQP. The state counter is held at state 0 in this mode, so MUX = 6 selects IFIP. OBSERVE without TEST_EN has no effect.

| output | pins | bit k high |
|---|---|---|
| ret_on[7:0] | RET_ON0..7 | return k at VDD |
| ret_off[7:0] | RET_OFF0..7 | return k at VSS |
| mux_sel[4:0] | MUX_SEL0..4 | bit 0 IFIP, 1 IFIN, 2 IFQP, 3 IFQN, 4 VBIAS to TEST |
| gain_trim[4:0], phase_trim[4:0] | GAIN_TRIM0..4, PHASE_TRIM0..4 | the fields as loaded |

## Performance

Every figure in this section comes from one run of .ci/run on a clean clone of commit 6be0258 with an empty HOME (the CI run), unless the text names another run. Both sign-off configurations ended in SIGNOFF PASS. "Extracted core" means the drawn core's extracted netlist (capacitance only) with the other analog cells as schematics with estimated wire loads, "schematic" means schematic netlists alone, and "model" means the real-number model with its parameters from block benches at the same corner, the core extracted. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt.

| row | limit | worst | where | view | bench |
|---|---|---|---|---|---|
| IRR at IFP/IFN, tt (function_tt) | at least 25 dB | 33.72 dB | tt | extracted core | chain |
| IRR at IFP/IFN (irr) | at least 25 dB | 33.70 dB | ss_cold | extracted core | chain |
| IRR on a mismatch sample (irr_mismatch) | at least 22 dB | 30.94 dB | tt, sample 4 | extracted core | chain |
| IRR of the drawn core alone (core_irr) | at least 25 dB | 34.00 dB | ss_cold | extracted core | core, in the core's own configuration |
| LO amplitude at the gates, smallest of eight (gate_swing) | at least 0.30 V | 0.354 V | ss_hot | extracted core | core, in the core's own configuration |
| conversion gain, balun output to IFP/IFN (gain) | at least 0 dB | 6.12 dB | ss_hot | extracted core | chain |
| IF output offset (offset) | at most 40 mV | 1.14 mV | tt, sample 5 | extracted core | idle |
| LO leakage at the RF port, below +10 dBm (lo_leakage) | at least 25 dB | 100.1 dB | ss_hot | extracted core | idle |
| amplifier output common mode from VCM after the supply ramp (startup) | at most 50 mV | 4.94 mV | ss_cold | extracted core | idle |
| supply power (power) | at most 5 mW | 4.16 mW | tt | extracted core | idle |
| test-pin mismatch against the small-signal reference (test_agreement) | at most 0.2 dB | 0.057 dB | tt, sample 6 | extracted core | testmode |
| differential loop phase margin (stability_dm) | at least 45 degrees | 71.4 degrees | ff_cold | schematic | loop |
| common-mode loop phase margin (stability_cm) | at least 45 degrees | 58.9 degrees | ff_cold | schematic | loop |
| model IRR against the transistor chain (model_agreement) | at most 2 dB | 0.36 dB | tt | model against extracted core | model |
| IRR on the model (irr_model) | at least 25 dB | 33.89 dB | ss_hot | model | model |
| model IRR against the chain at 14 and 18 MHz (model_channel_irr) | at most 2 dB | 0.58 dB | ss_hot | model against extracted core | model |
| model gain against the chain at 14 and 18 MHz (model_channel_gain) | at most 0.5 dB | 0.21 dB | ss_hot | model against extracted core | model |
| sequencer bench failures (sequencer_bench) | 0 | 0 | | RTL and model, Icarus | sequencer |
| unknown outputs after reset (sequencer_reset) | 0 | 0 | | RTL and model, Icarus | sequencer |
| routing and DRC violations of the sequencer (flow_violations) | 0 | 0 | | stock flow layout | flow |
| setup slack, slow and fast corners, 5% derate (flow_setup_slack) | at least 0 ns | 11.43 ns | slow | stock flow layout | flow |
| hold slack, slow and fast corners, 5% derate (flow_hold_slack) | at least 0 ns | 0.127 ns | fast | stock flow layout | flow |

The rows gate_swing, model_channel_irr and model_channel_gain are the project's own, beyond the specification.

| figure | tt | ss_cold | ss_hot | ff_cold | view |
|---|---|---|---|---|---|
| IRR at IFP/IFN (dB) | 33.72 | 33.70 | 33.96 | 36.86 | extracted core |
| IRR of the core alone (dB) | 36.35 | 34.00 | 34.03 | 38.76 | extracted core |
| IRR on the model (dB) | 34.08 | 33.92 | 33.89 | 36.70 | model |
| model against the chain (dB) | 0.36 | 0.22 | 0.07 | 0.16 | model |
| conversion gain (dB) | 6.77 | 7.66 | 6.12 | 7.31 | extracted core |
| LO leakage (dB) | 101.6 | 101.0 | 100.1 | 102.4 | extracted core |
| startup (mV) | 3.67 | 4.94 | 3.12 | 2.94 | extracted core |
| differential loop margin (degrees) | 72.1 | 73.4 | 72.8 | 71.4 | schematic |
| common-mode loop margin (degrees) | 61.3 | 68.5 | 63.6 | 58.9 | schematic |
| in-band IIP3 on the model (dBm) | -3.22 | -3.28 | -3.34 | -2.72 | model |
| DSB noise figure, estimate (dB) | 22.1 | 21.7 | 22.3 | 22.0 | extracted core |

![IRR and gain at the corners and crossings](corners.png)

The conversion gain comes from the mixer, the amplifiers and the combiner in turn. At tt in the chain bench, MIP - MIN reads -7.90 dB against RFP - RFN with the mixer loaded by the amplifier's input resistor and its series capacitor, the amplifier adds 17.57 dB, and the combiner passes the wanted sequence at -2.90 dB. The I/Q error at the amplifier outputs is 0.026 dB and -1.75 degrees (IRR expression 36.30 dB), and the combiner rejects the unwanted sequence by 38.8 dB at 16 MHz.

The image rejection holds across the channel. At 14 and 18 MHz above twice the LO the transistor chain reads 35.04 and 34.59 dB at tt, 32.51 and 32.85 dB at ss_cold, 32.94 and 31.22 dB at ss_hot, and 29.38 and 37.99 dB at ff_cold (the model bench's channel run, extracted core).

Each amplifier's differential loop crosses unity at 36.8 MHz at tt with 72.1 degrees of margin. Its tail source keeps at least 382 mV above its saturation voltage (ss_cold), and the amplifier draws 1.02 mA at tt. A 30 pF capacitor in series with each 1 kohm input resistor sets a high-pass corner near 4 MHz and takes the amplifier's DC noise gain to one.

![loop gain of the I amplifier](loop.png)

### Mismatch

A run of the chain on 200 mismatch samples at tt (`make montecarlo`, schematic, commit 5945f2c, seeds 1 to 200) read an IRR of 32.93 dB mean with a standard deviation of 2.01 dB and 28.38 dB at worst (sample 93), and a gain of 7.36 dB at worst. That run was made on the design before the quieter amplifiers and the DC-decoupled Rin, and it has not been repeated. The 12 samples of the CI run on the present design read 30.94 to 38.17 dB. The per-sample figures of the 200-sample run are in doc/records/montecarlo.txt, and doc/montecarlo.md describes the run.

![IRR over 200 mismatch samples](montecarlo.png)

### Corners beyond the locked ones

The supply and temperature ranges also allow ss at -40 C and 1.7 V with low resistors and capacitors, and ff at 85 C and 1.7 V with either. Each block's shortest bench was run there on the schematic (`make crossings`, commit 18900e8) and met every row. The lowest figures were a common-mode loop margin of 49.1 degrees and a gain of 5.48 dB, both at ff_hot_low, and a tail margin of 378 mV at ss_cold_low. doc/crossings.md holds the table.

### Test mode

![test mode readings of one sample](testmode.png)

The plot shows TEST through the eight states of one mismatch sample at tt (`signoff sim signoff/sulharmix.toml testmode --corner tt --samples 2`, sample 1, extracted core, commit 6be0258 with only documentation and the datasheet make fragment changed), with the sequencer in d_cosim at 8 MHz, mux code 6 and 16 clocks a state, and a 40 mV differential tone at 1 MHz. The I/Q mismatch read at TEST agrees with the .ac reference of the same sample within 0.023 dB.

### Noise and linearity

| row | limit | figure | where | view |
|---|---|---|---|---|
| in-band IIP3, available power at the balun input (iip3) | at least +5 dBm | -3.34 to -2.72 dBm | ss_hot to ff_cold | model |
| DSB noise figure, an estimate from .noise at static LO states (noise_figure) | at most 15 dB | 21.7 to 22.3 dB | ss_cold to ss_hot | extracted core |

Both stretch rows are unmet and stand in signoff/pending. The noise figure is an estimate, because ngspice has no periodic noise analysis (doc/notes/noise-estimate.md). At tt the noise bench puts 33.1% of the output noise in Rin, 47.9% in the amplifiers' input pairs with their loads, 7.6% in Rf and 7.8% in the switches and the rest of the core. A transistor two-tone run of the chain at tt (`make twotone`, -20 dBm a tone at 15 and 17 MHz above twice the LO, extracted core, the cells of commit 18900e8) read third-order products of -55.7 dBc at the RF nodes, -36.2 dBc at the mixer nodes and -35.3 dBc at IFP/IFN, an IIP3 of -2.36 dBm, so the products arise in the switches. Three levers were tried and two were taken into this design, which is 3.9 dB quieter and 0.8 dB more linear than the one before them (doc/notes/noise-linearity-budget.md). Every binding row is met.

Four planted faults are caught in the CI run. A tenfold cut of the Miller capacitors fails the differential margin (33.6 to 37.3 degrees). PH2 taken round the core as a met1 ring drops the core's IRR to 19.5 to 20.0 dB. A first-stage combiner resistor drawn at the second stage's length drops the model's IRR to 21.0 to 24.9 dB through the combiner's own bench. A state counter that skips state 3 gives 1210843 failed checks in the sequencer bench. A fifth fault, the register decoded with GAIN_TRIM and PHASE_TRIM in each other's place (tests/faults/seq_trim_swap.patch), has not been through a CI run. Applied by hand to a copy of the tree at the commit that added it, it gave 1019 failed checks in `signoff sim signoff/sulharmix.toml sequencer`, against none on the clean tree.

## Real-number model

rtl/sulharmix_model.sv is a real-number SystemVerilog model of the whole IP for the chip's simulations. It runs in Icarus Verilog with the sequencer's RTL, its pins are those of the table above, and RF, IF, LO and TEST are real voltages. It is valid over the IF channel from 1 to 40 MHz, with the LO at 1.22 GHz and the supply in range, and it steps at 10 ps (parameter step_s), which resolves the sum product near 4.9 GHz. At that step Icarus runs about 0.4 simulated microseconds per CPU second.

The model tracks the LO phase from the rising zero crossings of LOP - LON. With every return at VBIAS it multiplies RFP - RFN by the second harmonic of that phase for the I path, and by the same harmonic shifted by the core's measured Q phase for the Q path, with the core's I and Q conversion gain. Two poles at 100 MHz stand for the IF shunt capacitors, and a tanh at each mixer output sets the switches' compression. Each amplifier is its response from the mixer node fitted over 1 to 40 MHz as two zeros over a real pole and a pole pair, followed by a tanh for its compression. The combiner is the nodal network of its schematic with each arm's R and C fitted on its own from its four single-input responses, loaded as in the chip. Every section is stepped by the trapezoidal rule. The core's IF offset and common mode are added at IFP and IFN. In test mode each gate is fully on or off from the sequencer's returns, the RF passes to the I or Q amplifier with the sign of the active gate, and the mux puts IFIP, IFIN, IFQP, IFQN, VBIAS or VSS on TEST.

The Q amplifier's output then passes a trim section before its tanh. It stands for the switched capacitor across the Q amplifier's Rf, whose pole moves with the code, and for the gain segments, and it is the ratio of the feedback at the loaded codes to that at code zero, where the amplifier is fitted. At 16 MHz it moves the Q path by trim_gain_step_db per gain code in gain and by trim_phase_step_deg per phase code and trim_gain_phase_deg per gain code in phase. At code zero the section is passed by, so the Q path is exactly the fitted amplifier's.

Each parameter is named after the block bench that gives it. The model bench (benches/model.tcl) runs those benches through signoff's header and netlist at each corner, so every corner gets its own models and the drawn core's extraction, writes the parameters into model_parameters.svh, runs the model, and runs the transistor chain at the same corner. The defaults in the model are the bench's figures at tt. A chip simulation at another corner passes the model the define line that the bench writes for that corner (model_parameters.svh in the bench's run folder), as benches/model_tb.sv does.

| parameter | block bench | tt |
|---|---|---|
| core_i_gain, core_q_gain | core bench (benches/core.sp, the drawn core loaded by both amplifiers, the combiner and the bias block), MIP - MIN and MQP - MQN over RFP - RFN at 16 MHz, wanted tone at -30 dBm | 0.4026, 0.4038 |
| core_q_phase_deg | the same run, phase of Q against I at 16 MHz | 88.26 degrees |
| core_i_op1db_v, core_q_op1db_v | the core bench again at -15 dBm, mixer output where a tanh that loses the same gain there is 1 dB compressed | 0.0681 V, 0.0685 V |
| core_offset_v, core_output_cm_v, core_vbias_v | the first core run, mean of IFP - IFN, (IFP + IFN) / 2 and VBIAS over the window | -6 uV, 0.587 V, 1.129 V |
| ifamp_i_dc_gain, _zero1_hz, _zero2_hz, _pole_hz, _pair_hz, _pair_q, and the same for Q | benches/model_blocks.sp, both amplifiers with their feedback cells, the combiner and the IF load, driven through 300 ohm and the IF shunts, .ac from the mixer node over 1 to 40 MHz, fitted within 0.036 dB and 0.18 degrees at tt | zeros at 5.2 kHz and 2.2 GHz, a pole at 121 MHz and a pair at 14.5 MHz of Q 0.35 |
| ifamp_i_op1db_v, ifamp_q_op1db_v | the same deck, differential output at 1 dB compression from an eleven-step level sweep at 16 MHz | 0.732 V, 0.733 V |
| combiner_r10_ohm to combiner_cd_f | the same deck, the combiner alone with its load, driven from one input at a time, fitted arm by arm | 2.00 kohm and 3.99 pF in the first stage, 4.00 kohm and 3.06 pF in the second |
| testmode_switch_gain | benches/channel.sp, mixer node over the RF pins at 1 MHz with one gate fully on, the mean over the eight test states | 0.990 |
| trim_gain_step_db, trim_phase_step_deg, trim_gain_phase_deg | the trim bench at tt, once the trim circuits are built, and placeholders until then (the model bench does not set them) | 0.0375 dB, -0.25 degrees, 0 degrees |

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IRR on the model at 14, 16 and 18 MHz (dB) | 35.21, 34.08, 34.86 | 32.70, 33.92, 32.51 | 33.17, 33.89, 30.64 | 29.36, 36.70, 37.71 |
| IRR of the transistor chain at 14, 16 and 18 MHz (dB) | 35.04, 33.72, 34.59 | 32.51, 33.70, 32.85 | 32.94, 33.96, 31.22 | 29.38, 36.86, 37.99 |
| gain on the model at 14, 16 and 18 MHz (dB) | 6.78, 6.75, 6.55 | 7.68, 7.63, 7.43 | 6.24, 6.09, 5.78 | 7.17, 7.29, 7.24 |
| gain of the transistor chain at 14, 16 and 18 MHz (dB) | 6.70, 6.77, 6.69 | 7.61, 7.66, 7.56 | 6.08, 6.12, 5.99 | 7.16, 7.31, 7.30 |
| model IM3 at -20 dBm a tone (dBc) | -33.6 | -33.4 | -33.3 | -34.6 |
| model IIP3 (dBm) | -3.22 | -3.28 | -3.34 | -2.72 |
| mixer output at 1 dB compression, I (V) | 0.0681 | 0.0720 | 0.0685 | 0.0699 |
| amplifier output at 1 dB compression, I (V) | 0.732 | 0.735 | 0.758 | 0.691 |

These figures are from the model bench in the CI run. The bench took about 383 s a corner from its first file to its last in the CI run, with eight runs sharing eight cores, and a lone run at tt took 389 s of user and system time, within the plan's 7 CPU-minutes a corner. About 175 s of it is the channel transient and about 141 s the chain.

At tt the model's IM3 of -33.6 dBc at -20 dBm a tone lies 1.7 dB above the transistor chain's -35.3 dBc at the same level (`make twotone`, extracted core), so the model's IIP3 of -3.22 dBm is 0.9 dB below the transistors' -2.36 dBm. The model takes its compression from single-tone level runs of the core and of each amplifier, and on this design that puts its products 1.7 dB above the transistors'. The earlier design's model was 0.5 dB above.

![two-tone output of the model](twotone.png)

The spectrum is IFP - IFN of the model at tt with two tones of -20 dBm at 15 and 17 MHz above twice the LO (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`, commit 6be0258 with only documentation and the datasheet make fragment changed).

## Drawn core

The core (sulharmix_core) holds the octature network, the gate-coupling capacitors, the bias resistors, the switch array and the IF shunt capacitors. layout/sulharmix_core.tcl draws it in Magic in eight columns, one for each phase, with each antiphase pair of columns placed symmetrically about the centre. Every phase net and gate net is the same drawing shifted by one column pitch, and the even taps and odd midpoints of the phase stage are the same two-resistor structure. The block is 188.8 by 200.9 um (37930 um2).

| net group | capacitance in the extraction | spread |
|---|---|---|
| PH0..PH7 | 27.76 to 27.82 fF | 0.06 fF |
| G0..G7 | 35.56 to 35.68 fF | 0.12 fF |

Both spreads are inside the 1 fF that the phase budget allows (meas/netcap.tcl on the core's extracted netlist of the CI run). Every resistor's guard ring is tied to VSS by metal as well as through the substrate. The amplifiers, combiner, bias block, return selectors and test mux are not drawn in this release, and the sequencer's layout is the stock flow's result (flow/), which is not merged with the analog cells.

![core layout](sulharmix_core.png)
