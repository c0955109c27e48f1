# Read margin search at the wrong tolerance, and its cost

The CI run of 40b73ee did not finish within CI's 120 minutes. It was ended in the planted-fault runs, after every row of the specification had been judged. The CI run of afdd76e, with the same benches, had taken 111 minutes on the same machine. In that run read_margin cost 14,400 s of CPU over its 150 samples, about 96 s each, against 17,900 s for the five function runs and 11,900 s for the 22 retention runs.

Most of a sample's time went to the offset search. Each of its eight steps reloaded the deck with `alterparam` and `reset`, at about 2.3 s a reload. The reload also dropped the `option reltol=1e-4` that the control block had set before the loop, so every search step ran at the configuration's 1e-3 (188 time points a step after `reset`, 373 with the option kept). The bench's comment had said 1e-4. The model bench's sense deck had the same fault.

## Fix

The search sets the forced levels of DL0 and DLB0 with `alter`, so the deck stays loaded, and it runs at 1e-3 on purpose, which is what every CI run so far had used. It also uses KLU. On ff sample 1 of the CI run of afdd76e, the `alter` search gave the same offset as the reloaded one (8.98 mV), in 45 s against 59 s by hand, before KLU. The read stops 1.1 ns after SAE rises, once Q has been sampled, in place of a fixed 8 ns.

At ss and -40 C a search step took about 6.5 Newton iterations a time point, against 4 at tt. The cause was the standby benches' abstol of 1e-21 A, which the search had taken over although it measures no standby current. With ngspice's usual 1 pA, a step at ss sample 1 took 1,079 iterations against 2,116, and the eight steps gave the same offset (16.02 mV). At tt it made no difference (814 against 824). The search now uses 1 pA and keeps gmin at 1e-21 S. The read, whose standby point must hold to the picoampere, keeps 1e-21 A; at ss it gained nothing from 1 pA.

## A shorter search deck that was not kept

ngspice draws each device's mismatch in the order of the flattened netlist, and a device placed later does not change the draws before it (checked on small decks of two and three transistors). A version of the bench put the column, the timing block and the clock buffers first, so that the search could leave out the row and the idle cells and still hold the same sense amplifier. On one sample the search with and without the row gave the same offset. But the new order is a new set of draws, and in a `signoff sim` run of all 150 samples, ff sample 6 found five of the row's cells flipped at the first point of the relaxation, although the settling transient had left them right. The old order, whose 150 samples had passed in CI, was put back. The search keeps the whole column.

## Where a sample's CPU went

In the CI run of dc0d715 the 150 samples cost 9,663 s of CPU, 64 s a sample. The decks of ss sample 1 written by `signoff sim signoff/tisane.toml read_margin --corner ss --samples 2 -j 2` at 403715d (extracted row, the benches of dc0d715) were run again one at a time with `ngspice -b` and `rusage`. Other simulations shared the machine, so its CPU seconds ran at about twice those of CI (signoff had reported 136 s for the same sample).

| deck | CPU (s) | Newton iterations | time points |
|---|---|---|---|
| settle | 14.4 | 546 | 170 |
| relax | 4.3 | 126 | |
| read | 26.3 | 1,595 | 346 |
| search, 8 steps | 124.9 | 8,908 | 2,376 |

The search took three quarters of the sample. Every step simulated the whole access again, 7.04 ns at the 25 ps limit (297 time points and about 1,080 iterations, 14.5 s), although only the last 1.3 ns, from shortly before SAE to the sampling of Q, differs from one step to the next. The eight operating points took 264 iterations together, and loading the deck took about 4 s.

## Search from the read's state

The read stops once when SPB in the timing block falls below 0.9 VDD, three gates ahead of SAE, writes every node voltage with `wrnodev`, and resumes. Its figures do not change (the split of ss sample 1 is 191.35 mV with and without the stop). The search deck holds the same devices in the same order, with the clock held high, the read's own address, and DL0 and DLB0 forced through 1 ohm. Every node that the read wrote starts from its value by `.ic`, except DL0, DLB0 and the sense amplifier's S, SB, T, SI and SBI, which the operating point of each step settles on the forced levels. A step then simulates only from the saved time to 0.1 ns past the sampling of Q (1.42 ns at ss sample 1 against 7.04 ns), at the same 25 ps limit, reltol 1e-3 and KLU as before. The row is already open when a step starts, so the search can keep the read's address. The 'timestep too small' on VPWR that had stopped two sf searches when row 0 opened under the forced data lines (see the note on the read margin time step) came while the wordline rose, which no step now simulates.

