# Record precision of wrdata

ngspice `wrdata` prints nine significant digits by default. At 200 ns with a 62.5 ps step the time column is then quantized to 1 fs, so the steps of a linearized record spread by about 1.6e-5 of the step and the IRR reader refuses the record as not uniformly sampled (its limit is 1e-6). The chain deck must therefore `set numdgt=15` before `wrdata`, and must `linearize` the window vectors first because transient time points are not uniform. With fifteen digits the same record passes, as a probe run under build/scratch showed. The uniformity limit was not relaxed because a loosened check would also pass records with dropped or repeated samples.
