# Read margin bench found no standby point

The first read_margin deck solved the standby point of the whole column (row, decoder, column, timing and bench buffers) by plain Newton from nodesets on the rails and cells alone, and the operating point failed at tt. Its cell check then printed cells_not_held = 0, because every line of the check had failed to evaluate and the count kept its starting value.

The bench is now a command bench that finds the standby point as the other standby benches do: a settling transient with the rails tied, the ties opened a decade at a time, then a true operating point by plain Newton. The cell check starts from the number of cells and subtracts each cell that holds, so a check that cannot run counts every cell as lost. The offset search keeps its bounds in control variables, because `destroy all` between its steps removed the vectors that held them.

## The search steps needed gmin stepping

In the CI run of df88ee5, 5 of 150 samples gave no read margin (tt 13, ff 25 and 29, sf 6 and 27), because their logs held "Starting dynamic gmin stepping". A hand run of tt sample 13 with a marker before each step showed that the read's standby point was found by plain Newton, and that each of the eight search steps needed gmin stepping. Those steps run after `reset`, which puts back ngspice's usual order (Newton, then gmin stepping, then source stepping), and their nodesets are those of the standby point with the address on row 0, while the search addresses row 1. With itl1 = 500, one of the eight steps still needed it.

The search steps now run in a deck of their own, after the read, with the level and the sampling time that the read printed. Only that deck accepts an operating point that gmin stepping found; a failed stepping, source stepping and every other failure still void the run. The standby point of the read, which decides the cells and the rails that the margin is read from, must still be found by plain Newton. Rerun by hand on the same sample's header and netlist, tt sample 13 gave a margin of 292.38 mV with an offset of -8.20 mV, the offset that the failed run had printed.

## A 50 ps step in the search

Run by hand on its own deck, the search of ff samples 25 and 29 and sf samples 6 and 27 stopped in one step with 'timestep too small' at the row's wordline driver (xrow.xdriver_seld), 2.2 to 3.7 ns after the clock edge. At ff sample 25 the first step, at zero split, also resolved the other way at a 50 ps limit than at 25 ps or 10 ps. At tt sample 13 the offset was -8.20 mV at 50 ps and -14.45 mV at both 25 ps and 10 ps; at ff sample 25 it was -5.86 mV at 25 ps and -6.64 mV at 10 ps, one step of the search apart. The search steps now limit the step to 25 ps, and the five samples above then gave a margin (tt 13: 298.63 mV; ff 25: 327.87; ff 29: 289.16; sf 6: 212.42; sf 27: 169.34), at 77 to 111 s of CPU each. The sense amplifier's own offset bench gave the same offsets at its free step and at 10 ps, in `signoff sim` runs at tt.
