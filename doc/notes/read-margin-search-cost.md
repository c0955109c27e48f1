# Read margin search at the wrong tolerance, and its cost

The CI run of 40b73ee did not finish within CI's 120 minutes. It was ended in the planted-fault runs, after every row of the specification had been judged. The CI run of afdd76e, with the same benches, had taken 111 minutes on the same machine. In that run read_margin cost 14,400 s of CPU over its 150 samples, about 96 s each, against 17,900 s for the five function runs and 11,900 s for the 22 retention runs.

Most of a sample's time went to the offset search. Each of its eight steps reloaded the deck with `alterparam` and `reset`, at about 2.3 s a reload. The reload also dropped the `option reltol=1e-4` that the control block had set before the loop, so every search step ran at the configuration's 1e-3 (188 time points a step after `reset`, 373 with the option kept). The bench's comment had said 1e-4. The model bench's sense deck had the same fault.

## Fix

The search sets the forced levels of DL0 and DLB0 with `alter`, so the deck stays loaded, and it runs at 1e-3 on purpose, which is what every CI run so far had used. It also uses KLU. On ff sample 1 of the CI run of afdd76e, the `alter` search gave the same offset as the reloaded one (8.98 mV), in 45 s against 59 s by hand, before KLU. The read stops 1.1 ns after SAE rises, once Q has been sampled, in place of a fixed 8 ns.

At ss and -40 C a search step took about 6.5 Newton iterations a time point, against 4 at tt. The cause was the standby benches' abstol of 1e-21 A, which the search had taken over although it measures no standby current. With ngspice's usual 1 pA, a step at ss sample 1 took 1,079 iterations against 2,116, and the eight steps gave the same offset (16.02 mV). At tt it made no difference (814 against 824). The search now uses 1 pA and keeps gmin at 1e-21 S. The read, whose standby point must hold to the picoampere, keeps 1e-21 A; at ss it gained nothing from 1 pA.

## A shorter search deck that was not kept

ngspice draws each device's mismatch in the order of the flattened netlist, and a device placed later does not change the draws before it (checked on small decks of two and three transistors). A version of the bench put the column, the timing block and the clock buffers first, so that the search could leave out the row and the idle cells and still hold the same sense amplifier. On one sample the search with and without the row gave the same offset. But the new order is a new set of draws, and in a `signoff sim` run of all 150 samples, ff sample 6 found five of the row's cells flipped at the first point of the relaxation, although the settling transient had left them right. The old order, whose 150 samples had passed in CI, was put back. The search keeps the whole column.
