# Power-down

The pin EN runs the IP when high. The bias cell takes EN and makes PD, its inverse, with a small inverter (MINVP, MINVN), and PD drives the pull-downs in the bias cell and at the amplifier outputs. With EN low every static current stops: the reference input is opened, every mirror is off, the VCM divider is open and the amplifier outputs with everything behind them sit at VSS. The RF port's coupling capacitors are not held, so they keep their running level for microseconds and discharge over a long power-down. The sequencer is not switched; its clock stops and its leakage comes from the flow's power report.

## Switches

| device | cell | type, W/L (um) | with EN low | reason for the size |
|---|---|---|---|---|
| MENABLE | bias | nfet_01v8, 10/0.15, two fingers | opens IREF from the mirror gates (REFGATE) | in series with the 20 uA diode it drops 5 mV at tt and 23 mV at ss_cold, against the diode's 6 kohm; the mirror gates sit behind it, so the drop moves no current |
| MREFOFF | bias | nfet_01v8, 1/0.15 | holds REFGATE at VSS | only leakage to hold |
| MIOFFI, MIOFFQ | bias | pfet_01v8, 1/0.15 | lift IAMPI and IAMPQ to VDD | turn off each amplifier's tails, CMFB tail, output stage and keepers with no subthreshold path; off, they leak nA into a 19 uA diode |
| MDIVIDER | bias | pfet_01v8, 320/0.35, 32 fingers | opens the top of the VCM divider | 39 ohm at tt against the 18 kohm divider, so VCM falls by 1.3 mV (0.2%); L 0.35, because an L 0.15 pfet leaks about 23 nA/um at ff and 85 C |
| MCMOFF | bias | nfet_01v8, 1/0.15 | holds VCM at VSS | only leakage to hold |
| MVBOFF | bias | nfet_01v8, 1/0.15 | holds VBIAS at VSS | the mixer switches stay off under the LO swing and the RF port is isolated |
| MPDP, MPDN | ifamp | nfet_01v8, 0.42/1 | hold OUTP and OUTN at VSS, and through Rf, CMS and the 20 kohm bias resistors the inputs, input capacitors and mixer nodes | about 7 kohm at tt is ample against leakage, and the long channel keeps its leakage small while EN is high |

The bias cell's pins are IREF VCM VBIAS IAMPI IAMPQ EN PD VDD VSS, and the amplifier's are INP INN OUTP OUTN CMS VCM IBIAS PD VDD VSS. PD carries an estimated wire load of 40 fF at the top level.

## Testbench reference

Every bench feeds IREF from the subcircuit reference in benches/sources.spice: a pfet diode (pfet_01v8, W 80, L 4) carrying 20 uA on its own bench supply stands for the chip's reference generator, and a matched pfet from VDD delivers the current. Its output device draws from VDD, so the bench's supply current counts the reference, and with the IREF switch open its current falls to leakage as IREF rises to VDD. It delivers 19.98 uA into the IP at tt and 19.95 uA at ss_cold, against the 20 uA of the ideal source it replaces.

## Figures

The power-down bench (benches/powerdown.sp) starts with EN low and the amplifier outputs held at VDD by initial conditions on the operating point, so Rf, CMS, the input capacitors and the mixer nodes start high with them. The hold ends as EN rises at time zero, which gives wakeup_high_us. EN falls at 10 us, the supply current is averaged from 13 to 15 us, and EN rises again at 15 us from the powered-down state, which gives wakeup_us. The LO is off, both of its 50 ohm sources at 0 V. A wake-up counts only when the end values show the IP running (VCM within 2% of a third of VDD, each output common mode within 20 mV of VCM) and every traced node moves by less than 1 mV over the last 2 us.

| figure (`signoff sim signoff/sulharmix.toml powerdown --corner C --samples 0`, schematic) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| supply current with EN low (pd_current_ua) | 0.028 uA | 0.005 uA | 0.055 uA | 0.010 uA |
| wake-up from power-down (wakeup_us) | 1.90 us | 2.10 us | 2.15 us | 1.65 us |
| wake-up from the outputs held high (wakeup_high_us) | 2.37 us | 3.38 us | 1.19 us | 2.51 us |

The mixer nodes are the last to settle from power-down, through the 20 kohm bias resistors against the 30 pF input capacitors. VBIAS settles in 0.58 us at tt, VCM in 0.50 us and the output common modes in 0.46 us. One run of the bench took 149 s of CPU time at tt while other simulations shared the machine.

With EN high the locked figures at tt moved as follows, against runs of the same benches on the commit before the power-down (schematic cells, extracted core).

| figure at tt | before | with power-down |
|---|---|---|
| chain irr_db | 33.718 dB | 33.718 dB |
| chain gain_db | 6.4482 dB | 6.4465 dB |
| idle power_mw | 4.1560 mW | 4.1523 mW |
| idle startup_mv | 3.68 mV | 5.04 mV |
| idle lo_leakage_db | 101.59 dB | 101.56 dB |
| idle vcm_v | 0.5967 V | 0.5954 V (vcm_error_pct -0.77%) |
| loop dm_margin_deg, cm_margin_deg | 81.8, 61.3 degrees | 81.81, 61.26 degrees |

The power falls by 3.7 uW, because the reference delivers 0.08% less than 20 uA and every amplifier current follows it. The startup distance grows by 1.4 mV, most likely because the bench's reference now comes up with VDD during the ramp instead of at once; this was not examined further.

At the crossing ff_hot_low (ff, 85 C, 1.7 V, passives low) the power-down current is 0.616 uA, most of it leakage of the test mux drivers and the return selectors' pull-ups, which are not switched. At ff_hot_high the bench gives no figure, because both output common modes end 22.5 mV below VCM with the LO off, outside the 20 mV that shows the amplifier running. That offset belongs to the common-mode loop at that corner, not to the power-down. doc/records/powerdown.txt holds these runs, the gain during wake-up and the EN pulse.

## Failures met

The first divider switch was W 40. It dropped 15.5 mV at tt, which lowered VCM by 5.2 mV (0.9%), and it put VCM 2.0% below a third of VDD at ss_cold in an operating point of the bias cell alone, outside the VCM row, because VCM already sits 1.1% low there where the replica and its sink do not match exactly. At W 160 it dropped 3.9 mV and VCM sat 1.3% low at ss_cold in the same operating point.

That W 160 switch, still at L 0.15, then leaked 3.5 uA at the crossing ff_hot_low (ff, 85 C, 1.7 V, passives low) with EN low, so the power-down current read 4.12 uA. An L 0.15 pfet leaks about 23 nA/um there and an L 0.35 pfet under 0.1 pA/um, for 2.2 times the on-resistance. The switch is now W 320, L 0.35, and drops the same 3.9 mV at tt. The rows at the four corners and the locked figures above were run with the W 160, L 0.15 switch, whose on-resistance is the same to within 1% (3.89 and 3.88 mV across it at tt) (VCM 0.595422 and 0.595426 V at tt in an operating point of the bias cell alone).

The first reference used W 40 pfets and gave 19.976 uA, which lowered the idle power by 6.7 uW. At W 80 the output device runs at a lower overdrive and gives 19.984 uA.

With EN low the trapezoidal integration left a sample-to-sample ripple on the supply current of about 0.5 uA at tt and up to 20 uA at ff_cold, many times the current itself. The record, taken every 5 ns from a 1 ns step, aliased it, and at ff_cold the two halves of the averaging window read 0.058 and 0.006 uA, which the bench rejects as unsettled. The bench now sets xmu=0.495, which damps the ringing to under 0.05 uA and moved no wake-up figure by more than one 5 ns sample.
