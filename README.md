# sulharmix

sulharmix is a 2.44 GHz sub-harmonic Hartley image-reject downconverter in SKY130 (sky130A) for the 16 MHz low-IF receiver of a 2.4 GHz radio. The LO runs at 1.22 GHz, half the RF, and two double-balanced resistive mixers of gate-pumped nfet_01v8_lvt switch pairs are driven from an eight-phase octature network. Fully differential IF amplifiers with common-mode feedback follow the mixers, and an RC polyphase combiner takes the upper sideband and rejects the image.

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

The SPICE netlist spice/sulharmix.spice has no sequencer. Its pins RET_ON0..7, RET_OFF0..7 and MUX_SEL0..4 take the outputs ret_on, ret_off and mux_sel of rtl/sulharmix_seq.sv, which the benches run in ngspice's d_cosim, and are low in normal operation. The model has the pins of the table. The register and test mode are described in doc/datasheet.md.

## Results

Every figure below is from one run of .ci/run on a clean clone of commit 49d0340 with an empty HOME (the CI run), unless the text names another run. Both configurations ended in SIGNOFF PASS, and signoff/pending holds only the two stretch rows. "Extracted core" means the core's extracted netlist (capacitance only) with the other cells as schematics, "schematic" means schematic netlists with estimated wire loads, and "model" means the real-number model with its parameters from block benches at the same corner. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.9 V, -40 C, low). Mismatch rows take 12 fixed seeds at tt. doc/datasheet.md gives the same table with each row's worst corner, and its plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold | 12 samples at tt (worst) | view | status |
|---|---|---|---|---|---|---|---|---|
| IRR at IFP/IFN (chain irr_db) | at least 25 dB | 33.83 | 33.84 | 34.12 | 37.11 | 30.28 | extracted core | met |
| IRR of the drawn core alone (core irr_db) | at least 25 dB | 36.31 | 33.99 | 34.13 | 38.69 | | extracted core | met |
| conversion gain, balun output to IF output (chain gain_db) | at least 0 dB | 7.80 | 8.27 | 7.50 | 8.09 | | extracted core | met |
| IF output offset (idle offset_mv) | at most 40 mV | | | | | 8.80 | extracted core | met |
| LO leakage at the RF port, below +10 dBm (idle lo_leakage_db) | at least 25 dB | 101.6 | 100.9 | 99.8 | 103.1 | | extracted core | met |
| amplifier output common mode from VCM after the ramp (idle startup_mv) | at most 50 mV | 3.64 | 1.40 | 2.47 | 3.62 | | extracted core | met |
| supply power (idle power_mw) | at most 5 mW | 4.30 | | | | | extracted core | met |
| test-pin mismatch against the small-signal reference (testmode agreement_db) | at most 0.2 dB | | | | | 0.0035 | extracted core | met |
| differential loop phase margin (loop dm_margin_deg) | at least 45 degrees | 61.2 | 62.5 | 62.0 | 60.2 | | schematic | met |
| common-mode loop phase margin (loop cm_margin_deg) | at least 45 degrees | 60.4 | 66.4 | 62.8 | 58.0 | | schematic | met |
| IRR on the model (model irr_db) | at least 25 dB | 34.17 | 34.03 | 34.09 | 36.90 | | model | met |
| model IRR against the transistor chain (model irr_error_db) | at most 2 dB | 0.34 | 0.19 | 0.03 | 0.22 | | model, extracted core | met |
| sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | RTL and model, Icarus | met |
| sequencer routing and DRC violations (flow violations) | 0 | 0 | | | | | stock flow | met |
| sequencer setup and hold slack, slow and fast corners, 5% derate (flow) | at least 0 ns | 11.43, 0.127 | | | | | stock flow | met |
| in-band IIP3 on the model (model iip3_dbm) | stretch, at least +5 dBm | -3.41 | -3.19 | -3.79 | -2.65 | | model | unmet, stretch |
| DSB noise figure, estimate (noise nf_dsb_db) | stretch, at most 15 dB | 25.9 | 25.4 | 26.2 | 25.6 | | extracted core | unmet, stretch |

