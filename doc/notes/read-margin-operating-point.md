# Read margin bench found no standby point

The first read_margin deck solved the standby point of the whole column (row, decoder, column, timing and bench buffers) by plain Newton from nodesets on the rails and cells alone, and the operating point failed at tt. Its cell check then printed cells_not_held = 0, because every line of the check had failed to evaluate and the count kept its starting value.

The bench is now a command bench that finds the standby point as the other standby benches do: a settling transient with the rails tied, the ties opened a decade at a time, then a true operating point by plain Newton. The cell check starts from the number of cells and subtracts each cell that holds, so a check that cannot run counts every cell as lost. The offset search keeps its bounds in control variables, because `destroy all` between its steps removed the vectors that held them.

## The search steps needed gmin stepping

In the CI run of df88ee5, 5 of 150 samples gave no read margin (tt 13, ff 25 and 29, sf 6 and 27), because their logs held "Starting dynamic gmin stepping". A hand run of tt sample 13 with a marker before each step showed that the read's standby point was found by plain Newton, and that each of the eight search steps needed gmin stepping. Those steps run after `reset`, which puts back ngspice's usual order (Newton, then gmin stepping, then source stepping), and their nodesets are those of the standby point with the address on row 0, while the search addresses row 1. With itl1 = 500, one of the eight steps still needed it.

The search steps now run in a deck of their own, after the read, with the level and the sampling time that the read printed. Only that deck accepts an operating point that gmin stepping found; a failed stepping, source stepping and every other failure still void the run. The standby point of the read, which decides the cells and the rails that the margin is read from, must still be found by plain Newton. Rerun by hand on the same sample's header and netlist, tt sample 13 gave a margin of 292.38 mV with an offset of -8.20 mV, the offset that the failed run had printed.
