# sulharmix

sulharmix is a 2.44 GHz sub-harmonic Hartley image-reject downconverter in SKY130 (sky130A) for the 16 MHz low-IF receiver of a 2.4 GHz radio. The LO runs at 1.22 GHz, half the RF, and two double-balanced resistive mixers of gate-pumped nfet_01v8_lvt switch pairs are driven from an eight-phase octature network. An RC polyphase combiner after the IF amplifiers takes the upper sideband and rejects the image.

```
LOP,LON -> octature network -> PH0..PH7 -> coupling caps -> switch array -> MIP..MQN -> IF amp I/Q -> combiner -> IFP,IFN
IREF -> bias: VBIAS (replica), VCM, amplifier bias        sequencer -> return selectors RET0..RET7, test mux -> TEST
```

This is a first cut. The octature network, switch array, bias block and combiner exist as transistor schematics. The sequencer and its Icarus benches exist as RTL. The IF amplifiers, return selectors and test mux are not built yet, so the whole chain does not run and no binding row of the specification is met. Every open row is listed in signoff/pending, which CI prints.

## Results

| figure | value | corner | view | run |
|---|---|---|---|---|
| IRR expression at the mixer outputs, wanted tone | 35.7 dB | tt | schematic | `make core` (fit by meas/irr.tcl), amplifier inputs as 2 kohm res_high_po loads to VCM |
| I/Q amplitude mismatch at the mixer outputs | 0.03 dB | tt | schematic | `make core` |
| I/Q phase error at the mixer outputs | -1.87 degrees | tt | schematic | `make core` |
| phase spread of the eight gates against 45 degree steps | 1.34 degrees | tt | schematic | `make core` |
| LO amplitude at the gates | 0.394 to 0.403 V peak | tt | schematic | `make core` |
| sequencer bench failures (sequencer_bench) | 0, met | none | RTL | `signoff run`, Icarus |
| sequencer outputs unknown after reset (sequencer_reset) | 0, met | none | RTL | `signoff run`, Icarus |
| combiner, wanted sequence at 16 MHz | -0.85 dB | tt | schematic | helper .ac deck, not a committed bench |
| combiner, unwanted sequence below the wanted | 38.8 dB | tt | schematic | helper .ac deck, not a committed bench |
| every other row of the specification | unmet, pending | | | see signoff/pending |

The core figures come from one run of the core bench at tt on the schematic with estimated wire loads. The core bench has no locked row, so `signoff run` does not run it. The combiner figures came from a scratch .ac deck that is not part of the project.

## Set-up and use

The project needs the EDA tools of the machine on PATH: xschem, ngspice, Icarus Verilog (iverilog, vvp) and the sign-off command `signoff`. The kit is sky130A under $PDK_ROOT. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| command | what it does |
|---|---|
| `make core` | netlists the schematics and runs the core bench at tt (the main job until the chain bench lands) |
| `make check` | the test command: builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending, then runs the measurement tests |

CI calls `make check` through .ci/run.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics; cells/src holds the Tcl scripts that generate the octature, mixer and bias schematics through tools/schgen.tcl |
| spice/ | hand-written SPICE above the leaf cells (sulharmix_core) |
| benches/ | ngspice decks and the bench sources (LO, balun) |
| meas/ | IRR measurement (Tcl) and the chain post-processing |
| rtl/ | the sequencer in SystemVerilog |
| tests/ | measurement tests (tcltest), sequencer benches, test inputs in tests/cases |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table and design notes |

## CPU time

The chain, idle, loop, testmode and noise benches do not exist yet, so no per-point CPU time is recorded. The core bench took 17 s of CPU at tt on this machine.
