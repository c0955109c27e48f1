# Read margin cost by deck

The read margin bench runs four ngspice decks for each corner and mismatch sample. The settle and relax decks find the standby point of the column, the read deck simulates the first read of row 0 from that point at reltol 1e-4 and saves every node voltage ahead of SAE, and the search deck finds the sense amplifier's offset by probes that start from the saved state. Every deck ends with an rusage report, and the bench prints its Newton iterations (iterations_settle, iterations_relax, iterations_read, iterations_search) and its transient time points (points_settle, points_read, points_search) beside the CPU split cpu_standby_s, cpu_read_s and cpu_search_s. The iterations compare between runs on a loaded machine, and the CPU seconds compare only between runs made at the same time.

## Where a sample's time went

The decks of ss sample 1 that `signoff sim signoff/tisane.toml read_margin --corner ss --samples 2 -j 2` wrote at c113182 were run again by hand with `ngspice -b` and `rusage all`, one at a time, under a load of about 5 on the 8 cores.

| deck | Newton iterations | time points | loading (s) | analysis (s) |
|---|---|---|---|---|
| settle | 546 | 170 | 3.4 | 5.7 |
| relax | 126 | 41 DC points | 3.3 | 1.3 |
| read | 1,636 | 346, and 84 rejected | 3.4 | 17.2 |
| search, 6 probes | 1,666 | 396 | 3.4 | 14.5 |

An iteration costs about 9 ms, nearly all of it in the evaluation of the PSP devices. Loading and expanding the netlist costs about 3.3 s a deck, 13 s a sample, before any analysis.

The latch of the sense amplifier regenerates slowly at ss and -40 C. In the six probes of ss sample 1, S and SB reached opposite rails 0.42 to 0.95 ns after SAE, and the probe 0.4 mV from the offset had not reached them 1.1 ns after SAE, although it read 0.

## Changes

A read or a probe now ends once it has settled: S and SB of the sense amplifier within 5 % of opposite rails, and Q within 5 % of the rail on the same side. SAE stays high up to the sampling time (seen in the read of ss sample 1, and the search holds the clock high), and the latch cannot turn back while SAE is high, so Q at the stop is Q at the sampling time. A read or a probe that has not settled runs to the sampling time as before. A probe now ends at the sampling time rather than 0.1 ns after it, and takes Q at its last point.

The read first saved its state for the search when SAEB started to fall, one gate ahead of SAE, in place of SPB three gates ahead, so that every probe was about two gate delays shorter. In the CI run of b946ea5 that gave no figure at ss samples 8 and 17. A probe's own operating point, solved with SAE already partly up, had S, SB and Q latched on opposite rails, so its settled stop was met at the first point, and ngspice refused to index the one-point vector of Q ("indexing a scalar"). An operating point that latches decides the probe before any step, so the state is saved at SPB again, where SAE is still low, and a settled stop is never taken at a probe's first point.

## Result

Before is 9f53956 (the bench of c113182 with the usage report) and after is e326762, each run by `signoff sim signoff/tisane.toml read_margin --corner X --samples 2 -j 2`, one after the other, with 7 to 12 simulations on the 8 cores. The offsets lie on the search's grid of 0.78 mV.

| corner | sample | margin (mV) | split (mV) | offset (mV) | iterations settle, relax, read, search | CPU standby, read, search (s) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss | 1, before | 175.33 | 191.35 | 16.02 | 546, 126, 1,636, 1,666 | 10.8, 23.5, 17.7 | 52.0 |
| ss | 1, after | 175.33 | 191.35 | 16.02 | 546, 126, 1,382, 1,199 | 9.6, 17.9, 14.0 | 41.5 |
| ss | 2, before | 196.46 | 203.10 | 6.64 | 524, 125, 1,848, 1,670 | 13.0, 24.2, 17.4 | 54.6 |
| ss | 2, after | 196.06 | 202.70 | 6.64 | 524, 125, 1,498, 1,200 | 11.3, 17.7, 12.7 | 41.7 |
| ff | 1, before | 272.52 | 282.28 | 9.77 | 403, 122, 1,523, 1,619 | 11.1, 17.2, 18.3 | 46.6 |
| ff | 1, after | 272.52 | 282.28 | 9.77 | 403, 122, 1,064, 622 | 10.6, 12.8, 9.4 | 32.8 |
| ff | 2, before | 285.32 | 288.83 | 3.52 | 405, 122, 1,535, 1,681 | 10.4, 19.4, 23.1 | 52.8 |
| ff | 2, after | 285.32 | 288.83 | 3.52 | 405, 122, 1,051, 659 | 10.8, 11.2, 10.1 | 32.1 |

