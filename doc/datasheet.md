# sulharmix datasheet

sulharmix is a sub-harmonic Hartley image-reject downconverter for the 16 MHz low-IF receiver of a 2.4 GHz radio, in SKY130 (sky130A). The LO runs at 1.22 GHz, half the RF, so the switches of its two double-balanced resistive mixers commutate at 2.44 GHz while LO leakage at the RF port is not converted to DC. The wanted channel is the upper sideband at 2.456 GHz and the image is the lower sideband at 2.424 GHz.

An octature network turns the differential LO into eight phases 45 degrees apart. Each phase drives one switch gate through a coupling capacitor, and each gate is biased from its own return node. The I mixer takes the phases 0, 90, 180 and 270 degrees and the Q mixer takes the odd ones, so the two mixers are in quadrature at 2.44 GHz. Fully differential IF amplifiers with resistive feedback and common-mode feedback follow the mixers, and a two-stage RC polyphase combiner passes the upper sideband to IFP and IFN and rejects the image. A serially loaded sequencer steps the gates through the eight octature states in test mode, and a transmission-gate mux brings an amplifier output or the switch bias to the TEST pin.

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

The transistor netlist spice/sulharmix.spice has no sequencer. Its pins RET_ON0..7, RET_OFF0..7 and MUX_SEL0..4 take the sequencer's outputs (rtl/sulharmix_seq.sv), which the benches run in ngspice's d_cosim, and are low in normal operation. The real-number model rtl/sulharmix_model.sv has the pins of the table.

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

The register is eight bits. Bits are shifted in on the rising CLK edge while SEN is high, TEST_EN first and the least significant bit of DWELL last, and SDO is the bit shifted out. All fields update together on the first rising CLK edge with SEN low after SEN was high. That edge clears the dwell counter and starts state 0, so a tester knows the state from the number of clock edges after the load.

| field | bits | meaning |
|---|---|---|
| TEST_EN | 7 | 0 normal operation, 1 test mode |
| MUX | 6:4 | 0 open, 1 IFIP, 2 IFIN, 3 IFQP, 4 IFQN, 5 VBIAS, 6 the path of the active gate, 7 open |
| DWELL | 3:0 | CLK cycles in each state, as a power of two |

In test mode the LO is off. State k holds return k at VDD, so gate k is fully on, and the other seven returns at VSS. Gates 0 and 4 connect RF straight to the I amplifier and gates 2 and 6 crossed, and gates 1, 5 and 3, 7 do the same for the Q amplifier. With MUX = 6 the mux follows the active gate (states 0 and 4 IFIP, 1 and 5 IFQP, 2 and 6 IFIN, 3 and 7 IFQN), so every state reads the same polarity at TEST. A 1 MHz tone at RFP and RFN then gives the gain of each switch and its IF path, and the ratio of the mean Q reading to the mean I reading is the I/Q amplitude mismatch. The mux conducts only while TEST_EN is set, so clearing TEST_EN alone returns the IF nodes to their normal load. The reset state is normal operation, with every return at VBIAS and the mux open.

## Performance

Every figure in this section comes from one run of .ci/run on a clean clone of commit 49d0340 with an empty HOME (the CI run), unless the text names another run. Both sign-off configurations ended in SIGNOFF PASS. "Extracted core" means the drawn core's extracted netlist (capacitance only) with the other analog cells as schematics with estimated wire loads, "schematic" means schematic netlists alone, and "model" means the real-number model with its parameters from block benches at the same corner, the core extracted. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt.

