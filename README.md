# sulharmix

sulharmix is a 2.44 GHz sub-harmonic Hartley image-reject downconverter in SKY130 (sky130A) for the 16 MHz low-IF receiver of a 2.4 GHz radio. The LO runs at 1.22 GHz, half the RF, and two double-balanced resistive mixers of gate-pumped nfet_01v8_lvt switch pairs are driven from an eight-phase octature network. Fully differential IF amplifiers with common-mode feedback follow the mixers through DC-blocked input resistors, and an RC polyphase combiner takes the upper sideband and rejects the image.

```
LOP,LON -> octature network -> PH0..PH7 -> coupling caps -> switch array -> MIP..MQN -> IF amp I/Q -> IFIP..IFQN -> combiner -> IFP,IFN
IREF -> bias: VBIAS (replica), VCM, amplifier bias        sequencer -> return selectors RET0..RET7, test mux (IFIP..IFQN, VBIAS) -> TEST
```

The whole analog chain runs on transistors in ngspice at every corner. The core (octature network, gate-coupling capacitors, bias resistors, switch array and IF shunt capacitors) is drawn in Magic, and every chain, idle, noise, testmode and model run simulates its extracted netlist. The other analog cells are simulated as schematics with estimated wire loads. A real-number SystemVerilog model of the whole IP (rtl/sulharmix_model.sv) serves the chip's simulations, with its parameters taken from block benches at each corner, and the sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd. doc/datasheet.md describes the IP as a reference manual.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| LOP, LON | input | LO, 1.22 GHz, +10 dBm available from a 100 ohm differential source |
| RFP, RFN | input | RF from the balun's differential output, AC-coupled outside the core |
| IFP, IFN | output | IF, 16 MHz, into 10 kohm and 1 pF differential |
| IREF | input | 20 uA reference current, sunk by the IP |
| TEST | analog output | test mux output, loaded by 10 pF and 1 Mohm |
| CLK, RST_N, SEN, SDI | input | sequencer clock (at most 50 MHz), asynchronous reset, serial enable and data |
| SDO | output | serial readback |

The SPICE netlist spice/sulharmix.spice has no sequencer. Its pins RET_ON0..7, RET_OFF0..7, MUX_SEL0..4, GAIN_TRIM0..4 and PHASE_TRIM0..4 take the outputs ret_on, ret_off, mux_sel, gain_trim and phase_trim of rtl/sulharmix_seq.sv, which the testmode bench runs in ngspice's d_cosim, and are low in normal operation after reset. The model has the pins of the table. The register and test mode are described in doc/datasheet.md.

## Results