signoff labels every analog row of signoff/sulharmix.toml "schematic", because the undrawn cells are still schematics in those runs. The core row is judged in its own configuration on the drawn core alone, where signoff passes DRC in KLayout and Magic, LVS and the extraction. On the 12 mismatch samples the LO leakage read 87.4 to 102.8 dB. The flow rows are one run of the stock flow, whose setup slack is the slow corner's and hold slack the fast corner's.

The figures printed beside the rows show where the gain and the image rejection come from.

| figure (chain, tt, extracted core) | value | meaning |
|---|---|---|
| mixer_db | -6.58 dB | MIP-MIN over RFP-RFN, with the mixer loaded by Rin into the virtual ground |
| ifamp_db | 15.24 dB | IFIP-IFIN over MIP-MIN |
| combiner_loss_db | -0.86 dB | IFP-IFN over IFIP-IFIN, wanted sequence |
| irr_iq_db | 36.27 dB | IRR expression of the amplifier outputs |
| mismatch_db, phase_error_deg | 0.019 dB, -1.76 degrees | I/Q amplitude and phase error at the amplifier outputs |

| figure (loop, tt, schematic) | value |
|---|---|
| differential and common-mode unity-gain frequency | 34.0 and 36.7 MHz |
| differential loop gain at 10 kHz | 38.5 dB |
| closed-loop IF gain at 16 MHz, and its change from 100 kHz | 14.18 dB, +0.29 dB |
| tail source margin (ss_cold, the lowest) | 331 mV |
| amplifier supply current from the operating point | 1.06 mA |

The model's IIP3 misses the stretch limit because the pumped switches compress before the amplifiers. The model bench takes the mixer's compression from the core bench at -15 dBm and each amplifier's from its level sweep. A transistor two-tone run of the chain at tt outside CI (`make twotone`, -20 dBm a tone, extracted core, on the working tree committed as 39d8248) read IM3 of -33.7 dBc at IFP/IFN and -34.3 dBc at MIP/MIN, an IIP3 of -3.1 dBm, against the model's -33.2 dBc and -3.4 dBm (doc/notes/model-mixer-compression.md).

Four planted faults are caught in the CI run:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ifamp_miller.patch | Miller capacitors cut tenfold | stability_dm, 27.8 to 29.8 degrees |
| tests/faults/core_ph2_detour.patch | PH2 taken round the core as a met1 ring, about 141 fF more | core_irr, 19.9 to 20.8 dB |
| tests/faults/combiner_stage_length.patch | combiner resistor R10 drawn at the second stage's length | irr_model, 20.8 to 24.2 dB, through the combiner's response in the model bench |
| tests/faults/seq_skip_state.patch | state counter steps from state 2 to state 4 | sequencer_bench, 1210844 failed checks |

The combiner alone passes the wanted sequence at -0.85 dB and the unwanted sequence 38.8 dB below it at 16 MHz (`signoff sim signoff/sulharmix.toml combiner --corner tt --samples 0`, schematic). `signoff run` skips the core, combiner and loop_check benches in signoff/sulharmix.toml because no row of that configuration uses them.

## Drawn core