| row | limit | worst | where | view | bench |
|---|---|---|---|---|---|
| IRR at IFP/IFN, tt (function_tt) | at least 25 dB | 33.83 dB | tt | extracted core | chain |
| IRR at IFP/IFN (irr) | at least 25 dB | 33.83 dB | tt | extracted core | chain |
| IRR on a mismatch sample (irr_mismatch) | at least 22 dB | 30.28 dB | tt, sample 5 | extracted core | chain |
| IRR of the drawn core alone (core_irr) | at least 25 dB | 33.99 dB | ss_cold | extracted core | core, in the core's own configuration |
| conversion gain, balun output to IFP/IFN (gain) | at least 0 dB | 7.50 dB | ss_hot | extracted core | chain |
| IF output offset (offset) | at most 40 mV | 8.80 mV | tt, sample 7 | extracted core | idle |
| LO leakage at the RF port, below +10 dBm (lo_leakage) | at least 25 dB | 99.8 dB | ss_hot | extracted core | idle |
| amplifier output common mode from VCM after the supply ramp (startup) | at most 50 mV | 3.64 mV | tt | extracted core | idle |
| supply power (power) | at most 5 mW | 4.30 mW | tt | extracted core | idle |
| test-pin mismatch against the small-signal reference (test_agreement) | at most 0.2 dB | 0.0035 dB | tt, sample 5 | extracted core | testmode |
| differential loop phase margin (stability_dm) | at least 45 degrees | 60.2 degrees | ff_cold | schematic | loop |
| common-mode loop phase margin (stability_cm) | at least 45 degrees | 58.0 degrees | ff_cold | schematic | loop |
| model IRR against the transistor chain (model_agreement) | at most 2 dB | 0.34 dB | tt | model against extracted core | model |
| IRR on the model (irr_model) | at least 25 dB | 34.03 dB | ss_cold | model | model |
| sequencer bench failures (sequencer_bench) | 0 | 0 | | RTL and model, Icarus | sequencer |
| unknown outputs after reset (sequencer_reset) | 0 | 0 | | RTL and model, Icarus | sequencer |
| routing and DRC violations of the sequencer (flow_violations) | 0 | 0 | | stock flow layout | flow |
| setup slack, slow and fast corners, 5% derate (flow_setup_slack) | at least 0 ns | 11.43 ns | slow | stock flow layout | flow |
| hold slack, slow and fast corners, 5% derate (flow_hold_slack) | at least 0 ns | 0.127 ns | fast | stock flow layout | flow |

| figure | tt | ss_cold | ss_hot | ff_cold | view |
|---|---|---|---|---|---|
| IRR at IFP/IFN (dB) | 33.83 | 33.84 | 34.12 | 37.11 | extracted core |
| IRR of the core alone (dB) | 36.31 | 33.99 | 34.13 | 38.69 | extracted core |
| IRR on the model (dB) | 34.17 | 34.03 | 34.09 | 36.90 | model |
| model against the chain (dB) | 0.34 | 0.19 | 0.03 | 0.22 | model |
| conversion gain (dB) | 7.80 | 8.27 | 7.50 | 8.09 | extracted core |
| LO leakage (dB) | 101.6 | 100.9 | 99.8 | 103.1 | extracted core |
| startup (mV) | 3.64 | 1.40 | 2.47 | 3.62 | extracted core |
| differential loop margin (degrees) | 61.2 | 62.5 | 62.0 | 60.2 | schematic |
| common-mode loop margin (degrees) | 60.4 | 66.4 | 62.8 | 58.0 | schematic |
| in-band IIP3 on the model (dBm) | -3.41 | -3.19 | -3.79 | -2.65 | model |
| DSB noise figure, estimate (dB) | 25.9 | 25.4 | 26.2 | 25.6 | extracted core |

![IRR and gain at the corners and crossings](corners.png)

The conversion gain comes from the mixer, the amplifiers and the combiner in turn. At tt in the chain bench, MIP - MIN reads -6.58 dB against RFP - RFN with the mixer loaded by the amplifier's input resistor, the amplifier adds 15.24 dB, and the combiner passes the wanted sequence at -0.86 dB. The I/Q error at the amplifier outputs is 0.019 dB and -1.76 degrees (IRR expression 36.27 dB), and the combiner rejects the unwanted sequence by 38.8 dB at 16 MHz.

Each amplifier's differential loop crosses unity at 34.0 MHz at tt with 61.2 degrees of margin. Its tail source keeps at least 331 mV above its saturation voltage (ss_cold), and the amplifier draws 1.06 mA at tt.

![loop gain of the I amplifier](loop.png)

### Mismatch

A run of the chain on 200 mismatch samples at tt (`make montecarlo`, schematic, commit 5945f2c, seeds 1 to 200) read an IRR of 32.93 dB mean with a standard deviation of 2.01 dB and 28.38 dB at worst (sample 93), and a gain of 7.36 dB at worst. No sample missed a limit. The per-sample figures are in doc/records/montecarlo.txt, and doc/montecarlo.md describes the run.

