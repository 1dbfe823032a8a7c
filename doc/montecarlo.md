# Mismatch Monte Carlo of the chain

The chain bench runs the whole downconverter at tt (1.8 V, 27 C) with the LO on, first with the wanted tone at 2.456 GHz and then with the image at 2.424 GHz. The locked irr_mismatch row takes 12 mismatch samples of it. This run takes 200, to show the spread of the image rejection, the gain and the I/Q error behind them.

The mismatch is in the devices: each sample draws the kit's mismatch parameters for every transistor, poly resistor and MIM capacitor, and nothing else changes between samples. The run is made on the schematic netlists (`--schematic`), where the core carries no wire loads and the undrawn cells carry their estimated ones, although the core is drawn. Extraction adds the same wire capacitance to every sample, so the spread is expected to carry over to the extracted core.

## Running it

`make montecarlo` (mk/montecarlo.mk) runs

```
signoff sim signoff/sulharmix.toml chain --corner tt --samples 200 --seed 0 --schematic -j 4 --out build/montecarlo
```

and then `tclsh meas/montecarlo.tcl -samples 200 build/montecarlo`. signoff numbers sample k of seed S as S × 10000 + k, so `--seed 0` gives seeds 1 to 200, and the first 12 are the samples of the locked row. The run also makes one run without mismatch at tt for the plain rows.

meas/montecarlo.tcl takes the irr_mismatch samples from spec/values.csv and reads each sample's figures from its post.log (spec/chain/tt_sample_N). It prints the worst, mean and standard deviation (n - 1) of each figure and every sample below a limit. The worst is the lowest value for a figure with a lower limit and the largest magnitude for an error.

| figure | worst | limit on a sample |
|---|---|---|
| irr_db | lowest | at least 22 dB |
| gain_db | lowest | at least 0 dB |
| mismatch_db | largest magnitude | |
| phase_error_deg | largest magnitude | |

The script exits 1 when a sample misses a limit, and 2 when the folder, a sample's log or a figure is missing or cannot be read, or the number of samples differs from -samples. `make montecarlo-summary` prints the table again from an existing folder.

With `-record FILE -run TEXT` the script also writes every sample's figures to FILE, one row a sample (sample, seed, irr_db, gain_db, mismatch_db, phase_error_deg) in seed order, below a first line that gives its own command and TEXT. TEXT must name the run and its commit, because the run folder holds neither. The record is written only when every sample has been read, and it is kept when a sample misses a limit. doc/records/montecarlo.txt is made this way by

```
make montecarlo-record MONTECARLO_OUT=build/work/montecarlo MONTECARLO_RUN="..."
```

(mk/datasheet.mk), and `make datasheet` draws the histogram doc/montecarlo.png from it.

## Results

The run was made on commit 5945f2c by `nice -n 10 make montecarlo MONTECARLO_OUT=build/work/montecarlo MONTECARLO_CORES=3`, on the schematic. The files that the chain bench reads did not change while it ran, and are the same at d32385c. The per-sample figures are in doc/records/montecarlo.txt.

| figure | worst | worst sample | mean | standard deviation | no mismatch (tt) |
|---|---|---|---|---|---|
| irr_db | 28.38 dB | 93 | 32.93 dB | 2.01 dB | 33.22 dB |
| gain_db | 7.361 dB | 195 | 7.668 dB | 0.114 dB | 7.669 dB |
| mismatch_db | 0.200 dB | 150 | 0.029 dB | 0.074 dB | 0.029 dB |
| phase_error_deg | -3.82 degrees | 125 | -1.98 degrees | 0.61 degrees | -2.00 degrees |

No sample misses a limit. The lowest IRR is 6.4 dB above the 22 dB limit of a mismatch sample and 3.4 dB above the 25 dB limit of the plain row, and the mean less three standard deviations is 26.9 dB. Ten samples read below 30 dB. The worst of the first 12 samples reads 30.26 dB.

The samples with the lowest IRR at the output are not those with the largest I/Q error at the amplifier outputs. Sample 93 reads 38.4 dB by the IRR expression there (irr_iq_db), with 0.14 dB and -1.03 degrees, and over the 200 samples irr_db and irr_iq_db correlate at -0.57. The combiner's own error appears to partly cancel the -2 degree phase error of the amplifier outputs, and a sample that removes that phase error also loses the cancellation.