layout/sulharmix_core.tcl builds the core in eight columns, one for each phase, with each antiphase pair of columns placed symmetrically about the centre (doc/notes/layout-floorplan.md). Every phase net and every gate net is the same drawing shifted by one column pitch. The block is 188.8 by 200.9 um (37930 um2, signoff's sulharmix_core.area_um2).

| net group | capacitance in the extraction | spread |
|---|---|---|
| PH0..PH7 | 27.77 to 27.83 fF | 0.06 fF |
| G0..G7 | 35.56 to 35.68 fF | 0.12 fF |

The capacitances are printed by `tclsh meas/netcap.tcl` from the core's extracted netlist of the CI run. Both spreads are well inside the 1 fF that the phase budget allows. The extraction lowers the gate amplitude from 0.40 V on the schematic to 0.36 V peak at tt, which is below the 0.38 V of the plan's budget and above its 0.30 V floor. The conversion gain did not fall with it (7.80 dB at tt against 7.67 dB on the schematic).

![core layout](doc/sulharmix_core.png)

The crossings of the specification's ranges (ss at -40 C and 1.7 V with low passives, ff at 85 C and 1.7 V with either) are recorded in doc/crossings.md, from a run on the schematic before the core was drawn, where every block met every row. A 200-sample mismatch run of the chain at tt (doc/montecarlo.md) was made on the schematic at commit 5945f2c, and its per-sample figures are in doc/records/montecarlo.txt.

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
| `make plot` | renders doc/sulharmix_core.png from the GDS with KLayout's Python module |
| `make model` | runs the model bench at tt (about 3.5 CPU-minutes) |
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
| noise | benches/noise.sp, meas/noise_post.tcl | .noise at 16 static LO states, an estimate (doc/notes/noise-estimate.md) |
| core | benches/core.sp, meas/core_post.tcl | the core with its LO source and the balun, loaded by both IF amplifiers, the combiner and the bias block, read over 200 to 450 ns (signoff/sulharmix_core.toml) |
| combiner | benches/combiner.sp | the combiner's response to both sequences |
| sequencer | mk/seq.mk, tests/seq | the model and the sequencer in Icarus: the register loaded through SDI, the eight states with a 1 MHz tone, each state's gates, mux path and TEST amplitude checked, and the restart, reload and TEST_EN cases. The reset test counts unknown outputs of the sequencer and the model. |
| model | benches/model.tcl with model_blocks.sp, model_tb.sv and meas/model.tcl | the core bench at -30 and -15 dBm, the amplifiers' .ac gain and level sweep and the combiner's sequence response, the model in Icarus (IRR, then two tones of -20 dBm at 15 and 17 MHz above twice the LO), and the transistor chain at the same corner |
| flow | flow/flow.tcl, config.mk, constraint.sdc | rtl/sulharmix_seq.sv through the stock OpenROAD flow on sky130_fd_sc_hd at 20 ns with a 5% derate, repaired at the slow and fast corners, then the flow's KLayout DRC |
| twotone | benches/twotone.sp, meas/twotone_post.tcl, mk/twotone.toml | the transistor chain with two tones of -20 dBm, outside CI (`make twotone`) |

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

Each ngspice run uses one thread. The CI run (.ci/run on a clean clone of commit 49d0340, with an empty HOME, on an eight-core machine) took 19.5 minutes of wall time and 99.7 CPU-minutes of user and system time (98.9 and 0.8), counting the builds, both `signoff run` configurations with their four planted faults, DRC, LVS, the extraction and the stock flow. The plan allows 170. A two-core machine would need about 50 minutes. The time of each run below is the time from its first file to its last in the same CI run, with eight runs sharing eight cores, so it is wall time.

| bench | runs | time a run |
|---|---|---|
| chain | 4 corners and 12 samples | 127 s |
| idle | 4 corners and 12 samples | 92 s |
| model | 4 corners, and 4 more for the planted combiner fault | 203 s |
| flow | 1 | 115 s |
| testmode | 12 samples | 28 s |
| noise | 4 corners | 23 s |
| core | 4 corners, and 4 more for the planted fault | about 35 s |
| sequencer | 1, and 1 more for the planted fault | 7 s |
| loop | 4 corners, and 4 more for the planted fault | 1 s |

A lone model run at tt took 210 s of user and system time (`signoff sim signoff/sulharmix.toml model --corner tt --samples 0`), within the plan's 5 CPU-minutes a corner. About 141 s of it is the transistor chain, about 70 s the two core runs, and a few seconds the amplifier and combiner deck and the two Icarus runs. A lone chain run at tt with the extracted core takes 141 s, above the 2 CPU-minutes a point that the plan allows the chain, while the whole run stays well inside its budget. A lone flow run took 136 s.

The chain settles for 0.2 us before the wanted window and 0.1 us before the image window. A run at tt outside CI with 0.5 us before each window (the chain deck with its tone switch and windows moved, in a scratch configuration, extracted core, on the tree of commit 39d8248) gave 33.838 dB and 7.7974 dB against 33.829 dB and 7.7973 dB in the CI run. The chain transient runs with a 10 ps step limit. At tt on the schematic, before the core was drawn, it gave the same IRR (33.487 dB) with a 5 ps limit and a gain 0.009 dB lower, at twice the time. The idle transient runs with a 20 ps limit, which at tt on the schematic gave the same power and common mode as 10 ps and LO leakage within 0.1 dB. The step checks were not repeated with the extracted core.