![IRR over 200 mismatch samples](montecarlo.png)

### Corners beyond the locked ones

The supply and temperature ranges also allow ss at -40 C and 1.7 V with low resistors and capacitors, and ff at 85 C and 1.7 V with either. Each block's shortest bench was run there on the schematic (`make crossings`, commit 49308f3) and met every row. The lowest figures were a common-mode loop margin of 54.3 degrees, a gain of 7.17 dB and a tail margin of 327 mV. doc/crossings.md holds the table.

### Test mode

![test mode readings of one sample](testmode.png)

The plot shows TEST through the eight states of one mismatch sample at tt (`signoff sim signoff/sulharmix.toml testmode --corner tt --samples 2`, sample 1, extracted core, commit 49d0340 with only documentation changed), with the sequencer in d_cosim at 8 MHz, mux code 6 and 16 clocks a state, and a 40 mV differential tone at 1 MHz. The I/Q mismatch read at TEST agrees with the .ac reference of the same sample within 0.0008 dB.

### Stretch rows and what stays unmet

| row | limit | figure | where | view |
|---|---|---|---|---|
| in-band IIP3, available power at the balun input (iip3) | at least +5 dBm | -3.79 to -2.65 dBm | ss_hot to ff_cold | model |
| DSB noise figure, an estimate from .noise at static LO states (noise_figure) | at most 15 dB | 25.4 to 26.2 dB | ss_cold to ss_hot | extracted core |

Both stretch rows are unmet and stand in signoff/pending. The IIP3 is set by the pumped switches of the core, which compress before the amplifiers. A transistor two-tone run of the chain at tt (`make twotone`, -20 dBm a tone at 15 and 17 MHz above twice the LO, extracted core) read third-order products of -33.7 dBc at IFP/IFN and -34.3 dBc already at the mixer outputs, an IIP3 of -3.1 dBm. The noise figure is an estimate, because ngspice has no periodic noise analysis (doc/notes/noise-estimate.md). Every binding row is met.

Four planted faults are caught in the CI run. A tenfold cut of the Miller capacitors fails the differential margin (27.8 to 29.8 degrees). PH2 taken round the core as a met1 ring drops the core's IRR to 19.9 to 20.8 dB. A first-stage combiner resistor drawn at the second stage's length drops the model's IRR to 20.8 to 24.2 dB through the combiner's own bench. A state counter that skips state 3 gives 1210844 failed checks in the sequencer bench.

## Real-number model

rtl/sulharmix_model.sv is a real-number SystemVerilog model of the whole IP for the chip's simulations. It runs in Icarus Verilog with the sequencer's RTL, its pins are those of the table above, and RF, IF, LO and TEST are real voltages. It is valid near the 16 MHz IF, with the LO at 1.22 GHz and the supply in range, and it steps at 10 ps (parameter step_s), which resolves the sum product near 4.9 GHz.

The model tracks the LO phase from the rising zero crossings of LOP - LON. With every return at VBIAS it multiplies RFP - RFN by the second harmonic of that phase for the I path, and by the same harmonic shifted by the core's measured Q phase for the Q path, with the core's I and Q conversion gain. Two poles at 100 MHz stand for the IF shunt capacitors, and a tanh at each mixer output sets the switches' compression. Each amplifier is one pole fitted to its gain at 16 MHz, followed by a tanh for its compression. The combiner applies its measured response to both sequences at 16 MHz, and the core's IF offset and common mode are added at IFP and IFN. In test mode each gate is fully on or off from the sequencer's returns, the RF passes to the I or Q amplifier with the sign of the active gate, and the mux puts IFIP, IFIN, IFQP, IFQN, VBIAS or VSS on TEST.

Each parameter is named after the block bench that gives it. The model bench (benches/model.tcl) runs those benches through signoff's header and netlist at each corner, so every corner gets its own models and the drawn core's extraction, writes the parameters into model_parameters.svh, runs the model, and runs the transistor chain at the same corner. The defaults in the model are the bench's figures at tt. A chip simulation at another corner passes the model the define line that the bench writes for that corner (model_parameters.svh in the bench's run folder), as benches/model_tb.sv does.