Every figure below is from one run of .ci/run on a clean clone of commit 12a18a6 with an empty HOME (the CI run), unless the text names another run. Both configurations ended in SIGNOFF PASS, and signoff/pending holds the two stretch rows and the parts of the trim's runs that stay outside CI. "Extracted core" means the core's extracted netlist (capacitance only) with the other cells as schematics, "schematic" means schematic netlists with estimated wire loads, and "model" means the real-number model with its parameters from block benches at the same corner. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt. doc/datasheet.md gives the same table with each row's worst corner, and its plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold | 12 samples at tt (worst) | view | status |
|---|---|---|---|---|---|---|---|---|
| IRR at IFP/IFN (chain irr_db) | at least 25 dB | 33.72 | 33.68 | 33.92 | 36.86 | 29.82 | extracted core | met |
| IRR of the drawn core alone (core irr_db) | at least 25 dB | 36.35 | 34.01 | 34.06 | 38.77 | | extracted core | met |
| LO amplitude at the gates of the drawn core, smallest of eight (core gate_amplitude_v) | at least 0.30 V | 0.360 | 0.355 | 0.354 | 0.357 | | extracted core | met |
| conversion gain, balun output to IF output (chain gain_db) | at least 0 dB | 6.45 | 7.24 | 5.61 | 7.12 | | extracted core | met |
| IF output offset (idle offset_mv) | at most 40 mV | | | | | 0.84 | extracted core | met |
| LO leakage at the RF port, below +10 dBm (idle lo_leakage_db) | at least 25 dB | 101.6 | 101.0 | 100.1 | 102.4 | | extracted core | met |
| amplifier output common mode from VCM after the ramp (idle startup_mv) | at most 50 mV | 3.68 | 4.96 | 3.14 | 2.94 | | extracted core | met |
| supply power (idle power_mw) | at most 5 mW | 4.16 | | | | | extracted core | met |
| test-pin mismatch against the small-signal reference (testmode agreement_db) | at most 0.2 dB | | | | | 0.027 | extracted core | met |
| differential loop phase margin (loop dm_margin_deg) | at least 45 degrees | 81.8 | 87.5 | 84.3 | 79.8 | | schematic | met |
| common-mode loop phase margin (loop cm_margin_deg) | at least 45 degrees | 61.3 | 68.3 | 63.5 | 58.9 | | schematic | met |
| IRR on the model (model irr_db) | at least 25 dB | 34.10 | 33.96 | 33.97 | 36.71 | | model | met |
| model IRR against the transistor chain (model irr_error_db) | at most 2 dB | 0.39 | 0.29 | 0.05 | 0.14 | | model, extracted core | met |
| model IRR against the transistor chain at 14 and 18 MHz (model channel_irr_error_db, the project's own row) | at most 2 dB | 0.28 | 0.29 | 0.51 | 0.24 | | model, extracted core | met |
| model gain against the transistor chain at 14 and 18 MHz (model channel_gain_error_db, the project's own row) | at most 0.5 dB | 0.14 | 0.14 | 0.21 | 0.07 | | model, extracted core | met |
| trim gain range, code +15 against -16 (trim_steps gain_range_db, the project's own row) | at least 1.0 dB | 1.17 | 1.20 | 1.13 | 1.17 | | schematic | met |
| trim phase range, code +15 against -16 (trim_steps phase_range_deg, the project's own row) | at least 6 degrees | 9.68 | 12.7 | 12.4 | 7.07 | | schematic | met |
| trim steps over their mean, smallest and largest, gain and phase (trim_steps, four rows of the project's own) | above 0, at most 2 | 0.89 to 1.13, 0.92 to 1.07 | 0.89 to 1.14, 0.90 to 1.10 | 0.87 to 1.16, 0.87 to 1.12 | 0.89 to 1.12, 0.96 to 1.04 | | schematic | met |
| IRR after the two-point trim, mux open (trim trimmed_irr_db, the project's own row) | at least 40 dB | 51.75 | | | | 38.33 (24 samples outside CI) | extracted core | met at tt; 2 of 24 samples unmet, pending |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | RTL and model, Icarus | met |
| sequencer routing and DRC violations (flow violations) | 0 | 0 | | | | | stock flow | met |
| sequencer setup and hold slack, slow and fast corners, 5% derate (flow) | at least 0 ns | 11.66, 0.112 | | | | | stock flow | met |
| in-band IIP3 on the model (model iip3_dbm) | stretch, at least +5 dBm | -3.24 | -3.27 | -3.34 | -2.66 | | model | unmet, stretch |
| DSB noise figure, estimate (noise nf_dsb_db) | stretch, at most 15 dB | 22.1 | 21.7 | 22.4 | 22.0 | | extracted core | unmet, stretch |

signoff labels every analog row of signoff/sulharmix.toml "schematic", because the undrawn cells are still schematics in those runs. The core rows are judged in their own configuration on the drawn core alone, where signoff passes DRC in KLayout and Magic, LVS and the extraction. The flow rows are one run of the stock flow, whose setup slack is the slow corner's and hold slack the fast corner's.

The figures printed beside the rows show where the gain and the image rejection come from.

| figure (chain, tt, extracted core) | value | meaning |
|---|---|---|
| mixer_db | -7.83 dB | MIP-MIN over RFP-RFN, with the mixer loaded by Rin and its series capacitor into the virtual ground |
| ifamp_db | 17.18 dB | IFIP-IFIN over MIP-MIN |
| combiner_loss_db | -2.90 dB | IFP-IFN over IFIP-IFIN, wanted sequence |
| irr_iq_db | 36.30 dB | IRR expression of the amplifier outputs |
| mismatch_db, phase_error_deg | 0.026 dB, -1.75 degrees | I/Q amplitude and phase error at the amplifier outputs |

| figure (loop, tt, schematic) | value |
|---|---|
| differential and common-mode unity-gain frequency | 37.2 and 39.4 MHz |
| differential loop gain at 10 kHz | 46.0 dB |
| closed-loop IF gain at 16 MHz | 15.06 dB |
| tail source margin (ss_cold, the lowest) | 382 mV |
| output common mode from VCM | -9.4 mV |
| amplifier supply current from the operating point | 1.02 mA |

The input capacitors put a high-pass corner near 4 MHz in front of each amplifier, so the loop bench's closed-loop gain at 100 kHz reads 32 dB below its 16 MHz value, and the test-mode tone at 1 MHz reaches the amplifier outputs about 12 dB lower than with the former DC-coupled input. The amplifier's DC noise gain is one, which is why the offset fell from 8.8 mV to 1.1 mV.

The model follows the transistors across the channel. At 14 and 18 MHz above twice the LO the transistor chain's IRR reads 35.04 and 34.59 dB at tt and is lowest at 29.38 dB (ff_cold, 14 MHz), where the model reads 29.36 dB.

Five planted faults are caught in the CI run, and a sixth by the tests:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ifamp_miller.patch | Miller capacitors cut tenfold | stability_cm, -1.1 to 18.3 degrees (the half-scale trim capacitor across each Rf keeps the differential margin, doc/notes/ifamp-miller-fault-row.md) |
| tests/faults/core_ph2_detour.patch | PH2 taken round the core as a met1 ring, about 141 fF more | core_irr, 19.5 to 20.0 dB |
| tests/faults/combiner_stage_length.patch | combiner R10 drawn at the second stage's length | irr_model, 21.0 to 25.0 dB, through the combiner's response in the model bench |
| tests/faults/seq_skip_state.patch | state counter steps from state 2 to state 4 | sequencer_bench, 1211871 failed checks |
| tests/faults/seq_trim_swap.patch | GAIN_TRIM and PHASE_TRIM decoded in each other's place | sequencer_bench, 1019 failed checks |
| tests/faults/trim_phase_sign.patch | the tester's phase correction with the wrong sign | tests/trim.test, which applies it to a copy of meas/trim.tcl and finds every key case's codes wrong |

The combiner alone passes the wanted sequence at -2.89 dB and the unwanted sequence 38.8 dB below it at 16 MHz (`signoff sim signoff/sulharmix.toml combiner --corner tt --samples 0`, schematic). `signoff run` skips the core, combiner and loop_check benches in signoff/sulharmix.toml because no row of that configuration uses them.

## Noise and linearity

The noise bench prints each device group's share of the output noise, and `make twotone` prints IM3 at the RF nodes, the mixer nodes, the amplifier outputs and the IF output. doc/notes/noise-linearity-budget.md holds the budget and the comparison of the attempts. Three levers were tried, each recorded in its own note, and the design now carries the first and the third.

| design (tt, extracted core unless noted) | NF, estimate | IIP3, transistor two-tone at -20 dBm a tone | gain | IRR | power |
|---|---|---|---|---|---|
| before the attempts | 25.94 dB | -3.13 dBm | 7.80 dB | 33.83 dB | 4.30 mW |
| attempt 1, a quieter amplifier (doc/notes/noise-linearity-attempt-1.md) | 23.45 dB | -2.83 dBm | 4.97 dB | 33.79 dB | 4.16 mW |
| attempt 2, a lower-impedance interface at a factor of 2 (schematic, doc/notes/noise-linearity-attempt-2.md) | 25.66 dB | -3.16 dBm | 7.28 dB | 37.02 dB | no figure |
| attempt 3, a DC-decoupled 1 kohm Rin (doc/notes/noise-linearity-attempt-3.md) | 24.96 dB | -5.86 dBm | 12.67 dB | 33.84 dB | 4.30 mW |
| adopted, attempts 1 and 3 with Rf at 8 kohm | 22.07 dB | -2.36 dBm | 6.77 dB | 33.72 dB | 4.16 mW |

With the trim at its reset code, the design's noise at tt (22.1 dB, the CI run) is shared among Rin with its gain trim branches (32.8%), the amplifiers' input pairs with their loads (48.1%), Rf with the phase trim switches (7.6%), the switches and the rest of the core (7.8%), the combiner (2.2%), the output stages (0.7%) and the source (0.6%). Its two-tone run (`make twotone` on the cells of commit 18900e8, tt, extracted core) read IM3 of -55.7 dBc at the RF nodes, -36.2 dBc at the mixer nodes, -35.3 dBc at the amplifier outputs and -35.3 dBc at IFP/IFN, an IIP3 of -2.36 dBm. The model reads -3.24 dBm at tt in the CI run. The two-tone run was not repeated with the trim cells. Both stretch rows stay unmet after the three attempts. The noise is set by an interface whose impedance stays far above the balun's 100 ohm, because a virtual ground at the mixer is out of reach at this power, and the third-order products arise in the switches.

## I/Q trim

The Q path carries a gain trim (binary poly branches beside Rin) and a phase trim (binary MIM groups across Rf), 32 signed codes each, with the I path held at the half-scale setting so both paths load alike. The register's OBSERVE bit keeps the LO on the normal gates in test mode while the mux shows one amplifier output at TEST. The tester reads IFIP and IFQP on the image tone at the reset codes and with both trims stepped by +8, and meas/trim.tcl turns the four readings into the codes. doc/datasheet.md gives the steps at each corner and the sequence.

| run (tt, core extracted) | IRR untrimmed | IRR trimmed |
|---|---|---|
| trim search without mismatch, the CI run | 33.78 dB | 51.75 dB |
| 24 mismatch samples outside CI (`make trim-montecarlo`, commit 4f371ea), worst | 29.86 dB | 38.33 dB |
| the same, mean | 34.17 dB | 48.11 dB |

The trim's CI row runs without mismatch, because the trim cells made every transistor run about 20% slower and a CI run with two trim samples took 172.7 CPU-minutes (doc/notes/trim-cpu-budget.md). Two of the 24 samples stay below 40 dB, limited by the single-ended readings at TEST, after two recorded attempts (doc/notes/trim-phase-sign.md). The first attempt read the wanted tone and trimmed 9 of 20 samples to below 40 dB, because the spread of the I/Q phase lies in the amplifiers, not in the LO path. The per-sample record is doc/records/trim_montecarlo.txt.

## Drawn core

layout/sulharmix_core.tcl builds the core in eight columns, one for each phase, with each antiphase pair of columns placed symmetrically about the centre (doc/notes/layout-floorplan.md). Every phase net and every gate net is the same drawing shifted by one column pitch. The block is 188.8 by 200.9 um (37930 um2, signoff's sulharmix_core.area_um2).

| net group | capacitance in the extraction | spread |
|---|---|---|
| PH0..PH7 | 27.76 to 27.82 fF | 0.06 fF |
| G0..G7 | 35.56 to 35.68 fF | 0.12 fF |

The capacitances are printed by `tclsh meas/netcap.tcl` from the core's extracted netlist of the CI run. Both spreads are well inside the 1 fF that the phase budget allows. The extraction lowers the gate amplitude from 0.40 V on the schematic to 0.36 V peak at tt, which is below the 0.38 V of the plan's budget, and the core bench holds it to the plan's 0.30 V floor at every corner (gate_swing, a row of the core's configuration). Every resistor's guard ring is tied to the VSS spine by metal: li bridges join the octature resistors' rings across their 0.37 um gaps under an m1 rail, each stage resistor's ring drops to that rail in m1, and a second m1 rail crosses the bias resistors with contacts on both sides of each ring.

![core layout](doc/sulharmix_core.png)

The crossings of the specification's ranges (ss at -40 C and 1.7 V with low passives, ff at 85 C and 1.7 V with either) are recorded in doc/crossings.md, from a run on the schematic of the adopted design at commit 18900e8, before the trim cells, where every block met every row. The lowest common-mode loop margin falls at ff_hot_low (49.1 degrees). The crossings were not run again with the trim cells. A 200-sample mismatch run of the chain at tt (doc/montecarlo.md) was made on the schematic at commit 5945f2c, before the quieter amplifiers and the DC-decoupled Rin, and its per-sample figures are in doc/records/montecarlo.txt. For the present design the trim's Monte Carlo record takes its place (doc/records/trim_montecarlo.txt), with the untrimmed IRR of each sample beside the trimmed.

## Set-up and use

The project needs the EDA tools of the machine on PATH: xschem, ngspice with XSPICE d_cosim, Icarus Verilog (iverilog, vvp), Magic, netgen, KLayout, Yosys, OpenROAD and the sign-off command `signoff`, and OpenROAD-flow-scripts in $FLOW_HOME for the flow bench. The kit is sky130A under $PDK_ROOT. `signoff` judges the design, and only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| command | what it does |
|---|---|
| `make all` | netlists the schematics, builds the sequencer and draws the core (build/layout/sulharmix_core.gds) |
| `make chain` | runs the chain, idle, loop, testmode and noise benches at tt, each printing its figures |
| `make core` | runs the core bench at tt |
| `make check` | the test command: builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending, then runs the measurement tests |
| `make crossings` | each block's shortest bench at the three crossings, on the schematic (about 9 CPU-minutes) |
| `make montecarlo` | the chain at tt on 200 mismatch samples, on the schematic (about 5 CPU-hours) |
| `make trim-montecarlo` | the trim search at tt on mismatch samples with the core extracted, summarised by `tclsh meas/montecarlo.tcl -bench trim` (about 6.5 CPU-minutes a sample; TRIM_SAMPLES sets the count) |
| `make trim-temperature` | the trim search on two samples at 27 C, then its codes on the same samples at -40 and 85 C |
| `make plot` | renders doc/sulharmix_core.png from the GDS with KLayout's Python module |
| `make model` | runs the model bench at tt (about 6.5 CPU-minutes) |
| `make twotone` | the transistor two-tone run of the chain at tt, -20 dBm a tone, against which the model's IM3 is recorded (about 4 CPU-minutes) |
| `make datasheet` | the datasheet's plots (doc/*.png), from the sign-off run of `make check` in build/signoff, the committed records and fresh loop, testmode and model runs at tt |

CI calls `make all` and `make check` through .ci/run. `make datasheet` plots with matplotlib from Debian's package python3-matplotlib for /usr/bin/python3, and installs that package when it is missing.

## Benches

| bench | deck | what it runs |
|---|---|---|
| chain | benches/chain.sp, meas/chain_post.tcl | LO on, wanted tone (2.456 GHz, -30 dBm) from the operating point with 0.2 us settling, then the image (2.424 GHz) with 0.1 us, each read over a 250 ns window |
| idle | benches/idle.sp, meas/idle_post.tcl | supply ramp in 100 ns with the LO on and RF terminated, read over 0.9 to 1.15 us |
| loop | benches/loop.sp | Tian probes at OUTP and OUTN of the I amplifier, with the Q amplifier, the combiner and its load (doc/notes/ifamp-loop-method.md) |
| loop_check | benches/loop_check.sp | the loop bench's probes on a two-pole loop of controlled sources and kit passives, against its exact return ratio |
| testmode | benches/testmode.tcl with testmode_tran.sp, testmode_ac.sp, testmode_circuit.spice and meas/testmode.tcl | the sequencer in d_cosim loads test mode, mux code 6 and 16 clocks a state at 8 MHz, TEST is read in each state, then eight .ac analyses give the reference (doc/notes/testmode-cosim-restart.md) |
| noise | benches/noise.sp, meas/noise_post.tcl | .noise at 16 static LO states with each device's share, an estimate (doc/notes/noise-estimate.md, doc/notes/noise-linearity-budget.md) |
| core | benches/core.sp, meas/core_post.tcl | the core with its LO source and the balun, loaded by both IF amplifiers, the combiner and the bias block, read over 200 to 450 ns (signoff/sulharmix_core.toml) |
| combiner | benches/combiner.sp | the combiner's response to both sequences |
| trim_steps | benches/trim_steps.sp | both amplifiers with their feedback cells, the combiner, its load and the open test mux, driven through 300 ohm and the mixer shunts, one .ac at 16 MHz for each gain code and each phase code with the other at 0, Q read against I (doc/notes/trim-circuit.md) |
| sequencer | mk/seq.mk, tests/seq | the model and the sequencer in Icarus: the register loaded through SDI, the eight states with a 1 MHz tone, each state's gates, mux path and TEST amplitude checked, the restart, reload and TEST_EN cases, the reset value, readback with SDO fed back to SDI, trim-only reloads, and the observe state, in which TEST must show the model's own IFIP or IFQP with the LO running and each trim code must move the model's Q path by its steps. The reset test counts unknown outputs of the sequencer and the model. |
| trim | benches/trim.tcl, benches/trim_search.sp, meas/trim.tcl, meas/trim_search.tcl | the tester's trim in one ngspice process driven through a pipe: the observe readings at TEST on the image tone at the reset codes and stepped, the codes from meas/trim.tcl, and the chain untrimmed and trimmed with the mux open, in one transient that stops for each change (doc/notes/trim-cpu-budget.md) |
| model | benches/model.tcl with model_blocks.sp, channel.sp, model_tb.sv and meas/model.tcl | the core bench at -30 and -15 dBm, the amplifiers' .ac response over 1 to 40 MHz and level sweep, the combiner's four single-input responses, the chain with tones at 14 and 18 MHz from twice the LO and then their images with the test-mode switch gain, the model in Icarus (IRR, two tones of -20 dBm at 15 and 17 MHz above twice the LO, and the channel tones), and the transistor chain at the same corner (doc/notes/model-channel.md) |
| flow | flow/flow.tcl, config.mk, constraint.sdc | rtl/sulharmix_seq.sv through the stock OpenROAD flow on sky130_fd_sc_hd at 20 ns with a 5% derate, repaired at the slow and fast corners, then the flow's KLayout DRC |
| twotone | benches/twotone.sp, meas/twotone_post.tcl, mk/twotone.toml | the transistor chain with two tones of -20 dBm, IM3 at the RF nodes, mixer nodes, amplifier outputs and IF output, outside CI (`make twotone`) |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the sources of their netlists |
| spice/ | hand-written SPICE above the leaf cells (sulharmix_core, sulharmix) |
| layout/ | the core's Magic Tcl script and its plot script |
| benches/ | ngspice decks and the bench sources (LO, balun) |
| meas/ | measurement code in Tcl (IRR, idle, noise, testmode, model, net capacitance, Monte Carlo summary, crossings table) and the command benches' deck runner |
| mk/ | make fragments for the sequencer, the layout, the crossings, the Monte Carlo run, the two-tone run and the datasheet |
| rtl/ | the sequencer and the real-number model in SystemVerilog |
| flow/ | the sequencer's stock-flow script, its configuration and its SDC |
| tests/ | measurement tests (tcltest), sequencer benches, planted faults in tests/faults, test inputs in tests/cases written by tests/make_cases.tcl |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet and its plots with their generator (doc/plot.py), design review table, crossings and Monte Carlo records, design notes |

## CPU time

Each ngspice run uses one thread. The CI run (.ci/run on a clean clone of commit 12a18a6, with an empty HOME, on an eight-core machine with nothing else running) took 160.6 CPU-minutes of user and system time (159.6 and 1.0), counting the builds, both `signoff run` configurations with their five planted faults, DRC, LVS, the extraction and the stock flow. The plan allows 170. It took 36.6 minutes of wall time, and a two-core machine would need about 80 minutes. Before the trim, the CI run of commit 6be0258 took 128.2 CPU-minutes, and a second run of the same tree 143.1, so the CPU time of one run varies by about 10%. The trim cells make every transistor run about 20% slower, and a clean-clone run of commit 95cad3f with the trim search on two mismatch samples took 172.7 CPU-minutes while other simulations shared the machine, which is why CI runs the search without mismatch (doc/notes/trim-cpu-budget.md). The time of each run below is the time from its first file to its last in the CI run of commit 12a18a6, with eight runs sharing eight cores, so it is wall time.

| bench | runs | time a run |
|---|---|---|
| model | 4 corners, and 4 more for the planted combiner fault | 476 s |
| trim | 1 (tt, no mismatch) | 346 s |
| chain | 4 corners and 12 samples | 158 s |
| idle | 4 corners and 12 samples | 113 s |
| flow | 1 | 102 s |
| core | 4 corners, and 4 more for the planted fault | 55 s |
| testmode | 12 samples | 26 s |
| noise | 4 corners | 16 s |
| sequencer | 1, and 2 more for the planted faults | 14 s |
| trim_steps | 4 corners | 9 s |
| loop | 4 corners, and 4 more for the planted fault | 1 s |

A lone model run at tt took 389 s of user and system time (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`, on the model's own commits before the adopted design), within the plan's 7 CPU-minutes a corner. About 175 s of it is the channel transient, about 141 s the transistor chain, about 70 s the two core runs, and a few seconds the amplifier and combiner deck, the fits and the Icarus runs. The model runs in Icarus at about 0.4 simulated microseconds per CPU second at its 10 ps step. A lone chain run at tt with the extracted core took 141 s with the trim cells against 118 s without, the two decks run side by side (doc/notes/trim-cpu-budget.md), above the 2 CPU-minutes a point that the plan allows the chain, while the whole run stays inside its budget. A lone trim search at tt took 377 s of user and system time on commit 4021b5e, whose transient was 0.1 us shorter than the present one.

The chain settles for 0.2 us before the wanted window and 0.1 us before the image window. A run at tt outside CI with 0.5 us before each window (the chain deck with its tone switch and windows moved, in a scratch configuration, extracted core, on the tree of commit 39d8248, before the adopted design) gave 33.838 dB and 7.7974 dB against 33.829 dB and 7.7973 dB in the CI run of that time. The chain transient runs with a 10 ps step limit. On the adopted design with the core extracted, a run at tt with a 5 ps limit (the chain deck with only its step limit changed, in a scratch copy of commit abf892b, whose circuits and chain bench are those of 6be0258) read 33.722 dB and 6.7654 dB, against 33.722 dB and 6.7681 dB with 10 ps. The idle transient runs with a 20 ps limit, which at tt on the schematic gave the same power and common mode as 10 ps and LO leakage within 0.1 dB. That idle check was not repeated on the adopted design.