Every operating point was completed by true gmin stepping after dynamic gmin stepping failed, as at the corners, none fell back to a transient one, and no run failed.

An earlier run of the same 200 samples on commit 49308f3, whose per-sample data was not kept, gave every figure in the table above to the digits shown.

## CPU time

The 201 runs took about 345 CPU-minutes of user and system time (about 103 s a run) and 116 minutes of wall time on three cores under nice, on a machine shared with other work. The CPU time was summed from /proc over the signoff process and its children while the run went on, so it leaves out at most the last few seconds. The run on commit 49308f3 took 308 CPU-minutes of user time and 78 minutes of wall time on four cores, the netlists included.

## Trim search

`make trim-montecarlo` (mk/trim.mk) runs the trim search bench on mismatch samples at tt with the core extracted,

```
signoff sim signoff/sulharmix.toml trim --corner tt --samples N --seed 0 -j CORES --out build/trim_montecarlo
```

and then `tclsh meas/montecarlo.tcl -bench trim -samples N build/trim_montecarlo`. Because CI judges the trim row without mismatch, spec/values.csv lists no sample of it, so the script takes the samples from the bench's run folders (spec/trim/tt_sample_N) and each sample's figures from its command.log. The limits on a sample are 22 dB untrimmed, 40 dB trimmed and 0 dB of trimmed gain. Each sample's I/Q phase error at the mixer nodes stands beside that at the amplifier outputs and that of the observe readings, so the error splits between the LO path and the IF path.

The run for doc/records/trim_montecarlo.txt was `nice -n 5 make trim-montecarlo TRIM_SAMPLES=24 TRIM_CORES=8` on commit 4f371ea, with the readings taken on the image tone. It covers seeds 1 to 24, which hold the 12 samples of irr_mismatch. The 200 samples of the plan were not run, because each takes about 6.5 CPU-minutes.

| figure | worst | worst sample | mean | standard deviation | no mismatch (tt) |
|---|---|---|---|---|---|
| untrimmed_irr_db | 29.86 dB | 12 | 34.17 dB | 1.98 dB | 33.78 dB |
| trimmed_irr_db | 38.33 dB | 11 | 48.11 dB | 5.44 dB | 51.75 dB |
| trimmed_gain_db | 6.187 dB | 12 | 6.317 dB | 0.078 dB | 6.312 dB |
| gain_code | -8 | 12 | -3.5 | 3.2 | -4 |
| phase_code | 10 | 14 | 5.6 | 1.8 | 6 |
| mixer_phase_error_deg | -2.13 degrees | 14 | -1.72 degrees | 0.15 degrees | -1.73 degrees |
| output_phase_error_deg | -2.39 degrees | 20 | -1.75 degrees | 0.45 degrees | -1.75 degrees |
| observe_phase_error_deg (image tone) | 3.33 degrees | 14 | 1.71 degrees | 0.60 degrees | 1.75 degrees |

Samples 11 (38.33 dB) and 16 (39.73 dB) miss the 40 dB of the trim row, and signoff/pending lists them. The mean phase error of -1.7 degrees lies in the LO path, at the mixer nodes, but its spread of 0.45 degrees at the amplifier outputs comes mostly from the amplifiers, whose phase at 16 MHz follows their loop gain. doc/notes/trim-phase-sign.md gives the analysis and the attempt before this one.

The codes found at 27 C were also applied at -40 and 85 C on the same samples (`make trim-temperature` on commit 4f371ea, tt otherwise, core extracted):

| sample | trimmed IRR at 27 C | at -40 C | at 85 C |
|---|---|---|---|
| no mismatch | 51.75 dB | 50.38 dB | 52.18 dB |
| 1 | 52.35 dB | 55.67 dB | 49.95 dB |
| 2 | 46.00 dB | 44.44 dB | 46.35 dB |

The trimmed IRR moves by at most 3.3 dB over temperature on these three runs and stays above 44 dB.