| parameter | block bench | tt |
|---|---|---|
| core_i_gain, core_q_gain | core bench (benches/core.sp, the drawn core loaded by both amplifiers, the combiner and the bias block), MIP - MIN and MQP - MQN over RFP - RFN at 16 MHz, wanted tone at -30 dBm | 0.4686, 0.4696 |
| core_q_phase_deg | the same run, phase of Q against I at 16 MHz | 88.25 degrees |
| core_i_op1db_v, core_q_op1db_v | the core bench again at -15 dBm, mixer output where a tanh that loses the same gain there is 1 dB compressed | 0.0771 V, 0.0775 V |
| core_offset_v, core_output_cm_v, core_vbias_v | the first core run, mean of IFP - IFN, (IFP + IFN) / 2 and VBIAS over the window | 4 uV, 0.600 V, 1.129 V |
| ifamp_i_gain_re, _im and ifamp_q_gain_re, _im | benches/model_blocks.sp, both amplifiers with their feedback cells, the combiner and the IF load, driven through 300 ohm and the IF shunts, .ac at 16 MHz from the mixer node | 5.143 - 2.641j, 5.142 - 2.644j |
| ifamp_i_op1db_v, ifamp_q_op1db_v | the same deck, differential output at 1 dB compression from an eleven-step level sweep at 16 MHz | 0.764 V, 0.763 V |
| combiner_wanted_re, _im and combiner_unwanted_re, _im | the same deck, the combiner alone with its load, .ac at 16 MHz on each sequence | 0.0067 - 0.9046j, -0.0001 + 0.0103j |
| testmode_switch_gain | the testmode bench's .ac reading of the I path at 1 MHz (4.223) over the amplifier's gain there (6.496), tt only | 0.650 |

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IRR on the model (dB) | 34.17 | 34.03 | 34.09 | 36.90 |
| IRR of the transistor chain at the same corner (dB) | 33.83 | 33.84 | 34.12 | 37.11 |
| model IM3 at -20 dBm a tone (dBc) | -33.2 | -33.6 | -32.4 | -34.7 |
| model IIP3 (dBm) | -3.41 | -3.19 | -3.79 | -2.65 |
| mixer output at 1 dB compression, I (V) | 0.0771 | 0.0794 | 0.0768 | 0.0795 |
| amplifier output at 1 dB compression, I (V) | 0.764 | 0.759 | 0.762 | 0.735 |

These figures are from the model bench in the CI run. The bench took about 3.5 CPU-minutes a corner (a lone run at tt took 210 s of user and system time), within the plan's 5 CPU-minutes, of which the transistor chain takes about 141 s.

At tt the model's IM3 of -33.2 dBc at -20 dBm a tone lies 0.5 dB above the transistor chain's -33.7 dBc at the same level (`make twotone`, extracted core), so the model's IIP3 of -3.4 dBm is 0.3 dB below the transistors' -3.1 dBm. An earlier model that compressed only in the amplifiers read -44.6 dBc and +2.3 dBm (doc/notes/model-mixer-compression.md).

![two-tone output of the model](twotone.png)

The spectrum is IFP - IFN of the model at tt with two tones of -20 dBm at 15 and 17 MHz above twice the LO (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`, commit 49d0340 with only documentation changed).

## Drawn core

The core (sulharmix_core) holds the octature network, the gate-coupling capacitors, the bias resistors, the switch array and the IF shunt capacitors. layout/sulharmix_core.tcl draws it in Magic in eight columns, one for each phase, with each antiphase pair of columns placed symmetrically about the centre. Every phase net and gate net is the same drawing shifted by one column pitch, and the even taps and odd midpoints of the phase stage are the same two-resistor structure. The block is 188.8 by 200.9 um (37930 um2).

| net group | capacitance in the extraction | spread |
|---|---|---|
| PH0..PH7 | 27.77 to 27.83 fF | 0.06 fF |
| G0..G7 | 35.56 to 35.68 fF | 0.12 fF |

Both spreads are inside the 1 fF that the phase budget allows (meas/netcap.tcl on the core's extracted netlist of the CI run). The amplifiers, combiner, bias block, return selectors and test mux are not drawn in this release, and the sequencer's layout is the stock flow's result (flow/), which is not merged with the analog cells.

![core layout](sulharmix_core.png)