The probes sit on the grid of the old bisection, +-100 mV in 256 intervals of 0.78 mV. The offset is the middle of the interval whose low end reads 0 and whose high end reads 1, which is the interval that the bisection finds whenever the decision changes only once along the grid. The search starts on the middle quarter of the grid (+-25 mV, six halvings). When the bracket closes on an end that no probe has read, that end is probed. If it reads against the bracket, the bracket widens to the end of the grid, and an end of the grid that reads against it fails the bench, so an offset beyond +-100 mV gives no figure (the bisection printed +-99.6 mV there). A probe that leaves Q more than a third of the supply from both rails at the sampling time lies on the offset within a small fraction of the grid. It is taken as a 0 or a 1 by mid-supply, as the bisection took every step, and counted, and a second such probe fails the bench. This happened once in the samples run, at ss sample 20, whose probe at -13.28 mV left Q at 0.44 V. The search gave -12.89 mV there, and the old search of the same sample, run by hand on the same relaxed point, read 0.93 V at that split and gave -13.67 mV. The bench's tests run the search's control block in ngspice on a comparator with a known threshold.

A first estimate from the latch's early differential was tried by hand and dropped. At ss sample 1 the first stage's S - SB was still positive 0.5 ns after SAE at splits of 15.0 and 15.6 mV, which read 0, because the output stage takes the decision. A straight line through S - SB at 0 and 20 mV, taken 0.1 to 0.2 ns after SAE, put the offset 2.5 to 7 mV below the one that the steps found, three to nine intervals of the grid.

## Result

Before and after were compared on the same samples: before by `signoff sim signoff/tisane.toml read_margin --corner X --samples N -j 1` at 403715d, after by the new bench run by hand, one sample at a time, on the header and netlist that signoff wrote for the same corner and seed. The extracted row was used throughout, and both ran on the same machine at the same time, under a load of about 10 on 8 cores, so their CPU seconds are inflated alike.

| corner | sample | offset before (mV) | offset after (mV) | margin before (mV) | margin after (mV) | probes | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13.67 | 13.67 | 221.31 | 221.31 | 6 | 141.2 | 56.6 |
| tt | 2 | 4.30 | 4.30 | 241.23 | 241.23 | 6 | 158.0 | 64.1 |
| tt | 3 | 13.67 | 13.67 | 263.32 | 263.32 | 6 | 141.1 | 57.8 |
| tt | 4 | 1.95 | 1.95 | 261.49 | 261.49 | 6 | 125.0 | 51.2 |
| tt | 5 | 4.30 | 4.30 | 282.44 | 282.44 | 6 | 111.4 | 69.7 |
| ss | 1 | 16.02 | 16.02 | 175.33 | 175.33 | 6 | 155.8 | 70.5 |
| ss | 2 | 6.64 | 6.64 | 196.46 | 196.46 | 6 | 139.4 | 79.2 |
| ss | 3 | 14.45 | 14.45 | 226.59 | 226.89 | 6 | 128.5 | 93.0 |
| ss | 4 | 4.30 | 4.30 | 206.50 | 206.26 | 6 | 131.1 | 72.9 |
| ss | 5 | 6.64 | 6.64 | 250.76 | 250.76 | 6 | 123.4 | 58.4 |
| ss | 6 | -5.08 | -4.30 | 305.50 | 305.04 | 6 | 134.5 | 83.2 |
| ss | 7 | 1.95 | 2.73 | 253.42 | 253.10 | 6 | 169.4 | 79.0 |
| ss | 8 | -28.52 | -27.73 | 239.63 | 238.79 | 14 | 138.3 | 103.3 |
| ss | 9 | 5.08 | 5.08 | 165.58 | 165.58 | 6 | 163.3 | 72.2 |
| ss | 10 | 1.95 | 1.95 | 267.79 | 267.79 | 6 | 155.1 | 63.4 |
| ff | 1 | 8.98 | 9.77 | 273.30 | 272.52 | 6 | 124.8 | 62.1 |
| ff | 2 | 3.52 | 3.52 | 285.32 | 285.32 | 6 | 131.8 | 78.7 |
| ff | 3 | 12.89 | 12.89 | 301.44 | 301.44 | 6 | 121.3 | 66.3 |
| ff | 4 | 0.39 | 0.39 | 314.61 | 314.61 | 6 | 128.3 | 59.4 |
| ff | 5 | 1.95 | 1.95 | 321.74 | 321.74 | 6 | 114.2 | 53.5 |
| sf | 1 | 12.89 | 13.67 | 168.22 | 167.44 | 6 | 101.5 | 48.2 |
| sf | 2 | 3.52 | 3.52 | 185.35 | 185.35 | 6 | 112.5 | 48.7 |
| sf | 3 | 13.67 | 13.67 | 197.86 | 197.86 | 6 | 102.0 | 50.6 |
| sf | 4 | 1.95 | 1.95 | 200.28 | 200.28 | 6 | 101.9 | 49.0 |
| sf | 5 | 4.30 | 4.30 | 222.61 | 222.61 | 6 | 99.2 | 48.2 |
| sf | 6 | -4.30 | -4.30 | 254.78 | 254.78 | 6 | 96.9 | 50.7 |
| sf | 7 | 1.95 | 2.73 | 230.11 | 229.36 | 6 | 124.0 | 47.7 |
| sf | 8 | -27.73 | -27.73 | 221.69 | 221.69 | 14 | 116.0 | 65.7 |
| sf | 9 | 3.52 | 3.52 | 156.09 | 156.09 | 6 | 113.3 | 43.5 |
| sf | 10 | -0.39 | -0.39 | 236.30 | 236.30 | 6 | 103.6 | 51.0 |
| fs | 1 | 13.67 | 13.67 | 219.17 | 219.17 | 6 | 140.4 | 47.1 |
| fs | 2 | 5.08 | 5.08 | 237.54 | 237.54 | 6 | 134.7 | 62.8 |
| fs | 3 | 14.45 | 14.45 | 262.78 | 262.78 | 6 | 132.8 | 54.1 |
| fs | 4 | 1.95 | 1.95 | 258.30 | 258.30 | 6 | 128.2 | 45.6 |
| fs | 5 | 4.30 | 4.30 | 282.23 | 282.23 | 6 | 131.8 | 46.4 |