A sample's iterations fell by 18 to 20 % at ss and by 40 % at ff, and its CPU by 20 to 24 % at ss and 30 to 39 % at ff. The search took 28 % fewer iterations at ss and 61 % fewer at ff, and the read 16 to 19 % fewer at ss and 30 to 32 % fewer at ff. Every offset and every figure at ff is unchanged. The split of ss sample 2 moved by 0.40 mV, because the read now stops later ahead of SAE to save its state, and ngspice restarts its step there.

At ff, 29 samples (`--samples 29`) and at sf 27 samples (`--samples 27`) were run at e326762, and every one gave a figure. ff samples 25 and 29 gave a margin of 329.27 and 312.29 mV (offsets 11.33 and -8.20 mV), and sf samples 6 and 27 gave 254.78 and 171.26 mV (offsets -4.30 and 6.64 mV). At sf, samples 1 to 10 gave the offsets of the search from the read's state in the note on the read margin search's cost, and the same margins except sample 7 (229.33 mV against 229.36 mV). A sample cost 33.1 s of CPU on average at ff (9.3 s standby, 12.5 s read, 11.2 s search) and 36.0 s at sf (10.4, 13.7 and 11.9 s). At tt, 13 samples were run (`--samples 13`), and every one gave a figure, sample 13 a margin of 283.39 mV with an offset of -0.39 mV. Samples 1 to 5 there gave the offsets and margins of that note except sample 4, whose offset moved up by one step of the grid (2.73 mV against 1.95 mV, margin 260.71 mV against 261.49 mV). A sample cost 35.2 s at tt. The one sample of ff and of sf whose offset lies beyond 25 mV (sample 8, 14 probes) cost 40.0 s at ff and 50.2 s at sf.

With the state saved at SPB again (1c74202), `signoff sim signoff/tisane.toml read_margin --corner ss --samples 17 -j 6` gave a figure for all 17 samples. Samples 1 and 2 gave the figures of the bench before these changes (margins 175.33 and 196.46 mV, splits 191.35 and 203.10 mV), samples 3 and 9 the offsets of the CI run of b946ea5 with splits 0.31 and 0.38 mV apart, and samples 8 and 17 margins of 238.79 and 266.73 mV (offsets -27.73 and -5.08 mV). A sample took 40 to 58 s of CPU there (58 s for sample 8, whose search widened past 25 mV), with the faults of that CI run on the machine.

In the CI run of 1c74202 ss sample 30 still gave no figure, with the same "indexing a scalar". Its fifth probe ran to the sampling time, and its settled stop was met at that last point. ngspice keeps such a stop pending after the run has ended, and it halted the sixth probe at its first point, before any step, so that probe had one point and no Q. A run of that sample's search deck by hand showed it: the sixth probe paused at once after its operating point with no stop condition met. The settled stops of a probe now hold only between its first point and its sampling time, so a probe that settles at its last point simply ends there. By hand, the same deck then ran all six probes (47 to 62 points each) to an offset of -6.64 mV.

## Levers tried and not kept

The read's tolerance sets its split through the delay of the timing chain. Run by hand on the read deck of ss sample 1, reltol 1e-3 took 819 iterations against 1,636 but put SAE 62 ps later and the split at 197.88 mV against 191.35 mV, and reltol 2e-4 took 1,194 iterations for a split of 195.16 mV. The read stays at 1e-4. KLU in the read gave a split of 190.59 mV in 1,820 iterations, and 9 % less analysis time, and was not taken up, because the read runs without KLU for the opening of a standby row (see the note on the read margin time step). A step limit of 100 ps or 200 ps in place of 50 ps rejected more points (103 and 111) and saved no iterations.

An `option reltol=1e-3` before the read's last resume left its iterations and time points exactly as they were, so a resumed transient keeps the tolerance that it started with.

The settle deck at a 100 ps print step in place of 20 ps and the relax sweep at one decade a point took 286 and 78 iterations against 546 and 126, about 4 s of CPU a sample, with the same standby supply (381.42 mV) and relaxed node voltages within 11 µV. The read follows its standby point within the tolerance of the relaxation, though, and its split moved by -0.23 and +1.83 mV at ss samples 1 and 2, so this was not kept.

Settle and relax were run in one deck to save a load, with the sweep after the transient. The sweep does not start from the transient's last state, and its first point found no operating point.

## What is left

A sample still costs about 41 s of CPU at ss on this machine, against the aim of 30 s. The four loads take about 13 s and the read at reltol 1e-4 about 1,400 iterations, and neither can be cut without a change of the figures beyond their noise or a way to hand a state from one analysis to the next within one ngspice run.
