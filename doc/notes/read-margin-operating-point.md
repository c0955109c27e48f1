# Read margin bench found no standby point

The first read_margin deck solved the standby point of the whole column (row, decoder, column, timing and bench buffers) by plain Newton from nodesets on the rails and cells alone, and the operating point failed at tt. Its cell check then printed cells_not_held = 0, because every line of the check had failed to evaluate and the count kept its starting value.

The bench is now a command bench that finds the standby point as the other standby benches do: a settling transient with the rails tied, the ties opened a decade at a time, then a true operating point by plain Newton. The cell check starts from the number of cells and subtracts each cell that holds, so a check that cannot run counts every cell as lost. The offset search keeps its bounds in control variables, because `destroy all` between its steps removed the vectors that held them.