Over the 35 samples the bench cost 2,154 s of CPU against 4,475 s, 0.48 of before. The search fell from about 91 s a sample (the sample less the settle, relax and read of the same sample after) to 25 s, and the settle and relax (13.6 s) and the read (22.9 s) now take 60 % of a sample, so a sample stays above a third of its old cost. 33 of the 35 searches took six probes. The two offsets beyond 25 mV (ss and sf sample 8, -27.73 mV) took 14, because the widened bracket is halved from the end of the grid.

29 of the 35 offsets are the same. The other six (ss 6, 7 and 8, ff 1, sf 1 and 7) moved up by one interval of the grid, 0.78 mV, the resolution of the search. The read's split is the same in 29 samples and moved by 0.03 to 0.47 mV in six (ss 3, 4, 6, 7 and 8, sf 7), because the read now stops and resumes once more and ngspice restarts its time step there. Every margin is within 0.84 mV of before. Taking the state from the saved vectors of a read that does not stop would keep the split exactly, and was not tried.

All 30 samples at ss were also run with the new search, by hand as above, and every one gave a figure. Their margin has a mean of 227.84 mV and a sigma of 37.83 mV, so mean - 4 sigma is 76.5 mV, against 76.7 mV and a sigma of 37.82 mV in the CI run of dc0d715. The offset has a mean of 0.65 mV and a sigma of 11.62 mV there, from -27.73 to 28.52 mV, and a sample cost 70.7 s of CPU on average, 27.1 s of it in the search.

At sf, `signoff sim signoff/tisane.toml read_margin --corner sf --samples 30 -j 1` at 86783f0 (4dc9ce7 from sample 7 on, which differs only when a probe is left at mid-supply, and none was) gave a figure for every sample, the same figures as the hand runs of samples 1 to 10, a mean of 208.45 mV and a sigma of 26.75 mV, so mean - 4 sigma is 101.5 mV, against 208.64 mV and 101.6 mV in the CI run of dc0d715. A sample cost 56.4 s there, 23.5 s of it in the search.

At tt the 30 samples run by hand with the new search (samples 1 to 5 at 86783f0, 6 to 30 at 4dc9ce7) all gave a figure, with a mean of 272.17 mV and a sigma of 33.20 mV, so mean - 4 sigma is 139.4 mV, as in the CI run of dc0d715. A sample cost 63.0 s there, 27.1 s of it in the search. The 30 samples of ff and fs were not run with the new search.
