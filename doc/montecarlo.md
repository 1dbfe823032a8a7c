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
