# Trim search and the CPU budget

The plan put the trim search at about 3.3 CPU-minutes a sample, and CI at 6 samples within 170 CPU-minutes. Two things broke that estimate.

The trim circuits slow every transistor run. Both feedback cells now carry 24 more MOS devices each (ten switches a side and the two sign inverters), ten more poly segments and ten MIM arrays. The chain deck at tt took 141 s of CPU on the cells of commit f141abc against 118 s on those of commit c8b7473, both decks run side by side on this machine. A copy of the new deck with the trim MOS devices replaced by resistors took 128 s, so the MOS devices cost about 13 s and the passive parts about 10 s. Scaled over the transistor benches of the last CI run, the base of CI rises from 128 to about 153 CPU-minutes before any trim search.

The trim search needs more simulated time than one chain point. It reads TEST four times, runs the chain untrimmed and again trimmed, and each change needs its settling. A first search with three transients took 491 s at tt (1.89 us simulated, three operating points). The search now runs one transient that stops after each window for the tester's change, 1.64 us in all, and took 377 s at tt (`signoff sim signoff/sulharmix.toml trim --corner tt --samples 0`, commit 4021b5e).

At 6.3 CPU-minutes a sample, six samples would take CI to about 190 CPU-minutes. A clean-clone CI run of commit 95cad3f with the search on samples 1 and 2 passed both configurations but took 172.7 CPU-minutes (171.5 user, 1.2 system), while four trim runs outside CI shared the machine, and the trim search took 355 s a sample of its wall time. signoff needs at least two samples for a mismatch row, so CI now runs the search at tt without mismatch, one run. The Monte Carlo run outside CI (`make trim-montecarlo`) uses the seeds from 1, so its record holds the 12 samples of irr_mismatch.

A trim with fewer switches would give the budget back. One switch a bit can serve both halves of a path if the gain and phase elements are differential shunts at the midpoint of a split Rin, which would halve the trim's MOS devices. That change is not made here.
